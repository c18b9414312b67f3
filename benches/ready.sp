* berlux ready after power-up

.include receiver.spice
.param vdd=1.2
.param gain=0
.param ambient=100e-6
.csparam light={ambient}
Vsupply vdd 0 pwl(0 0 10u {vdd})
Vgain gain_drive 0 pwl(0 0 10u {gain*vdd})
Iph 0 junction dc {ambient}

* output and the boost's two output currents
.save v(outp) v(outn) @n.xdut.xopen.xalc.xmbuo1.nsg13_lv_pmos[ids] @n.xdut.xopen.xalc.xmbuo2.nsg13_lv_pmos[ids] @n.xdut.xopen.xalc.xmbuo3.nsg13_lv_pmos[ids] @n.xdut.xopen.xalc.xmbuo4.nsg13_lv_pmos[ids] @n.xdut.xopen.xalc.xmbdo.nsg13_lv_nmos[ids]

.control
set missed = 0

* Start every node at 0 V, with the light on and then with none
foreach run light dark
  strcmp lit $run light
  if $lit = 0
    alter @iph[dc] = $&light
  else
    alter @iph[dc] = 0
  end
  tran 2n 18u 0 20n uic
  let vdiff = v(outp) - v(outn)

  * settled level over the last microsecond, and its drift from the one before
  meas tran level avg vdiff from=17u to=18u
  meas tran level_before avg vdiff from=16u to=17u
  let drift = abs(level - level_before)

  * last sample after the ramp outside the 20 mV band around the settled level
  let outside = (abs(vdiff - level) gt 0.02) * (time ge 10u)
  let last_outside = vecmax(outside * time)
  let ready_run_us = abs(vecmax(outside * (time - 10u))) * 1e6

  * boost output current once settled, both sides added
  let boost_up = @n.xdut.xopen.xalc.xmbuo1.nsg13_lv_pmos[ids] + @n.xdut.xopen.xalc.xmbuo2.nsg13_lv_pmos[ids] + @n.xdut.xopen.xalc.xmbuo3.nsg13_lv_pmos[ids] + @n.xdut.xopen.xalc.xmbuo4.nsg13_lv_pmos[ids]
  let boost = abs(boost_up) + abs(@n.xdut.xopen.xalc.xmbdo.nsg13_lv_nmos[ids])
  meas tran boost_settled avg boost from=17u to=18u
  let boost_na = boost_settled * 1e9
  echo "ready: $run run, settled at $&level V, boost $&boost_na nA, ready $&ready_run_us us after the ramp"

  * A run that has not settled 6 us after the ramp, or settled off zero, misses
  if last_outside ge 16u | drift gt 0.002 | abs(level) gt 0.02
    echo "ready: the $run run has not settled within 20 mV of zero 6 us after the ramp"
    set missed = 1
  end
  if $lit = 0
    set light_us = "$&ready_run_us"
    set light_na = "$&boost_na"
  else
    set dark_us = "$&ready_run_us"
    set dark_na = "$&boost_na"
  end
end

* Judge the longer of the two runs
let ready_light_us = $light_us
let ready_dark_us = $dark_us
let boost_light_na = $light_na
let boost_dark_na = $dark_na
print ready_light_us ready_dark_us boost_light_na boost_dark_na
if $missed = 0
  let ready_us = (ready_light_us ge ready_dark_us) * ready_light_us + (ready_light_us lt ready_dark_us) * ready_dark_us
  print ready_us
else
  echo "ready_us = failed"
end
.endc
.end
