.subckt tia_amp inp inn outp outn cms vcm ib_tia vdd vss

* pmos mirror from ib_tia, 5 um fingers at 10 uA each. The low density keeps vdsat low, so the
* tail stays about 80 mV out of triode at ss_hot with the pair's sources near 0.82 V.
xmb ib_tia ib_tia vdd vdd sg13_lv_pmos w=50u l=0.3u ng=10
* tail 0.8 mA
xmt tail ib_tia vdd vdd sg13_lv_pmos w=400u l=0.3u ng=80
* output sources 1.4 mA a side, for about 20 mS in the output devices
xmsp outp ib_tia vdd vdd sg13_lv_pmos w=700u l=0.3u ng=140
xmsn outn ib_tia vdd vdd sg13_lv_pmos w=700u l=0.3u ng=140
* cmfb tail 0.2 mA
xmct ctail ib_tia vdd vdd sg13_lv_pmos w=100u l=0.3u ng=20

* 40 uA bleed into each first-stage node. With the pair and its loads cut off, the bleed lifts
* the output devices' gates and pulls both outputs off vdd; without it the amplifier stays latched there.
xmbp xp ib_tia vdd vdd sg13_lv_pmos w=20u l=0.3u ng=4
xmbn xn ib_tia vdd vdd sg13_lv_pmos w=20u l=0.3u ng=4

* input pair, wide for a small |vgs| (tail headroom at vcm = 0.31 V), wells on the tail
xm1 xn inp tail tail sg13_lv_pmos w=128u l=0.2u ng=32
xm2 xp inn tail tail sg13_lv_pmos w=128u l=0.2u ng=32

* first-stage loads, 35 fingers on the diode's 8, so that the cmfb pair balances at tt
xmlp xp ncm vss vss sg13_lv_nmos w=35u l=0.2u ng=35
xmln xn ncm vss vss sg13_lv_nmos w=35u l=0.2u ng=35

* output devices, short and wide for gm at 0.28 V of vds. The width also keeps vgs low, which
* sets the pair's drains and keeps the pair over 50 mV out of triode with vcm down at 0.24 V.
xm3p outp xp vss vss sg13_lv_nmos w=270u l=0.13u ng=54
xm3n outn xn vss vss sg13_lv_nmos w=270u l=0.13u ng=54

* miller compensation, 1.15 pF for a 400 MHz loop, 150 ohm to put the zero in the left half plane
xccp zp outp cap_cmim w=27.7u l=27.7u
xrzp xp zp vss rppd w=4u l=2u
xccn zn outn cap_cmim w=27.7u l=27.7u
xrzn xn zn vss rppd w=4u l=2u

* cmfb error amplifier, wide pair for gm against the mirrors' systematic error
xm5 ncm cms ctail ctail sg13_lv_pmos w=60u l=0.2u ng=15
xm6 nref vcm ctail ctail sg13_lv_pmos w=60u l=0.2u ng=15
* short diodes keep the pole at ncm well above the cm loop's crossover
xmda ncm ncm vss vss sg13_lv_nmos w=8u l=0.2u ng=8
xmdb nref nref vss vss sg13_lv_nmos w=8u l=0.2u ng=8

* wire loads
xwire_xp xp vss cparasitic c=10f
xwire_xn xn vss cparasitic c=10f
xwire_outp outp vss cparasitic c=20f
xwire_outn outn vss cparasitic c=20f
xwire_tail tail vss cparasitic c=10f
xwire_ncm ncm vss cparasitic c=10f
.ends tia_amp
