# berlux

berlux is a low-noise optical receiver front end for automotive and industrial lidar on IHP SG13G2. It turns the current of a 0.5 pF photodiode into a differential voltage across a 100 ohm load, with about 72 dBohm of transimpedance and 1.3 GHz of bandwidth at the typical corner. A shunt-feedback TIA takes the photocurrent through a bridged T-coil, which keeps the photodiode capacitance off the amplifier's gate. A matched replica TIA gives the DC reference, two resistively loaded differential pairs add gain, and a 50 ohm back-terminated buffer drives the output. An ambient-light cancellation loop integrates the output and sinks the DC photocurrent at the photodiode, and a self-biased reference feeds every block. The core (both TIAs, the replica's dummy and low-pass, and the post-amplifier) is drawn, and every testbench simulates its extracted netlist. Everything runs on 1.2 V sg13_lv devices from one supply of 1.08 to 1.32 V, over -40 to 105 C.

```
 photodiode          tcoil                    core (drawn)
 Iph, 0.5 pF,   pd --L1--+--L2-- gate -----> tia (main) --- tia_out --+
 20 ohm              |   |                    Rf back to tap          |
                     |  tap                                           +--> postamp --> buffer --> outp, outn (100 ohm)
                     |                        tia (replica) + 0.5 pF  |                       |
                     |                        8 kohm, 10 pF low-pass -+                       |
                     +-- sink <-- alc: sense low-pass, folded OTA, 10 pF, 1.5 kohm degenerated sink,
                                  standing current of 15 to 39 uA that the sink always cancels
 bias --> ib_tia, ib_rep, ib_pa, ib_buf, ib_alc (55 uA each at tt)
```

A positive photocurrent flows into pd, pulls the main TIA output down and makes v(outp) - v(outn) positive. The cancellation loop then raises its sink current until the differential output is back at zero. A small standing current flows into the sink node at all times, so the loop also regulates with no light and nulls an offset of either sign.

## Results

The table below is the sign-off of the receiver with the drawn core extracted (capacitance only) and the T-coil, buffer, cancellation loop and bias as schematics. It comes from `signoff run signoff/berlux.toml` on commit 7bf3886, which ended in SIGNOFF PASS (build/signoff/berlux/spec/values.csv, recorded in doc/records/signoff_values.csv). signoff's status text reads "met on the schematic" for these rows although the runs simulate the extracted core or the model, which is listed in signoff/pending. The offsets are mean minus and plus 3 sigma over 30 fixed-seed mismatch samples, mismatch of the extracted core included. Limits are the specification's, and power is judged at tt only. The last column gives the Verilog-A model's own figure at tt, fitted from block simulations in the same run (its model testbench's log). You can repeat one figure with `make bench BENCH=... CORNER=...`.

| Row | Bench | Limit | tt | ss_hot | ss_hot_lowres | ss_cold | ff_cold | Model, tt |
|---|---|---|---|---|---|---|---|---|
| transimpedance (dBohm) | ac | at least 66 | 71.72 | 72.00 | 70.31 | 66.85 | 71.30 | 71.73 |
| bandwidth (MHz) | ac | at least 900 | 1307 | 983.1 | 1268 | 1327 | 1428 | 1311 |
| noise, 1 MHz to 1 GHz (nA) | noise | at most 250 | 168.3 | 186.6 | 196.9 | 160.5 | 153.4 | 163.1 |
| TIA loop phase margin (deg) | tia_loop | at least 50 | 92.9 | 95.6 | 97.5 | 93.9 | 90.2 | |
| cancellation loop phase margin (deg) | alc_loop | at least 50 | 81.2 | 82.9 | 83.2 | 84.9 | 78.9 | |
| cancellation corner at 100 uA (kHz) | ambient | at most 1000 | 399 | 274 | 329 | 263 | 609 | 410 |
| gain loss at 100 uA (dB) | ambient | at most 1 | -0.005 | 0.020 | 0.004 | 0.001 | -0.040 | |
| offset at 100 uA, 3 sigma (mV) | offset | within 20 | -3.96 to 4.79 | -4.02 to 4.80 | -4.32 to 4.33 | -3.83 to 4.87 | -3.96 to 4.66 | |
| offset with no light, 3 sigma (mV) | offset | within 20 | -4.94 to 3.71 | -5.33 to 3.28 | -5.53 to 2.73 | -4.56 to 4.02 | -4.73 to 3.81 | |
| power (mW) | power | at most 24 at tt | 22.71 | | | | | |
| start-up settling (us) | startup | at most 10 | 0.141 | 0.150 | 0.142 | 0.235 | 0.101 | |
| pulse transimpedance from power-up (dBohm) | pulse | at least 64 | 71.47 | 71.75 | 70.09 | 66.65 | 70.98 | |
| overload recovery, stretch (ns) | overload | at most 10 | 1.74 | 1.12 | 1.10 | 1.36 | 1.84 | |
| overload stress (V) | overload | at most 1.6 | 0.897 | 0.916 | 0.935 | 0.942 | 0.881 | |
| model bandwidth error against the extracted receiver (%) | model | within 10 | 0.306 | 0.328 | 0.249 | -0.012 | 0.272 | |
| model bandwidth (MHz) | model | at least 900 | 1311 | 986.4 | 1271 | 1327 | 1432 | |

