coquina-rx lna_noise_parts, shares of the cg and cs devices in the lna output noise
.include spice/tia.spice
.include spice/rx.spice
.include benches/static_rx.inc

vrf rf_source 0 dc 0 ac 1
rrf rf_source rfin 50

.control
set wr_singlescale
set wr_vecnames
noise v(xdut.lna_outp,xdut.lna_outn) vrf lin 1 5g 5g 1
let output = onoise_spectrum
let m1 = onoise_n.xdut.xlna.xm1.nsg13_lv_nmos
let m2 = onoise_n.xdut.xlna.xm2.nsg13_lv_nmos
wrdata lna_noise_parts.dat output m1 m2
.endc
.end
