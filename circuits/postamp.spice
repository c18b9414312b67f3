* Post-amplifier

.subckt postamp inp inn outp outn vdd vss ib

* bias mirror
XMbias ib ib vss vss sg13_lv_nmos w=50u l=2u ng=5 as=11p ad=11p ps=62.2u pd=62.2u   $ 1 uA/um, weak inversion, so that the tails saturate near 0.1 V
XMtail1 tail1 ib vss vss sg13_lv_nmos w=1500u l=2u ng=150 as=288p ad=285p ps=1578u pd=1557u   $ 30x at the diode's density: 1.65 mA at 55 uA in 0.15 V of headroom
XMtail2 tail2 ib vss vss sg13_lv_nmos w=1500u l=2u ng=150 as=288p ad=285p ps=1578u pd=1557u   $ 30x: 1.65 mA at 55 uA

* first pair
XM1p midn inp tail1 vss sg13_lv_nmos w=120u l=0.13u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u   $ gm/ID 15 at L 0.13 (tt): 6.3 uA/um at 0.75 mA, 150 fF with its Miller part on the TIA output
XM1n midp inn tail1 vss sg13_lv_nmos w=120u l=0.13u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u   $ same
XR1p vdd midn vss rppd w=4u l=2.81u b=0   $ 200 ohm: gain 1.8 at 11 mS, 0.15 V drop
XR1n vdd midp vss rppd w=4u l=2.81u b=0   $ same

* second pair
XM2p outn midp tail2 vss sg13_lv_nmos w=60u l=0.13u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u   $ gm/ID 12 at L 0.13 (tt): 13.7 uA/um at 0.82 mA, half the first pair's width to load midp lightly
XM2n outp midn tail2 vss sg13_lv_nmos w=60u l=0.13u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u   $ same
XR2p vdd outn vss rppd w=4u l=2.96u b=0   $ 210 ohm: gain 1.8, 0.16 V drop
XR2n vdd outp vss rppd w=4u l=2.96u b=0   $ same

.ends postamp
