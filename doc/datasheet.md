# berlux datasheet

berlux is a low-noise optical receiver front end for lidar on IHP SG13G2. It turns the current of a 0.5 pF photodiode into a differential voltage across a 100 ohm load. A gain pin selects one of two gains. The specified gain gives 71.6 dBohm of transimpedance, 1.30 GHz of bandwidth and 156 nA of input-referred noise from 1 MHz to 1 GHz at the typical corner. The high gain, for long range, gives 81.5 dBohm, 316 MHz and 36.5 nA from 1 MHz to 225 MHz (`signoff run signoff/berlux.toml` on commit 29d749e). A shunt-feedback TIA takes the photocurrent through a bridged T-coil, which keeps the photodiode capacitance off the gate of the input device. A matched replica TIA gives the DC reference, a two-stage post-amplifier adds gain, and a 50 ohm back-terminated buffer drives the output. An ambient-light cancellation loop integrates the output and sinks the DC photocurrent at the photodiode, and a self-biased reference feeds every block. Everything runs on 1.2 V sg13_lv devices from one supply.

The figures in this datasheet come from the runs that each section names. Unless a section says otherwise, the receiver is simulated with its drawn core extracted (capacitance only) and the T-coil, buffer, cancellation loop, gain decoder and bias as schematics. signoff names the netlist of such a run "schematic", because some of its blocks are schematics, so this datasheet names the netlist of each figure itself.

## Block diagram

```
 photodiode          tcoil                    core (drawn)
 Iph, 0.5 pF,   pd --L1--+--L2-- gate -----> tia (main) --- tia_out --+
 20 ohm              |   |                    Rf back to tap          |
                     |  tap                                           +--> postamp --> buffer --> outp, outn (100 ohm)
                     |                        tia (replica) + 0.5 pF  |                       |
                     |                        8 kohm, 10 pF low-pass -+                       |
                     |                        (a tenth of it on vdd)                          |
                     +-- sink <-- alc: sense low-pass, folded OTA, 10 pF, quiet resistor and wide sink,
                                  attack boost from a window detector on the outputs
 bias --> ib_tia, ib_rep, ib_pa, ib_buf, ib_alc (55 uA each at tt)
 gain --> decoder --> high (quiet supply) --> switches of both TIAs, bias scaling of alc
```

A positive photocurrent flows into pd, pulls the main TIA output down and makes v(outp) - v(outn) positive. The cancellation loop then raises its sink current until the differential output is back at zero. With little light the loop works through a quiet 30 kohm resistor from an inverted copy of its integrator, which carries a current of either sign, and at high light a degenerated wide sink takes over. A window detector on the outputs adds up to about 16 uA at tt into the integrator while the output is more than about 25 mV off its baseline, so the loop follows an ambient step within about a microsecond and settles soon after power-up. The replica's low-pass capacitor returns a tenth of its value to vdd, so the reference carries the same supply ripple as the main TIA's output in band.

In the high gain a PMOS switch in each TIA opens and puts a second section in series with its feedback resistor, and a second switch adds load resistance, which raises the TIA's own loop gain. The same line switches a share of the bleed's bias mirror on, so the PMOS bleed takes over the open branch's current and the input device keeps 3.49 of its 3.53 mA at tt. The main and replica TIAs switch identically. The decoder drives the switch gates from a quiet supply (100 kohm and 2 pF from vdd), and each switch's well sits on its source, so supply ripple does not couple through the off switches. Two more diode units join the cancellation loop's bias input, so every current of its OTA, its quiet driver and its boost fall threefold together and the loop keeps its corner.

## Pins

| Pin | Direction | Function |
|---|---|---|
| pd | input | Photodiode connection. The photocurrent flows into this pin. It rests at 0.633 V at tt in the specified gain and 0.616 V in the high gain (the TIA's gate level, from the model testbench's operating point in the signoff run on commit adb8738), which sets the photodiode's reverse bias. |
| outp, outn | output | Differential output, back-terminated by 50 ohm to vdd on each side. Common mode 1.005 V at tt, 0.940 V at ss_cold, 1.130 V at ff_cold (`make headroom`). |
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | |
| gain | input | Gain select, 1.2 V CMOS. At vss the specified gain, at vdd the high gain. A weak pull-down (about 1 uA at vdd) selects the specified gain when the pin is left open. |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -40 to 105 C |
| Photodiode | 0.5 pF with 20 ohm in series |
| Load | 100 ohm across outp and outn, 0.2 pF from each output to ground |
| Ambient photocurrent | 0 to 400 uA at every corner in both gains (the cancellation range below) |
| Gain pin | vss or vdd, static while returns are measured (every testbench drives it through 1 kohm) |

## Using berlux

Connect the photodiode so that its current flows into pd, and take the output differentially into 100 ohm. The output is DC coupled. The cancellation loop holds the differential output at zero for any steady photocurrent within its range, so returns appear as positive pulses on a zero baseline. Note that the loop is a high-pass for the signal, with its corner between 365 and 700 kHz at 100 uA of ambient light in the specified gain and between 392 and 764 kHz in the high gain, so a return of a few ns passes without droop.

berlux needs no enable, trim or reference. The self-biased reference starts by itself, every bias line settles within 0.24 us of a 10 us supply ramp at every corner, and the differential output is already within 20 mV of its settled level when the ramp ends, at every corner in both gains (ready rows). The receiver draws 22.57 mW at tt in the specified gain and 22.50 mW in the high gain (startup and power rows of the electrical characteristics, and section Power).

Select the gain with the gain pin. The specified gain suits short range and large returns. The high gain has about 10 dB more transimpedance and a quarter of the input noise in its narrower band, which lowers the smallest return that can be detected (section Lidar returns). You can switch the gain while ambient light is on. After each edge of the pin the output stays within 20 mV of its new baseline after at most 0.29 us, with a glitch of up to 196 mV just after the edge, and the input device sees at most 0.69 V while it settles (gain switching rows). The cancellation loop runs on a third of its current in the high gain, so it follows an ambient step 1.6 to 2.3 times more slowly there (section Ambient light).

The buffer's tail current limits the differential output to about 0.2 V (0.14 V at ss_cold, peaks of the 1 mA overload in `make curves`, commit 0d3995f), so returns above about 50 uA are compressed in the specified gain and above about 15 uA in the high gain. A 1 mA, 10 ns overload recovers within 1.9 ns in the specified gain and 7.4 ns in the high gain (3.2 ns but at ss_hot_lowres) at the five sign-off corners. In the high gain with no light it fails the stretch row's 10 ns at ff and 105 C with low-resistance poly, at 1.08 V and at 1.32 V. A diode across the feedback resistor keeps the input device within the kit's 1.6 V limit (overload rows of the electrical characteristics).

