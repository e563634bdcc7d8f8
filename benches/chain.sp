coquina-rx chain, transient of the whole receiver
.include spice/tia.spice
.include spice/rx.spice

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1

* -45 dBm available from 50 ohm is 3.557 mV of emf amplitude
vrf rf_source 0 dc 0 sin(0 3.557m 5.010g 0 0 0)
rrf rf_source rfin 50

* lo emf starts at its 0.5 v mean, then toggles with 20 ps edges
vlop lop_source 0 pwl(0 0.5 10p 1 90p 1 110p 0 190p 0 210p 1 r=10p)
vlon lon_source 0 pwl(0 0.5 10p 0 90p 0 110p 1 190p 1 210p 0 r=10p)
rlop lop_source lop 50
rlon lon_source lon 50

iref 0 ibias 100u
rref ibias 0 1meg
cref ibias 0 1p

* default code 3
rtrim2 trim2 0 1k
rtrim1 trim1 vdd 1k
rtrim0 trim0 vdd 1k

xdut rfin lop lon ibias trim2 trim1 trim0 outp outn vdd 0 rx

* baseband stage
xrload outp outn 0 rppd w=1u l=38.65u
xcloadp outp 0 cap_cmim w=25.8u l=25.8u
xcloadn outn 0 cap_cmim w=25.8u l=25.8u

.save v(rfin) v(outp) v(outn) i(vsupply)
.save v(xdut.xcore.xquad.gate_p) v(xdut.xcore.xquad.gate_n)
.save v(xdut.xcore.gm_outp) v(xdut.xcore.gm_outn) v(xdut.xcore.if_p) v(xdut.xcore.if_n)
.save v(xdut.xcore.lna_outp) v(xdut.xcore.lna_outn)

.control
tran 10p 160n 0 5p
set wr_singlescale
set wr_vecnames
let rf = v(rfin)
let idd = -i(vsupply)
let gate_p = v(xdut.xcore.xquad.gate_p)
let gate_n = v(xdut.xcore.xquad.gate_n)
let rfp = v(xdut.xcore.gm_outp)
let rfn = v(xdut.xcore.gm_outn)
let ifp = v(xdut.xcore.if_p)
let ifn = v(xdut.xcore.if_n)
let tank_p = v(xdut.xcore.lna_outp)
let tank_n = v(xdut.xcore.lna_outn)
wrdata chain.dat rf outp outn idd gate_p gate_n rfp rfn ifp ifn tank_p tank_n
.endc
.end
