* berlux small return on ambient light

.include receiver.spice
.param vdd=1.2
.param gain=0
Vsupply vdd 0 {vdd}
Vgain gain_drive 0 {gain*vdd}

* Hold 100 uA of ambient light from the operating point, then one 10 uA, 5 ns return with 200 ps edges at 5 ns
Iph 0 junction pwl(0 100u 5n 100u 5.2n 110u 10.2n 110u 10.4n 100u)

.control
tran 0.1n 30n 0 10p
let vdiff = v(outp) - v(outn)

* step over the last 2 ns of the return
meas tran before avg vdiff from=3n to=5n
meas tran top avg vdiff from=8.2n to=10.2n
let zt_dbohm = 20 * log10((top - before) / 10u)
print zt_dbohm

* write the differential output on the 0.1 ns grid
linearize vdiff
wrdata return_small.txt vdiff
.endc
.end
