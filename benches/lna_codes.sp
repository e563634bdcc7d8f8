coquina-rx lna_codes, input reflection and lna gain over a wide band at every trim code
.include spice/tia.spice
.include spice/rx.spice
.include benches/static_rx.inc

vrf rf_source 0 dc 0 ac 1
rrf rf_source rfin 50

.control
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  reset
  ac lin 201 4.5g 5.5g
  let source = v(rf_source)
  let port = v(rfin)
  let tank_p = v(xdut.lna_outp) - v(vss)
  let tank_n = v(xdut.lna_outn) - v(vss)
  wrdata lna_codes_code{$code}.dat source port tank_p tank_n
end
.endc
.end
