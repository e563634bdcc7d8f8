coquina-rx sweep, transient of the whole receiver at one lo, if and level
.include spice/tia.spice
.include spice/rx.spice
.include benches/rx_tran.inc

.param fif=10e6 dbm=-45

* the window holds whole if periods, at least 100 ns of them
.param window={ceil(100n*fif-1e-6)/fif}

* emf amplitude for dbm available from 50 ohm
vrf rf_source 0 dc 0 sin(0 {sqrt(8*50*1e-3*pow(10, dbm/10))} {lo+fif} 0 0 0)
rrf rf_source rfin 50

.csparam lo_hz={lo}
.csparam rf_hz={lo+fif}
.csparam level_dbm={dbm}
.csparam settle_s={settle}
.csparam window_s={window}
.csparam stop_s={settle+window}

.control
set numdgt=12
print lo_hz rf_hz level_dbm settle_s window_s > sweep_params.txt
tran 10p $&stop_s 0 5p
set wr_singlescale
set wr_vecnames
let source = v(rf_source)
let rf = v(rfin)
wrdata sweep.dat source rf outp outn
.endc
.end
