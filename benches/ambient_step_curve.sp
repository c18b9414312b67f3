* berlux ambient step waveform

.include receiver.spice
.param vdd=1.2
.param gain=0
Vsupply vdd 0 {vdd}
Vgain gain_drive 0 {gain*vdd}

* Repeat the ambient step bench's 100 uA of light, on at 1 us and off at 6 us, each edge in 200 ps
Iph 0 junction pwl(0 0 1u 0 1.0002u 100u 6u 100u 6.0002u 0)

.control
* The 1 ns step sets the grid of linearize, as the bench runs
tran 1n 11u 0 10n
let vdiff = v(outp) - v(outn)
meas tran base_up avg vdiff from=0.5u to=1u
meas tran peak_up max vdiff from=1u to=6u
meas tran trough_down min vdiff from=6u to=11u

* write the differential output on the 1 ns grid
linearize vdiff
wrdata ambient_step.txt vdiff
.endc
.end
