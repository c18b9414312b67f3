* berlux input device and tail at the operating point

* Device names exist on the schematic core only, so signoff runs this deck with --schematic
.include receiver.spice
.param vdd=1.2
.param gain=0
Vsupply vdd 0 {vdd}
Vgain gain_drive 0 {gain*vdd}
Iph 0 junction dc 0

.control
* main TIA's input device and bleed, no light
op
let xm1_ma = @n.xdut.xopen.xcore.xmain.xm1.nsg13_lv_nmos[ids] * 1e3
let xm1_gm_ms = @n.xdut.xopen.xcore.xmain.xm1.nsg13_lv_nmos[gm] * 1e3
let xm1_gm_id = xm1_gm_ms / xm1_ma
let xm2_ma = @n.xdut.xopen.xcore.xmain.xm2.nsg13_lv_pmos[ids] * 1e3

* first post-amplifier tail against its saturation voltage
let stage1_tail_vdsat_v = @n.xdut.xopen.xcore.xpostamp.xmtail1.nsg13_lv_nmos[vdss]
let stage1_tail_room_v = v(xdut.xopen.xcore.xpostamp.tail1) - stage1_tail_vdsat_v
print xm1_ma xm1_gm_ms xm1_gm_id xm2_ma stage1_tail_vdsat_v stage1_tail_room_v

* repeat the TIA with 100 uA of ambient light
alter @iph[dc] = 100u
op
let xm1_ambient_ma = @n.xdut.xopen.xcore.xmain.xm1.nsg13_lv_nmos[ids] * 1e3
let xm1_ambient_gm_ms = @n.xdut.xopen.xcore.xmain.xm1.nsg13_lv_nmos[gm] * 1e3
let xm2_ambient_ma = @n.xdut.xopen.xcore.xmain.xm2.nsg13_lv_pmos[ids] * 1e3
print xm1_ambient_ma xm1_ambient_gm_ms xm2_ambient_ma
.endc
.end
