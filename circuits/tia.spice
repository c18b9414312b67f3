* Shunt-feedback TIA

.subckt tia gate fb out vdd vss ib

* input device
* gm/ID 9 at L 0.13 (tt): 33 uA/um, 3.2 mA in 96 um
XM1 out gate vss vss sg13_lv_nmos w=96u l=0.13u ng=16 as=20.04p ad=18.24p ps=114.7u pd=102.1u

* load and bleed
* 633 ohm at tt: 0.9 mA from the 0.57 V drop, 0.39 V drop left at ss_cold
XRL vdd out vss rppd w=4u l=9.5u b=0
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
* 1.48 kohm at tt: 1.25 kohm (61.9 dBohm) with the loop gain of about 6
XRF out fb vss rppd w=2u l=11.2u b=0

* overload clamp
* Off at VGS = 0 in normal operation, holds fb within 0.8 V of out at 1 mA
XM6 fb fb out vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

.ends tia
