* Receiver with photodiode and load

.include ../circuits/berlux.spice
.include photodiode.spice

* photodiode, receiver and the 100 ohm load
* The deck drives gain_drive, and the pin sees it through 1 kohm and 0.2 pF of board
Xpd junction pd photodiode
Xdut pd outp outn vdd 0 gain berlux
Rgain gain_drive gain 1k
Cgain gain 0 0.2p
Rload outp outn 100
Cloadp outp 0 0.2p
Cloadn outn 0 0.2p
