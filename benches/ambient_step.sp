* berlux recovery from an ambient-light step

.include receiver.spice
.param vdd=1.2
.param gain=0
Vsupply vdd 0 {vdd}
Vgain gain_drive 0 {gain*vdd}

* Step 100 uA of ambient light on at 2 us and off at 32 us, each in 200 ps
Iph 0 junction pwl(0 0 2u 0 2.0002u 100u 32u 100u 32.0002u 0)

.control
tran 1n 62u 0 5n
let vdiff = v(outp) - v(outn)

* baseline just before each step, and the level at the end of each window
meas tran base_up avg vdiff from=1.5u to=2u
meas tran base_down avg vdiff from=31.5u to=32u
meas tran end_up avg vdiff from=31.9u to=32u
meas tran end_down avg vdiff from=61.9u to=62u

* last exit from the 20 mV band after each step
let outside_up = abs(vdiff - base_up) - 0.02
let outside_down = abs(vdiff - base_down) - 0.02
meas tran last_up when outside_up=0 cross=last from=2u to=32u
meas tran last_down when outside_down=0 cross=last from=32u to=62u

* A window that ends outside the band has not recovered, so its figure fails
if abs(end_up - base_up) < 0.02
  let up_recovery_us = (last_up - 2.0002u) * 1e6
  print up_recovery_us
else
  echo "ambient_step: the output is still more than 20 mV from its baseline 30 us after the step up"
  echo "up_recovery_us = failed"
end
if abs(end_down - base_down) < 0.02
  let down_recovery_us = (last_down - 32.0002u) * 1e6
  print down_recovery_us
else
  echo "ambient_step: the output is still more than 20 mV from its baseline 30 us after the step down"
  echo "down_recovery_us = failed"
end
.endc
.end
