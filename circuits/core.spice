* Receiver core

.subckt core gate fb rgate rfb outp outn vdd vss ib_tia ib_rep ib_pa high

* main and replica TIAs
Xmain gate fb tia_out vdd vss ib_tia high tia
Xreplica rgate rfb replica_out vdd vss ib_rep high tia
XCdummy rgate vss cap_cmim w=18.26u l=18.26u   $ 0.5 pF: the photodiode's capacitance, so that both TIAs sit at one operating point

* replica low-pass
XRlowpass replica_out reference vss rhigh w=1u l=4.9u b=0   $ 8 kohm with 10 pF: 2 MHz
XClowpass reference vss cap_cmim w=81.65u l=81.65u   $ 10 pF: kT/C of 20 uV, 16 nA at the input

* post-amplifier, inverting the main TIA
Xpostamp reference tia_out outp outn vdd vss ib_pa postamp

.ends core

.include tia.spice
.include postamp.spice
