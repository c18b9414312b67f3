* berlux model with photodiode and load

.include ../../benches/photodiode.spice
.include run_card.spice

* photodiode, model and the 100 ohm load, as in benches/receiver.spice
Xpd junction pd photodiode
Ndut pd outp outn vdd 0 berlux_model
Rload outp outn 100
Cloadp outp 0 0.2p
Cloadn outn 0 0.2p