Through the model, a 10 uA lidar return at tt gives an SNR of 44.9 and 27.8 ps of timing jitter on a fixed 5 mV threshold with no light, and 32.7 and 38.6 ps on 100 uA of ambient light (`make lidar` on commit 3a8eab6, noise estimated from .noise of the extracted receiver, recorded in doc/records/lidar.csv).

The datasheet (doc/datasheet.md) is the user guide: pins, operating conditions, every row with its minimum, typical and maximum, the main curves at each corner, headroom, noise contributions by device, ambient light, supply rejection, the T-coil against the conventional TIA, the model and the lidar sweep, each naming the run that made it.

The same testbenches on the schematic core, which carries no wire load since the core was drawn, give the figures below (`signoff sim signoff/berlux.toml ac ambient noise tia_loop alc_loop offset power startup pulse overload --corner tt,ss_hot,ss_hot_lowres,ss_cold,ff_cold --schematic` on commit 2bd1a4c). The extraction costs 41 to 95 MHz of bandwidth and about 0.2 dB of transimpedance.

| Row | tt | ss_hot | ss_hot_lowres | ss_cold | ff_cold |
|---|---|---|---|---|---|
| transimpedance (dBohm) | 71.92 | 72.18 | 70.47 | 67.04 | 71.49 |
| bandwidth (MHz) | 1363 | 1078 | 1320 | 1377 | 1469 |
| noise (nA) | 167.4 | 185.2 | 195.7 | 159.6 | 152.7 |
| TIA loop phase margin (deg) | 92.8 | 96.2 | 97.8 | 95.3 | 90.0 |
| cancellation loop phase margin (deg) | 81.0 | 82.8 | 83.0 | 84.8 | 78.7 |
| cancellation corner (kHz) | 408 | 279 | 335 | 268 | 620 |
| gain loss (dB) | -0.006 | 0.020 | 0.003 | 0.000 | -0.042 |
| offset at 100 uA, 3 sigma (mV) | -3.50 to 4.57 | -3.56 to 4.58 | -3.95 to 4.19 | -3.35 to 4.63 | -3.52 to 4.49 |
| offset with no light, 3 sigma (mV) | -4.57 to 3.60 | -5.09 to 3.27 | -5.59 to 3.02 | -4.18 to 3.88 | -4.38 to 3.72 |
| power (mW) | 22.72 | 19.33 | 23.92 | 15.32 | 27.29 |
| start-up settling (us) | 0.141 | 0.150 | 0.142 | 0.235 | 0.101 |
| pulse transimpedance (dBohm) | 71.66 | 71.92 | 70.25 | 66.85 | 71.17 |
| overload recovery (ns) | 1.71 | 1.25 | 1.06 | 1.33 | 1.80 |
| overload stress (V) | 0.897 | 0.917 | 0.935 | 0.941 | 0.881 |

