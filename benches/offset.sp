* berlux output offset under ambient light

.include receiver.spice
.param vdd=1.2
.param gain=0
.param ambient=100e-6
Vsupply vdd 0 {vdd}
Vgain gain_drive 0 {gain*vdd}
Iph 0 junction dc {ambient}

.control
* Read the given gain, then the high gain, in the one mismatch sample
op
let vos_mv = (v(outp) - v(outn)) * 1000
print vos_mv

* Drive the gain pin high on the loaded circuit, which skips a second parse of the kit's models
let pin_high = v(vdd)
alter vgain dc = $&pin_high
op
let vos_high_mv = (v(outp) - v(outn)) * 1000
print vos_high_mv
.endc
.end
