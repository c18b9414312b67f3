* ambient-light cancellation loop

.subckt alc senp senn sink vdd vss ib high

* bias input
XMB0 ib ib vss vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 50 uA diode, VGS 0.39 V at tt

* unit current sinks
XMB1 tail ib vss vss sg13_lv_nmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1.14 to 1.18 uA over corners from 50 uA
XMB2 psrc ib vss vss sg13_lv_nmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same unit as the tail
XMB3 pcas ib vss vss sg13_lv_nmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same unit as the tail
XMB4 pcas ib vss vss sg13_lv_nmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same unit as the tail

* current-source gate
XMP0 psrc psrc vdd vdd sg13_lv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ one source unit, so sources carry the tail current

* cascode gate
XRC vdd ctop vss rppd w=0.5u l=140.4u b=0 $ 72 kohm x 2.3 uA sets 0.17 V across each current source
XMP1 pcas pcas ctop vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ four cascode units at the cascode density
XMP2 pcas pcas ctop vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ cascode unit
XMP3 pcas pcas ctop vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ cascode unit
XMP4 pcas pcas ctop vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ cascode unit

* sense low-pass
XRSP senp inp vss rhigh w=1u l=14u b=0 $ 21 kohm with 0.05 pF, pole near 150 MHz, and a light load on the output above it
XRSN senn inn vss rhigh w=1u l=14u b=0 $ matches XRSP
XCSP inp vss cap_cmim w=5.77u l=5.77u $ 0.05 pF, so that the pole takes about 1 deg at the loop's crossover
XCSN inn vss cap_cmim w=5.77u l=5.77u $ matches XCSP

* input pair
XM1 folda inp tail vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ weak inversion, gm 17 uS at 0.57 uA, 20 um2 for 1.2 mV pair sigma
XM2 foldb inn tail vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ matches XM1

* folding current sources
XM3 folda psrc vdd vdd sg13_lv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ gm/ID 15 saturates in 0.17 V, 40 um2 for 0.5 mV
XM4 foldb psrc vdd vdd sg13_lv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ matches XM3

* folded cascodes
XM5 mirror pcas folda vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ weak inversion at 0.57 uA, 0.1 V saturation
XM6 gate pcas foldb vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches XM5

* output mirror
XM7 mirror mirror vss vss sg13_lv_nmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 0.3 V at tt, so the output keeps its gain down to the 0.12 to 0.28 V that the quiet driver needs with no light
XM8 gate mirror vss vss sg13_lv_nmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches XM7

* integrator
XCI gate vss cap_cmim w=81.65u l=81.65u $ 10 pF

* wide sink
XMS sink gate source vss sg13_lv_nmos w=40u l=0.13u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ 80 uA at tt with 100 uA of light, 0.3 uA with none, shortest L has the highest threshold
XRS source vss vss rppd w=2u l=6u b=0 $ 780 ohm, holds 300 uA of light at ss_hot with the gate at 0.78 V

* quiet sink
* XMQ inverts the integrator, so the quiet node falls as light rises, and XRQ carries the offset current of either sign
* between the quiet node and the sink. With no light the quiet node rests near the sink's own voltage, and XCQ keeps the
* noise of XMQ and XMQL off the sink above 2.7 MHz, so that only XRQ's own noise reaches the input. Once the quiet node
* reaches ground, XRQ sinks about 21 uA and the wide sink takes over.
XMQ quiet gate vss vss sg13_lv_nmos w=20u l=1u ng=2 as=4.55p ad=3.8p ps=25.91u pd=20.76u $ gate rests at 0.24 V at tt with no light (wide sink 1.4 uA) and 0.15 V on hot fast devices, where the OTA output keeps its gain
XRQF psrc qbias vss rhigh w=0.5u l=73.5u b=0 $ 200 kohm with XCQF, pole near 0.8 MHz
XCQF qbias vdd cap_cmim w=25.82u l=25.82u $ 1 pF to vdd, so the source gate follows supply ripple
XMQL quiet qbias vdd vdd sg13_lv_pmos w=120u l=4u ng=12 as=25.8p ad=22.8p ps=145.16u pd=124.56u $ twelve XM3 fingers, 15.3 uA at tt (12.3 to 20.0 uA), 5.8 uA in the high gain
XRQ quiet sink vss rhigh w=1u l=22u b=0 $ 30 kohm, 23 nA of noise from 1 MHz to 1 GHz
XCQ quiet vss cap_cmim w=36.5u l=36.5u $ 2 pF with XRQ, pole near 2.7 MHz

* high-gain bias scaling
* In the high gain two more diode units join XMB0, so every unit current falls about threefold and the loop keeps its
* corner. Their gates stay on ib and only their drains are switched, so the switch drop leaves the ratio alone.
XMB6 ib_high ib vss vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ equal to XMB0
XMB7 ib_high ib vss vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ equal to XMB0
XMH1 ib high ib_high vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ under 30 mV at ss_cold, which keeps the units saturated

* cascode headroom in the high gain
* Four more units draw through XRC in the high gain only, so it keeps at least 0.17 V across each current source
* while the cascode current falls. The switch also cascodes them, so ctop sees no extra load in the specified gain.
XMB8 ctop_high ib vss vss sg13_lv_nmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same unit as the tail
XMB9 ctop_high ib vss vss sg13_lv_nmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same unit as the tail
XMB10 ctop_high ib vss vss sg13_lv_nmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same unit as the tail
XMB11 ctop_high ib vss vss sg13_lv_nmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same unit as the tail
XMH2 ctop high ctop_high vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1.5 uA needs no width, L 1 keeps its off leakage out of XRC

