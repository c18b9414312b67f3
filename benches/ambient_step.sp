* berlux recovery from an ambient-light step

.include receiver.spice
.param vdd=1.2
.param gain=0
Vsupply vdd 0 {vdd}
Vgain gain_drive 0 {gain*vdd}

* Step 100 uA of ambient light on at 1 us and off at 6 us, each in 200 ps
Iph 0 junction pwl(0 0 1u 0 1.0002u 100u 6u 100u 6.0002u 0)

.control
tran 1n 11u 0 10n
let vdiff = v(outp) - v(outn)

* baseline just before each step, and the level at the end of each window
meas tran base_up avg vdiff from=0.5u to=1u
meas tran base_down avg vdiff from=5.5u to=6u
meas tran end_up avg vdiff from=5.9u to=6u
meas tran end_down avg vdiff from=10.9u to=11u

* last exit from the 20 mV band after each step
let outside_up = abs(vdiff - base_up) - 0.02
let outside_down = abs(vdiff - base_down) - 0.02
meas tran last_up when outside_up=0 cross=last from=1u to=6u
meas tran last_down when outside_down=0 cross=last from=6u to=11u

* A window that ends outside the band has not recovered, so its figure fails
let recovered = 1
if abs(end_up - base_up) < 0.02
  let up_recovery_us = (last_up - 1.0002u) * 1e6
  print up_recovery_us
else
  echo "ambient_step: the output is still more than 20 mV from its baseline 5 us after the step up"
  echo "up_recovery_us = failed"
  let recovered = 0
end
if abs(end_down - base_down) < 0.02
  let down_recovery_us = (last_down - 6.0002u) * 1e6
  print down_recovery_us
else
  echo "ambient_step: the output is still more than 20 mV from its baseline 5 us after the step down"
  echo "down_recovery_us = failed"
  let recovered = 0
end

* Judge the longer of the two steps
if recovered
  let recovery_us = (up_recovery_us ge down_recovery_us) * up_recovery_us + (up_recovery_us lt down_recovery_us) * down_recovery_us
  print recovery_us
else
  echo "recovery_us = failed"
end
.endc
.end
