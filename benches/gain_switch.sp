* berlux gain switching under ambient light

.include receiver.spice
.param vdd=1.2
.param gain=0
.csparam start_gain={gain}
Vsupply vdd 0 {vdd}

* 100 uA of ambient light, with a 2 uA return of 20 ns near the end of each gain segment
Iph 0 junction pwl(0 100u 0.4u 100u 0.4002u 102u 0.42u 102u 0.4202u 100u
+ 7.2u 100u 7.2002u 102u 7.22u 102u 7.2202u 100u
+ 14.2u 100u 14.2002u 102u 14.22u 102u 14.2202u 100u)

* Toggle the pin to the other gain at 1 us and back at 8 us, each edge in 1 ns
Vgain gain_drive 0 pwl(0 {gain*vdd} 1u {gain*vdd} 1.001u {(1-gain)*vdd} 8u {(1-gain)*vdd} 8.001u {gain*vdd})

.control
* Start from the settled operating point
* Steps of at most 5 ns read the settling within 0.01 us and the glitch within 0.2 mV of 2 ns steps.
tran 1n 14.3u 0 5n
let vdiff = v(outp) - v(outn)

* baseline before the first edge, over the last 0.5 us of each settling window, and the level just before it
meas tran base_start avg vdiff from=0.8u to=1u
meas tran base_first avg vdiff from=6.5u to=7u
meas tran base_second avg vdiff from=13.5u to=14u
meas tran before_first avg vdiff from=6u to=6.5u
meas tran before_second avg vdiff from=13u to=13.5u

* last sample outside the 20 mV band after each edge, up to the segment's return
let outside_first = (abs(vdiff - base_first) gt 0.02) * (time ge 1u) * (time lt 7u)
let outside_second = (abs(vdiff - base_second) gt 0.02) * (time ge 8u) * (time lt 14u)
let last_first = vecmax(time * outside_first)
let last_second = vecmax(time * outside_second)
let settle_first = (last_first gt 1u) * (last_first - 1u) * 1e6
let settle_second = (last_second gt 8u) * (last_second - 8u) * 1e6
echo "gain_switch: baselines $&base_first V and $&base_second V, settled $&settle_first us and $&settle_second us after the edges"

* A loop that leaves the output off zero, still drifting, or outside the band 5 us after the edge fails the figure
foreach toggle first second
  strcmp second_toggle $toggle second
  if $second_toggle ne 0
    let base = base_first
    let drift = before_first - base_first
    let settle_us = settle_first
  else
    let base = base_second
    let drift = before_second - base_second
    let settle_us = settle_second
  end
  if abs(base) < 0.02 & abs(drift) < 0.005 & settle_us < 5
    print settle_us
  else
    echo "gain_switch: the output did not settle near zero within 5 us of the $toggle edge"
    echo "settle_us = failed"
  end
end

* glitch after each edge, from the baseline of the gain before it
let glitch_first = abs(vdiff - base_start)
let glitch_second = abs(vdiff - base_first)
meas tran glitch_first_peak max glitch_first from=1u to=7u
meas tran glitch_second_peak max glitch_second from=8u to=14u
let glitch_first_mv = glitch_first_peak * 1000
let glitch_second_mv = glitch_second_peak * 1000
print glitch_first_mv glitch_second_mv

* transimpedance of each segment's return, averaged over its last 10 ns
meas tran level_start avg vdiff from=0.39u to=0.4u
meas tran top_start avg vdiff from=0.41u to=0.42u
meas tran level_toggled avg vdiff from=7.19u to=7.2u
meas tran top_toggled avg vdiff from=7.21u to=7.22u
meas tran level_back avg vdiff from=14.19u to=14.2u
meas tran top_back avg vdiff from=14.21u to=14.22u
let zt_start = top_start - level_start
let zt_toggled = top_toggled - level_toggled
let zt_back = top_back - level_back

* The high gain's segment less the specified gain's, after each edge; a return of the wrong sign fails the figure
if zt_start > 0 & zt_toggled > 0 & zt_back > 0
  let zt_start_dbohm = 20 * log10(zt_start / 2u)
  let zt_toggled_dbohm = 20 * log10(zt_toggled / 2u)
  let zt_back_dbohm = 20 * log10(zt_back / 2u)
  print zt_start_dbohm zt_toggled_dbohm zt_back_dbohm
  let sign = 1 - 2 * start_gain
  let step_up = sign * (zt_toggled_dbohm - zt_start_dbohm)
  let step_down = sign * (zt_toggled_dbohm - zt_back_dbohm)
  let step_db = (step_up lt step_down) * step_up + (step_up ge step_down) * step_down
  print step_db
else
  echo "gain_switch: a return stepped the wrong way or not at all"
  echo "step_db = failed"
end

* highest voltage across the input device and at the photodiode node
meas tran gate_peak max v(xdut.xopen.gate)
let gate_drain = v(xdut.xopen.gate) - v(xdut.xopen.xcore.tia_out)
meas tran gate_drain_peak max gate_drain
meas tran photodiode_peak max v(pd)
let vstress_v = (gate_peak ge photodiode_peak) * gate_peak + (gate_peak lt photodiode_peak) * photodiode_peak
let vstress_v = (vstress_v ge gate_drain_peak) * vstress_v + (vstress_v lt gate_drain_peak) * gate_drain_peak
print vstress_v
.endc
.end
