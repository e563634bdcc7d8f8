.subckt rx_core rfin lop lon ibias trim2 trim1 trim0 outp outn vb_lo vb_lop vb_lon vdd vss

* lumped inductors off the drawn core
xls rfin vss inductor l=2.5n ; short of the 2 nH that tunes out the 0.5 pF on rfin, because a smaller inductor's loss costs noise
xlp vdd lna_outp inductor l=1.05n
xln vdd lna_outn inductor l=0.525n

* port protection, kept as a schematic
xesd rfin vdd vss rf_esd

xbias ibias vcm vb_lo ib_lna ib_gm ib_tia vdd vss bias
xlna rfin lna_outp lna_outn ib_lna trim2 trim1 trim0 vdd vss lna
xgm lna_outp lna_outn gm_outp gm_outn ib_gm vdd vss gm
xquad gm_outp gm_outn if_p if_n lop lon vb_lop vb_lon vss quad
xtia if_p if_n outp outn vcm ib_tia vdd vss tia

* wire loads and the rfin pad
xwire_rfin rfin vss cparasitic c=30f
xpad_rfin rfin vss cparasitic c=30.7f ; 80 by 80 um rf pad on topmetal2 alone, 20.7 fF of area and 10.0 fF of fringe to substrate
xwire_lna_outp lna_outp vss cparasitic c=20f
xwire_lna_outn lna_outn vss cparasitic c=20f
xwire_gm_outp gm_outp vss cparasitic c=15f
xwire_gm_outn gm_outn vss cparasitic c=15f
xwire_if_p if_p vss cparasitic c=15f
xwire_if_n if_n vss cparasitic c=15f
.ends rx_core

.subckt rx rfin lop lon ibias trim2 trim1 trim0 outp outn vdd vss
xcore rfin lop lon ibias trim2 trim1 trim0 outp outn vb_lo vb_lo vb_lo vdd vss rx_core
.ends rx
