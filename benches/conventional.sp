* Conventional shunt-feedback TIA

.param vdd=1.2
.param gain=0
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../circuits/tia.spice
.include photodiode.spice

* supply and bias
Vdd vdd 0 {vdd}
Ibias vdd ib 55u

* gain line, as the decoder drives it
Vgain gain_drive 0 {gain*vdd}
Rgain gain_drive high 1k

* photodiode straight on the gate, no T-coil
Iph 0 junction dc 0 ac 1
Xpd junction gate photodiode
Xtia gate gate out vdd 0 ib high tia

* post-amplifier input pair and wiring
Cout out 0 150f

.control
ac dec 100 1e6 1e10
meas ac conv_zt_dbohm find vdb(out) at=10meg
let level = conv_zt_dbohm - 3
meas ac bandwidth when vdb(out)=$&level fall=1
let conv_bw_mhz = bandwidth / 1e6
print conv_bw_mhz
.endc

.end
