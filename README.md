# berlux

berlux is a low-noise optical receiver front end for automotive and industrial lidar on IHP SG13G2. It turns the current of a 0.5 pF photodiode into a differential voltage across a 100 ohm load, with about 72 dBohm of transimpedance and 1.3 GHz of bandwidth at the typical corner in the specified gain. A gain pin selects a high gain for long range, with about 81.5 dBohm, 290 MHz and a quarter of the input noise. A shunt-feedback TIA takes the photocurrent through a bridged T-coil, which keeps the photodiode capacitance off the amplifier's gate. A matched replica TIA gives the DC reference, two resistively loaded differential pairs add gain, and a 50 ohm back-terminated buffer drives the output. An ambient-light cancellation loop integrates the output and sinks the DC photocurrent at the photodiode, and a self-biased reference feeds every block. One decoder turns the gain pin into the line that switches the feedback and load resistors of both TIAs and scales the cancellation loop's currents. The core (both TIAs, the replica's dummy and low-pass, and the post-amplifier) is drawn, and every testbench simulates its extracted netlist. Everything runs on 1.2 V sg13_lv devices from one supply of 1.08 to 1.32 V, over -40 to 105 C.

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

The tables below are the sign-off of the receiver with the drawn core extracted (capacitance only) and the T-coil, buffer, cancellation loop, decoder and bias as schematics. They come from `signoff run signoff/berlux.toml` on commit adb8738 (run by `make signoff`, which ended in SIGNOFF PASS, build/signoff/berlux/spec/values.csv, recorded in doc/records/signoff_values.csv). signoff names the netlist of these runs "schematic", because the other blocks are schematics. The offsets are mean minus and plus 3 sigma over 30 fixed-seed mismatch samples, mismatch of the extracted core included. Limits are the specification's for the specified gain and the project's own for the high gain, and power is judged at tt only. The last column gives the Verilog-A model's own figure at tt, fitted from block simulations in the same run (its model testbench's log). You can repeat one figure with `make bench BENCH=... CORNER=...`, which runs each row in its own gain.

### Specified gain (gain pin at vss)

| Row | Bench | Limit | tt | ss_hot | ss_hot_lowres | ss_cold | ff_cold | Model, tt |
|---|---|---|---|---|---|---|---|---|
| transimpedance (dBohm) | ac | at least 66 | 71.62 | 72.12 | 70.58 | 67.66 | 70.89 | 71.63 |
| bandwidth (MHz) | ac | at least 900 | 1277 | 944.8 | 1207 | 1232 | 1427 | 1280 |
| noise, 1 MHz to 1 GHz (nA) | noise | at most 250 | 173.8 | 191.5 | 201.4 | 161.3 | 159.7 | 169.8 |
| TIA loop phase margin (deg) | tia_loop | at least 50 | 92.3 | 93.7 | 95.6 | 92.0 | 90.5 | |
| cancellation loop phase margin (deg) | alc_loop | at least 50 | 81.3 | 82.8 | 82.9 | 84.4 | 79.4 | |
| cancellation corner at 100 uA (kHz) | ambient | at most 1000 | 395 | 277 | 339 | 286 | 585 | 407 |
| gain loss at 100 uA (dB) | ambient | at most 1 | -0.010 | 0.012 | -0.004 | -0.011 | -0.042 | |
| offset at 100 uA, 3 sigma (mV) | offset | within 20 | -3.64 to 4.98 | -3.75 to 5.00 | -4.09 to 4.54 | -3.47 to 5.05 | -3.61 to 4.85 | |
| offset with no light, 3 sigma (mV) | offset | within 20 | -4.62 to 3.93 | -5.07 to 3.52 | -5.30 to 3.03 | -4.23 to 4.24 | -4.38 to 4.02 | |
| power (mW) | power | at most 24 at tt | 22.63 | | | | | |
| start-up settling (us) | startup | at most 10 | 0.140 | 0.150 | 0.142 | 0.235 | 0.101 | |
| pulse transimpedance from power-up (dBohm) | pulse | at least 64 | 71.48 | 72.00 | 70.45 | 67.62 | 70.69 | |
| overload recovery, stretch (ns) | overload | at most 10 | 1.67 | 1.14 | 1.09 | 1.32 | 1.81 | |
| overload stress (V) | overload | at most 1.6 | 0.902 | 0.922 | 0.941 | 0.951 | 0.886 | |
| model bandwidth error against the extracted receiver (%) | model | within 10 | 0.261 | -0.138 | 0.545 | 0.151 | 0.158 | |
| model bandwidth (MHz) | model | at least 900 | 1280 | 943.5 | 1214 | 1234 | 1429 | |