* attack boost
* A window detector on the outputs adds current into the integrator while the output is more than about 25 mV
* off, and is off near balance. Its own 60 ns low-pass keeps a 10 ns overload from triggering it. It reads the
* outputs rather than the sense nodes, because its filter capacitance would double the sense low-pass there.
* Its units mirror ib, so in the high gain the boost falls threefold with the rest of the loop.
* The filter also divides the outputs to three quarters, so the pair's tail sits low enough that the pair drain
* stays in saturation while its diode conducts. With the outputs undivided the conducting side ran in triode
* and the boost reached only half its current at 200 mV.
XRBP senp boostp vss rhigh w=0.5u l=58.9u b=0 $ 160 kohm, with XRBP2 60 ns on 0.5 pF
XRBP2 boostp vss vss rhigh w=0.5u l=176.8u b=0 $ 480 kohm, detector common mode 0.75 V at tt
XRBN senn boostn vss rhigh w=0.5u l=58.9u b=0 $ matches XRBP
XRBN2 boostn vss vss rhigh w=0.5u l=176.8u b=0 $ matches XRBP2
XCBP boostp vss cap_cmim w=18.26u l=18.26u $ 0.5 pF
XCBN boostn vss cap_cmim w=18.26u l=18.26u $ 0.5 pF

* boost bias and tail
XMBB0 bsrc ib vss vss sg13_lv_nmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same unit as the tail
XMBB1 bsrc bsrc vdd vdd sg13_lv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ one source unit, so the thresholds carry the unit current
XMBT1 btail ib vss vss sg13_lv_nmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ eight units, 10.1 uA at tt
XMBT2 btail ib vss vss sg13_lv_nmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ eight units, 10.1 uA at tt
XMBT3 btail ib vss vss sg13_lv_nmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ eight units, 10.1 uA at tt
XMBT4 btail ib vss vss sg13_lv_nmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ eight units, 10.1 uA at tt
XMBT5 btail ib vss vss sg13_lv_nmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ eight units, 10.1 uA at tt
XMBT6 btail ib vss vss sg13_lv_nmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ eight units, 10.1 uA at tt
XMBT7 btail ib vss vss sg13_lv_nmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ eight units, 10.1 uA at tt
XMBT8 btail ib vss vss sg13_lv_nmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ eight units, 10.1 uA at tt

* detector pair
XMBP bup boostp btail vss sg13_lv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ weak inversion at 5 uA, 0.16 V across it at tt with its diode conducting
XMBN bdown boostn btail vss sg13_lv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ matches XMBP

* up side
* Four and a half source units feed each pair drain, against four units of the tail at balance. Only the drain
* current above them flows through the diode, so the outputs stay off near balance.
XMBUS1 bup bsrc vdd vdd sg13_lv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ four and a half units, the threshold
XMBUS2 bup bsrc vdd vdd sg13_lv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ four and a half units, the threshold
XMBUS3 bup bsrc vdd vdd sg13_lv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ four and a half units, the threshold
XMBUS4 bup bsrc vdd vdd sg13_lv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ four and a half units, the threshold
XMBUS5 bup bsrc vdd vdd sg13_lv_pmos w=5u l=4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ half a unit, so the threshold sits between four and five units
XMBUD bup bup vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ up to three and a half units when far off, wide for a low VGS, and long, which halves its leakage at rest at 105 C
XMBUO1 gate bup vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ four copies of XMBUD, up to 16 uA into the integrator at tt
XMBUO2 gate bup vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ four copies of XMBUD, up to 16 uA into the integrator at tt
XMBUO3 gate bup vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ four copies of XMBUD, up to 16 uA into the integrator at tt
XMBUO4 gate bup vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ four copies of XMBUD, up to 16 uA into the integrator at tt

* down side
XMBDS1 bdown bsrc vdd vdd sg13_lv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ four and a half units, the threshold
XMBDS2 bdown bsrc vdd vdd sg13_lv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ four and a half units, the threshold
XMBDS3 bdown bsrc vdd vdd sg13_lv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ four and a half units, the threshold
XMBDS4 bdown bsrc vdd vdd sg13_lv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ four and a half units, the threshold
XMBDS5 bdown bsrc vdd vdd sg13_lv_pmos w=5u l=4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ half a unit, so the threshold sits between four and five units
XMBDD bdown bdown vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ equal to XMBUD
XMBDM1 bturn bdown vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ four copies of XMBDD
XMBDM2 bturn bdown vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ four copies of XMBDD
XMBDM3 bturn bdown vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ four copies of XMBDD
XMBDM4 bturn bdown vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ four copies of XMBDD
XMBDT bturn bturn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ carries the whole boost current, so the turn is quick
XMBDO gate bturn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ equal to XMBDT, out of the integrator, shortest L for the highest threshold and least leakage when off

* wire loads, estimated
Csenp senp vss 10f
Csenn senn vss 10f
Csink sink vss 10f
Cfolda folda vss 2f
Cfoldb foldb vss 2f
Cmirror mirror vss 2f
Cgate gate vss 5f

.ends alc