## Electrical characteristics

Every row holds at the five sign-off corners: tt (1.2 V, 27 C), ss_hot (1.08 V, 105 C, high-resistance poly), ss_hot_lowres (1.08 V, 105 C, low-resistance poly), ss_cold (1.08 V, -40 C) and ff_cold (1.32 V, -40 C), except the two rows marked open. Minimum and maximum are taken over those corners, and typical is tt. The figures come from `make signoff` on commit 29d749e (`signoff run signoff/berlux.toml`, which ended in SIGNOFF OPEN with only the rows of supply rejection above 100 MHz open, recorded in doc/records/signoff_values.csv by `make signoff-values`), with the core extracted and the other blocks as schematics. Offsets are the mean less and plus 3 sigma of 30 fixed-seed mismatch samples. Rows marked "own" are the project's own, beyond the specification's, and every high-gain row is the project's own. The two open rows missed after three recorded design attempts and are listed in signoff/pending with their best figures.

### Specified gain (gain pin at vss)

| Row | Limit | Min | Typ | Max | Run |
|---|---|---|---|---|---|
| Transimpedance at 10 MHz (dBohm) | at least 66 | 67.66 | 71.63 | 72.16 | ac |
| Transimpedance margin, own (dBohm) | at least 67.5 | 67.66 | 71.63 | 72.16 | ac |
| Bandwidth, -3 dB (MHz) | at least 900 | 1001.0 | 1297.1 | 1432.3 | ac |
| Input-referred noise, 1 MHz to 1 GHz (nA) | at most 250 | 141.4 | 156.0 | 186.3 | noise |
| Input-referred noise, quiet receiver, own (nA) | at most 190 | 141.4 | 156.0 | 186.3 | noise |
| TIA loop phase margin (deg) | at least 50 | 82.3 | 86.7 | 91.0 | tia_loop |
| Cancellation loop phase margin at 100 uA (deg) | at least 50 | 72.2 | 74.4 | 79.2 | alc_loop |
| Cancellation loop phase margin at 400 uA, own (deg) | at least 50 | 67.7 | 70.3 | 75.7 | alc_loop |
| Cancellation corner at 100 uA (kHz) | at most 1000 | 364.7 | 496.5 | 699.8 | ambient |
| Gain loss at 100 uA (dB) | at most 1 | -0.057 | -0.023 | 0.020 | ambient |
| Offset at 100 uA, 3 sigma (mV) | within 20 | -3.31 | -2.98 to 5.67 | 6.22 | offset |
| Supply power (mW) | at most 24 at tt, 22.7 own | | 22.57 | | power |
| Start-up settling (us) | at most 10 | 0.100 | 0.140 | 0.235 | startup |
| Pulse transimpedance at tt (dBohm) | at least 64 |  | 71.51 |  | pulse |
| Pulse transimpedance (dBohm) | at least 64 | 67.64 | 71.51 | 72.03 | pulse |
| Model bandwidth error (%) | within 10 | -0.484 | 0.222 | 0.554 | model (model against the receiver) |
| Overload recovery, stretch (ns) | at most 10 | 1.10 | 1.37 | 1.83 | overload |
| Overload stress, own (V) | at most 1.6 | 0.884 | 0.901 | 0.950 | overload |
| Offset with no light, own, 3 sigma (mV) | within 20 | -5.22 | -4.85 to 3.75 | 4.08 | offset |
| Model bandwidth, own (MHz) | at least 900 | 996.2 | 1300.0 | 1433.1 | model (model alone) |
| Supply rejection, 1 to 100 MHz, own (dB) | at least 15 | 20.3 | 23.2 | 26.8 | supply_rejection |
| Supply rejection, 100 MHz to 3 GHz, own, open (dB) | at least 6 | 1.49 | 2.49 | 5.03 | supply_rejection |
| Ambient step recovery, own (us) | at most 1 | 0.45 | 0.88 | 0.88 | ambient_step |
| Ready after power-up, own (us) | at most 5 | 0.00 | 0.00 | 0.00 | ready |

### High gain (gain pin at vdd)

| Row | Limit | Min | Typ | Max | Run |
|---|---|---|---|---|---|
| Transimpedance at 10 MHz (dBohm) | at least 75 | 76.70 | 81.50 | 81.82 | ac |
| Bandwidth, -3 dB (MHz) | at least 225 | 254.3 | 316.1 | 370.9 | ac |
| Input-referred noise, 1 MHz to 225 MHz (nA) | at most 70 | 34.5 | 36.5 | 44.7 | noise |
| TIA loop phase margin (deg) | at least 50 | 79.6 | 84.6 | 89.5 | tia_loop |
| Cancellation loop phase margin at 100 uA (deg) | at least 50 | 63.6 | 65.9 | 72.2 | alc_loop |
| Cancellation loop phase margin at 400 uA (deg) | at least 50 | 59.9 | 62.1 | 67.8 | alc_loop |
| Cancellation corner at 100 uA (kHz) | at most 1000 | 391.6 | 537.3 | 763.6 | ambient |
| Gain loss at 100 uA (dB) | at most 1 | -0.045 | 0.028 | 0.104 | ambient |
| Offset at 100 uA, 3 sigma (mV) | within 20 | -2.71 | -2.28 to 6.96 | 7.98 | offset |
| Offset with no light, 3 sigma (mV) | within 20 | -5.40 | -5.05 to 4.15 | 4.48 | offset |
| Supply power (mW) | at most 24 at tt, 22.7 own | | 22.50 | | power |
| Pulse transimpedance from power-up (dBohm) | at least 73 | 75.80 | 80.36 | 80.60 | pulse |
| Overload recovery, stretch (ns) | at most 10 | 2.48 | 2.61 | 7.31 | overload |
| Overload stress (V) | at most 1.6 | 0.885 | 0.906 | 0.953 | overload |
| Model bandwidth error (%) | within 10 | -1.244 | -0.790 | -0.425 | model (model against the receiver) |
| Model bandwidth (MHz) | at least 225 | 253.1 | 313.6 | 366.3 | model (model alone) |
| Supply rejection, 1 to 100 MHz (dB) | at least 10 | 14.4 | 17.9 | 21.2 | supply_rejection |
| Supply rejection, 100 MHz to 3 GHz, open (dB) | at least 6 | -1.05 | 0.49 | 3.79 | supply_rejection |
| Ambient step recovery (us) | at most 2 | 1.04 | 1.43 | 1.46 | ambient_step |
| Ready after power-up (us) | at most 5 | 0.00 | 0.00 | 0.00 | ready |

### Gain switching

