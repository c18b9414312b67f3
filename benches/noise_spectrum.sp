* berlux input-referred noise spectrum

.include receiver.spice
.param vdd=1.2
.param gain=0
.param ambient=0
Vsupply vdd 0 {vdd}
Vgain gain_drive 0 {gain*vdd}
Iph 0 junction dc {ambient} ac 1

.control
* integrate over the noise row's band
noise v(outp, outn) iph dec 50 1e6 1e9
let in_rms_na = inoise_total * 1e9
print in_rms_na

* extend to 5 GHz, past the receiver's roll-off, and keep the spectrum
noise v(outp, outn) iph dec 50 1e6 5e9
let in_wide_rms_na = inoise_total * 1e9
print in_wide_rms_na
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise_spectrum.txt inoise_spectrum onoise_spectrum
.endc
.end
