.subckt bias ibias vcm vb_lo ib_lna ib_gm ib_tia vdd vss

* nmos mirror from ibias
xmn0 ibias ibias vss vss sg13_lv_nmos w=20u l=1u ng=4
xmn1 pref ibias vss vss sg13_lv_nmos w=20u l=1u ng=4
xmn2 ib_tia ibias vss vss sg13_lv_nmos w=20u l=1u ng=4

* pmos mirror
xmp0 pref pref vdd vdd sg13_lv_pmos w=40u l=1u ng=8
xmp1 ib_lna pref vdd vdd sg13_lv_pmos w=40u l=1u ng=8
xmp2 ib_gm pref vdd vdd sg13_lv_pmos w=40u l=1u ng=8
xmp3 vcm pref vdd vdd sg13_lv_pmos w=40u l=1u ng=8
xmp4 vb_lo pref vdd vdd sg13_lv_pmos w=20u l=1u ng=4

* vcm from 100 uA in rppd
* Rppd spreads by 10% either way over the res corners, which alone spans most of the 0.25 to 0.31 V window,
* so the mirror outputs sit at a higher Vds than the diode, and their channel-length modulation
* leans the other way at ss and ff.
xrcm vcm vss vss rppd w=1u l=9.8u
xccm vcm vss cap_cmim w=30u l=30u

* vb_lo replica: switch-like nmos on a copy of vcm at half current
xmlo vb_lo vb_lo lo_src vss sg13_lv_nmos w=50u l=0.13u ng=10
xrlo1 lo_src lo_mid vss rppd w=1u l=9.8u
xrlo2 lo_mid vss vss rppd w=1u l=9.8u
xclo vb_lo vss cap_cmim w=30u l=30u
.ends bias