| Row | Limit | Min | Typ | Max | Run |
|---|---|---|---|---|---|
| Settling after the edge to the high gain (us) | at most 5 | 0.02 | 0.04 | 0.04 | gain_switch |
| Settling after the edge back to the specified gain (us) | at most 5 | 0.01 | 0.29 | 0.29 | gain_switch |
| Transimpedance step, high gain less specified, own (dB) | at least 6 | 8.88 | 9.71 | 9.96 | gain_switch |
| Glitch after the edge to the high gain (mV) | none | 112 | 182 | 196 | gain_switch |
| Glitch after the edge back to the specified gain (mV) | none | 100 | 159 | 175 | gain_switch |
| Stress while switching (V) | at most 1.6 | 0.642 | 0.648 | 0.688 | gain_switch |


The pulse rows start the whole receiver from 0 V in the gain of the run, switch 100 uA of ambient light on, and take the step of two 10 uA, 5 ns returns. The start-up row also requires the start-up branch to drive at least 10% of the reference current while the testbench holds the mirror gates off. Overload recovery counts from the end of a 1 mA, 10 ns overload until the output stays within 10% of its peak excursion. The ambient step rows count, after 100 uA of light steps on or off in 200 ps, until the output stays within 20 mV of its level before the step, the longer of the two. The ready rows count from the end of a 10 us supply ramp from 0 V, with the gain pin ramped with it, until the output stays within 20 mV of its settled level, the longer of a run with 100 uA of light and one without, and 0 means that the output is already there when the ramp ends. The gain switching testbench starts from the settled operating point with 100 uA of light, moves the pin to the high gain at 1 us and back at 8 us through 1 kohm, and counts from each edge until the output stays within 20 mV of the baseline it settles to. Its transimpedance step compares a 2 uA, 20 ns return near the end of each segment, and the glitch is the largest excursion from the baseline before the edge. Its stress row holds the same nodes as the overload stress row. The high gain's transimpedance spreads by 5.1 dB over the corners (ss_cold against ss_hot), against 4.5 dB in the specified gain.

## Typical curves

Each plot has one trace per corner, and its limit as a dotted line. Where a plot has two panels, the upper one is the specified gain and the lower one the high gain. `make datasheet` draws them from the recorded runs in doc/records.

![transimpedance](plots/transimpedance.png)

Transimpedance against frequency with the 0.5 pF photodiode (`make curves` on commit 02504d2, extracted core).

![T-coil against conventional TIA](plots/coil_comparison.png)

The TIA with its T-coil against the conventional TIA, the same TIA with the photodiode on its gate, at each corner in the specified gain (`make curves` on commit 02504d2, schematic TIA with the schematic bias block).

![noise density](plots/noise_density.png)

Input-referred noise density with no light (`make curves` on commit 02504d2, extracted core).

![group delay](plots/group_delay.png)

Group delay of the receiver (`make curves` on commit 02504d2, extracted core, recorded in doc/records/curves/group_delay.csv). The table gives its spread, the highest less the lowest delay, from 10 MHz to 1 GHz and from 10 MHz to the -3 dB point. At 10 MHz the delay still carries the cancellation loop's high-pass, whose phase lead takes it down to 315 ps against about 365 ps in mid-band at tt in the specified gain, so the low end of the window sets much of the spread, and the top end adds the rise near the band edge (459 ps at 1 GHz).

| Spread (ps) | tt | ss_hot | ss_hot_lowres | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Specified gain, 10 MHz to 1 GHz | 144.1 | 58.8 | 121.9 | 158.8 | 205.4 |
| Specified gain, 10 MHz to the -3 dB point | 185.8 | 58.8 | 154.1 | 185.0 | 271.5 |
| High gain, 10 MHz to 1 GHz | 379.0 | 507.0 | 416.7 | 309.7 | 299.4 |
| High gain, 10 MHz to the -3 dB point | 228.8 | 289.1 | 246.8 | 198.4 | 202.8 |

Before the quiet receiver the specified gain's spread from 10 MHz to 1 GHz was 28.9 to 222.9 ps (commit 0d3995f), with the delay at 10 MHz above mid-band (440 ps at tt).

A spread in the band moves the timing of a return with its shape, which adds to the walk of a fixed threshold (section Lidar returns).

![small return](plots/return_small.png)

Output step for a 10 uA, 5 ns return on 100 uA of ambient light, from the settled operating point (`make curves` on commit 02504d2, extracted core).

![overload](plots/overload.png)

Differential output during and after a 1 mA, 10 ns overload (`make curves` on commit 02504d2, extracted core).

![supply rejection](plots/supply_rejection.png)

Rejection from the supply to the differential output, with the project's own limits over their bands: at least 15 dB in the specified gain and 10 dB in the high gain from 1 to 100 MHz, and 6 dB from 100 MHz to 3 GHz, which both gains miss (`make supply-rejection` on commit 24b0c7a, extracted core).

![power-up](plots/ready.png)

The differential output from the start of a 10 us supply ramp from 0 V, with the gain pin ramped with it, with 100 uA of light and with none, at each corner in both gains (`make curves` on commit 02504d2, extracted core). The legend marks the slowest corner, ss_hot in the high gain with light, which is within 20 mV of its settled level from 8.89 us, before the ramp ends.

![gain switching](plots/gain_switch.png)

The differential output of the toggle run, with 100 uA of light, the pin moved to the high gain at 1 us and back at 8 us, and a 2 uA, 20 ns return near the end of each segment (`make curves` on commit 02504d2, extracted core). The glitch just after each edge reaches 100 to 196 mV and is gone within 0.29 us.

## Headroom

The table gives the operating point of each node that the architecture's headroom table names, with no light unless it says so, in both gains (`make headroom` on commit a74ec5b with uncommitted changes, extracted core, recorded in doc/records/headroom.csv). The input device's current and transconductance and the tail's saturation voltage come from the schematic core, whose devices keep their names. The targets are set at ss_cold, the corner with the least headroom, and every node meets its target there in both gains. The TIA gate and output and the first post-amplifier tail have targets restated from the architecture's 0.7 V and 0.15 V: the input device runs at gm/ID 10.4 at -40 C, so its gate sits lower for the same transconductance, and what the gate level must give is room for the tail, which the table shows by its margin over its own saturation voltage (doc/failures.md).

