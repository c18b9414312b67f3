* berlux model ambient light cancellation

.param gain=0
.param ambient=100e-6
.include run_header.spice
.include model_receiver.spice
.csparam ambient_dc={ambient}
Vsupply vdd 0 {vdd}
Iph 0 junction dc 0 ac 1

* measures of benches/ambient.sp
.control
pre_osdi berlux.osdi

* measure with no light
ac dec 20 100 1e8
let zt = vdb(outp, outn)
meas ac zt_dark find zt at=10e6
set dark = $&zt_dark

* measure under ambient light
alter @iph[dc]=$&ambient_dc
ac dec 20 100 1e8
let zt = vdb(outp, outn)
meas ac zt_light find zt at=10e6
let loss_db = $dark - zt_light
print loss_db

* Find the lower edge as a rising crossing, which a loop that never acts does not have
let edge = zt_light - 3
meas ac fhp_hz when zt=$&edge rise=1
let fhp_khz = fhp_hz / 1e3
print fhp_khz
.endc
.end
