* berlux buffer for its fit

.param gain=0
.include run_header.spice
.include run_netlist.spice
.include run_levels.spice

* Feed the output stage from its own supply, so that its current is the tail's
Vsupply vdd 0 {vdd}
Vbuffer vdd_buffer 0 {vdd}
Xbias vdd 0 0 0 0 ib_buf 0 bias
Xbuffer inp inn outp outn vdd_buffer 0 ib_buf buffer

* load, and the receiver's own wire loads at the outputs, as in benches/receiver.spice and berlux_open
Rload outp outn 100
Cloadp outp 0 0.2p
Cloadn outn 0 0.2p
Cw_outp outp 0 30f
Cw_outn outn 0 30f

* differential drive at the post-amplifier's output common mode
Vcm cm 0 dc {post_common_mode}
Vdrive drive 0 dc 0 ac 1
Ep inp cm drive 0 0.5
En inn cm drive 0 -0.5

* differential test current for the output impedance
Itest outn outp dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op
wrdata buffer_op.txt v(outp) v(outn) i(vbuffer)
ac dec 50 1e6 1e11
wrdata buffer_ac.txt v(outp) v(outn)
alter @vdrive[acmag]=0
alter @itest[acmag]=1
ac dec 50 1e6 1e11
wrdata buffer_impedance.txt v(outp) v(outn)
* Sweep over what the post-amplifier can deliver
dc vdrive -0.5 0.5 0.01
wrdata buffer_sweep.txt v(outp) v(outn)
.endc
.end
