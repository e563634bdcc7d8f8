coquina-rx lna_ac, balun balance and tank gain at the default trim code
.include spice/tia.spice
.include spice/rx.spice
.include benches/static_rx.inc

vrf rf_source 0 dc 0 ac 1
rrf rf_source rfin 50

.control
set wr_singlescale
set wr_vecnames
ac lin 3 5.0g 5.02g
let port = v(rfin)
let tank_p = v(xdut.lna_outp) - v(vss)
let tank_n = v(xdut.lna_outn) - v(vss)
wrdata lna_ac.dat port tank_p tank_n
.endc
.end
