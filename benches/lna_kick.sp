coquina-rx lna_kick, ringing of the lna tanks after a short kick at the port
.include spice/tia.spice
.include spice/rx.spice

.param code=3

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1

* 10 ps kick of 0.1 V emf, 100 ps after the start
vrf rf_source 0 pwl(0 0 100p 0 102p 0.1 110p 0.1 112p 0)
rrf rf_source rfin 50

* lop switches held on
vlop lop_source 0 0.5
vlon lon_source 0 0.5
rlop lop_source lop 50
rlon lon_source lon 50
vgate_p vb_lop vb_lo 0.35
vgate_n vb_lo vb_lon 0.35

iref 0 ibias 100u
rref ibias 0 1meg
cref ibias 0 1p

* trim2 is the msb
vtrim2 trim2_source 0 {vdd*floor(code/4)}
vtrim1 trim1_source 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0_source 0 {vdd*(code-2*floor(code/2))}
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k

xdut rfin lop lon ibias trim2 trim1 trim0 outp outn vb_lo vb_lop vb_lon vdd 0 rx_core

* baseband stage
xrload outp outn 0 rppd w=1u l=38.65u
xcloadp outp 0 cap_cmim w=25.8u l=25.8u
xcloadn outn 0 cap_cmim w=25.8u l=25.8u

.save v(rf_source) v(xdut.lna_outp) v(xdut.lna_outn)

.control
tran 1p 5.1n 0 2p
set wr_singlescale
set wr_vecnames
let kick = v(rf_source)
let tank = v(xdut.lna_outp) - v(xdut.lna_outn)
wrdata lna_kick.dat kick tank
.endc
.end
