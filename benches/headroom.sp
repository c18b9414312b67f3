* berlux headroom at the operating point

.include receiver.spice
.param vdd=1.2
.param gain=0
Vsupply vdd 0 {vdd}
Vgain gain_drive 0 {gain*vdd}
Iph 0 junction dc 0

.control
op

* TIA and post-amplifier nodes of the extracted core
let tia_gate_v = v(xdut.xopen.gate)
let tia_out_v = v(xdut.xopen.xcore.tia_out)
let tia_load_drop_v = v(vdd) - tia_out_v
let stage1_tail_v = v(xdut.xopen.xcore.xpostamp_tail1)
let stage2_tail_v = v(xdut.xopen.xcore.xpostamp_tail2)
let stage1_outp_v = v(xdut.xopen.xcore.xpostamp_midp)
let stage1_outn_v = v(xdut.xopen.xcore.xpostamp_midn)
let stage2_outp_v = v(xdut.xopen.post_p)
let stage2_outn_v = v(xdut.xopen.post_n)
let buffer_cm_v = (v(outp) + v(outn)) / 2
print tia_gate_v tia_out_v tia_load_drop_v stage1_tail_v stage2_tail_v
print stage1_outp_v stage1_outn_v stage2_outp_v stage2_outn_v buffer_cm_v

* Sum each bias branch as diode voltage plus the saturation voltage of the source above it
let core_nmos_branch_v = v(xdut.xopen.xbias.nmos_gate) + abs(@n.xdut.xopen.xbias.xm4.nsg13_lv_pmos[vdss])
let core_pmos_branch_v = v(vdd) - v(xdut.xopen.xbias.pmos_gate) + @n.xdut.xopen.xbias.xm2.nsg13_lv_nmos[vdss] + v(xdut.xopen.xbias.degen)
let ib_tia_branch_v = v(xdut.xopen.ib_tia) + abs(@n.xdut.xopen.xbias.xm5.nsg13_lv_pmos[vdss])
let ib_rep_branch_v = v(xdut.xopen.ib_rep) + abs(@n.xdut.xopen.xbias.xm6.nsg13_lv_pmos[vdss])
let ib_pa_branch_v = v(xdut.xopen.ib_pa) + abs(@n.xdut.xopen.xbias.xm7.nsg13_lv_pmos[vdss])
let ib_buf_branch_v = v(xdut.xopen.ib_buf) + abs(@n.xdut.xopen.xbias.xm8.nsg13_lv_pmos[vdss])
let ib_alc_branch_v = v(xdut.xopen.ib_alc) + abs(@n.xdut.xopen.xbias.xm9.nsg13_lv_pmos[vdss])
print core_nmos_branch_v core_pmos_branch_v ib_tia_branch_v ib_rep_branch_v ib_pa_branch_v ib_buf_branch_v ib_alc_branch_v

* cancellation OTA pair devices and their folding sources
let ota_pair_a_vds_v = v(xdut.xopen.xalc.folda) - v(xdut.xopen.xalc.tail)
let ota_pair_b_vds_v = v(xdut.xopen.xalc.foldb) - v(xdut.xopen.xalc.tail)
let ota_source_a_vsd_v = v(vdd) - v(xdut.xopen.xalc.folda)
let ota_source_b_vsd_v = v(vdd) - v(xdut.xopen.xalc.foldb)
let sink_gate_dark_v = v(xdut.xopen.xalc.gate)
let sink_gate_dark_margin_v = v(vdd) - sink_gate_dark_v
print ota_pair_a_vds_v ota_pair_b_vds_v ota_source_a_vsd_v ota_source_b_vsd_v sink_gate_dark_v sink_gate_dark_margin_v

* repeat the sink gate with 100 uA of ambient light
alter @iph[dc] = 100u
op
let sink_gate_ambient_v = v(xdut.xopen.xalc.gate)
let sink_gate_ambient_margin_v = v(vdd) - sink_gate_ambient_v
print sink_gate_ambient_v sink_gate_ambient_margin_v
.endc
.end
