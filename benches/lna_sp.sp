coquina-rx lna_sp, input reflection over the band at every trim code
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
  ac lin 21 4.9g 5.1g
  let source = v(rf_source)
  let port = v(rfin)
  wrdata lna_sp_code{$code}.dat source port
end
.endc
.end