The no-light offset, overload stress and model bandwidth rows belong to this project's own configuration. The model bandwidth row holds the fitted model to the receiver's bandwidth limit, so that a circuit slip that narrows the receiver also fails the model. A planted fault, the T-coil's coupling entered with the wrong sign, must fail it, and does (822.66 MHz at ss_hot in the run above). The no-light offset row holds the differential output with no light within 20 mV at 3 sigma of 30 samples. The standing current that lets the loop regulate with no light costs about 20 nA of input noise (149.4 to 169.8 nA at tt on the schematic, measured by the noise testbench before and after the change). The overload stress row holds the highest voltage at the TIA gate, across its gate and drain and at the photodiode node during a 1 mA, 10 ns overload to the kit's 1.6 V limit for lv devices. Overload recovery counts from the end of the overload until the output stays within 10% of its peak excursion from the settled level. The startup row also fails unless the start-up branch drives at least 10% of the working reference current into the reference while the testbench holds both mirror gates off, so a missing start-up branch cannot pass.

Each block's shortest testbench (ac, noise, tia_loop, alc_loop, ambient, offset with both light levels, startup) was also run at twelve crossings of the ranges: ss at -40 C with 1.08 and 1.32 V and both poly corners, ff at 105 C with both supplies and both poly corners, fs and sf at -40 and 105 C, and tt at 105 C (`make crossings`, extracted core, recorded in doc/records/crossings.txt). Every row holds at every crossing. The narrowest is ff_hot_low_wcs (ff, 1.08 V, 105 C, high-resistance poly) at 997.2 MHz, the lowest transimpedance is 68.15 dBohm at ss_cold_wcs, and the largest no-light offset is -8.8 mV at 3 sigma at ff_hot_low. The pulse, overload and power testbenches were not run at the crossings.

The cancellation loop holds the offset and gain-loss rows up to the ambient currents below (`make cancellation-range`, extracted core, 25 uA steps from 100 to 400 uA, recorded in doc/records/cancellation_range.txt). The offset row is the first to miss at every corner but ff_cold, which holds both rows up to the last step. With the first sink (3 kohm of degeneration and no standing current) the same steps gave 150, 125, 150, 150 and 200 uA on the schematic.

| | tt | ss_hot | ss_hot_lowres | ss_cold | ff_cold |
|---|---|---|---|---|---|
| cancellation range (uA) | 300 | 200 | 250 | 250 | at least 400 |

With 100 uA of ambient light the input-referred noise rises to 179.4, 199.9, 211.9, 171.7 and 163.1 nA at tt, ss_hot, ss_hot_lowres, ss_cold and ff_cold (`make noise-ambient`, extracted core, recorded in doc/records/noise_ambient.txt). The conventional TIA of benches/conventional.sp, the same TIA with the photodiode on its gate, reaches 872 MHz at tt (ngspice run by hand on that deck), where the TIA with its T-coil reaches 1471 MHz (`python3 sizing/tcoil.py --check`, T-coil input network, section Results).

## Drawn core

The core is drawn by layout/core.py from the kit's PCells, each made through the klayout Python module and placed and wired by hand with gdstk. `make layout` writes build/gds/core.gds, and `make layout-png` draws doc/core_layout.png. The main and replica input devices share one interdigitated, common-centroid row with shorted dummies at both ends. Above it, the feedback and load resistors of both TIAs form two common-centroid groups. Each resistor is drawn as two parallel halves of half its width, placed A B B A with the main TIA's halves outside, and the LVS check merges the halves back into the schematic's device. The gain switches of both TIAs lie between the two groups. Each XMS sits in its own n-well, tied by an n-tap to its TIA's output and kept 2 um from the vdd wells, and both XMLS share one common-centroid row in a vdd well. Each post-amplifier pair is common-centroid, and every device group sits in its own substrate or well guard ring. Every port, `high` included, is labelled on metal in the top cell.

