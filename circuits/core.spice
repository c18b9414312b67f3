* Receiver core

.subckt core gate fb rgate rfb outp outn vdd vss ib_tia ib_rep ib_pa high

* main TIA and the replica's reference
Xmain gate fb tia_out vdd vss ib_tia high tia
Xreplica rgate rfb reference vdd vss ib_rep high replica

* post-amplifier, inverting the main TIA
Xpostamp reference tia_out outp outn vdd vss ib_pa postamp

.ends core

* Replica TIA and its low-pass
.subckt replica gate fb reference vdd vss ib high
Xtia gate fb out vdd vss ib high tia
XCdummy gate vss cap_cmim w=18.26u l=18.26u   $ 0.5 pF: the photodiode's capacitance, so that both TIAs sit at one operating point

* low-pass
* A tenth of the capacitance returns to vdd, so that above 2 MHz the reference carries the supply ripple that
* reaches the main TIA's output. The damped part lets that share rise above 100 MHz as the TIA's own does.
XRlowpass out reference vss rhigh w=1u l=4.9u b=0   $ 8 kohm with 10 pF in all: 2 MHz
XClowpass reference vss cap_cmim w=36.5u l=36.5u   $ 2 pF
XCsupply reference vdd cap_cmim w=25.8u l=25.8u   $ 1 pF: the TIA output's supply gain near 0.1 from 2 to 100 MHz
XCdamped reference damped cap_cmim w=68.3u l=68.3u   $ 7 pF
XRdamped damped vss vss rppd w=4u l=2.2u b=0   $ 160 ohm: zero near 140 MHz, the corner where the TIA's supply gain starts to rise
.ends replica

.include tia.spice
.include postamp.spice
