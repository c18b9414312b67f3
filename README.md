# berlux

berlux is a low-noise optical receiver front end for automotive and industrial lidar on IHP SG13G2. It turns the current of a 0.5 pF photodiode into a differential voltage across a 100 ohm load, with about 72 dBohm of transimpedance and 1.3 GHz of bandwidth at the typical corner in the specified gain. A gain pin selects a high gain for long range, with about 81.5 dBohm, 316 MHz and a quarter of the input noise. A shunt-feedback TIA takes the photocurrent through a bridged T-coil, which keeps the photodiode capacitance off the amplifier's gate. A matched replica TIA gives the DC reference, two resistively loaded differential pairs add gain, and a 50 ohm back-terminated buffer drives the output. An ambient-light cancellation loop integrates the output and sinks the DC photocurrent at the photodiode, and a self-biased reference feeds every block. One decoder turns the gain pin into the line that switches the feedback and load resistors of both TIAs and scales the cancellation loop's currents. The core (both TIAs, the replica's dummy and low-pass, and the post-amplifier) is drawn, and every testbench simulates its extracted netlist. Everything runs on 1.2 V sg13_lv devices from one supply of 1.08 to 1.32 V, over -40 to 105 C.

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

A positive photocurrent flows into pd, pulls the main TIA output down and makes v(outp) - v(outn) positive. The cancellation loop then raises its sink current until the differential output is back at zero. With little light the loop works through a quiet 30 kohm resistor from an inverted copy of its integrator, which carries an offset current of either sign, and at high light a degenerated wide sink takes over. A window detector on the outputs adds up to about 16 uA at tt into the integrator while the output is more than about 25 mV off its baseline, so the loop follows an ambient step and settles after power-up within about a microsecond, and stays off near balance.

With the gain pin at vdd, a PMOS switch in each TIA opens and puts a second section in series with Rf, and a second switch opens part of the load, which raises the TIA's own loop gain for the longer Rf. The same line switches a share of the bleed's bias mirror on, so the PMOS bleed takes over the open branch's current and the input device keeps 3.49 of its 3.53 mA at tt. The replica switches identically. The decoder drives the switch gates from a quiet supply (100 kohm and 2 pF). The feedback switch's well sits on the TIA output, while the load switch's source and well sit on vdd. The cancellation loop's bias falls threefold in the high gain, so its corner stays where it was. A weak pull-down holds a floating pin at the specified gain.

## Results

The tables below are the sign-off of the receiver with the drawn core extracted (capacitance only) and the T-coil, buffer, cancellation loop, decoder and bias as schematics. They come from `make signoff` on commit 29d749e (`signoff run signoff/berlux.toml`, which ended in SIGNOFF OPEN with only the two rows of supply rejection above 100 MHz open, and `signoff run signoff/core.toml`, which ended in SIGNOFF PASS), recorded in doc/records/signoff_values.csv by `make signoff-values` on the same commit. signoff names the netlist of these runs "schematic", because the other blocks are schematics. The offsets are mean minus and plus 3 sigma over 30 fixed-seed mismatch samples, mismatch of the extracted core included. Limits are the specification's for the specified gain and the project's own for the high gain, for the cancellation loop's margin at 400 uA and for the quiet receiver's rows (gain_margin, quiet_noise, supply rejection, ambient recovery, ready time, the gain step), and power is judged at tt only. A row marked open is in signoff/pending. All eight planted faults were caught in the same run. You can repeat one figure with `make bench BENCH=... CORNER=...`, which runs each row in its own gain.

### Specified gain (gain pin at vss)

| Row | Bench | Limit | tt | ss_hot | ss_hot_lowres | ss_cold | ff_cold |
|---|---|---|---|---|---|---|---|
| transimpedance and gain_margin (dBohm) | ac | at least 66 and 67.5 | 71.63 | 72.16 | 70.58 | 67.66 | 70.86 |
| bandwidth (MHz) | ac | at least 900 | 1297 | 1001 | 1240 | 1254 | 1432 |
| noise and quiet_noise, 1 MHz to 1 GHz (nA) | noise | at most 250 and 190 | 156.0 | 175.9 | 186.3 | 145.6 | 141.4 |
| TIA loop phase margin (deg) | tia_loop | at least 50 | 86.7 | 90.5 | 91.0 | 90.7 | 82.3 |
| cancellation loop phase margin at 100 uA (deg) | alc_loop | at least 50 | 74.4 | 75.4 | 76.0 | 79.2 | 72.2 |
| cancellation loop phase margin at 400 uA, own (deg) | alc_loop | at least 50 | 70.3 | 73.0 | 71.7 | 75.7 | 67.7 |
| cancellation corner at 100 uA (kHz) | ambient | at most 1000 | 497 | 365 | 409 | 373 | 700 |
| gain loss at 100 uA (dB) | ambient | at most 1 | -0.023 | 0.011 | 0.020 | -0.012 | -0.057 |
| offset at 100 uA, 3 sigma (mV) | offset | within 20 | -2.98 to 5.67 | -2.79 to 6.22 | -3.31 to 5.58 | -2.78 to 5.72 | -3.12 to 5.29 |
| offset with no light, 3 sigma (mV) | offset | within 20 | -4.85 to 3.75 | -5.21 to 3.69 | -5.22 to 3.57 | -4.33 to 4.08 | -4.62 to 3.75 |
| power (mW) | power | at most 24 at tt, 22.7 own | 22.57 |  |  |  |  |
| start-up settling after the ramp (us) | startup | at most 10 | 0.140 | 0.149 | 0.141 | 0.235 | 0.100 |
| pulse transimpedance from power-up (dBohm) | pulse | at least 64 | 71.51, 71.52 | 72.03 | 70.47 | 67.64 | 70.72 |
| overload recovery, stretch (ns) | overload | at most 10 | 1.37 | 1.14 | 1.10 | 1.34 | 1.83 |
| overload stress (V) | overload | at most 1.6 | 0.901 | 0.922 | 0.940 | 0.950 | 0.884 |
| supply_rejection_band, 1 to 100 MHz (dB) | supply_rejection | at least 15 | 23.2 | 23.8 | 20.3 | 26.8 | 22.1 |
| supply_rejection_high, 100 MHz to 3 GHz (dB), open | supply_rejection | at least 6 | 2.49 | 2.82 | 1.49 | 5.03 | 1.80 |
| ambient_recovery after a 100 uA step (us) | ambient_step | at most 1 | 0.88 | 0.63 | 0.45 | 0.77 | 0.71 |
| ready_time after a 10 us supply ramp (us) | ready | at most 5 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| model bandwidth error against the extracted receiver (%) | model | within 10 | 0.222 | -0.484 | 0.554 | 0.153 | 0.056 |
| model bandwidth (MHz) | model | at least 900 | 1300 | 996 | 1247 | 1256 | 1433 |

### High gain (gain pin at vdd)

| Row | Bench | Limit | tt | ss_hot | ss_hot_lowres | ss_cold | ff_cold |
|---|---|---|---|---|---|---|---|
| transimpedance (dBohm) | ac | at least 75 | 81.50 | 81.82 | 80.04 | 76.70 | 80.98 |
| bandwidth (MHz) | ac | at least 225 | 316.1 | 254.3 | 292.0 | 363.1 | 370.9 |
| noise, 1 MHz to 225 MHz (nA) | noise | at most 70 | 36.5 | 39.1 | 44.7 | 34.7 | 34.5 |
| TIA loop phase margin (deg) | tia_loop | at least 50 | 84.6 | 88.7 | 89.5 | 89.5 | 79.6 |
| cancellation loop phase margin at 100 uA (deg) | alc_loop | at least 50 | 65.9 | 67.1 | 67.9 | 72.2 | 63.6 |
| cancellation loop phase margin at 400 uA (deg) | alc_loop | at least 50 | 62.1 | 63.5 | 63.5 | 67.8 | 59.9 |
| cancellation corner at 100 uA (kHz) | ambient | at most 1000 | 537 | 392 | 433 | 395 | 764 |
| gain loss at 100 uA (dB) | ambient | at most 1 | 0.028 | 0.104 | 0.101 | 0.057 | -0.045 |
| offset at 100 uA, 3 sigma (mV) | offset | within 20 | -2.28 to 6.96 | -1.66 to 7.98 | -2.32 to 7.12 | -2.36 to 6.73 | -2.71 to 6.31 |
| offset with no light, 3 sigma (mV) | offset | within 20 | -5.05 to 4.15 | -5.40 to 4.09 | -5.34 to 3.98 | -4.51 to 4.48 | -4.86 to 4.12 |
| power (mW) | power | at most 24 at tt, 22.7 own | 22.50 |  |  |  |  |
| pulse transimpedance from power-up (dBohm) | pulse | at least 73 | 80.36, 80.37 | 80.59, 80.60 | 79.27, 79.28 | 75.80, 75.81 | 79.98 |
| overload recovery, stretch (ns) | overload | at most 10 | 2.61 | 3.19 | 7.31 | 2.48 | 3.12 |
| overload stress (V) | overload | at most 1.6 | 0.906 | 0.933 | 0.953 | 0.952 | 0.885 |
| supply rejection, 1 to 100 MHz (dB) | supply_rejection | at least 10 | 17.9 | 16.2 | 14.4 | 21.2 | 17.3 |
| supply rejection, 100 MHz to 3 GHz (dB), open | supply_rejection | at least 6 | 0.49 | 0.83 | -1.05 | 3.79 | -0.44 |
| ambient recovery after a 100 uA step (us) | ambient_step | at most 2 | 1.43 | 1.38 | 1.04 | 1.20 | 1.46 |
| ready time after a 10 us supply ramp (us) | ready | at most 5 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| gain switching, to the high gain and back (us) | gain_switch | at most 5 | 0.04, 0.29 | 0.03, 0.03 | 0.02, 0.01 | 0.03, 0.02 | 0.04, 0.27 |
| gain_switch_step, high gain less specified (dB) | gain_switch | at least 6 | 9.71 | 9.49 | 9.32 | 8.88 | 9.96 |
| glitch after the edge to the high gain and back (mV) | gain_switch | none | 182, 159 | 157, 134 | 156, 122 | 112, 100 | 196, 175 |
| gain switching stress (V) | gain_switch | at most 1.6 | 0.648 | 0.657 | 0.683 | 0.688 | 0.642 |
| model bandwidth error against the extracted receiver (%) | model | within 10 | -0.790 | -0.463 | -0.592 | -0.425 | -1.244 |
| model bandwidth (MHz) | model | at least 225 | 313.6 | 253.1 | 290.3 | 361.5 | 366.3 |


The offset bench reads both gains in each mismatch sample, so the high gain's offsets come from the same 30 draws as the specified gain's. The gain switching time counts from each edge of the pin, with 100 uA of light and from a settled state, until the differential output stays within 20 mV of its new level. One run toggles the pin to the high gain and back, so those rows are judged on the specified gain's run. The high gain's noise is the high gain's own band, 1 MHz to 225 MHz. A ready time of 0 means that the output is already within 20 mV of its settled level when the supply ramp ends.

### Quiet receiver

The quiet receiver splits the replica's low-pass capacitor so that the reference follows the TIA output's supply ripple, replaces the cancellation loop's standing current by a quiet 30 kohm resistor from an inverted copy of the integrator beside a wide sink for high light, adds an attack boost to the loop, and switches a bleed unit in with the high gain so that the input device keeps its current. Against the receiver before it (`signoff run signoff/berlux.toml` on commit adb8738, extracted core), at tt, ss_hot, ss_hot_lowres, ss_cold and ff_cold:

| Figure | Before | Now |
|---|---|---|
| Noise, specified gain (nA) | 173.8, 191.5, 201.4, 161.3, 159.7 | 156.0, 175.9, 186.3, 145.6, 141.4 |
| Noise, high gain, to 225 MHz (nA) | 45.4, 47.9, 53.6, 42.0, 43.7 | 36.5, 39.1, 44.7, 34.6, 34.5 |
| Supply rejection at 100 MHz, specified gain (dB) | 9.7, 9.1, 8.6, 12.0, 9.8 | 22.9, 31.2, 30.5, 46.7, 21.9 |
| Least supply rejection from 1 to 100 MHz, high gain (dB) | 5.6 to 9.9 at 100 MHz | 17.9, 16.2, 14.4, 21.2, 17.3 |
| Ambient step, specified gain (us) | 2.3, 3.2, 2.3, 2.7, 1.7 | 0.88, 0.63, 0.45, 0.77, 0.71 |
| Ambient step, high gain (us) | 6.2, 7.9, 5.3, 7.3, 4.6 | 1.43, 1.38, 1.04, 1.20, 1.46 |
| Ready after the supply ramp, high gain (us) | 9 to 24 after its end | 0, 0, 0, 0, 0 |
| Transimpedance at ss_cold (dBohm) | 67.66 | 67.65 |
| Power at tt, specified and high gain (mW) | 22.63, 21.28 | 22.57, 22.50 |

The supply rejection at 100 MHz comes from `make supply-rejection` on commits 2056dc5 (before) and 24b0c7a (now), and the ambient step before from `make ambient-step` on commit b2545d4. The cancellation loop's own noise with no light at tt fell from 80.8 to 30.1 nA, most of it now from the quiet resistor (`make noise-contributions` on commit a74ec5b, schematic core). Above 100 MHz the supply rejection stays under the project's 6 dB in both gains after three recorded attempts (doc/failures.md), because the main TIA's own supply gain peaks with the T-coil near 1.1 GHz where the replica cannot follow it, and both rows stay open in signoff/pending with their best figures. The high gain's overload recovery at ss_hot_lowres rose from 2.45 to 7.32 ns, still under its stretch row's 10 ns.

### Lidar returns

The lidar sweep was not rerun for the quiet receiver, whose noise is lower. Through the model at tt, half of the lidar returns of 3 ns are detected at 0.913 uA and 99% at 1.29 uA in the specified gain with no light, against 0.473 uA and 0.658 uA in the high gain. With 100 uA of ambient light the figures are 0.779 and 1.20 uA, and 0.406 and 0.687 uA (`make lidar` on commit b2545d4, fixed thresholds of 5 mV and 7 mV, noise estimated from .noise of the extracted receiver with the ambient's shot noise added, recorded in doc/records/lidar.csv). A 10 uA return gives an SNR of 44.1 and 27.5 ps of timing jitter on the fixed threshold with no light in the specified gain, and 100 and 19.8 ps in the high gain. The datasheet's section Lidar returns gives the sweep.

### Further runs

The datasheet (doc/datasheet.md) is the user guide: pins, operating conditions, every row with its minimum, typical and maximum in both gains, the main curves at each corner, headroom, noise contributions by device, ambient light, supply rejection, group delay, the T-coil against the conventional TIA, the model and the lidar sweep, each naming the run that made it.

The no-light offset, overload stress, model bandwidth and every high-gain row belong to this project's own configuration. The model bandwidth rows hold the fitted model to the receiver's bandwidth limit in each gain, so that a circuit slip that narrows the receiver also fails the model. Eight planted faults, each a patch that the sign-off applies to a copy, must each fail the row named beside it in signoff/berlux.toml, and all were caught in the run above: the T-coil's coupling with the wrong sign (model_meets_bandwidth), the cancellation loop's scaling left out (high_gain_alc_corner), its sense inputs swapped (function_typical), the start-up branch left on or missing (startup), the quiet resistor shorted (quiet_noise), the attack boost left on (ambient_recovery), and a decoder whose pull-up takes its gate from its own output, so that the gain stays high after the pin falls (gain_switch_step). Only the toggle run sees the last one, because every testbench that holds the pin still settles in the right gain. The no-light offset rows hold the differential output with no light within 20 mV at 3 sigma of 30 samples. The overload stress rows hold the highest voltage at the TIA gate, across its gate and drain and at the photodiode node during a 1 mA, 10 ns overload to the kit's 1.6 V limit for lv devices. Overload recovery counts from the end of the overload until the output stays within 10% of its peak excursion from the settled level. The startup row also fails unless the start-up branch drives at least 10% of the working reference current into the reference while the testbench holds both mirror gates off, so a missing start-up branch cannot pass.

Each block's shortest testbench (ac, noise, tia_loop, alc_loop, ambient, offset with both light levels, startup) was also run at twelve crossings of the ranges: ss at -40 C with 1.08 and 1.32 V and both poly corners, ff at 105 C with both supplies and both poly corners, fs and sf at -40 and 105 C, and tt at 105 C (`make crossings` on commit 55f3584, extracted core, recorded in doc/records/crossings.txt). The high gain's rows of ac, noise, tia_loop, alc_loop, ambient and offset were run there too. Every row holds at every crossing in both gains. In the specified gain the narrowest is ss_cold_wcs (ss, 1.08 V, -40 C, high-resistance poly) at 999.7 MHz, the lowest transimpedance is 68.88 dBohm there, and the largest no-light offset is -10.9 mV at 3 sigma at ff_hot_high_wcs. In the high gain the narrowest is ff_hot_low_wcs at 249.1 MHz, the lowest transimpedance is 78.0 dBohm at ss_cold_wcs, the highest cancellation corner is 865 kHz at ff_hot_high, the largest no-light offset is -14.0 mV at ff_hot_low_wcs, and the noise reaches at most 45.8 nA. The cancellation loop keeps at least 58.8 deg with 400 uA of light in the specified gain and 50.1 deg in the high gain, both at ff_hot_high_wcs, and `make alc-margin` (doc/records/alc_loop.txt) steps the light from 0 to 400 uA at the five corners and the four ff crossings at 105 C in both gains. The first run of the quiet receiver there (commit 54b9cdc) found the no-light offset at up to -24.7 mV and -34.7 mV at the hot fast crossings, which the narrower quiet driver repaired (doc/failures.md). The pulse, power, ambient step, ready and gain-switching testbenches were not run at the crossings, except the ambient step and ready testbenches at ss_cold_wcs and the power at every crossing (section Power of the datasheet). At ss_cold_wcs the high gain's ready run with no light has not settled 6 us after the supply ramp (`signoff sim signoff/crossings.toml ready --corner ss_cold_wcs --at gain=1` on commit 55f3584, and the same on commit 9262ad8), and signoff/pending lists it. The overload's stretch row fails at ff and 105 C with low-resistance poly in the high gain with no light, at both supplies.

The cancellation loop holds the offset and gain-loss rows up to at least 400 uA of ambient light at every corner in both gains, the last step tried (`make cancellation-range`, extracted core, steps of 100, 200, 300, 350 and 400 uA, commit 0996533, recorded in doc/records/cancellation_range.txt). Before the quiet sink it was 200 uA at ss_hot in the specified gain.

With 100 uA of ambient light the input-referred noise rises to 187.2, 207.9, 216.8, 175.6 and 170.8 nA at tt, ss_hot, ss_hot_lowres, ss_cold and ff_cold in the specified gain, and to 61.2, 65.4, 69.3, 57.8 and 57.3 nA from 1 MHz to 225 MHz in the high gain (`make noise-ambient` on commit 03f2b21, extracted core, recorded in doc/records/noise_ambient.txt). Before the quiet receiver the same run read 184.6 to 216.2 nA and 54.2 to 67.5 nA, so with light the wide sink, whose degeneration is now 780 ohm rather than 1.5 kohm, adds 0.6 to 4.0 nA. The testbench's ideal source carries no shot noise, and 100 uA of ambient light adds about 85 nA of its own in the high gain's band. The conventional TIA of benches/conventional.sp, the same TIA with the photodiode on its gate, reaches 915 MHz at tt (ngspice run on that deck), where the TIA with its T-coil reaches 1457 MHz (`python3 sizing/tcoil.py --check`, T-coil input network, section Results).

After a 100 uA ambient step in 200 ps, the output stays more than 20 mV from its baseline for 0.45 to 0.80 us (up) and 0.25 to 0.88 us (down) at the five corners in the specified gain, and for 1.04 to 1.46 us and 0.58 to 1.33 us in the high gain. At ss_cold_wcs (ss, 1.08 V, -40 C, high-resistance poly) it reads 1.14 and 0.82 us in the specified gain, over the 1 us of the ambient_recovery row, which judges the five sign-off corners only, and 1.77 and 1.53 us in the high gain (`make ambient-step` on commit 03f2b21, recorded in doc/records/ambient_step.txt).

## Drawn core

The core is drawn by layout/core.py from the kit's PCells, each made through the klayout Python module and placed and wired by hand with gdstk. `make layout` writes build/gds/core.gds, and `make layout-png` draws doc/core_layout.png. The main and replica input devices share one interdigitated, common-centroid row with shorted dummies at both ends. Above it, the feedback and load resistors of both TIAs form two common-centroid groups. Each resistor is drawn as two parallel halves of half its width, placed A B B A with the main TIA's halves outside, and the LVS check merges the halves back into the schematic's device. The gain switches of both TIAs lie between the two groups. Each XMS sits in its own n-well, tied by an n-tap to its TIA's output and kept 2 um from the vdd wells, and both XMLS share one common-centroid row in a vdd well. Each post-amplifier pair is common-centroid, and every device group sits in its own substrate or well guard ring. The post-amplifier's tails lie in ten rows under the capacitors, and each row is three parts with a substrate tie between them, joined to the row's source bus, so that no NMOS diffusion lies more than 13.05 um from a substrate tie, against the kit's 20 um (latch-up rule LU.b). The kit's DRC deck flags a diffusion shape only when no part of it lies within that reach, so `make latchup` (layout/latchup.py) measures from every part of the diffusion, and make test runs it (13.05 um on commit 4768342). Every port, `high` included, is labelled on metal in the top cell.

`signoff run signoff/core.toml` ends in SIGNOFF PASS on commit 29d749e (through `make signoff`): zero errors in the kit's KLayout DRC deck, an LVS match of 49 devices and 12 ports, and the receiver with the extracted core at 1001 MHz or more at every corner in the specified gain (the core's own bandwidth row, which signoff labels with the netlist "layout"). The core covers 24967 um2 and carries 2008 fF of wiring capacitance (the same run's extraction). The replica's output rises outside the span of the main gate line, so gate couples only 0.11 fF to replica_out, against 0.14 fF from rgate to tia_out. The note on estimated wire loads compares the wiring on each fast net with its estimate and with the extraction from before the gain switches were drawn, and gives the loads of the wires outside the core. A planted layout fault, a via left out of the replica's feedback resistor, must fail the LVS check, and does.

![core layout](doc/core_layout.png)

Items that are not built or not met yet are listed in signoff/pending, which CI prints.

## Ports

| Port | Direction | Function |
|---|---|---|
| pd | input | photodiode anode, current into the receiver |
| outp, outn | output | differential output, 50 ohm back terminated, for a 100 ohm load |
| vdd | supply | 1.08 to 1.32 V |
| vss | supply | ground |
| gain | input | gain select, 1.2 V CMOS: vss (or open, through a weak pull-down of about 1 uA at vdd) for the specified gain, vdd for the high gain |

## Use

Run the main job, the whole receiver from power-up with 100 uA of ambient light and two 10 uA returns, at the typical corner in both gains:

    make sim

Run the project's own tests and then the whole sign-off:

    make test

Both commands set themselves up on a fresh clone. They make the virtual environment build/venv from requirements.txt, and draw the core into build/gds (make test also writes the sizing tables). `make sim` runs the main job once in each gain, the specified gain's rows on one run and the high gain's on the other, and `make sim CORNER=ss_hot` runs it at another corner. `make bench BENCH=ac CORNER=ss_hot GAIN=1` runs one testbench in one gain. signoff sim then judges every row in that gain, so a row of the other gain can print as missed there. `make signoff` runs `signoff run` on signoff/berlux.toml and signoff/core.toml with build/venv/bin first on PATH. If you call `signoff run` or `signoff sim` yourself, put build/venv/bin first on PATH too, because the model testbench runs `python3 model/fit.py`, which needs the packages of requirements.txt.

`make tables` writes the gm/ID tables that the circuits are sized from (build/sizing), and `python3 sizing/tcoil.py` tunes the T-coil. `make layout` draws the core. `make model` compiles the Verilog-A model, and `make model-cards` fits it at the five corners in both gains and writes model/cards. These targets record runs that are too long for CI in doc/records, misses included:

| Target | Records |
|---|---|
| `make noise-ambient` | .noise with 100 uA of ambient light at every corner |
| `make cancellation-range` | the highest ambient current at which the offset and gain-loss rows still hold |
| `make alc-margin` | the cancellation loop's phase margin from no light to 400 uA at the five corners and the four ff crossings at 105 C, in both gains |
| `make ambient-step` | the recovery from a 100 uA ambient step up and down, in both gains |
| `make supply-rejection` | the supply rejection from 1 MHz to 3 GHz, with its curves, in both gains |
| `make supply-paths` | each block's supply path at tt in both gains, schematic core |
| `make well-bandwidth` | the specified gain's bandwidth with the gain switches' well capacitance, which the extraction leaves out |
| `make power-table` | each block's supply current at tt, and the supply current at every corner and crossing, in both gains |
| `make crossings` | each block's shortest testbench at the crossings of the ranges, through signoff/crossings.toml, and the high gain's rows there |
| `make lidar` | SNR, detected share and timing jitter of lidar returns through the model in both gains, the detection amplitudes, and the model's pulse against the transistors |
| `make curves`, `make headroom`, `make noise-contributions`, `make tool-versions` | the datasheet's curves and tables |
| `make signoff-values` | the figures of the last `signoff run signoff/berlux.toml` |

`make datasheet` then draws every plot of the datasheet into doc/plots from those records. CI runs `.ci/run`, which installs what it needs, runs `make test` with two jobs (the tables, the layout and its latch-up reach, the unit tests beside `signoff run` on signoff/berlux.toml and signoff/core.toml, each whole) and ends with a count of passed and failed steps. signoff/crossings.toml, signoff/records.toml, signoff/curves.toml and signoff/lidar.toml are configurations for `signoff sim` only, which add corners or recorded testbenches to signoff/berlux.toml, and CI does not sign them off.

## Tools

You need ngspice (version 45 was used, with OSDI), OpenVAF for the Verilog-A model, the IHP SG13G2 kit under PDK_ROOT (ihp-sg13g2), Python 3 with numpy, scipy, matplotlib, gdstk and pytest (requirements.txt), a Python with the klayout module for the kit's PCells (PYTHON_EXE, or /opt/eda/bin/python3), KLayout, Magic and Netgen for the sign-off of the drawn core, GNU make, and the sign-off command `signoff`. The project needs `signoff` to judge every row at every corner. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, and it is not a sign-off.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits | one SPICE subcircuit a block: berlux, tcoil, core, tia, postamp, buffer, alc, decoder, bias |
| layout | the core's layout script and its plot |
| benches | the ngspice testbenches of the sign-off and of the recorded runs, the photodiode model, and the measures loopgain.py and settle.py |
| model | the Verilog-A model of the receiver, its fit (fit.py, fit_shapes.py) with the fit's own decks, and its fitted cards, one a corner and gain |
| sizing | gm/ID tables, junction sizes and the T-coil search |
| signoff | the sign-off configurations of the receiver and the drawn core, the crossings configuration, the locked limits and the pending list |
| tools | the table of a run's figures by corner, the lidar sweep, and the datasheet's curves, tables and plots |
| tests | unit tests of the measures, their cases, and the planted faults |
| doc | the datasheet and its plots, the T-coil derivation, the wire-load estimates, the design review table, the design failures, recorded runs and the layout plot |
