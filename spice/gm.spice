.subckt gm inp inn outp outn ib_gm vdd vss

* gate bias replica, 1/21 of one side
xmb ib_gm ib_gm vss vss sg13_lv_nmos w=3.5u l=0.13u ng=1

* input coupling, 1 pf against about 0.1 pf of gate
xcinp inp gp cap_cmim w=26u l=26u
xcinn inn gn cap_cmim w=26u l=26u
* 8 kohm keeps the feed under 10 ns with the 1 pf coupling cap
xrbp ib_gm gp vss rppd w=1u l=30u
xrbn ib_gm gn vss rppd w=1u l=30u

* pair, 2.1 mA and about 21 mS a side. The extra current buys gm at the same width, so the tanks
* see the same gate load and the conversion gain keeps its margin at ss_hot after extraction.
xm1 dp gp vss vss sg13_lv_nmos w=75u l=0.13u ng=15
xm2 dn gn vss vss sg13_lv_nmos w=75u l=0.13u ng=15

* pmos loads, gates at the drains' common mode, widened with the current to hold the drains
xm3 dp pg vdd vdd sg13_lv_pmos w=240u l=0.2u ng=48
xm4 dn pg vdd vdd sg13_lv_pmos w=240u l=0.2u ng=48
xrcp dp pg vss rppd w=1u l=40u
xrcn dn pg vss rppd w=1u l=40u

* output coupling to the quad, 16 ohm at 5 ghz
xcoutp dp outp cap_cmim w=37u l=37u
xcoutn dn outn cap_cmim w=37u l=37u

* wire loads
xwdp dp vss cparasitic c=10f
xwdn dn vss cparasitic c=10f
.ends gm
