coquina-rx tia_loop, differential and common-mode loop gain of the TIA

.include benches/tia_front.inc

vsupply vdd_source 0 {vdd}

xfront if_p if_n outp outn vcm ib_tia vdd_source vdd vss tia_front
xamp if_p if_n amp_outp amp_outn cms vcm ib_tia vdd vss tia_amp
xnet if_p if_n outp outn cms vss tia_net

* probes between the amplifier and its feedback and sense network
vprobe_p outp amp_outp dc 0 ac 0
vprobe_n outn amp_outn dc 0 ac 0
iprobe_p vss amp_outp dc 0 ac 0
iprobe_n vss amp_outn dc 0 ac 0

* signal current for the transimpedance
iin_p vss if_p dc 0 ac 0
iin_n vss if_n dc 0 ac 0

.control
op
let tail_vds = @n.xamp.xmt.nsg13_lv_pmos[vds]
let tail_vdsat = @n.xamp.xmt.nsg13_lv_pmos[vdss]
let pair_p_vds = @n.xamp.xm1.nsg13_lv_pmos[vds]
let pair_p_vdsat = @n.xamp.xm1.nsg13_lv_pmos[vdss]
let pair_n_vds = @n.xamp.xm2.nsg13_lv_pmos[vds]
let pair_n_vdsat = @n.xamp.xm2.nsg13_lv_pmos[vdss]
let output_p_vds = @n.xamp.xm3p.nsg13_lv_nmos[vds]
let output_p_vdsat = @n.xamp.xm3p.nsg13_lv_nmos[vdss]
let output_n_vds = @n.xamp.xm3n.nsg13_lv_nmos[vds]
let output_n_vdsat = @n.xamp.xm3n.nsg13_lv_nmos[vdss]
let source_p_vds = @n.xamp.xmsp.nsg13_lv_pmos[vds]
let source_p_vdsat = @n.xamp.xmsp.nsg13_lv_pmos[vdss]
let source_n_vds = @n.xamp.xmsn.nsg13_lv_pmos[vds]
let source_n_vdsat = @n.xamp.xmsn.nsg13_lv_pmos[vdss]
let cmfb_tail_vds = @n.xamp.xmct.nsg13_lv_pmos[vds]
let cmfb_tail_vdsat = @n.xamp.xmct.nsg13_lv_pmos[vdss]
let vcm_level = v(vcm) - v(vss)
print tail_vds tail_vdsat pair_p_vds pair_p_vdsat pair_n_vds pair_n_vdsat > loop_op.txt
print output_p_vds output_p_vdsat output_n_vds output_n_vdsat >> loop_op.txt
print source_p_vds source_p_vdsat source_n_vds source_n_vdsat >> loop_op.txt
print cmfb_tail_vds cmfb_tail_vdsat vcm_level >> loop_op.txt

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