The gain switches and the wires from the core to the blocks beside it cost the specified gain some bandwidth. Before them the same rows read 1307, 983.1, 1268, 1327 and 1428 MHz, 71.72 to 66.85 dBohm (ss_cold the lowest) and 168.3 nA of noise at tt (`signoff run signoff/berlux.toml` on commit 7bf3886). The note on estimated wire loads gives each step.

### High gain (gain pin at vdd)

| Row | Bench | Limit | tt | ss_hot | ss_hot_lowres | ss_cold | ff_cold | Model, tt |
|---|---|---|---|---|---|---|---|---|
| transimpedance (dBohm) | ac | at least 75 | 81.51 | 81.82 | 80.15 | 76.71 | 81.01 | 81.51 |
| bandwidth (MHz) | ac | at least 225 | 291.9 | 245.0 | 287.1 | 337.5 | 332.1 | 291.9 |
| noise, 1 MHz to 225 MHz (nA) | noise | at most 70 | 45.4 | 47.9 | 53.6 | 42.0 | 43.7 | |
| TIA loop phase margin (deg) | tia_loop | at least 50 | 89.5 | 92.1 | 92.4 | 93.1 | 86.5 | |
| cancellation loop phase margin (deg) | alc_loop | at least 50 | 74.6 | 77.1 | 77.1 | 80.3 | 71.3 | |
| cancellation corner at 100 uA (kHz) | ambient | at most 1000 | 458 | 323 | 392 | 319 | 682 | 481 |
| gain loss at 100 uA (dB) | ambient | at most 1 | 0.025 | 0.085 | 0.055 | 0.031 | -0.050 | |
| offset at 100 uA, 3 sigma (mV) | offset | within 20 | -3.35 to 6.01 | -3.23 to 6.22 | -3.59 to 5.68 | -3.31 to 5.95 | -3.46 to 5.75 | |
| offset with no light, 3 sigma (mV) | offset | within 20 | -4.78 to 4.49 | -5.01 to 4.34 | -5.04 to 4.13 | -4.36 to 4.81 | -4.60 to 4.53 | |
| power (mW) | power | at most 24 at tt | 21.28 | | | | | |
| pulse transimpedance from power-up (dBohm) | pulse | at least 73 | 80.36 | 80.59 | 79.35 | 75.81 | 79.98 | |
| overload recovery, stretch (ns) | overload | at most 10 | 2.55 | 3.03 | 2.45 | 2.38 | 2.46 | |
| overload stress (V) | overload | at most 1.6 | 0.896 | 0.921 | 0.940 | 0.946 | 0.876 | |
| gain switching, to the high gain and back (us) | gain_switch | at most 5 | 0.82, 0.55 | 0.85, 0.48 | 0.51, 0.02 | 0.72, 0.02 | 0.63, 0.41 | |
| gain switching stress (V) | gain_switch | at most 1.6 | 0.636 | 0.643 | 0.668 | 0.679 | 0.630 | |
| model bandwidth error against the extracted receiver (%) | model | within 10 | -0.025 | 0.110 | 0.277 | -0.040 | -0.034 | |
| model bandwidth (MHz) | model | at least 225 | 291.9 | 245.3 | 287.9 | 337.4 | 332.0 | |

