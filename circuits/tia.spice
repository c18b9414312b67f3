* Shunt-feedback TIA

.subckt tia gate fb out vdd vss ib high

* input device
* 3.53 mA in 96 um at tt, 37 uA/um: gm 30.2 mS, gm/ID 8.6 at L 0.13; 3.49 mA in the high gain
XM1 out gate vss vss sg13_lv_nmos w=96u l=0.13u ng=16 as=20.04p ad=18.24p ps=114.7u pd=102.1u

* load and bleed
* 1.86 kohm alone in the high gain, which lifts the open-loop gain and the bandwidth there by about 15%
XRL vdd out vss rppd w=4u l=28.5u b=0
* 0.92 kohm and the switch in parallel in the specified gain: 633 ohm at tt, 0.85 mA from the 0.57 V drop
XRLB out load_branch vss rppd w=4u l=14u b=0
* at vdd, so it has the full supply as VSG: about 100 ohm at 0.55 mA, off in the high gain
XMLS load_branch high vdd vdd sg13_lv_pmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* 24 x XM3: 2.67 mA bleed at tt, which lifts the open-loop gain to about 6; 3.18 mA in the high gain
XM2 out pgate vdd vdd sg13_lv_pmos w=168u l=0.18u ng=24 as=34.02p ad=31.92p ps=191.7u pd=177.1u

* bias mirrors
* PMOS diode at 115 uA (137 uA in the high gain), same finger as XM2
XM3 pbias pbias vdd vdd sg13_lv_pmos w=7u l=0.18u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
* ib diode, 55 uA at tt
XM4 ib ib vss vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 2 x XM4, 115 uA
XM5 pbias ib vss vss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* bleed unit
* The high gain adds a share of XM5 to the diode, so XM2 takes over the current of the open load branch.
* Switching the mirror rather than a bleed finger keeps the switch's capacitance off out.
* 24 uA in the high gain: XM2 gains 0.51 mA and XM1 keeps 3.49 of its 3.53 mA at tt (2.40 of 2.49 at ss_cold)
XM7 unit ib vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* on from the decoder's high line, 38 mV across it at tt
XM8 pbias high unit vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bleed gate filter
* Hold the bleed gate on 2 pF to vdd behind 46 kohm (corner near 1.7 MHz). On the bare
* diode node, Cgd of XM2 times the gain from pgate puts about 0.4 pF on out.
XRG pbias pgate vss rhigh w=0.5u l=14u b=0
* Cgd of XM2 pulls pgate off the supply above the corner, and each percent of ripple across VSG
* puts 0.18 mS of supply current into out; 2 pF holds it within 2.7% at 100 MHz, against 4.7% with 1 pF.
XCG pgate vdd cap_cmim w=36.5u l=36.5u

* feedback
* 1.13 kohm and the switch: 1.48 kohm at tt in the specified gain, 1.25 kohm (61.9 dBohm) with the loop gain of about 6
XRF fb branch vss rppd w=2u l=8.48u b=0
* 3.34 kohm, shorted by the switch in the specified gain: 4.47 kohm in the high gain, three times the specified Rf
XRF2 branch out vss rppd w=2u l=25.5u b=0

* gain switch
* Every node here sits at the input device's VGS, so the switch is a PMOS with its gate at vss and its well on out,
* which spares it the body effect. 356 ohm at tt (290 to 590 over the corners), 21 fF a terminal: its spread
* raises the gain most where the rppd is low. The gate comes from the decoder's quiet supply and the well sits
* on out, so no supply ripple reaches the branch node while the switch is off.
XMS branch high out out sg13_lv_pmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* overload clamp
* Off at VGS = 0 in normal operation, holds fb within 0.8 V of out at 1 mA
XM6 fb fb out vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

.ends tia
