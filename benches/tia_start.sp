coquina-rx tia_start, TIA power-up and release from both outputs at vdd
.include spice/tia.spice
.include benches/tia_front.inc

* supply ramps from 0 in 1 us
vsupply_powerup powerup_source 0 pwl(0 0 1u {vdd})
xpowerup_front powerup_if_p powerup_if_n powerup_outp powerup_outn powerup_vcm powerup_ib_tia powerup_source powerup_vdd powerup_vss tia_front
xpowerup_tia powerup_if_p powerup_if_n powerup_outp powerup_outn powerup_vcm powerup_ib_tia powerup_vdd powerup_vss tia

* supply up, outputs released from vdd at t = 0
vsupply_latched latched_source 0 {vdd}
xlatched_front latched_if_p latched_if_n latched_outp latched_outn latched_vcm latched_ib_tia latched_source latched_vdd latched_vss tia_front
xlatched_tia latched_if_p latched_if_n latched_outp latched_outn latched_vcm latched_ib_tia latched_vdd latched_vss tia
.ic v(latched_outp)={vdd} v(latched_outn)={vdd}

.save v(powerup_outp) v(powerup_outn) v(powerup_vcm) v(latched_outp) v(latched_outn) v(latched_vcm)

.control
tran 1n 2.5u 0 5n
set wr_singlescale
set wr_vecnames
wrdata start.dat powerup_outp powerup_outn powerup_vcm latched_outp latched_outn latched_vcm
.endc
.end
