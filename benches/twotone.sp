coquina-rx twotone, transient of the whole receiver with two equal tones
.include spice/tia.spice
.include spice/rx.spice
.include benches/rx_tran.inc

.param f1=5.010e9 f2=5.012e9 dbm=-45

* whole periods of every tone and product, which all lie on a 2 mhz grid
.param window=500n

* the products lie 50 to 70 dB below the tones, inside the error of reltol=1e-4,
* so this bench runs ten times tighter; they are still not resolved at 1e-5
* (Design notes, Long runs at tt)
.options reltol=1e-5

* emf amplitude of each tone for dbm available from 50 ohm
vrf1 rf_source rf_mid dc 0 sin(0 {sqrt(8*50*1e-3*pow(10, dbm/10))} {f1} 0 0 0)
vrf2 rf_mid 0 dc 0 sin(0 {sqrt(8*50*1e-3*pow(10, dbm/10))} {f2} 0 0 0)
rrf rf_source rfin 50

.csparam lo_hz={lo}
.csparam f1_hz={f1}
.csparam f2_hz={f2}
.csparam level_dbm={dbm}
.csparam settle_s={settle}
.csparam window_s={window}
.csparam stop_s={settle+window}

.control
set numdgt=12
print lo_hz f1_hz f2_hz level_dbm settle_s window_s > twotone_params.txt
tran 10p $&stop_s 0 5p
set wr_singlescale
set wr_vecnames
let source = v(rf_source)
let rf = v(rfin)
wrdata twotone.dat source rf outp outn
.endc
.end
