* Shunt-feedback TIA

.subckt tia gate fb out vdd vss ib high

* input device
* gm/ID 9 at L 0.13 (tt): 33 uA/um, 3.2 mA in 96 um
XM1 out gate vss vss sg13_lv_nmos w=96u l=0.13u ng=16 as=20.04p ad=18.24p ps=114.7u pd=102.1u

* load and bleed
* 1.86 kohm alone in the high gain, which lifts the open-loop gain and the bandwidth there by about 15%
XRL vdd out vss rppd w=4u l=28.5u b=0
* 0.92 kohm and the switch in parallel in the specified gain: 633 ohm at tt, 0.9 mA from the 0.57 V drop
XRLB out load_branch vss rppd w=4u l=14u b=0
* at vdd, so it has the full supply as VSG: about 60 ohm, off in the high gain
XMLS load_branch high vdd vdd sg13_lv_pmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* 24 x XM3: 2.4 mA bleed, which lifts the open-loop gain to about 6
XM2 out pgate vdd vdd sg13_lv_pmos w=168u l=0.18u ng=24 as=34.02p ad=31.92p ps=191.7u pd=177.1u

* bias mirrors
* PMOS diode at 100 uA, same finger as XM2
XM3 pbias pbias vdd vdd sg13_lv_pmos w=7u l=0.18u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
* ib diode, 50 uA
XM4 ib ib vss vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 2 x XM4
XM5 pbias ib vss vss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* bleed gate filter
* Hold the bleed gate on 1 pF to vdd behind 46 kohm (corner near 3 MHz). On the bare
* diode node, Cgd of XM2 times the gain from pgate puts about 0.4 pF on out.
XRG pbias pgate vss rhigh w=0.5u l=14u b=0
XCG pgate vdd cap_cmim w=26u l=26u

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
