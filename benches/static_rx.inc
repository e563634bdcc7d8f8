* rx_core held with the lop switches on, as the gm stage sees the running quad

.param code=3

* a 1e12 ohm shunt at every node lets the operating point converge at every mismatch sample.
* with the bond in place, source stepping failed on 3 of the 80 lna_ac samples without it, and the
* figures of the samples that converged either way moved by less than 0.03%
.options rshunt=1e12

* gmin stepping fails on every operating point of rx_core with the bond in place, and source stepping
* then converges, so gmin stepping is skipped. lna_ac at ss_cold gave the same data in 1.9 s against 5.4 s
.options gminsteps=0

* supply through the bond, or a stiff supply at the ip's pins at bond=0 (alterparam and reset).
* bond enters as scale so that the bond's values stay literal: written as {0.3*bond}, a value
* came out one ulp off and moved lna_ac in the fifth digit. rsupply keeps a billionth of its
* value at bond=0, because a resistor of zero is singular
.param bond=1
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd_bond 0.3 scale={max(bond, 1e-9)}
lsupply vdd_bond vdd 1n scale={bond}
lground vss 0 0.1n scale={bond}

vlop lop_source vss 0.5
vlon lon_source vss 0.5
rlop lop_source lop 50
rlon lon_source lon 50
vgate_p vb_lop vb_lo 0.35
vgate_n vb_lo vb_lon 0.35

iref vss ibias 100u
rref ibias vss 1meg
cref ibias vss 1p

* trim2 is the msb, each pin driven to the ip's own vss or vdd
etrim2 trim2_source vss vdd vss {floor(code/4)}
etrim1 trim1_source vss vdd vss {floor(code/2)-2*floor(code/4)}
etrim0 trim0_source vss vdd vss {code-2*floor(code/2)}
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k

xdut rfin lop lon ibias trim2 trim1 trim0 outp outn vb_lo vb_lop vb_lon vdd vss rx_core

* baseband stage
xrload outp outn vss rppd w=1u l=38.65u
xcloadp outp vss cap_cmim w=25.8u l=25.8u
xcloadn outn vss cap_cmim w=25.8u l=25.8u