The offset bench reads both gains in each mismatch sample, so the high gain's offsets come from the same 30 draws as the specified gain's. The gain switching time counts from each edge of the pin, with 100 uA of light and from a settled state, until the differential output stays within 20 mV of its new level. One run toggles the pin to the high gain and back, so those rows are judged on the specified gain's run. The high gain's noise is the high gain's own band, 1 MHz to 225 MHz, and its model column reads 125.6 nA from 1 MHz to 1 GHz. The high gain's transimpedance spreads by 5.1 dB over the corners (ss_cold against ss_hot), against 4.5 dB in the specified gain.

### Quiet receiver

The quiet receiver (the split replica low-pass, the quiet sink, the attack boost and the high gain's bleed unit) was signed off by `signoff run signoff/berlux.toml` on commit 753bab0, before the last shortening of the ambient-step and ready testbenches, and ended in SIGNOFF FAIL. The model rows gave no value in that run only because it was started outside `make`, without the clone's virtual environment on PATH. The rows listed in signoff/pending missed, and every other row, locked or own, was met. The tables above are still those of commit adb8738. The figures below are that run's, extracted core, and a row marked open is in signoff/pending.

| Row | Limit | tt | ss_hot | ss_hot_lowres | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| transimpedance and gain_margin (dBohm) | at least 66 and 67.5 | 71.62 | 72.14 | 70.57 | 67.65 | 70.86 |
| bandwidth (MHz) | at least 900 | 1299 | 1005 | 1243 | 1256 | 1433 |
| noise and quiet_noise (nA) | at most 250 and 190 | 155.0 | 174.8 | 184.9 | 145.5 | 140.7 |
| high_gain_noise to 225 MHz (nA) | at most 70 | 36.2 | 38.9 | 44.4 | 34.6 | 34.3 |
| supply_rejection_band (dB) | at least 15 | 23.2 | 23.3 | 20.0 | 26.5 | 22.1 |
| high_gain_supply_rejection_band (dB) | at least 10 | 17.9 | 16.1 | 14.2 | 21.2 | 17.3 |
| supply_rejection_high (dB), open | at least 6 | 2.51 | 2.87 | 1.48 | 5.05 | 1.81 |
| high_gain_supply_rejection_high (dB), open | at least 6 | 0.50 | 0.87 | -1.04 | 3.80 | -0.43 |
| ambient_recovery (us), open | at most 1 | 0.88 | 1.63 | 1.03 | 1.63 | 0.53 |
| high_gain_ambient_recovery (us), open | at most 2 | 1.58 | 2.21 | 1.53 | 2.18 | 1.50 |
| ready_time (us) | at most 5 | 0 | 0 | 0 | 0 | 0 |
| high_gain_ready_time (us) | at most 5 | 0 | 0.11 | 0 | 1.22 | 0 |
| gain_switch_step (dB) | at least 6 | 9.71 | 9.47 | 9.31 | 8.89 | 9.96 |
| glitch after the edge to the high gain and back (mV) | none | 182, 159 | 157, 134 | 156, 122 | 112, 100 | 196, 175 |
| alc_corner, high_gain_alc_corner (kHz) | under 1000 | 465, 505 | 340, 369 | 376, 405 | 350, 374 | 651, 716 |
| alc_phase_margin, high gain (deg) | at least 50 | 73.3, 64.6 | 75.1, 66.7 | 76.4, 68.3 | 78.5, 71.5 | 71.0, 62.0 |
| dark_offset, 3 sigma (mV) | within 20 | -5.50 to 3.29 | -8.19 to 1.98 | -8.26 to 1.66 | -4.75 to 3.82 | -5.06 to 3.44 |
| high_gain_overload_recovery, stretch (ns) | at most 10 | 2.63 | 3.19 | 7.44 | 2.49 | 3.24 |

Power at tt is 22.56 mW in the specified gain and 22.50 mW in the high gain. A ready time of 0 means that the output is already within 20 mV of its settled level when the supply ramp ends. The crossings, the model cards, the lidar sweep, the datasheet's curves and the power table by block were not rerun on this design.

### Lidar returns

Through the model at tt, half of the lidar returns of 3 ns are detected at 0.913 uA and 99% at 1.29 uA in the specified gain with no light, against 0.473 uA and 0.658 uA in the high gain. With 100 uA of ambient light the figures are 0.779 and 1.20 uA, and 0.406 and 0.687 uA (`make lidar` on commit b2545d4, fixed thresholds of 5 mV and 7 mV, noise estimated from .noise of the extracted receiver with the ambient's shot noise added, recorded in doc/records/lidar.csv). A 10 uA return gives an SNR of 44.1 and 27.5 ps of timing jitter on the fixed threshold with no light in the specified gain, and 100 and 19.8 ps in the high gain. The datasheet's section Lidar returns gives the sweep.

### Further runs

The datasheet (doc/datasheet.md) is the user guide: pins, operating conditions, every row with its minimum, typical and maximum in both gains, the main curves at each corner, headroom, noise contributions by device, ambient light, supply rejection, group delay, the T-coil against the conventional TIA, the model and the lidar sweep, each naming the run that made it.

The same testbenches on the schematic core, which carries no wire load since the core was drawn, give the figures below (`signoff sim signoff/berlux.toml ac ambient noise tia_loop alc_loop offset power startup pulse overload gain_switch --corner tt,ss_hot,ss_hot_lowres,ss_cold,ff_cold --at gain=0,1 --schematic` on commit adb8738; that run judges every row in both gains, so its printed misses are rows of one gain judged on the other's runs, and the table takes each row from its own gain). In the specified gain the extraction costs 41 to 80 MHz of bandwidth and about 0.2 dB of transimpedance, and in the high gain 18 to 24 MHz and about 0.2 dB.

| Row | tt | ss_hot | ss_hot_lowres | ss_cold | ff_cold |
|---|---|---|---|---|---|
| transimpedance, specified gain (dBohm) | 71.86 | 72.34 | 70.78 | 67.89 | 71.13 |
| bandwidth, specified gain (MHz) | 1336 | 1025 | 1265 | 1293 | 1468 |
| noise, specified gain, to 1 GHz (nA) | 172.7 | 190.0 | 200.1 | 160.1 | 158.9 |
| TIA loop phase margin, specified gain (deg) | 92.7 | 94.6 | 96.6 | 93.1 | 90.3 |
| cancellation loop phase margin, specified gain (deg) | 81.0 | 82.6 | 82.8 | 84.2 | 79.1 |
| cancellation corner, specified gain (kHz) | 405 | 283 | 345 | 294 | 599 |
| offset at 100 uA, specified gain, 3 sigma (mV) | -3.44 to 4.80 | -3.53 to 4.76 | -3.87 to 4.34 | -3.28 to 4.89 | -3.43 to 4.74 |
| offset with no light, specified gain, 3 sigma (mV) | -4.40 to 3.73 | -4.80 to 3.18 | -5.01 to 2.59 | -4.02 to 4.06 | -4.19 to 3.90 |
| power, specified gain (mW) | 22.63 | 19.25 | 23.80 | 15.23 | 27.21 |
| start-up settling (us) | 0.140 | 0.150 | 0.142 | 0.235 | 0.101 |
| pulse transimpedance, specified gain (dBohm) | 71.72 | 72.21 | 70.65 | 67.86 | 70.92 |
| overload recovery, specified gain (ns) | 1.66 | 1.09 | 1.05 | 1.60 | 1.77 |
| overload stress, specified gain (V) | 0.902 | 0.923 | 0.942 | 0.951 | 0.886 |
| transimpedance, high gain (dBohm) | 81.75 | 82.05 | 80.37 | 76.96 | 81.25 |
| bandwidth, high gain (MHz) | 313 | 263 | 306 | 362 | 354 |
| noise, high gain, to 225 MHz (nA) | 45.2 | 47.7 | 53.3 | 41.7 | 43.4 |
| TIA loop phase margin, high gain (deg) | 89.3 | 91.9 | 92.3 | 93.0 | 86.2 |
| cancellation loop phase margin, high gain (deg) | 74.2 | 76.8 | 76.9 | 80.0 | 70.9 |
| cancellation corner, high gain (kHz) | 469 | 330 | 400 | 328 | 696 |
| offset at 100 uA, high gain, 3 sigma (mV) | -3.14 to 5.74 | -3.02 to 5.91 | -3.37 to 5.40 | -3.12 to 5.68 | -3.27 to 5.51 |
| offset with no light, high gain, 3 sigma (mV) | -4.54 to 4.21 | -4.76 to 4.01 | -4.79 to 3.83 | -4.12 to 4.54 | -4.37 to 4.31 |
| power, high gain (mW) | 21.29 | 18.42 | 22.89 | 14.32 | 25.15 |
| pulse transimpedance, high gain (dBohm) | 80.57 | 80.79 | 79.54 | 76.04 | 80.19 |
| overload recovery, high gain (ns) | 2.42 | 2.86 | 2.33 | 2.30 | 2.39 |
| overload stress, high gain (V) | 0.897 | 0.922 | 0.941 | 0.946 | 0.877 |
| gain switching, to the high gain and back (us) | 0.82, 0.55 | 0.84, 0.49 | 0.51, 0.02 | 0.72, 0.02 | 0.63, 0.41 |

The no-light offset, overload stress, model bandwidth and every high-gain row belong to this project's own configuration. The model bandwidth rows hold the fitted model to the receiver's bandwidth limit in each gain, so that a circuit slip that narrows the receiver also fails the model. A planted fault, the T-coil's coupling entered with the wrong sign, must fail the specified gain's model row, and does. A second, the cancellation loop's scaling left out, must fail high_gain_alc_corner, and does (1514.5 kHz at ff_cold in the high gain). The no-light offset rows hold the differential output with no light within 20 mV at 3 sigma of 30 samples. The overload stress rows hold the highest voltage at the TIA gate, across its gate and drain and at the photodiode node during a 1 mA, 10 ns overload to the kit's 1.6 V limit for lv devices. Overload recovery counts from the end of the overload until the output stays within 10% of its peak excursion from the settled level. The startup row also fails unless the start-up branch drives at least 10% of the working reference current into the reference while the testbench holds both mirror gates off, so a missing start-up branch cannot pass.

Each block's shortest testbench (ac, noise, tia_loop, alc_loop, ambient, offset with both light levels, startup) was also run at twelve crossings of the ranges: ss at -40 C with 1.08 and 1.32 V and both poly corners, ff at 105 C with both supplies and both poly corners, fs and sf at -40 and 105 C, and tt at 105 C (`make crossings`, extracted core, recorded in doc/records/crossings.txt). The high gain's rows of ac, noise, tia_loop, alc_loop, ambient and offset were run there too. Every row holds at every crossing in both gains. In the specified gain the narrowest is ss_cold_wcs (ss, 1.08 V, -40 C, high-resistance poly) at 952 MHz, ff_hot_low_wcs reaches 1073 MHz, the lowest transimpedance is 68.84 dBohm at ss_cold_wcs, and the largest no-light offset is -7.9 mV at 3 sigma at ff_hot_low. In the high gain the narrowest is ff_hot_low_wcs at 233.0 MHz, the lowest transimpedance is 78.0 dBohm at ss_cold_wcs, the highest cancellation corner is 738 kHz at ff_hot_high, and the noise reaches at most 56.0 nA. The pulse, overload, power and gain-switching testbenches were not run at the crossings.

The cancellation loop holds the offset and gain-loss rows up to the ambient currents below in the specified gain (`make cancellation-range`, extracted core, 25 uA steps from 100 to 400 uA, recorded in doc/records/cancellation_range.txt). That record is from commit 2bd1a4c, before the gain switches, and was not rerun for them. The offset row is the first to miss at every corner but ff_cold, which holds both rows up to the last step.

| | tt | ss_hot | ss_hot_lowres | ss_cold | ff_cold |
|---|---|---|---|---|---|
| cancellation range (uA) | 300 | 200 | 250 | 250 | at least 400 |

With 100 uA of ambient light the input-referred noise rises to 184.6, 204.6, 216.2, 172.4 and 169.1 nA at tt, ss_hot, ss_hot_lowres, ss_cold and ff_cold in the specified gain, and to 57.8, 61.4, 67.5, 54.2 and 54.6 nA from 1 MHz to 225 MHz in the high gain (`make noise-ambient`, extracted core, recorded in doc/records/noise_ambient.txt). The testbench's ideal source carries no shot noise, and 100 uA of ambient light adds about 85 nA of its own in the high gain's band. The conventional TIA of benches/conventional.sp, the same TIA with the photodiode on its gate, reaches 915 MHz at tt (ngspice run on that deck), where the TIA with its T-coil reaches 1457 MHz (`python3 sizing/tcoil.py --check`, T-coil input network, section Results).

After a 100 uA ambient step in 200 ps, the output stays more than 20 mV from its baseline for 1.6 to 3.0 us (up) and 1.7 to 3.2 us (down) at the five corners in the specified gain, and for 4.6 to 7.6 us and 4.6 to 7.9 us in the high gain, whose loop runs on a third of the current. At ss_cold_wcs it reads 4.0 us both ways in the specified gain and 10.7 and 10.5 us in the high gain (`make ambient-step`, recorded in doc/records/ambient_step.txt).

## Drawn core

The core is drawn by layout/core.py from the kit's PCells, each made through the klayout Python module and placed and wired by hand with gdstk. `make layout` writes build/gds/core.gds, and `make layout-png` draws doc/core_layout.png. The main and replica input devices share one interdigitated, common-centroid row with shorted dummies at both ends. Above it, the feedback and load resistors of both TIAs form two common-centroid groups. Each resistor is drawn as two parallel halves of half its width, placed A B B A with the main TIA's halves outside, and the LVS check merges the halves back into the schematic's device. The gain switches of both TIAs lie between the two groups. Each XMS sits in its own n-well, tied by an n-tap to its TIA's output and kept 2 um from the vdd wells, and both XMLS share one common-centroid row in a vdd well. Each post-amplifier pair is common-centroid, and every device group sits in its own substrate or well guard ring. Every port, `high` included, is labelled on metal in the top cell.

`signoff run signoff/core.toml` ends in SIGNOFF PASS on commit adb8738 (through `make signoff`): zero errors in the kit's KLayout DRC deck, an LVS match of 42 devices and 12 ports, and the receiver with the extracted core at 944.8 MHz or more at every corner in the specified gain (the core's own bandwidth row, which signoff labels with the netlist "layout"). The core is 84.1 um by 233.4 um (19622 um2) and carries 1856 fF of wiring capacitance (`signoff extract signoff/core.toml core`). The replica's output rises outside the span of the main gate line, so gate couples only 0.11 fF to replica_out, against 0.14 fF from rgate to tia_out. The note on estimated wire loads compares the wiring on each fast net with its estimate and with the extraction from before the gain switches were drawn, and gives the loads of the wires outside the core. A planted layout fault, a via left out of the replica's feedback resistor, must fail the LVS check, and does.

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
| `make ambient-step` | the recovery from a 100 uA ambient step up and down, in both gains |
| `make supply-rejection` | the supply rejection from 1 MHz to 3 GHz, with its curves, in both gains |
| `make crossings` | each block's shortest testbench at the crossings of the ranges, through signoff/crossings.toml, and the high gain's rows there |
| `make lidar` | SNR, detected share and timing jitter of lidar returns through the model in both gains, the detection amplitudes, and the model's pulse against the transistors |
| `make curves`, `make headroom`, `make noise-contributions`, `make tool-versions` | the datasheet's curves and tables |
| `make signoff-values` | the figures of the last `signoff run signoff/berlux.toml` |

`make datasheet` then draws every plot of the datasheet into doc/plots from those records. CI runs `.ci/run`, which installs what it needs, runs `make test` (the tables, the layout, the unit tests and `signoff run` on signoff/berlux.toml and signoff/core.toml, each whole) and ends with a count of passed and failed steps. signoff/crossings.toml, signoff/records.toml, signoff/curves.toml and signoff/lidar.toml are configurations for `signoff sim` only, which add corners or recorded testbenches to signoff/berlux.toml, and CI does not sign them off.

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
