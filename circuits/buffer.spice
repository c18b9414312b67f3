* Output buffer

.subckt buffer inp inn outp outn vdd vss ib

* bias mirror
XMbias ib ib vss vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   $ ib diode, 5.5 uA/um at 55 uA
XMtail tail ib vss vss sg13_lv_nmos w=1200u l=1u ng=60 as=234p ad=228p ps=1263u pd=1223u   $ 120x: 6.6 mA at 55 uA

* output pair
XMp outn inp tail vss sg13_lv_nmos w=120u l=0.13u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u   $ gm/ID 9.9 at L 0.13 (tt): 25 uA/um at 3 mA, gain 0.74 into 25 ohm
XMn outp inn tail vss sg13_lv_nmos w=120u l=0.13u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u   $ same
XRp vdd outn vss rppd w=10u l=1.65u b=0   $ 50 ohm back termination
XRn vdd outp vss rppd w=10u l=1.65u b=0   $ same

* wire loads, estimated
Cw_outp outp vss 20f
Cw_outn outn vss 20f
.ends buffer