| Node | Target at ss_cold | ss_cold | tt | ff_cold | High gain, ss_cold | High gain, tt | High gain, ff_cold |
|---|---|---|---|---|---|---|---|
| TIA gate | 0.65 to 0.8 V | 0.677 | 0.633 | 0.626 | 0.674 | 0.632 | 0.620 |
| TIA output | 0.65 to 0.8 V | 0.677 | 0.633 | 0.626 | 0.674 | 0.632 | 0.620 |
| TIA load drop | at least 0.28 V | 0.403 | 0.567 | 0.694 | 0.406 | 0.568 | 0.700 |
| Bias core NMOS branch (diode VGS and PMOS VDsat) | at most 0.95 V | 0.573 | 0.571 | 0.510 | 0.573 | 0.571 | 0.510 |
| Bias core PMOS branch (diode VSG, NMOS VDsat and resistor) | at most 0.95 V | 0.728 | 0.741 | 0.661 | 0.728 | 0.741 | 0.661 |
| Bias line ib_tia (block diode VGS and source VDsat) | at most 0.95 V | 0.573 | 0.571 | 0.510 | 0.573 | 0.571 | 0.510 |
| Bias line ib_rep (block diode VGS and source VDsat) | at most 0.95 V | 0.573 | 0.571 | 0.510 | 0.573 | 0.571 | 0.510 |
| Bias line ib_pa (block diode VGS and source VDsat) | at most 0.95 V | 0.491 | 0.475 | 0.433 | 0.491 | 0.475 | 0.433 |
| Bias line ib_buf (block diode VGS and source VDsat) | at most 0.95 V | 0.573 | 0.571 | 0.510 | 0.573 | 0.571 | 0.510 |
| Bias line ib_alc (block diode VGS and source VDsat) | at most 0.95 V | 0.573 | 0.571 | 0.510 | 0.508 | 0.485 | 0.442 |
| Post-amplifier stage 1 tail | at least 0.125 V | 0.131 | 0.165 | 0.175 | 0.128 | 0.164 | 0.170 |
| Post-amplifier stage 2 tail | none given | 0.334 | 0.452 | 0.592 | 0.334 | 0.453 | 0.593 |
| Post-amplifier stage 1 output midp | about 0.98 V | 0.977 | 1.047 | 1.184 | 0.978 | 1.047 | 1.185 |
| Post-amplifier stage 1 output midn | about 0.98 V | 0.977 | 1.047 | 1.185 | 0.978 | 1.047 | 1.185 |
| Post-amplifier stage 2 output post_p | about 0.98 V | 0.957 | 1.015 | 1.145 | 0.957 | 1.015 | 1.145 |
| Post-amplifier stage 2 output post_n | about 0.98 V | 0.957 | 1.016 | 1.146 | 0.957 | 1.016 | 1.146 |
| Buffer output common mode | about 0.92 V (1.05 V at tt, 1.19 V at ff_cold) | 0.939 | 1.005 | 1.130 | 0.939 | 1.005 | 1.130 |
| Cancellation OTA pair device XM1, drain to source | at least 0.15 V | 0.327 | 0.263 | 0.292 | 0.287 | 0.212 | 0.247 |
| Cancellation OTA pair device XM2, drain to source | at least 0.15 V | 0.327 | 0.262 | 0.291 | 0.287 | 0.212 | 0.247 |
| Cancellation folding source XM3, source to drain | near 0.15 V | 0.130 | 0.178 | 0.165 | 0.148 | 0.201 | 0.187 |
| Cancellation folding source XM4, source to drain | near 0.15 V | 0.130 | 0.178 | 0.165 | 0.148 | 0.201 | 0.187 |
| Cancellation sink gate, no light | at least 0.15 V | 0.323 | 0.244 | 0.247 | 0.291 | 0.202 | 0.214 |
| vdd less the sink gate, no light | at least 0.25 V | 0.757 | 0.956 | 1.073 | 0.789 | 0.998 | 1.106 |
| Cancellation sink gate, 100 uA of light | at least 0.15 V | 0.560 | 0.476 | 0.456 | 0.561 | 0.476 | 0.457 |
| vdd less the sink gate, 100 uA of light | at least 0.25 V | 0.520 | 0.724 | 0.864 | 0.519 | 0.724 | 0.863 |
| Main TIA input device XM1, no light (mA) | none given | 2.485 | 3.527 | 4.116 | 2.396 | 3.489 | 3.895 |
| Main TIA input device XM1 gm, no light (mS) | none given | 25.879 | 30.164 | 35.758 | 25.289 | 29.955 | 34.531 |
| Main TIA input device XM1 gm/ID, no light (1/V) | near 9 | 10.415 | 8.552 | 8.688 | 10.554 | 8.587 | 8.865 |
| Main TIA input device XM1, 100 uA of light (mA) | none given | 2.487 | 3.529 | 4.117 | 2.398 | 3.490 | 3.896 |
| Main TIA input device XM1 gm, 100 uA of light (mS) | none given | 25.896 | 30.174 | 35.767 | 25.303 | 29.964 | 34.538 |
| Main TIA bleed XM2, no light (mA) | none given | 1.824 | 2.673 | 2.926 | 2.152 | 3.184 | 3.475 |
| Post-amplifier stage 1 tail device VDsat | none given | 0.115 | 0.150 | 0.119 | 0.115 | 0.150 | 0.119 |
| Post-amplifier stage 1 tail above its VDsat | at least 0.01 V | 0.017 | 0.015 | 0.056 | 0.014 | 0.014 | 0.051 |

Voltages are in volts unless the node names another unit.

## Noise contributions

The table splits the input-referred noise at tt with no light by device group, from 1 MHz to 1 GHz in the specified gain and from 1 MHz to 225 MHz in the high gain (`make noise-contributions` on commit a74ec5b with uncommitted changes, recorded in doc/records/noise_contributions.csv and noise_contributions_high.csv). It runs on the schematic core, because the extracted core's devices are renumbered. The groups add in power to 154.9 nA and 36.3 nA, against 156.0 nA and 36.5 nA for the noise rows on the extracted core.

