* rx under the chain's lo, bias, trim code, supply and baseband load, with the lo frequency a parameter

.param lo=5.000e9 settle=60n

* supply through the bond
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd_bond 0.3
lsupply vdd_bond vdd 1n
lground vss 0 0.1n

* lo emf starts at its 0.5 v mean, then toggles with 20 ps edges
vlop lop_source vss pwl(0 0.5 10p 1 {0.5/lo-10p} 1 {0.5/lo+10p} 0 {1/lo-10p} 0 {1/lo+10p} 1 r=10p)
vlon lon_source vss pwl(0 0.5 10p 0 {0.5/lo-10p} 0 {0.5/lo+10p} 1 {1/lo-10p} 1 {1/lo+10p} 0 r=10p)
rlop lop_source lop 50
rlon lon_source lon 50

iref vss ibias 100u
rref ibias vss 1meg
cref ibias vss 1p

* default code 3
rtrim2 trim2 vss 1k
rtrim1 trim1 vdd 1k
rtrim0 trim0 vdd 1k

xdut rfin lop lon ibias trim2 trim1 trim0 outp outn vdd vss rx

* baseband stage
xrload outp outn vss rppd w=1u l=38.65u
xcloadp outp vss cap_cmim w=25.8u l=25.8u
xcloadn outn vss cap_cmim w=25.8u l=25.8u

.save v(rf_source) v(rfin) v(outp) v(outn)
