* berlux gain switching under ambient light

.include receiver.spice
.param vdd=1.2
.param gain=0
Vsupply vdd 0 {vdd}
Iph 0 junction dc 100u

* Toggle the pin to the other gain at 1 us and back at 8 us, each edge in 1 ns
Vgain gain_drive 0 pwl(0 {gain*vdd} 1u {gain*vdd} 1.001u {(1-gain)*vdd} 8u {(1-gain)*vdd} 8.001u {gain*vdd})

.control
* Start from the settled operating point, with steps of at most 2 ns
tran 1n 15u 0 2n
let vdiff = v(outp) - v(outn)

* baseline over the last 0.5 us of each segment, and the level just before it
meas tran base_first avg vdiff from=7.5u to=8u
meas tran base_second avg vdiff from=14.5u to=15u
meas tran before_first avg vdiff from=7u to=7.5u
meas tran before_second avg vdiff from=14u to=14.5u

* last sample outside the 20 mV band after each edge
let outside_first = (abs(vdiff - base_first) gt 0.02) * (time ge 1u) * (time lt 8u)
let outside_second = (abs(vdiff - base_second) gt 0.02) * (time ge 8u)
let last_first = vecmax(time * outside_first)
let last_second = vecmax(time * outside_second)
let settle_first = (last_first gt 1u) * (last_first - 1u) * 1e6
let settle_second = (last_second gt 8u) * (last_second - 8u) * 1e6
echo "gain_switch: baselines $&base_first V and $&base_second V, settled $&settle_first us and $&settle_second us after the edges"

* A loop that leaves the output off zero, still drifting, or outside the band in the last 1.5 us fails the figure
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
  if abs(base) < 0.02 & abs(drift) < 0.005 & settle_us < 5.5
    print settle_us
  else
    echo "gain_switch: the output did not settle near zero within 5.5 us of the $toggle edge"
    echo "settle_us = failed"
  end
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