`signoff run signoff/core.toml` ends in SIGNOFF PASS on commit f82a0e2: zero errors in the kit's KLayout DRC deck, an LVS match of 42 devices and 12 ports, and the receiver with the extracted core at 971.5 MHz or more at every corner in the specified gain (the core's own bandwidth row). The core is 84.1 um by 233.4 um (19622 um2) and carries 1856 fF of wiring capacitance (`signoff extract signoff/core.toml core`). The replica's output rises outside the span of the main gate line, so gate couples only 0.11 fF to replica_out, against 0.14 fF from rgate to tia_out. The note on estimated wire loads compares the wiring on each fast net with its estimate, with the extraction from before the gain switches were drawn. A planted layout fault, a via left out of the replica's feedback resistor, must fail the LVS check, and does.

![core layout](doc/core_layout.png)

Items that are not built or not met yet are listed in signoff/pending, which CI prints.

## Ports

| Port | Direction | Function |
|---|---|---|
| pd | input | photodiode anode, current into the receiver |
| outp, outn | output | differential output, 50 ohm back terminated, for a 100 ohm load |
| vdd | supply | 1.08 to 1.32 V |
| vss | supply | ground |

## Use

Run the main job, the whole receiver from power-up with 100 uA of ambient light and two 10 uA returns, at the typical corner:

    make sim

Run the project's own tests and then the whole sign-off:

    make test

`make tables` writes the gm/ID tables that the circuits are sized from (build/sizing), and `python3 sizing/tcoil.py` tunes the T-coil. `make layout` draws the core. `make model` compiles the Verilog-A model, and `make model-cards` fits it at the five corners and writes model/cards. These targets record runs that are too long for CI in doc/records, misses included:

| Target | Records |
|---|---|
| `make noise-ambient` | .noise with 100 uA of ambient light at every corner |
| `make cancellation-range` | the highest ambient current at which the offset and gain-loss rows still hold |
| `make ambient-step` | the recovery from a 100 uA ambient step up and down |
| `make supply-rejection` | the supply rejection from 1 MHz to 3 GHz, with its curves |
| `make crossings` | each block's shortest testbench at the crossings of the ranges, through signoff/crossings.toml |
| `make lidar` | SNR and timing jitter of lidar returns through the model, and the model's pulse against the transistors |
| `make curves`, `make headroom`, `make noise-contributions`, `make tool-versions` | the datasheet's curves and tables |
| `make signoff-values` | the figures of the last `signoff run signoff/berlux.toml` |

`make datasheet` then draws every plot of the datasheet into doc/plots from those records. CI runs `.ci/run`, which installs what it needs, runs `make test` (the tables, the layout, the unit tests and `signoff run` on signoff/berlux.toml and signoff/core.toml, each whole) and ends with a count of passed and failed steps. signoff/crossings.toml, signoff/records.toml, signoff/curves.toml and signoff/lidar.toml are configurations for `signoff sim` only, which add corners or recorded testbenches to signoff/berlux.toml, and CI does not sign them off.

## Tools

You need ngspice (version 45 was used, with OSDI), OpenVAF for the Verilog-A model, the IHP SG13G2 kit under PDK_ROOT (ihp-sg13g2), Python 3 with numpy, scipy, matplotlib, gdstk and pytest (requirements.txt), a Python with the klayout module for the kit's PCells (PYTHON_EXE, or /opt/eda/bin/python3), KLayout, Magic and Netgen for the sign-off of the drawn core, GNU make, and the sign-off command `signoff`. The project needs `signoff` to judge every row at every corner. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, and it is not a sign-off.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits | one SPICE subcircuit a block: berlux, tcoil, core, tia, postamp, buffer, alc, bias |
| layout | the core's layout script and its plot |
| benches | the ngspice testbenches of the sign-off and of the recorded runs, the photodiode model, the measures loopgain.py and settle.py, and the model's fit (model.py, model_fit.py) |
| model | the Verilog-A model of the receiver and its fitted cards, one a corner |
| sizing | gm/ID tables, junction sizes and the T-coil search |
| signoff | the sign-off configurations of the receiver and the drawn core, the crossings configuration, the locked limits and the pending list |
| tools | the table of a run's figures by corner, the lidar sweep, and the datasheet's curves, tables and plots |
| tests | unit tests of the measures, their cases, and the planted faults |
| doc | the datasheet and its plots, the T-coil derivation, the wire-load estimates, the design review table, the design failures, recorded runs and the layout plot |
