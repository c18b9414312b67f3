* Gain decoder

.subckt decoder gain high vdd vss

* weak pull-down
* About 1 uA at the pin's high level, so that a floating pin selects the specified gain
XMpull gain vdd vss vss sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* quiet supply
* The outputs rest on it, so ripple on vdd reaches the TIA switches 42 dB down at 100 MHz
XRquiet vdd quiet vss rhigh w=0.5u l=36.8u b=0   $ 100 kohm: the inverters draw only leakage
XCquiet quiet vss cap_cmim w=36.5u l=36.5u   $ 2 pF: 800 kHz corner, holds the switching charge of the gate lines

* input inverter on the main supply, since the pin swings to vdd
XMin_n pin_b gain vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMin_p pin_b gain vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output inverter on the quiet supply
* The line drives about 100 fF of switch gates
XMhigh_n high pin_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMhigh_p high pin_b quiet quiet sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire loads, estimated
Chigh high vss 20f
.ends decoder
