* berlux gain switching waveform

.include receiver.spice
.param vdd=1.2
.param gain=0
Vsupply vdd 0 {vdd}

* Repeat the gain switching bench's 100 uA of light and its 2 uA, 20 ns returns
Iph 0 junction pwl(0 100u 0.4u 100u 0.4002u 102u 0.42u 102u 0.4202u 100u
+ 7.2u 100u 7.2002u 102u 7.22u 102u 7.2202u 100u
+ 14.2u 100u 14.2002u 102u 14.22u 102u 14.2202u 100u)

* Toggle the pin to the other gain at 1 us and back at 8 us, each edge in 1 ns
Vgain gain_drive 0 pwl(0 {gain*vdd} 1u {gain*vdd} 1.001u {(1-gain)*vdd} 8u {(1-gain)*vdd} 8.001u {gain*vdd})
.save v(outp) v(outn)

.control
* Start from the settled operating point
tran 1n 14.3u 0 5n
let vdiff = v(outp) - v(outn)
meas tran base_start avg vdiff from=0.8u to=1u
meas tran glitch_high max vdiff from=1u to=7u
meas tran glitch_low min vdiff from=1u to=7u

* Write the simulator's own time points, because the glitch after each edge is narrower than 1 ns and a linear
* grid misses its peak
wrdata gain_switch.txt vdiff
.endc
.end
