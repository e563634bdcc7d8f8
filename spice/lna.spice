.subckt lna rfin lna_outp lna_outn ib_lna trim2 trim1 trim0 vdd vss

* input gate bias
xmb ib_lna ib_lna vss vss sg13_lv_nmos w=5u l=0.13u ng=2 ; fingers of m1 and m2, which run 8.5 and 41 times its current
xrg1 ib_lna g1 vss rppd w=0.5u l=15u ; 7.8 kohm, 8 ns with cc
xrg2 ib_lna g2 vss rppd w=0.5u l=4u ; 2.2 kohm, 10 ns with cin and the gate of m2

* cascode gates at vdd
* a replica stack for a lower cascode bias has no headroom under a pmos source at 1.08 V
xrg3 vdd g3 vss rppd w=0.5u l=4u ; supply filter
xcg3 g3 vss cap_cmim w=25u l=25u ; 0.95 pF, 36 times the gate of m3
xrg4 vdd g4 vss rppd w=0.5u l=4u
xcg4 g4 vss cap_cmim w=36u l=36u ; 2 pF, 15 times the gate of m4

* common-gate path
xm1 x1 g1 rfin vss sg13_lv_nmos w=42.5u l=0.13u ng=17 ; 0.8 mA, gm (1 + A) near 1/50 ohm with the loss of ls
xm3 lna_outp g3 x1 vss sg13_lv_nmos w=20u l=0.13u ng=8 ; small, to keep x1 light

* common-source path
xcin g2 rfin cap_cmim w=52u l=52u ; 4 pF, 12 times the gate of m2 with its miller part
xm2 x2 g2 vss vss sg13_lv_nmos w=205u l=0.13u ng=82 ; 4 mA, gm near 2/50 ohm
xm4 lna_outn g4 x2 vss sg13_lv_nmos w=102.5u l=0.13u ng=41 ; half of m2, so A = gm2/gm4 is about 1.2

* cross-coupling
xcc g1 x2 cap_cmim w=25.5u l=25.5u ; 1 pF, 18 times the gate of m1

* tank loss and centring
* the cs cascode loads its tank more than the cg cascode loads its own, so the cg tank gets a
* resistor that evens the loaded q of the two, which keeps them balanced when the cap corners detune both
xrlp vdd lna_outp vss rppd w=2u l=6u ; 0.8 kohm
xcfp lna_outp vss cap_cmim w=20.736u l=20.736u ; 0.65 pF, both tanks at 5.0 GHz with the gm stage and the wires of rx_core
xcfn lna_outn vss cap_cmim w=30.522u l=30.522u ; 1.4 pF

* cg trim array, 42 fF unit
xctp0 tp0 lna_outp cap_cmim w=5.24u l=5.24u
xctp1 tp1 lna_outp cap_cmim w=7.41u l=7.41u
xctp2 tp2 lna_outp cap_cmim w=10.48u l=10.48u
xstp0 tp0 trim0 vss vss sg13_lv_nmos w=20u l=0.13u ng=8 ; 33 ohm on, q of 23 with its unit
xstp1 tp1 trim1 vss vss sg13_lv_nmos w=40u l=0.13u ng=16
xstp2 tp2 trim2 vss vss sg13_lv_nmos w=80u l=0.13u ng=32
xrtp0 tp0 vss vss rppd w=0.5u l=40u ; 20 kohm, holds an open switch's drain at 0 V
xrtp1 tp1 vss vss rppd w=0.5u l=40u
xrtp2 tp2 vss vss rppd w=0.5u l=40u

* cs trim array, twice the cg unit
xctn0 tn0 lna_outn cap_cmim w=7.41u l=7.41u
xctn1 tn1 lna_outn cap_cmim w=10.48u l=10.48u
xctn2 tn2 lna_outn cap_cmim w=14.82u l=14.82u
xstn0 tn0 trim0 vss vss sg13_lv_nmos w=40u l=0.13u ng=16
xstn1 tn1 trim1 vss vss sg13_lv_nmos w=80u l=0.13u ng=32
xstn2 tn2 trim2 vss vss sg13_lv_nmos w=160u l=0.13u ng=64
xrtn0 tn0 vss vss rppd w=0.5u l=40u
xrtn1 tn1 vss vss rppd w=0.5u l=40u
xrtn2 tn2 vss vss rppd w=0.5u l=40u

* wire loads
xwg1 g1 vss cparasitic c=5f
xwg2 g2 vss cparasitic c=10f
xwx1 x1 vss cparasitic c=5f
xwx2 x2 vss cparasitic c=10f
xwin rfin vss cparasitic c=15f
xwp lna_outp vss cparasitic c=15f
xwn lna_outn vss cparasitic c=15f
.ends lna
