* Receiver with photodiode and load

.include ../circuits/berlux.spice
.include photodiode.spice

* photodiode, receiver and the 100 ohm load
Xpd junction pd photodiode
Xdut pd outp outn vdd 0 berlux
Rload outp outn 100
Cloadp outp 0 0.2p
Cloadn outn 0 0.2p
