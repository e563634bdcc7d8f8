* the TIA's source and load: bias, gm stage and quad with the lop switches held on, as the gm
* stage sees the running quad, and the baseband stage across the outputs
.subckt tia_front if_p if_n outp outn vcm ib_tia vdd

iref 0 ibias 100u
rref ibias 0 1meg
cref ibias 0 1p

* lop switches held on
vlop lop_source 0 0.5
vlon lon_source 0 0.5
rlop lop_source lop 50
rlon lon_source lon 50
vgate_p vb_lop vb_lo 0.35
vgate_n vb_lo vb_lon 0.35

* lna stand-ins: tank inductors and a load for its bias current
xlp vdd lna_outp inductor l=2.0n
xln vdd lna_outn inductor l=1.0n
rlna ib_lna 0 5k

xbias ibias vcm vb_lo ib_lna ib_gm ib_tia vdd 0 bias
xgm lna_outp lna_outn gm_outp gm_outn ib_gm vdd 0 gm
xquad gm_outp gm_outn if_p if_n lop lon vb_lop vb_lon 0 quad

* wire loads as in rx_core
xwire_gm_outp gm_outp 0 cparasitic c=15f
xwire_gm_outn gm_outn 0 cparasitic c=15f
xwire_if_p if_p 0 cparasitic c=15f
xwire_if_n if_n 0 cparasitic c=15f

* baseband stage
xrload outp outn 0 rppd w=1u l=38.65u
xcloadp outp 0 cap_cmim w=25.8u l=25.8u
xcloadn outn 0 cap_cmim w=25.8u l=25.8u
.ends tia_front
