* berlux supply rejection

.include receiver.spice
.param vdd=1.2
.param gain=0
Vsupply vdd 0 dc {vdd} ac 1
Vgain gain_drive 0 {gain*vdd}
Iph 0 junction dc 0

.control
ac dec 20 1e6 3e9

* rejection from the supply to the differential output, positive where the output is smaller
let psrr_db = -vdb(outp, outn)
meas ac psrr_1mhz_db find psrr_db at=1e6
meas ac psrr_100mhz_db find psrr_db at=100e6
meas ac psrr_1ghz_db find psrr_db at=1e9
meas ac psrr_min_db min psrr_db

* least rejection in band and above it
meas ac band_db min psrr_db from=1e6 to=100e6
meas ac high_db min psrr_db from=100e6 to=3e9

wrdata supply_rejection.txt psrr_db

* supply ripple referred to the input, through the transimpedance at each frequency
let supply_gain = mag(v(outp) - v(outn))
alter @vsupply[acmag]=0
alter @iph[acmag]=1
ac dec 20 1e6 3e9
let input_ua_per_mv = ac1.supply_gain / mag(v(outp) - v(outn)) * 1e3
meas ac input_1ghz_ua_per_mv find input_ua_per_mv at=1e9
meas ac input_100mhz_ua_per_mv find input_ua_per_mv at=100e6
.endc
.end
