coquina-rx chain, transient of the whole receiver
.include spice/tia.spice
.include spice/rx.spice
.include benches/rx_tran.inc

* -45 dBm available from 50 ohm is 3.557 mV of emf amplitude
vrf rf_source 0 dc 0 sin(0 3.557m 5.010g 0 0 0)
rrf rf_source rfin 50

.save i(vsupply) v(vss)
.save v(xdut.xcore.xquad.gate_p) v(xdut.xcore.xquad.gate_n)
.save v(xdut.xcore.gm_outp) v(xdut.xcore.gm_outn) v(xdut.xcore.if_p) v(xdut.xcore.if_n)
.save v(xdut.xcore.lna_outp) v(xdut.xcore.lna_outn)

.control
tran 10p 160n 0 5p
set wr_singlescale
set wr_vecnames
let rf = v(rfin)
let idd = -i(vsupply)
let gate_p = v(xdut.xcore.xquad.gate_p) - v(vss)
let gate_n = v(xdut.xcore.xquad.gate_n) - v(vss)
let rfp = v(xdut.xcore.gm_outp) - v(vss)
let rfn = v(xdut.xcore.gm_outn) - v(vss)
let ifp = v(xdut.xcore.if_p) - v(vss)
let ifn = v(xdut.xcore.if_n) - v(vss)
let tank_p = v(xdut.xcore.lna_outp) - v(vss)
let tank_n = v(xdut.xcore.lna_outn) - v(vss)
wrdata chain.dat rf outp outn idd gate_p gate_n rfp rfn ifp ifn tank_p tank_n
.endc
.end
