* berlux bandwidth with the gain switches' well capacitance

* The kit's extraction carries no n-well capacitance, so each gain switch's well (1.94 um by 11.72 um,
* 22.7 um2 and 27.3 um around, on its TIA's output) is added as the kit's n-well to substrate diode.
.include receiver.spice
.param vdd=1.2
.param gain=0
Vsupply vdd 0 {vdd}
Vgain gain_drive 0 {gain*vdd}
Iph 0 junction dc 0 ac 1
XDwell_main xdut.xopen.xcore.tia_out 0 ddnwpsub w=1.94u l=11.72u
XDwell_replica xdut.xopen.xcore.xreplica_out 0 ddnwpsub w=1.94u l=11.72u

.control
* A misspelt node would leave a well floating on its own, so check that both sit at a TIA output
op
let output_level = min(v(xdut.xopen.xcore.tia_out), v(xdut.xopen.xcore.xreplica_out))
if output_level < 0.3
  echo "bw_mhz = failed"
  quit
end

ac dec 50 1e6 1e10
let zt = vdb(outp, outn)
meas ac zt_dbohm find zt at=10e6

* Take the first -3 dB point above 10 MHz, as the ac bench does
let edge = zt_dbohm - 3
meas ac bw_hz when zt=$&edge fall=1 from=10e6
let bw_mhz = bw_hz / 1e6
print bw_mhz
.endc
.end
