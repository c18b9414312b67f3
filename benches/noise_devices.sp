* berlux noise by device

.include receiver.spice
.param vdd=1.2
.param gain=0
.param fstop=1e9
.csparam stop_hz={fstop}
Vsupply vdd 0 {vdd}
Vgain gain_drive 0 {gain*vdd}
Iph 0 junction dc 0 ac 1

.control
* Ask for a summary so that noise2 holds every device's input-referred integral
noise v(outp, outn) iph dec 50 1e6 $&stop_hz 1
setplot noise2
let in_rms_na = inoise_total * 1e9
print in_rms_na
set filetype=ascii
write noise_devices.raw
.endc
.end
