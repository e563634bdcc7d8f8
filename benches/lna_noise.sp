coquina-rx lna_noise, noise figure from the port to the differential tank voltage
.include spice/tia.spice
.include spice/rx.spice
.include benches/static_rx.inc

vrf rf_source 0 dc 0 ac 1
rrf rf_source rfin 50

.control
set wr_singlescale
set wr_vecnames
noise v(xdut.lna_outp,xdut.lna_outn) vrf lin 1 5g 5g 1
let input = inoise_spectrum
let output = onoise_spectrum
let source = onoise_rrf
* names inside xlna change when the core is extracted, so rppd noise is checked on the gm stage's gate feed
let rppd = onoise_n.xdut.xgm.xrbp.nr1
wrdata lna_noise.dat input output source rppd
.endc
.end
