* berlux receiver for the block fits

* The run folder holds the run_*.spice files, which model/fit.py writes for each corner and gain
.param gain=0
.include run_header.spice
.include run_netlist.spice
.include ../../benches/photodiode.spice

* photodiode, receiver and the 100 ohm load, as in benches/receiver.spice
Xpd junction pd photodiode_quiet
Xdut pd outp outn vdd 0 gain berlux
Rgain gain_drive gain 1k
Cgain gain 0 0.2p
Rload outp outn 100
Cloadp outp 0 0.2p
Cloadn outn 0 0.2p

* Keep the photodiode's series resistor quiet, since the testbench around the model adds its noise again
.subckt photodiode_quiet junction pd
Cpd junction 0 0.5p
Rseries junction pd 20 noisy=0
.ends photodiode_quiet

* second photodiode into the model's input resistance, for the input pole that the model adds
Icopy 0 copy_junction dc 0 ac 1
Xcopy copy_junction copy_pd photodiode
Rcopy copy_pd 0 1

Vsupply vdd 0 {vdd}
Vgain gain_drive 0 {gain*vdd}
Iph 0 junction dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
op
wrdata fit_op.txt v(pd) i(vsupply) v(xdut.xopen.post_p) v(xdut.xopen.post_n) v(xdut.xopen.high)
ac dec 50 1e6 1e10
wrdata fit_ac.txt v(xdut.xopen.xcore.tia_out) v(xdut.xopen.xcore.reference) v(xdut.xopen.post_p) v(xdut.xopen.post_n) v(copy_pd)
noise v(xdut.xopen.xcore.tia_out, xdut.xopen.xcore.reference) iph dec 50 1e6 3e9
setplot noise1
wrdata fit_noise.txt inoise_spectrum
.endc
.end
