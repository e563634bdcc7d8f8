coquina-rx tia_start, TIA power-up and release from both outputs at vdd
.include spice/tia.spice

* bias, gm stage and quad with the lop switches held on, as the TIA's source
.subckt frontend outp outn vcm vdd
iref 0 ibias 100u
rref ibias 0 1meg
cref ibias 0 1p
vlop lop_source 0 0.5
vlon lon_source 0 0.5
rlop lop_source lop 50
rlon lon_source lon 50
vgate_p vb_lop vb_lo 0.35
vgate_n vb_lo vb_lon 0.35
xlp vdd lna_outp inductor l=2.0n
xln vdd lna_outn inductor l=1.0n
rlna ib_lna 0 5k
xbias ibias vcm vb_lo ib_lna ib_gm ib_tia vdd 0 bias
xgm lna_outp lna_outn gm_outp gm_outn ib_gm vdd 0 gm
xquad gm_outp gm_outn if_p if_n lop lon vb_lop vb_lon 0 quad
xtia if_p if_n outp outn vcm ib_tia vdd 0 tia
xwire_gm_outp gm_outp 0 cparasitic c=15f
xwire_gm_outn gm_outn 0 cparasitic c=15f
xwire_if_p if_p 0 cparasitic c=15f
xwire_if_n if_n 0 cparasitic c=15f
xrload outp outn 0 rppd w=1u l=38.65u
xcloadp outp 0 cap_cmim w=25.8u l=25.8u
xcloadn outn 0 cap_cmim w=25.8u l=25.8u
.ends frontend

* supply ramps from 0 in 1 us
vsupply_powerup powerup_source 0 pwl(0 0 1u {vdd})
rsupply_powerup powerup_source powerup_vdd 1
xpowerup powerup_outp powerup_outn powerup_vcm powerup_vdd frontend

* supply up, outputs released from vdd at t = 0
vsupply_latched latched_source 0 {vdd}
rsupply_latched latched_source latched_vdd 1
xlatched latched_outp latched_outn latched_vcm latched_vdd frontend
.ic v(latched_outp)={vdd} v(latched_outn)={vdd}

.save v(powerup_outp) v(powerup_outn) v(powerup_vcm) v(latched_outp) v(latched_outn) v(latched_vcm)

.control
tran 1n 2.5u 0 5n
set wr_singlescale
set wr_vecnames
wrdata start.dat powerup_outp powerup_outn powerup_vcm latched_outp latched_outn latched_vcm
.endc
.end
