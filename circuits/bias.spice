* Self-biased reference

.subckt bias vdd vss ib_tia ib_rep ib_pa ib_buf ib_alc

* beta-multiplier core
* same device as each block's own diode, so every ib line sits at the core's VDS
XM1 nmos_gate nmos_gate vss vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* four fingers of XM1 (K = 4), 0.1 V across XR1 at tt
XM2 pmos_gate nmos_gate degen vss sg13_lv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* 1.9 kohm sets 55 uA at tt (43 to 77 uA over the corners), so that the post-amplifier keeps its gain at ss_cold
XR1 degen vss vss rppd w=2u l=14.7u b=0
* 1 uA/um at L 1 (tt): |VGS| 0.50 V at tt and 0.56 V at ss_cold
XM3 pmos_gate pmos_gate vdd vdd sg13_lv_pmos w=50u l=1u ng=5 as=11p ad=11p ps=62.2u pd=62.2u
* equal to XM3
XM4 nmos_gate pmos_gate vdd vdd sg13_lv_pmos w=50u l=1u ng=5 as=11p ad=11p ps=62.2u pd=62.2u

* ib line sources
* equal to XM4, at least 0.6 V across each at ss_cold
XM5 ib_tia pmos_gate vdd vdd sg13_lv_pmos w=50u l=1u ng=5 as=11p ad=11p ps=62.2u pd=62.2u
XM6 ib_rep pmos_gate vdd vdd sg13_lv_pmos w=50u l=1u ng=5 as=11p ad=11p ps=62.2u pd=62.2u
XM7 ib_pa pmos_gate vdd vdd sg13_lv_pmos w=50u l=1u ng=5 as=11p ad=11p ps=62.2u pd=62.2u
XM8 ib_buf pmos_gate vdd vdd sg13_lv_pmos w=50u l=1u ng=5 as=11p ad=11p ps=62.2u pd=62.2u
XM9 ib_alc pmos_gate vdd vdd sg13_lv_pmos w=50u l=1u ng=5 as=11p ad=11p ps=62.2u pd=62.2u

* start-up
* The pull-up holds kick high while the core is off, so XM10 draws current from pmos_gate into nmos_gate.
* Once nmos_gate rises, XM11 pulls kick to ground and XM10 is held off by the core's own VGS.
* small injector, reverse biased by 0.35 V or more once the core runs
XM10 pmos_gate kick nmos_gate vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* sinks about 9 uA at the core's VGS, 60 times the pull-up current
XM11 kick nmos_gate vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* four minimum-width 10 um devices in series keep the pull-up between 0.07 and 0.26 uA
XM12 kick vss pull1 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM13 pull1 vss pull2 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM14 pull2 vss pull3 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM15 pull3 vss vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* wire loads, estimated
Cpmos pmos_gate vss 20f
Cnmos nmos_gate vss 5f
Ctia ib_tia vss 50f
Crep ib_rep vss 50f
Cpa ib_pa vss 50f
Cbuf ib_buf vss 50f
Calc ib_alc vss 50f
.ends bias
