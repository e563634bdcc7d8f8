* the TIA's supply, source and load: the bond, bias, lna, gm stage and quad with the lop switches
* held on, as the gm stage sees the running quad, and the baseband stage across the outputs
.subckt tia_front if_p if_n outp outn vcm ib_tia vdd_source vdd vss

* the esd diodes on rfin stall tia_start's power-up with a timestep too small unless every node has a
* 1e12 ohm shunt, as in the static benches. tia_start at tt took 16 s with it and had not finished in 15 min without
.options rshunt=1e12

* supply through the bond
rsupply vdd_source vdd_bond 0.3
lsupply vdd_bond vdd 1n
lground vss 0 0.1n

iref vss ibias 100u
rref ibias vss 1meg
cref ibias vss 1p

* lop switches held on
vlop lop_source vss 0.5
vlon lon_source vss 0.5
rlop lop_source lop 50
rlon lon_source lon 50
vgate_p vb_lop vb_lo 0.35
vgate_n vb_lo vb_lon 0.35

* the lna cell itself rather than a copy of its decoupling, so that the TIA's supply carries
* the cell's decoupling, tank caps and current as they are drawn and as they change
xlna rfin lna_outp lna_outn ib_lna trim2 trim1 trim0 vdd vss lna
xls rfin vss inductor l=2.5n
xesd rfin vdd vss rf_esd
xlp vdd lna_outp inductor l=1.05n
xln vdd lna_outn inductor l=0.525n
rrf rfin 0 50

* default code 3
rtrim2 trim2 vss 1k
rtrim1 trim1 vdd 1k
rtrim0 trim0 vdd 1k

xbias ibias vcm vb_lo ib_lna ib_gm ib_tia vdd vss bias
xgm lna_outp lna_outn gm_outp gm_outn ib_gm vdd vss gm
xquad gm_outp gm_outn if_p if_n lop lon vb_lop vb_lon vss quad

* wire and pad loads as in rx_core
xwire_rfin rfin vss cparasitic c=30f
xpad_rfin rfin vss cparasitic c=30.7f
xwire_lna_outp lna_outp vss cparasitic c=20f
xwire_lna_outn lna_outn vss cparasitic c=20f
xwire_gm_outp gm_outp vss cparasitic c=15f
xwire_gm_outn gm_outn vss cparasitic c=15f
xwire_if_p if_p vss cparasitic c=15f
xwire_if_n if_n vss cparasitic c=15f

* baseband stage
xrload outp outn vss rppd w=1u l=38.65u
xcloadp outp vss cap_cmim w=25.8u l=25.8u
xcloadn outn vss cap_cmim w=25.8u l=25.8u
.ends tia_front
