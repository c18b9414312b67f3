* berlux input-referred noise

.include receiver.spice
.param vdd=1.2
.param ambient=0
Vsupply vdd 0 {vdd}
Iph 0 junction dc {ambient} ac 1

.control
noise v(outp, outn) iph dec 50 1e6 1e9
let in_rms_na = inoise_total * 1e9
print in_rms_na
.endc
.end
