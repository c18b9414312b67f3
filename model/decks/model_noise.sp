* berlux model input-referred noise

.param gain=0
.param ambient=0
.param fstop=1e9
.include run_header.spice
.include model_receiver.spice
.csparam stop_hz={fstop}
Vsupply vdd 0 {vdd}
Iph 0 junction dc {ambient} ac 1

* measures of benches/noise.sp
.control
pre_osdi berlux.osdi
noise v(outp, outn) iph dec 50 1e6 $&stop_hz
let in_rms_na = inoise_total * 1e9
print in_rms_na
.endc
.end
