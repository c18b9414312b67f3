* berlux supply power

.include receiver.spice
.param vdd=1.2
.param gain=0
Vsupply vdd 0 {vdd}
Vgain gain_drive 0 {gain*vdd}
Iph 0 junction dc 0

.control
tran 1n 2u
let supply_power = -v(vdd) * i(vsupply)
meas tran mean_power avg supply_power from=1.5u to=2u
let p_mw = mean_power * 1000
print p_mw
.endc
.end
