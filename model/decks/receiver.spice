* berlux receiver with photodiode and load

.include run_netlist.spice
.include ../../benches/photodiode.spice

* photodiode, receiver and the 100 ohm load, as in benches/receiver.spice
Xpd junction pd photodiode
Xdut pd outp outn vdd 0 gain berlux
Rgain gain_drive gain 1k
Cgain gain 0 0.2p
Rload outp outn 100
Cloadp outp 0 0.2p
Cloadn outn 0 0.2p
