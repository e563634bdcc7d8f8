.subckt quad rfp rfn ifp ifn lop lon vb_lop vb_lon vss

* switches, about 50 ohm on at 0.35 v of lo swing
xm1 rfp gate_p ifp vss sg13_lv_nmos w=50u l=0.13u ng=10
xm2 rfp gate_n ifn vss sg13_lv_nmos w=50u l=0.13u ng=10
xm3 rfn gate_p ifn vss sg13_lv_nmos w=50u l=0.13u ng=10
xm4 rfn gate_n ifp vss sg13_lv_nmos w=50u l=0.13u ng=10

* lo coupling, about 2.3 times the gate load for 0.35 v at the gates
xclop lop gate_p cap_cmim w=17u l=17u
xclon lon gate_n cap_cmim w=17u l=17u

* gate feeds, 10 kohm for a feed under 10 ns
xrlop vb_lop gate_p vss rppd w=1u l=38u
xrlon vb_lon gate_n vss rppd w=1u l=38u

* wire loads
xwgp gate_p vss cparasitic c=10f
xwgn gate_n vss cparasitic c=10f
.ends quad
