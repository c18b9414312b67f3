* berlux start-up

.include receiver.spice
.param vdd=1.2
.param gain=0
.param powered=0
.param zero=0
Iph 0 junction dc 0

* supply
* The dc value serves the .op, while each uic transient starts from the pwl value at t = 0.
Vsupply vdd 0 dc {vdd} pwl(0 {powered*vdd} 10u {vdd})
Vgain gain_drive 0 dc {gain*vdd} pwl(0 {powered*gain*vdd} 10u {gain*vdd})

* zero-current state held from the bench, open until the held operating point
* Leakage in the models starts the reference without its start-up branch, so the branch is shown by the current
* that it drives into the reference while the bench holds both mirror gates off.
Vhold_pmos hold_pmos 0 {vdd}
Vhold_nmos hold_nmos 0 0
Rhold_pmos hold_pmos xdut.xopen.xbias.pmos_gate 1e15
Rhold_nmos hold_nmos xdut.xopen.xbias.nmos_gate 1e15

* initial states, and the working or zero-current state of the operating point
* A powered start holds the mirror gates off at full supply, because a slow ramp alone never kicks the reference.
* The operating point from the zero-current state must also land on the working currents.
.ic v(xdut.xopen.xbias.pmos_gate)={powered*vdd} v(xdut.xopen.xbias.nmos_gate)=0
.nodeset v(xdut.xopen.xbias.pmos_gate)={vdd-0.5+zero*0.5} v(xdut.xopen.xbias.nmos_gate)={0.4-zero*0.4}
+ v(xdut.xopen.xbias.kick)={zero*vdd}

* A relative tolerance of 0.1% reads settling within 3 ns of 0.01% at tt and ss_cold, with longer steps
* wherever the signal path is still moving. trtol=1 holds each step's truncation error to its estimate, not to
* seven times it, so that the step control keeps a usable step while the reference kicks on in a powered start.
.options method=gear reltol=1e-3 trtol=1
.save @n.xdut.xopen.xbias.xm5.nsg13_lv_pmos[ids] @n.xdut.xopen.xbias.xm6.nsg13_lv_pmos[ids]
+ @n.xdut.xopen.xbias.xm7.nsg13_lv_pmos[ids] @n.xdut.xopen.xbias.xm8.nsg13_lv_pmos[ids]
+ @n.xdut.xopen.xbias.xm9.nsg13_lv_pmos[ids] @n.xdut.xopen.xbias.xm1.nsg13_lv_nmos[ids]
+ @n.xdut.xopen.xbias.xm10.nsg13_lv_nmos[ids]

.control
set wr_singlescale
set wr_vecnames

* Take the working point, the point from the zero-current state, a start from a supply ramp and one on a powered supply,
* and last the point with the reference held off
foreach start op zero ramp powered held
  strcmp working $start op
  strcmp from_zero $start zero
  strcmp powered_start $start powered
  strcmp held $start held
  if $working = 0
    op
  end
  if $from_zero = 0
    alterparam zero=1
    reset
    op
  end
  if $held = 0
    alter @rhold_pmos[resistance] = 1
    alter @rhold_nmos[resistance] = 1
    op
  end
  if $working * $from_zero * $held <> 0
    alterparam zero=0
    if $powered_start = 0
      alterparam powered=1
    end
    reset
    tran 40n 21u 0 40n uic
  end

  * collect the ib lines, the reference and the start-up branch
  let ib_tia = @n.xdut.xopen.xbias.xm5.nsg13_lv_pmos[ids]
  let ib_rep = @n.xdut.xopen.xbias.xm6.nsg13_lv_pmos[ids]
  let ib_pa = @n.xdut.xopen.xbias.xm7.nsg13_lv_pmos[ids]
  let ib_buf = @n.xdut.xopen.xbias.xm8.nsg13_lv_pmos[ids]
  let ib_alc = @n.xdut.xopen.xbias.xm9.nsg13_lv_pmos[ids]
  let reference = @n.xdut.xopen.xbias.xm1.nsg13_lv_nmos[ids]
  let startup = @n.xdut.xopen.xbias.xm10.nsg13_lv_nmos[ids]
  set file = startup_{$start}.txt
  wrdata $file ib_tia ib_rep ib_pa ib_buf ib_alc reference startup
end
.endc

.end
