* berlux transimpedance and noise curves

.include receiver.spice
.param vdd=1.2
.param gain=0
Vsupply vdd 0 {vdd}
Vgain gain_drive 0 {gain*vdd}
Iph 0 junction dc 0 ac 1

.control
* write the transimpedance at 50 points a decade, as the ac bench does
ac dec 50 1e6 1e10
let zt = vdb(outp, outn)
meas ac zt_dbohm find zt at=10e6
let edge = zt_dbohm - 3
meas ac bw_hz when zt=$&edge fall=1 from=10e6
let bw_mhz = bw_hz / 1e6
print bw_mhz
wrdata transimpedance.txt zt

* write the group delay, and its spread from 10 MHz to 1 GHz
* The sweep's 1 GHz point can round to just above 1e9, so the window ends at 1.001 GHz to keep it.
let delay = -deriv(cph(v(outp, outn))) / (2 * pi)
meas ac delay_max max delay from=10e6 to=1.001e9
meas ac delay_min min delay from=10e6 to=1.001e9
let delay_spread_ps = (delay_max - delay_min) * 1e12
print delay_spread_ps

* and within the band, from 10 MHz to the -3 dB point
meas ac band_max max delay from=10e6 to=$&bw_hz
meas ac band_min min delay from=10e6 to=$&bw_hz
let delay_band_spread_ps = (band_max - band_min) * 1e12
print delay_band_spread_ps
wrdata group_delay.txt delay

* write the input-referred noise density as the noise bench sweeps it
noise v(outp, outn) iph dec 50 1e6 1e9
setplot noise1
wrdata noise_density.txt inoise_spectrum
setplot noise2
let in_rms_na = inoise_total * 1e9
print in_rms_na
.endc
.end
