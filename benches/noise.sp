* berlux input-referred noise

.include receiver.spice
.param vdd=1.2
.param gain=0
.param ambient=0
.param fstop=1e9
.csparam stop_hz={fstop}
Vsupply vdd 0 {vdd}
Vgain gain_drive 0 {gain*vdd}
Iph 0 junction dc {ambient} ac 1

.control
noise v(outp, outn) iph dec 50 1e6 $&stop_hz
let in_rms_na = inoise_total * 1e9
print in_rms_na
.endc
.end
