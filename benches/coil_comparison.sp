* TIA with its T-coil against the conventional TIA

.include ../circuits/tia.spice
.include ../circuits/tcoil.spice
.include ../circuits/bias.spice
.include photodiode.spice
.param vdd=1.2
.param gain=0
Vsupply vdd 0 {vdd}

* gain line of both TIAs, as the decoder drives it
Vgain gain_drive 0 {gain*vdd}
Rgain gain_drive high 1k

* bias block, one line for each TIA, the other lines on their diodes
Xbias vdd 0 ib_conventional ib_coil ib_pa ib_buf ib_alc bias
XMpa ib_pa ib_pa 0 0 sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ the post-amplifier's ib diode
XMbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ the buffer's ib diode
XMalc ib_alc ib_alc 0 0 sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ the cancellation loop's ib diode

* conventional TIA, photodiode straight on the gate
Iconventional 0 conventional_junction dc 0 ac 1
Xpd_conventional conventional_junction conventional_gate photodiode
Xconventional conventional_gate conventional_gate conventional_out vdd 0 ib_conventional high tia
Cconventional_node conventional_gate 0 71f $ the sink drain and gate wiring of the coil TIA, both on the one node here
Cconventional_out conventional_out 0 177f $ post-amplifier input with its Miller part, and wiring

* TIA behind its T-coil, same loads
Icoil 0 coil_junction dc 0 ac 1
Xpd_coil coil_junction coil_pd photodiode
Xcoil coil_pd coil_tap coil_gate tcoil
Xtia coil_gate coil_tap coil_out vdd 0 ib_coil high tia
Ccoil_pd coil_pd 0 56f $ sink drain and its wiring
Ccoil_gate coil_gate 0 15f $ gate wiring
Ccoil_out coil_out 0 177f $ post-amplifier input with its Miller part, and wiring

.control
* compare the transfers at 50 points a decade
ac dec 50 1e6 1e10
let conventional = vdb(conventional_out)
let coil = vdb(coil_out)
meas ac conventional_zt_dbohm find conventional at=10e6
meas ac coil_zt_dbohm find coil at=10e6
let conventional_edge = conventional_zt_dbohm - 3
let coil_edge = coil_zt_dbohm - 3
meas ac conventional_bw_hz when conventional=$&conventional_edge fall=1 from=10e6
meas ac coil_bw_hz when coil=$&coil_edge fall=1 from=10e6
let conventional_bw_mhz = conventional_bw_hz / 1e6
let coil_bw_mhz = coil_bw_hz / 1e6
print conventional_bw_mhz coil_bw_mhz
wrdata coil_comparison.txt conventional coil

* integrate each TIA's input-referred noise
noise v(conventional_out) iconventional dec 50 1e6 1e9
setplot noise2
let conventional_in_rms_na = inoise_total * 1e9
print conventional_in_rms_na
noise v(coil_out) icoil dec 50 1e6 1e9
setplot noise4
let coil_in_rms_na = inoise_total * 1e9
print coil_in_rms_na
.endc
.end
