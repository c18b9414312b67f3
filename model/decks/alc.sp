* berlux cancellation loop for its transconductance

.param gain=0
.include run_header.spice
.include run_netlist.spice
.include run_levels.spice

Vsupply vdd 0 {vdd}
Vgain gain 0 {gain*vdd}
Xbias vdd 0 0 0 0 0 ib_alc bias
Xdecoder gain high vdd 0 decoder
Xalc outp outn sink vdd 0 ib_alc high alc

* Hold the sink at the photodiode node's level
Vsink sink 0 dc {v_pd}

* Sensed output: an ac drive on top of a servo that sets the sink current at DC
* The servo settles on 1 F, so above a few hertz it leaves the loop open. Its tanh keeps the
* operating point search within 0.1 V of differential input.
Vcm cm 0 dc {output_common_mode}
Vdrive drive 0 dc 0 ac 1
Bsum sum drive v=0.1*tanh(v(servo))
Ep outp cm sum 0 0.5
En outn cm sum 0 -0.5
Bservo 0 servo i={sink_current}+i(vsink)
Cservo servo 0 1
* Give the servo a DC path, since near the quiet sink's hand-over its row of the matrix can be empty
Rservo servo 0 1e9

* Start the servo at zero, since with no light its row of the first operating-point matrix is empty
.nodeset v(servo)=0

.control
set wr_singlescale
set wr_vecnames
op
wrdata alc_op.txt i(vsink) v(servo)
ac dec 20 100 1e9
wrdata alc_ac.txt i(vsink)
.endc
.end
