* berlux lidar returns without noise

.include receiver.spice
.param vdd=1.2
.param gain=0
.param ambient=100e-6
Vsupply vdd 0 {vdd}
Vgain gain_drive 0 {gain*vdd}

* Add returns of 1 uA, 10 uA, 100 uA and 1 mA to the ambient, 3 ns at half height with 1 ns edges, 200 ns apart
* The 1 uA return keeps the high gain's output well inside its 0.2 V limit
Iph 0 source pwl(0 {ambient}
+ 50n {ambient} 51n {ambient+1u} 53n {ambient+1u} 54n {ambient}
+ 250n {ambient} 251n {ambient+10u} 253n {ambient+10u} 254n {ambient}
+ 450n {ambient} 451n {ambient+100u} 453n {ambient+100u} 454n {ambient}
+ 650n {ambient} 651n {ambient+1m} 653n {ambient+1m} 654n {ambient})
Vsense source junction 0

.control
* Start from the operating point with the ambient on, and keep 10 ps steps throughout
tran 10p 720n 0 10p
let vdiff = v(outp) - v(outn)
let iph = i(vsense)
meas tran baseline_v avg vdiff from=30n to=50n
let baseline_mv = baseline_v * 1e3
print baseline_mv
set wr_singlescale
set wr_vecnames
wrdata lidar_check.txt vdiff iph
.endc
.end
