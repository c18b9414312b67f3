* berlux overload recovery

.include receiver.spice
.param vdd=1.2
.param gain=0
Vsupply vdd 0 {vdd}
Vgain gain_drive 0 {gain*vdd}

* Apply 1 mA for 10 ns with 200 ps edges at 20 ns
Iph 0 junction pwl(0 0 20n 0 20.2n 1m 30.2n 1m 30.4n 0)

.control
* Limit steps to 100 ps, which reads recovery within 0.03 ns and stress within 1 mV of 20 ps steps
tran 10p 320n 0 100p
let vdiff = v(outp) - v(outn)

* recovery to within 10% of the peak excursion from the settled output
meas tran settled_v avg vdiff from=270n to=320n
let excursion = abs(vdiff - settled_v)
meas tran peak_v max excursion from=20n to=320n
let outside = excursion - 0.1 * peak_v
meas tran last_outside when outside=0 cross=last from=20n to=320n
let recovery_ns = (last_outside - 30.4n) * 1e9
print recovery_ns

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
