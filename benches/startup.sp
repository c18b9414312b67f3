* berlux start-up

.param vdd=1.2
.param powered=0
.include ../circuits/berlux.spice
.include photodiode.spice

* receiver and loads
Xdut pd outp outn vdd 0 berlux
Xpd junction pd photodiode
Iph 0 junction dc 0
Rload outp outn 100
Coutp outp 0 0.2p
Coutn outn 0 0.2p

* supply
* The dc value serves the .op, while each uic transient starts from the pwl value at t = 0.
Vsupply vdd 0 dc {vdd} pwl(0 {powered*vdd} 10u {vdd})

* initial and working states
* A powered start holds the mirror gates off at full supply, because a slow ramp alone never kicks the reference.
.ic v(xdut.xopen.xbias.pmos_gate)={powered*vdd} v(xdut.xopen.xbias.nmos_gate)=0
.nodeset v(xdut.xopen.xbias.pmos_gate)={vdd-0.5} v(xdut.xopen.xbias.nmos_gate)=0.4 v(xdut.xopen.xbias.kick)=0

.options method=gear reltol=1e-4
.save @n.xdut.xopen.xbias.xm5.nsg13_lv_pmos[ids] @n.xdut.xopen.xbias.xm6.nsg13_lv_pmos[ids]
+ @n.xdut.xopen.xbias.xm7.nsg13_lv_pmos[ids] @n.xdut.xopen.xbias.xm8.nsg13_lv_pmos[ids]
+ @n.xdut.xopen.xbias.xm9.nsg13_lv_pmos[ids] @n.xdut.xopen.xbias.xm1.nsg13_lv_nmos[ids]
+ @n.xdut.xopen.xbias.xm10.nsg13_lv_nmos[ids]

.control
set wr_singlescale
set wr_vecnames

* working point from the nodeset
op
let ib_tia = @n.xdut.xopen.xbias.xm5.nsg13_lv_pmos[ids]
let ib_rep = @n.xdut.xopen.xbias.xm6.nsg13_lv_pmos[ids]
let ib_pa = @n.xdut.xopen.xbias.xm7.nsg13_lv_pmos[ids]
let ib_buf = @n.xdut.xopen.xbias.xm8.nsg13_lv_pmos[ids]
let ib_alc = @n.xdut.xopen.xbias.xm9.nsg13_lv_pmos[ids]
let reference = @n.xdut.xopen.xbias.xm1.nsg13_lv_nmos[ids]
let startup = @n.xdut.xopen.xbias.xm10.nsg13_lv_nmos[ids]
wrdata startup_op.txt ib_tia ib_rep ib_pa ib_buf ib_alc reference startup

* start from a supply ramp
tran 10n 30u 0 10n uic
let ib_tia = @n.xdut.xopen.xbias.xm5.nsg13_lv_pmos[ids]
let ib_rep = @n.xdut.xopen.xbias.xm6.nsg13_lv_pmos[ids]
let ib_pa = @n.xdut.xopen.xbias.xm7.nsg13_lv_pmos[ids]
let ib_buf = @n.xdut.xopen.xbias.xm8.nsg13_lv_pmos[ids]
let ib_alc = @n.xdut.xopen.xbias.xm9.nsg13_lv_pmos[ids]
let reference = @n.xdut.xopen.xbias.xm1.nsg13_lv_nmos[ids]
let startup = @n.xdut.xopen.xbias.xm10.nsg13_lv_nmos[ids]
wrdata startup_ramp.txt ib_tia ib_rep ib_pa ib_buf ib_alc reference startup

* start on a powered supply
alterparam powered=1
reset
tran 10n 30u 0 10n uic
let ib_tia = @n.xdut.xopen.xbias.xm5.nsg13_lv_pmos[ids]
let ib_rep = @n.xdut.xopen.xbias.xm6.nsg13_lv_pmos[ids]
let ib_pa = @n.xdut.xopen.xbias.xm7.nsg13_lv_pmos[ids]
let ib_buf = @n.xdut.xopen.xbias.xm8.nsg13_lv_pmos[ids]
let ib_alc = @n.xdut.xopen.xbias.xm9.nsg13_lv_pmos[ids]
let reference = @n.xdut.xopen.xbias.xm1.nsg13_lv_nmos[ids]
let startup = @n.xdut.xopen.xbias.xm10.nsg13_lv_nmos[ids]
wrdata startup_powered.txt ib_tia ib_rep ib_pa ib_buf ib_alc reference startup
.endc

.end
