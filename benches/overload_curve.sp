* berlux overload waveform

.include receiver.spice
.param vdd=1.2
.param gain=0
Vsupply vdd 0 {vdd}
Vgain gain_drive 0 {gain*vdd}

* Apply the overload bench's 1 mA, 10 ns pulse with 200 ps edges, here at 100 ns
Iph 0 junction pwl(0 0 100n 0 100.2n 1m 110.2n 1m 110.4n 0)

.control
tran 1n 400n 0 20p
let vdiff = v(outp) - v(outn)
meas tran peak_v max vdiff from=100n to=400n
meas tran trough_v min vdiff from=100n to=400n

* write the differential output on the 1 ns grid
linearize vdiff
wrdata overload.txt vdiff
.endc
.end