| Group | Specified gain (nA) | Share (%) | High gain (nA) | Share (%) |
|---|---|---|---|---|
| Rf (XRF, with XRF2 and its switch XMS) | 97.5 | 39.6 | 28.5 | 61.8 |
| Input device (XM1, with the clamp XM6) | 53.7 | 12.0 | 6.8 | 3.5 |
| Load and bleed (XRL, XRLB and its switch XMLS, XM2 and its bias XM3 to XM5, XRG, XCG) | 59.7 | 14.9 | 10.2 | 7.9 |
| Photodiode 20 ohm | 33.1 | 4.6 | 3.4 | 0.9 |
| Coil resistances (and Cb's series resistance) | 43.0 | 7.7 | 4.3 | 1.4 |
| Replica and low-pass | 27.9 | 3.2 | 8.0 | 4.9 |
| Post-amplifier | 56.4 | 13.3 | 9.3 | 6.5 |
| Buffer | 8.3 | 0.3 | 1.4 | 0.1 |
| Cancellation loop | 30.1 | 3.8 | 12.1 | 11.1 |
| Bias | 11.2 | 0.5 | 4.8 | 1.7 |
| Gain decoder | 1.5 | 0.0 | 0.3 | 0.0 |
| Bench load, 100 ohm | 5.1 | 0.1 | 0.8 | 0.0 |
| Bench gain source, 1 kohm | 0.0 | 0.0 | 0.0 | 0.0 |

With no light the cancellation loop gives 30.1 nA in the specified gain and 12.1 nA in the high gain, most of it from the quiet resistor XRQ (22.5 nA), whose own noise reaches the input while the quiet node's filter keeps the driver's noise off it. Before the quiet sink the loop gave 80.8 nA and 28.6 nA, most of it from the 1.5 kohm degeneration of a sink that always carried the standing current. The feedback resistor is now the largest source in both gains. In the specified gain its second section, shorted by its switch, still adds noise through the switch's on-resistance.


## Ambient light

With 100 uA of ambient light the input-referred noise rises to 187.2 nA at tt and 216.8 nA at ss_hot_lowres, the noisiest corner, in the specified gain, and to 61.2 nA and 69.3 nA in the high gain (`make noise-ambient` on commit 03f2b21, extracted core, recorded in doc/records/noise_ambient.txt). With no light the same corners read 156.0 and 186.3 nA, and 36.5 and 44.7 nA, because the quiet resistor then carries the loop's current and the wide sink is nearly off. This does not count the shot noise of the ambient photocurrent itself, which the testbench's ideal source lacks. With 100 uA that shot noise alone is about 85 nA from 1 MHz to 225 MHz, so in the high gain it is larger than the receiver's own noise.

The cancellation range is the highest ambient current at which the offset and gain-loss rows still hold, in each gain (`make cancellation-range`, extracted core, steps of 100, 200, 300, 350 and 400 uA, recorded in doc/records/cancellation_range.txt, commit 0996533). The recovery time is how long the output stays more than 20 mV from its level before the step after 100 uA of ambient light steps on or off in 200 ps (`make ambient-step` on commit 03f2b21, extracted core, recorded in doc/records/ambient_step.txt).

| | tt | ss_hot | ss_hot_lowres | ss_cold | ff_cold | ss_cold_wcs |
|---|---|---|---|---|---|---|
| Cancellation range, both gains (uA) | at least 400 | at least 400 | at least 400 | at least 400 | at least 400 | not run |
| Recovery after a step up, specified gain (us) | 0.80 | 0.63 | 0.45 | 0.77 | 0.60 | 1.14 |
| Recovery after a step down, specified gain (us) | 0.88 | 0.41 | 0.25 | 0.47 | 0.71 | 0.82 |
| Recovery after a step up, high gain (us) | 1.43 | 1.38 | 1.04 | 1.20 | 1.46 | 1.77 |
| Recovery after a step down, high gain (us) | 1.33 | 0.91 | 0.58 | 0.97 | 1.17 | 1.53 |

![ambient step](plots/ambient_step.png)

The differential output through a 100 uA ambient step on at 1 us and off at 6 us, at each corner in both gains, with the 20 mV band (`make curves`, extracted core, commit 02504d2).

The slowest case, ss_cold_wcs, is ss at 1.08 V and -40 C with high-resistance poly. There the specified gain takes 1.14 us after the step up, over the 1 us that the ambient_recovery row sets at the sign-off corners, and signoff/pending lists it. The boost's detector reads the outputs behind its own 60 ns low-pass, so a 10 ns overload does not trigger it, and near balance it is off. Once settled, its two outputs together carry 0.04 to 0.71 nA at tt, ss_cold and ff_cold, and 3.6 to 9.6 nA at ss_hot and ss_hot_lowres, where the two sides leak in opposite directions (the ready testbench of the sign-off run). On fast devices at 105 C they carry more (27 nA on the up side and 41 nA on the down side at ff_hot_high in the high gain with 400 uA, a probe deck beside alc_loop), which adds about a quarter to the loop's gain there.

The cancellation loop's phase margin falls as the light rises, because the wide sink's transconductance grows with its current, and it is lowest on fast devices at 105 C, where the boost's rest current adds to the loop's gain. The table gives the least margin over the five sign-off corners and over the four ff crossings at 105 C (both supplies, both poly corners), with the corner where it falls, in degrees (`make alc-margin` on commit 03f2b21, extracted core, recorded in doc/records/alc_loop.txt).

| Light (uA) | Specified gain, five corners | Specified gain, ff at 105 C | High gain, five corners | High gain, ff at 105 C |
|---|---|---|---|---|
| 0 | 75.1 (ff_cold) | 73.9 (ff_hot_high) | 74.6 (ff_cold) | 74.6 (ff_hot_high) |
| 100 | 72.2 (ff_cold) | 64.7 (ff_hot_high_wcs) | 63.6 (ff_cold) | 56.0 (ff_hot_high_wcs) |
| 200 | 69.6 (ff_cold) | 61.3 (ff_hot_high_wcs) | 61.5 (ff_cold) | 53.0 (ff_hot_high_wcs) |
| 300 | 68.4 (ff_cold) | 59.7 (ff_hot_high_wcs) | 60.5 (ff_cold) | 51.3 (ff_hot_high_wcs) |
| 400 | 67.7 (ff_cold) | 58.8 (ff_hot_high_wcs) | 59.9 (ff_cold) | 50.1 (ff_hot_high_wcs) |

## Supply rejection

The replica's low-pass capacitor is split, so that the reference carries the same share of supply ripple as the main TIA's output from 1 MHz to about 100 MHz, and the bleed's gate sits on 2 pF to vdd. From 1 to 100 MHz the receiver rejects supply ripple by at least 20.0 dB in the specified gain and 14.2 dB in the high gain at the sign-off corners, against the project's own 15 and 10 dB. Above 100 MHz the main TIA's own supply gain rises as its loop gain falls and peaks with the T-coil near 1.1 GHz, where the replica has no coil to follow it, so the rejection falls to 1.5 dB in the specified gain and -1.1 dB in the high gain, under the project's own 6 dB. Those two rows stay open in signoff/pending after three recorded attempts (doc/failures.md). Filter the supply so that ripple near 1 GHz stays well under 1 mV. The table comes from `make supply-rejection` on commit 24b0c7a (extracted core, recorded in doc/records/supply_rejection.txt and its curves in supply_rejection.csv), and the rows of the electrical characteristics from the sign-off run.

| | tt | ss_hot | ss_hot_lowres | ss_cold | ff_cold | ff_hot_high |
|---|---|---|---|---|---|---|
| Least rejection from 1 to 100 MHz, specified gain (dB) | 23.2 | 23.3 | 20.0 | 26.5 | 22.1 | 20.3 |
| Rejection at 1 MHz, specified gain (dB) | 30.0 | 23.7 | 22.5 | 27.4 | 36.3 | 30.4 |
| Rejection at 100 MHz, specified gain (dB) | 22.9 | 31.2 | 30.5 | 46.7 | 21.9 | 20.1 |
| Rejection at 1 GHz, specified gain (dB) | 5.8 | 4.6 | 3.3 | 6.7 | 6.0 | 4.3 |
| Least rejection from 100 MHz to 3 GHz, specified gain (dB) | 2.5 | 2.9 | 1.5 | 5.0 | 1.8 | -0.6 |
| Input current per mV of ripple at 1 GHz, specified gain (uA) | 0.154 | 0.206 | 0.247 | 0.225 | 0.140 | 0.130 |
| Least rejection from 1 to 100 MHz, high gain (dB) | 17.9 | 16.1 | 14.2 | 21.2 | 17.3 | 15.6 |
| Rejection at 1 MHz, high gain (dB) | 31.5 | 24.1 | 21.5 | 29.5 | 35.6 | 30.5 |
| Rejection at 100 MHz, high gain (dB) | 17.7 | 15.5 | 13.6 | 20.7 | 17.1 | 15.3 |
| Rejection at 1 GHz, high gain (dB) | 5.9 | 4.6 | 2.4 | 7.0 | 5.1 | 3.3 |
| Least rejection from 100 MHz to 3 GHz, high gain (dB) | 0.5 | 0.9 | -1.0 | 3.8 | -0.4 | -3.2 |
| Input current per mV of ripple at 1 GHz, high gain (uA) | 0.121 | 0.173 | 0.227 | 0.173 | 0.119 | 0.112 |

A negative rejection means that the ripple appears larger at the output. ff_hot_high is ff at 1.32 V and 105 C, which is not a sign-off corner. Before the quiet receiver the same record read 8.6 to 12.0 dB at 100 MHz in the specified gain and 4.1 to 9.9 dB in the high gain (commit 2056dc5). Each block's own path at tt is recorded by `make supply-paths` in doc/records/supply_paths.csv.

## Power

The receiver draws every block's current from its one supply pin. The first table splits the supply current at tt with no light by block, in both gains (`make power-table` on commit 6979232, extracted core, recorded in doc/records/power_table.csv). Its testbench runs the receiver on its own supply and, beside it, the same blocks with a zero-volt source in each block's supply, and takes the mean current over the last 0.5 us of a 2 us transient from the operating point. The drawn core has one supply pin, so the main TIA, the replica and the post-amplifier are given as one line.

| Block | Specified gain (uA) | High gain (uA) |
|---|---|---|
| Core: main TIA, replica with its low-pass, post-amplifier | 10582 | 10545 |
| Buffer | 7809 | 7809 |
| Cancellation loop | 30.4 | 13.4 |
| Gain decoder | 0.003 | 0.001 |
| Self-biased reference, with its five ib lines | 382.3 | 382.6 |
| Sum of the blocks | 18804 | 18750 |
| Receiver on one supply | 18804 | 18750 |
| Receiver on one supply, 100 uA of light | 18806 | 18751 |
| Receiver power, no light (mW) | 22.56 | 22.50 |

The blocks add up to the receiver's own current within 0.1 uA at every corner and crossing of the run. The reference's line includes the five ib lines that it sends into the other blocks' mirrors (55 uA each at tt), and the other lines leave them out. The decoder draws only leakage from the supply. The current of its weak pull-down comes from whatever drives the gain pin and is not in the table. With 100 uA of ambient light the supply current rises by only 1.7 uA in the specified gain and 1.3 uA in the high gain, because the cancellation loop's sink returns the photocurrent from pd to vss. The ambient photocurrent is therefore supplied through the photodiode, not by the supply pin.

The second table gives the receiver's supply current and power with no light at the five sign-off corners and at the twelve crossings of signoff/crossings.toml, from the same run. The poly corner is typical unless the conditions name it.

| Corner | Conditions | Specified gain (mA) | Specified gain (mW) | High gain (mA) | High gain (mW) |
|---|---|---|---|---|---|
| tt | tt, 1.2 V, 27 C | 18.80 | 22.56 | 18.75 | 22.50 |
| ss_hot | ss, 1.08 V, 105 C, high-resistance poly | 17.78 | 19.21 | 18.04 | 19.48 |
| ss_hot_lowres | ss, 1.08 V, 105 C, low-resistance poly | 22.01 | 23.77 | 22.40 | 24.19 |
| ss_cold | ss, 1.08 V, -40 C, low-resistance poly | 14.06 | 15.18 | 13.89 | 15.00 |
| ff_cold | ff, 1.32 V, -40 C, low-resistance poly | 20.55 | 27.13 | 20.13 | 26.57 |
| ss_cold_wcs, least | ss, 1.08 V, -40 C, high-resistance poly | 11.19 | 12.09 | 10.98 | 11.86 |
| ss_cold_high | ss, 1.32 V, -40 C, low-resistance poly | 18.04 | 23.81 | 17.65 | 23.29 |
| ss_cold_high_wcs | ss, 1.32 V, -40 C, high-resistance poly | 14.42 | 19.04 | 14.00 | 18.49 |
| ff_hot_low | ff, 1.08 V, 105 C, low-resistance poly | 25.54 | 27.58 | 26.02 | 28.10 |
| ff_hot_low_wcs | ff, 1.08 V, 105 C, high-resistance poly | 20.42 | 22.06 | 20.72 | 22.38 |
| ff_hot_high, most | ff, 1.32 V, 105 C, low-resistance poly | 30.28 | 39.97 | 30.66 | 40.47 |
| ff_hot_high_wcs | ff, 1.32 V, 105 C, high-resistance poly | 24.08 | 31.79 | 24.26 | 32.03 |
| fs_cold | fs, 1.2 V, -40 C | 15.51 | 18.61 | 15.16 | 18.20 |
| fs_hot | fs, 1.2 V, 105 C | 23.52 | 28.23 | 23.79 | 28.54 |
| sf_cold | sf, 1.2 V, -40 C | 15.34 | 18.40 | 15.06 | 18.08 |
| sf_hot | sf, 1.2 V, 105 C | 23.45 | 28.14 | 23.81 | 28.57 |
| tt_hot | tt, 1.2 V, 105 C | 23.50 | 28.20 | 23.81 | 28.57 |

ss_cold_wcs draws the least in both gains and ff_hot_high the most. The current rises with temperature and supply, and it is higher with low-resistance poly, which raises the reference's bias currents (its own line reads 538.4 uA at ss_hot_lowres against 409.3 uA at ss_hot). The power row is judged at tt only, and elsewhere the receiver draws up to 40.5 mW, so the supply must deliver 30.7 mA at ff, 1.32 V and 105 C. In the high gain the core draws less than in the specified gain at the cold corners and more at the hot ones, and the cancellation loop draws less than half.

## T-coil against the conventional TIA

The conventional TIA is the same TIA, at the same current, with the photodiode on its gate and no coil (`make curves` on commit 02504d2, schematic TIA and bias, 177 fF on the output, recorded in doc/records/conventional.csv). The T-coil raises the bandwidth of the TIA by a factor of 1.49 to 1.71, and lowers its noise, because the photodiode's capacitance no longer sits on the gate. The comparison is made in the specified gain only.

| Corner | Conventional bandwidth (MHz) | With T-coil (MHz) | Conventional noise (nA) | With T-coil (nA) | berlux receiver bandwidth (MHz) |
|---|---|---|---|---|---|
| tt | 902 | 1468 | 152.7 | 137.4 | 1297 |
| ss_hot | 743 | 1244 | 172.0 | 156.0 | 1001 |
| ss_hot_lowres | 829 | 1415 | 180.5 | 162.3 | 1241 |
| ss_cold | 884 | 1403 | 140.8 | 126.6 | 1254 |
| ff_cold | 1052 | 1569 | 137.7 | 122.9 | 1432 |

The transimpedance of the TIA is the same with and without the coil (60.8 to 63.0 dBohm over the corners). The derivation of the coil and its tuning at every corner are in the T-coil input network note, sections Derivation, Results and Gain switches.

## Behavioural model

model/berlux.va is a Verilog-A model of the whole receiver, with the receiver's pins but the gain pin (pd outp outn vdd vss). It holds the transimpedance, two pole pairs and the zero pair of the T-coil and TIA, the two post-amplifier poles, the buffer's input pole and output stage with its tail-current limit, the cancellation loop with a rate that follows the cancelled current, and the input-referred noise as a white and an f-squared part. A card holds one corner in one gain, so you choose the gain by the card. Compile the model with OpenVAF and load one card of model/cards (berlux_CORNER.spice for the specified gain, berlux_CORNER_high.spice for the high gain):

```
openvaf model/berlux.va -o berlux.osdi
```

```
.include model/cards/berlux_tt_high.spice
Nreceiver pd outp outn vdd 0 berlux_model
.control
pre_osdi berlux.osdi
.endc
```

The pd pin is a virtual ground at the TIA's input level, and outp and outn are the back-terminated output pair, so you load the model exactly as the receiver. Its noise sources act in .noise only.

Each card is fitted from block simulations at its corner and gain by model/fit.py, which the model testbench of the sign-off runs with the gain that the run selects. Its decks in model/decks include the run's header and netlist. The TIA with its coil and photodiode and the post-amplifier come from ac runs of the receiver at their own nodes, the buffer alone into its 100 ohm load, the cancellation loop alone with no light and at 100 uA, and the TIA's own .noise. The fit never reads the receiver's output response. In the high gain the TIA's first pole pair is overdamped (quality factor 0.22 to 0.29), nearly a pair of real poles. `make model-cards` writes the cards. The table compares the model with the extracted receiver (`signoff run signoff/berlux.toml` on commit adb8738, as printed by its model testbench at each corner). Noise is taken from 1 MHz to 1 GHz in both gains, which for the high gain is wider than its noise row's band.

| Corner, gain | Zt model / receiver (dBohm) | Bandwidth model / receiver (MHz) | Error (%) | Noise model / receiver (nA) | Cancellation corner model / receiver (kHz) |
|---|---|---|---|---|---|
| tt, specified | 71.63 / 71.62 | 1280.3 / 1276.9 | 0.26 | 169.8 / 173.8 | 406.6 / 395.1 |
| ss_hot, specified | 72.13 / 72.12 | 943.5 / 944.8 | -0.14 | 185.6 / 191.5 | 283.4 / 277.4 |
| ss_hot_lowres, specified | 70.58 / 70.58 | 1214.0 / 1207.4 | 0.55 | 194.9 / 201.4 | 341.4 / 338.6 |
| ss_cold, specified | 67.67 / 67.66 | 1233.9 / 1232.0 | 0.15 | 154.4 / 161.3 | 293.4 / 286.3 |
| ff_cold, specified | 70.90 / 70.89 | 1428.9 / 1426.6 | 0.16 | 155.0 / 159.7 | 603.3 / 585.2 |
| tt, high | 81.51 / 81.51 | 291.9 / 291.9 | -0.03 | 125.6 / 132.5 | 481.3 / 458.0 |
| ss_hot, high | 81.84 / 81.82 | 245.3 / 245.0 | 0.11 | 140.6 / 152.3 | 336.8 / 323.1 |
| ss_hot_lowres, high | 80.16 / 80.15 | 287.9 / 287.1 | 0.28 | 146.3 / 154.1 | 403.2 / 392.0 |
| ss_cold, high | 76.72 / 76.71 | 337.4 / 337.5 | -0.04 | 115.1 / 123.7 | 328.9 / 319.3 |
| ff_cold, high | 81.01 / 81.01 | 332.0 / 332.1 | -0.03 | 113.6 / 117.6 | 720.7 / 681.7 |

The receiver's noise in the high gain from 1 MHz to 1 GHz comes from `signoff sim signoff/berlux.toml noise --at gain=1` on the same commit. The model's noise is 2 to 8% under the receiver's, because it holds the TIA's noise alone and leaves out the post-amplifier and buffer. The cancellation corner is 1 to 6% high, because one pole beyond the integrator stands for a loop that has more.

The table is from commit adb8738, before the quiet receiver, and was not redrawn for it. In the sign-off run on commit 55f3584 the model's bandwidth error against the receiver is -0.48 to 0.55% in the specified gain and -1.24 to -0.43% in the high gain (model rows of the electrical characteristics), and `make model-cards` on commit 544ed51 refitted the cards in model/cards.

## Lidar returns

The lidar sweep runs returns through the model with the tt cards of both gains (`make lidar`, tools/lidar.py on commit b2545d4, before the quiet receiver and not rerun for it, 59.4 minutes on two cores, recorded in doc/records/lidar.csv). The record's mark "with uncommitted changes" stands for the T-coil note, which was being edited when the sweep started; no file that the sweep reads differed from the commit. Each return is a trapezoid with 1 ns linear edges, 3 ns wide at half height, on 0 or 100 uA of ambient light, with 200 seeded returns at each amplitude from 0.3 uA (0.25 uA in the high gain) to 1 mA. The noise is an estimate from .noise, because ngspice's devices are silent in transient. The transistor receiver's output noise from .noise at tt in each gain (extracted core, 1 MHz to 5 GHz) is referred back through the model and fed as a seeded Gaussian current beside the photocurrent. With 100 uA of ambient light the ambient's own shot noise (2qI, 178.9 nA from 1 MHz to 1 GHz) is added. The noise at the model's output in transient is within 0.4% of its .noise figure. The returns' own shot noise is not included.

SNR is the noise-free peak over the rms output noise. The fixed threshold is 5 mV in the specified gain and 7 mV in the high gain, about 5.5 times each gain's rms output noise with no light, and a return counts as detected when the output crosses it upward from 2 ns before to 8 ns after the return starts. The constant-fraction pick-off uses a fraction of 0.3 and 0.5 ns of delay. Times are taken against the instant the photocurrent reaches half its amplitude, so the walk is the fixed threshold's mean time.

The amplitudes at which half and 99% of the returns are detected on the fixed threshold are interpolated against the logarithm of the amplitude between the swept points.

| Gain, ambient light | 50% detected (uA) | 99% detected (uA) |
|---|---|---|
| specified, none | 0.913 | 1.29 |
| specified, 100 uA | 0.779 | 1.20 |
| high, none | 0.473 | 0.658 |
| high, 100 uA | 0.406 | 0.687 |

The high gain halves the smallest return that is detected. With 100 uA of ambient light the noise alone crosses the threshold in 0.16% (specified gain) and 0.32% (high gain) of 10 ns windows, so near the detection amplitude some detections are noise, which is why the half-detected amplitude falls with light.

| Amplitude (uA) | SNR, specified, no light | Jitter, fixed threshold (ps) | Jitter, constant fraction (ps) | Walk (ps) | SNR, high, no light | Jitter, fixed threshold (ps) | Jitter, constant fraction (ps) | Walk (ps) |
|---|---|---|---|---|---|---|---|---|
| 1 | 4.46 | 618 | 233 | 1576 | 11.1 | 113 | 192 | 791 |
| 2.5 | 11.2 | 84.4 | 134.3 | 400 | 27.5 | 50.3 | 89.3 | 319 |
| 10 | 44.1 | 27.5 | 33.2 | 4 | 100 | 19.8 | 21.7 | 19 |
| 100 | 228 | 9.5 | 2.9 | -210 | 194 | 7.0 | 2.4 | -175 |
| 1000 | 239 | 5.5 | 1.3 | -283 | 194 | 7.5 | 3.3 | -227 |

| Amplitude (uA) | SNR, specified, 100 uA | Jitter, fixed threshold (ps) | Jitter, constant fraction (ps) | SNR, high, 100 uA | Jitter, fixed threshold (ps) | Jitter, constant fraction (ps) |
|---|---|---|---|---|---|---|
| 1 | 3.27 | 648 | 637 | 6.35 | 222 | 322 |
| 2.5 | 8.18 | 114.6 | 194.5 | 15.8 | 92.4 | 196.6 |
| 10 | 32.4 | 38.7 | 45.6 | 57.4 | 36.1 | 37.9 |
| 100 | 167 | 14.7 | 4.1 | 111 | 13.9 | 4.0 |
| 1000 | 175 | 4.5 | 1.4 | 111 | 6.1 | 2.2 |

doc/records/lidar.csv keeps every swept point. The output clips at the buffer's limit of about 0.2 V, so SNR stops rising near 100 uA in the specified gain and by 100 uA in the high gain, the next swept point above 10 uA. A 10 uA return gives 105.2 mV in the high gain, 9% under the slope at 1 uA, and 37.6 mV in the specified gain. The fixed threshold walks by about 680 ps from 2.5 uA to 1 mA in the specified gain and 550 ps in the high gain, while the constant-fraction pick-off has less jitter than the fixed threshold from 20 uA up in the specified gain and at 100 uA and above in the high gain.

![SNR](plots/lidar_snr.png)

![jitter](plots/lidar_jitter.png)

The model's pulse was checked against the extracted transistor receiver at tt in each gain with the signal alone, no noise, on 100 uA of ambient light (`signoff sim signoff/lidar.toml lidar_check --corner tt --at gain=G`, recorded in doc/records/lidar_check.txt).

| Gain, amplitude (uA) | Peak, model / transistors (mV) | Fixed threshold, model / transistors (ps) | Constant fraction, model / transistors (ps) |
|---|---|---|---|
| specified, 1 | 3.81 / 4.50 | missed / missed | missed / missed |
| specified, 10 | 37.64 / 38.36 | 5.0 / -16.2 | 595.2 / 578.1 |
| specified, 100 | 194.0 / 198.0 | -223.1 / -231.5 | 510.8 / 516.6 |
| specified, 1000 | 203.3 / 202.3 | -325.1 / -334.8 | 292.0 / 292.6 |
| high, 1 | 11.66 / 12.80 | 783.3 / 648.0 | 693.7 / missed |
| high, 10 | 105.3 / 104.5 | 10.4 / -16.8 | 684.2 / 661.7 |
| high, 100 | 203.3 / 200.4 | -206.3 / -218.0 | 491.2 / 490.8 |
| high, 1000 | 203.3 / 201.4 | -296.3 / -323.1 | 287.4 / 282.5 |

At 1 uA the model's peak is 9 to 15% under the transistors', whose output also rests 0.7 to 1.3 mV off zero before the return. The sweep was run at tt only.

## Layout

The core (both TIAs with their gain switches, the replica's dummy and low-pass, and the post-amplifier) is drawn by layout/core.py from the kit's PCells. It measures 105.1 um by 237.6 um (24967 um2) and carries 2008 fF of wiring capacitance. Each feedback and load resistor is drawn as two parallel halves placed A B B A, and the gain switches of the main and replica TIAs sit between the resistor groups as matched pairs. The post-amplifier's tails lie in ten rows, each of three parts with a substrate tie between them, so that no NMOS diffusion lies more than 13.05 um from a substrate tie, within the kit's 20 um for latch-up (`make latchup` on commit 4768342). `signoff run signoff/core.toml` checks the core with the kit's DRC deck, LVS and the receiver's bandwidth with the core extracted (SIGNOFF PASS on commit 29d749e through `make signoff`).

![core layout](core_layout.png)

## Tools

The figures above were made with the tools below (`make tool-versions`, recorded in doc/records/tool_versions.csv). The kit under $PDK_ROOT carries no commit, only the release line of its change log.

| Tool | Version |
|---|---|
| ngspice | 45 |
| OpenVAF | OpenVAF-reloaded, which prints no version number |
| Magic | 8.3.629 |
| Netgen | 1.5.321 |
| KLayout | 0.30.8 |
| Python | 3.11.7 (numpy 2.4.6, scipy 1.17.1, matplotlib 3.11.2, gdstk 1.0.2) |
| IHP SG13G2 kit | change log release line "[Unreleased] - 2024-10-14", no commit recorded |
