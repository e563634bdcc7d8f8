* one trim unit, drawn alike in both arrays
* the mim's top plate is the tank, so the bottom plate's wiring stays on the switched node
.subckt lna_trim_unit tank bit vss
xc tank node cap_cmim w=5.7u l=5.7u ; 50 fF, sized so that the corners and crossings fit in codes 1 to 6
xs node bit vss vss sg13_lv_nmos w=20u l=0.13u ng=2 ; 33 ohm on, q of 19 with its unit
xr node vss vss rppd w=0.5u l=9.455u b=3 ; 20 kohm, holds an open switch's drain at 0 V
.ends lna_trim_unit

.subckt lna rfin lna_outp lna_outn ib_lna trim2 trim1 trim0 vdd vss

* input gate bias
xmb ib_lna ib_lna vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ; one finger near those of m1 and m2, which run 9.6 and 41 times its current
xrg1 ib_lna g1 vss rppd w=0.5u l=15u ; 7.8 kohm, 8 ns with cc
xrg2 ib_lna g2 vss rppd w=0.5u l=4u ; 2.2 kohm, 10 ns with cin and the gate of m2

* cascode gates at vdd
* a replica stack for a lower cascode bias has no headroom under a pmos source at 1.08 V
xrg3 vdd g3 vss rppd w=0.5u l=4u ; supply filter
xcg3 g3 vss cap_cmim w=25u l=25u ; 0.95 pF, 36 times the gate of m3, its plate joined to g3 by a jump up to topmetal2 for the antenna rule, because the kit's dantenna model stalls the power-up transient at 85 C
xrg4 vdd g4 vss rppd w=0.5u l=4u
xcg4 g4 vss cap_cmim w=36u l=36u ; 2 pF, 15 times the gate of m4

* common-gate path
xm1 x1 g1 rfin vss sg13_lv_nmos w=48u l=0.13u ng=10 ; 0.9 mA, its signal current half that of the cs path, so no tank resistor makes up the balance
xm3 lna_outp g3 x1 vss sg13_lv_nmos w=20u l=0.13u ng=4 ; small, to keep x1 light

* common-source path
xcin g2 rfin cap_cmim w=52u l=52u ; 4 pF, 12 times the gate of m2 with its miller part
xm2 x2 g2 vss vss sg13_lv_nmos w=205u l=0.13u ng=40 ; 4 mA, gm near 2/50 ohm
xm4 lna_outn g4 x2 vss sg13_lv_nmos w=102.5u l=0.13u ng=20 ; half of m2, so A = gm2/gm4 is about 1.2

* cross-coupling
xcc g1 x2 cap_cmim w=25.5u l=25.5u ; 1 pF, 18 times the gate of m1

* supply decoupling beside each tank pin
* the bond's 1 nH is 31 ohm at 5 GHz, so the tanks' cascode current closes on chip
* the bond's common term on the tanks scales with the supply impedance at 5 GHz, so the decoupling is 32 pF
xcdp1 vdd vss cap_cmim w=73.54u l=73.54u ; 8 pF, near the kit's largest mim of 75 um
xcdp2 vdd vss cap_cmim w=73.54u l=73.54u
xcdn1 vdd vss cap_cmim w=73.54u l=73.54u
xcdn2 vdd vss cap_cmim w=73.54u l=73.54u

* tank loss
* the cg resistor is the cs one at half the width, so the two tanks' loaded q match and the resistor corner moves both alike
xrlp vdd lna_outp vss rppd w=0.5u l=10u ; 5.2 kohm, xrln at half the width
xrln vdd lna_outn vss rppd w=1u l=10u ; 2.6 kohm, as light as the balance allows, because the tank resistors' noise is not cancelled

* the fixed caps sit across the inductors, so that their circulating current stays off the supply.
* returned to vss, the cs tank's current, twice the cg tank's and opposite, leaves one tank's worth
* in the decoupling, and that costs several dB of balance.
xcfp lna_outp vdd cap_cmim w=12.95u l=12.95u ; 0.25 pF, with xcxp puts the cg tank at 5.0 GHz at code 3 on the extracted core, 0.3% above the cs tank to centre the phase
xcfn lna_outn vdd cap_cmim w=28.36u l=28.36u ; 1.21 pF, puts the cs tank at 5.0 GHz at code 3 on the extracted core

* the cs trim array returns twice the cg array's capacitance to vss, so part of the cg tank's fixed capacitance
* goes to vss too, which evens the two tanks' vss-referenced capacitance at mid code and keeps the bond's common
* term off the balance
xcxp lna_outp vss cap_cmim w=14.2u l=14.2u ; 305 fF, no twin on the cs tank

* cg trim array, bit k is 2^k units
xtp0 lna_outp trim0 vss lna_trim_unit
xtp1a lna_outp trim1 vss lna_trim_unit
xtp1b lna_outp trim1 vss lna_trim_unit
xtp2a lna_outp trim2 vss lna_trim_unit
xtp2b lna_outp trim2 vss lna_trim_unit
xtp2c lna_outp trim2 vss lna_trim_unit
xtp2d lna_outp trim2 vss lna_trim_unit

* cs trim array, twice the cg array
xtn0a lna_outn trim0 vss lna_trim_unit
xtn0b lna_outn trim0 vss lna_trim_unit
xtn1a lna_outn trim1 vss lna_trim_unit
xtn1b lna_outn trim1 vss lna_trim_unit
xtn1c lna_outn trim1 vss lna_trim_unit
xtn1d lna_outn trim1 vss lna_trim_unit
xtn2a lna_outn trim2 vss lna_trim_unit
xtn2b lna_outn trim2 vss lna_trim_unit
xtn2c lna_outn trim2 vss lna_trim_unit
xtn2d lna_outn trim2 vss lna_trim_unit
xtn2e lna_outn trim2 vss lna_trim_unit
xtn2f lna_outn trim2 vss lna_trim_unit
xtn2g lna_outn trim2 vss lna_trim_unit
xtn2h lna_outn trim2 vss lna_trim_unit
.ends lna
