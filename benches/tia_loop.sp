coquina-rx tia_loop, differential and common-mode loop gain of the TIA

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1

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
xamp if_p if_n amp_outp amp_outn cms vcm ib_tia vdd 0 tia_amp
xnet if_p if_n outp outn cms 0 tia_net

* probes between the amplifier and its feedback and sense network
vprobe_p outp amp_outp dc 0 ac 0
vprobe_n outn amp_outn dc 0 ac 0
iprobe_p 0 amp_outp dc 0 ac 0
iprobe_n 0 amp_outn dc 0 ac 0

* signal current for the transimpedance
iin_p 0 if_p dc 0 ac 0
iin_n 0 if_n dc 0 ac 0

* wire loads as in rx_core
xwire_gm_outp gm_outp 0 cparasitic c=15f
xwire_gm_outn gm_outn 0 cparasitic c=15f
xwire_if_p if_p 0 cparasitic c=15f
xwire_if_n if_n 0 cparasitic c=15f

* baseband stage
xrload outp outn 0 rppd w=1u l=38.65u
xcloadp outp 0 cap_cmim w=25.8u l=25.8u
xcloadn outn 0 cap_cmim w=25.8u l=25.8u

.control
op
let tail_vds = @n.xamp.xmt.nsg13_lv_pmos[vds]
let tail_vdsat = @n.xamp.xmt.nsg13_lv_pmos[vdss]
let pair_p_vds = @n.xamp.xm1.nsg13_lv_pmos[vds]
let pair_p_vdsat = @n.xamp.xm1.nsg13_lv_pmos[vdss]
let pair_n_vds = @n.xamp.xm2.nsg13_lv_pmos[vds]
let pair_n_vdsat = @n.xamp.xm2.nsg13_lv_pmos[vdss]
let cmfb_tail_vds = @n.xamp.xmct.nsg13_lv_pmos[vds]
let cmfb_tail_vdsat = @n.xamp.xmct.nsg13_lv_pmos[vdss]
print tail_vds tail_vdsat pair_p_vds pair_p_vdsat pair_n_vds pair_n_vdsat cmfb_tail_vds cmfb_tail_vdsat > loop_op.txt

set wr_singlescale
set wr_vecnames

* differential, then common mode, each by voltage and by current
alter vprobe_p acmag=1
alter vprobe_n acmag=-1
ac dec 20 1k 100g
let probe_p = i(vprobe_p)
let probe_n = i(vprobe_n)
wrdata loop_dm_voltage.dat amp_outp amp_outn probe_p probe_n

alter vprobe_p acmag=0
alter vprobe_n acmag=0
alter iprobe_p acmag=1
alter iprobe_n acmag=-1
ac dec 20 1k 100g
let probe_p = i(vprobe_p)
let probe_n = i(vprobe_n)
wrdata loop_dm_current.dat amp_outp amp_outn probe_p probe_n

alter iprobe_p acmag=0
alter iprobe_n acmag=0
alter vprobe_p acmag=1
alter vprobe_n acmag=1
ac dec 20 1k 100g
let probe_p = i(vprobe_p)
let probe_n = i(vprobe_n)
wrdata loop_cm_voltage.dat amp_outp amp_outn probe_p probe_n

alter vprobe_p acmag=0
alter vprobe_n acmag=0
alter iprobe_p acmag=1
alter iprobe_n acmag=1
ac dec 20 1k 100g
let probe_p = i(vprobe_p)
let probe_n = i(vprobe_n)
wrdata loop_cm_current.dat amp_outp amp_outn probe_p probe_n

* 0.5 A into each input in antiphase, so that the output difference reads as one side's transimpedance
alter iprobe_p acmag=0
alter iprobe_n acmag=0
alter iin_p acmag=0.5
alter iin_n acmag=-0.5
ac dec 20 1meg 100meg
wrdata loop_zt.dat outp outn
.endc
.end
