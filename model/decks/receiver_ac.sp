* berlux receiver transimpedance and bandwidth

.param gain=0
.include run_header.spice
.include receiver.spice
Vsupply vdd 0 {vdd}
Vgain gain_drive 0 {gain*vdd}
Iph 0 junction dc 0 ac 1

* measures of benches/ac.sp
.control
ac dec 50 1e6 1e10
let zt = vdb(outp, outn)
meas ac zt_dbohm find zt at=10e6

* Take the first -3 dB point above 10 MHz, so that an early dip counts as the edge
let edge = zt_dbohm - 3
meas ac bw_hz when zt=$&edge fall=1 from=10e6
let bw_mhz = bw_hz / 1e6
print bw_mhz
.endc
.end
