coquina-rx lna_kick, ringing of the lna tanks after a short kick at the port
.include spice/tia.spice
.include spice/rx.spice
.include benches/static_rx.inc

* 10 ps kick of 0.1 V emf, 100 ps after the start
vrf rf_source 0 pwl(0 0 100p 0 102p 0.1 110p 0.1 112p 0)
rrf rf_source rfin 50

* by 4 ns the ringing is 50 to 60 dB below its peak, a few uV, which the sign-off reltol of 1e-4
* leaves to the solver's error, so this bench alone runs at 1e-6
.options reltol=1e-6

.control
tran 1p 5.1n 0 2p
set wr_singlescale
set wr_vecnames
let kick = v(rf_source)
let tank = v(xdut.lna_outp) - v(xdut.lna_outn)
wrdata lna_kick.dat kick tank
.endc
.end
