# berlux datasheet

berlux is a low-noise optical receiver front end for lidar on IHP SG13G2. It turns the current of a 0.5 pF photodiode into a differential voltage across a 100 ohm load, with 71.7 dBohm of transimpedance, 1.31 GHz of bandwidth and 168 nA of input-referred noise at the typical corner (`signoff run signoff/berlux.toml` on commit 7bf3886). A shunt-feedback TIA takes the photocurrent through a bridged T-coil, which keeps the photodiode capacitance off the gate of the input device. A matched replica TIA gives the DC reference, a two-stage post-amplifier adds gain, and a 50 ohm back-terminated buffer drives the output. An ambient-light cancellation loop integrates the output and sinks the DC photocurrent at the photodiode, and a self-biased reference feeds every block. Everything runs on 1.2 V sg13_lv devices from one supply.

The figures in this datasheet come from the runs that each section names. Unless a section says otherwise, the receiver is simulated with its drawn core extracted (capacitance only) and the T-coil, buffer, cancellation loop and bias as schematics. signoff's own output labels these figures "schematic", which is listed as a tool fault in signoff/pending.

## Block diagram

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

A positive photocurrent flows into pd, pulls the main TIA output down and makes v(outp) - v(outn) positive. The cancellation loop then raises its sink current until the differential output is back at zero.

## Pins

| Pin | Direction | Function |
|---|---|---|
| pd | input | Photodiode connection. The photocurrent flows into this pin. It rests at 0.63 V at tt (the TIA's gate level, from the model testbench's operating point in the signoff run on commit 7bf3886), which sets the photodiode's reverse bias. |
| outp, outn | output | Differential output, back-terminated by 50 ohm to vdd on each side. Common mode 1.005 V at tt, 0.940 V at ss_cold, 1.130 V at ff_cold (`make headroom`). |
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -40 to 105 C |
| Photodiode | 0.5 pF with 20 ohm in series |
| Load | 100 ohm across outp and outn, 0.2 pF from each output to ground |
| Ambient photocurrent | 0 to 200 uA at every corner (the cancellation range below) |

## Using berlux

Connect the photodiode so that its current flows into pd, and take the output differentially into 100 ohm. The output is DC coupled. The cancellation loop holds the differential output at zero for any steady photocurrent within its range, so returns appear as positive pulses on a zero baseline. Note that the loop is a high-pass for the signal, with its corner between 263 and 609 kHz at 100 uA of ambient light, so a return of a few ns passes without droop.

berlux needs no enable, trim or reference. The self-biased reference starts by itself, and every bias line settles within 0.24 us of a 10 us supply ramp at every corner, and the receiver draws 22.7 mW at tt (startup and power rows of the electrical characteristics).

The buffer's tail current limits the differential output to about 0.2 V (0.14 V at ss_cold, peaks of the 1 mA overload in `make curves`, commit b00316e), so returns above about 50 uA are compressed (149.5 mV for 50 uA against 37.8 mV for 10 uA at tt in `make lidar`). A 1 mA, 10 ns overload recovers within 1.9 ns, and a diode across the feedback resistor keeps the input device within the kit's 1.6 V limit (overload rows of the electrical characteristics).

## Electrical characteristics

Every row holds at the five sign-off corners: tt (1.2 V, 27 C), ss_hot (1.08 V, 105 C, high-resistance poly), ss_hot_lowres (1.08 V, 105 C, low-resistance poly), ss_cold (1.08 V, -40 C) and ff_cold (1.32 V, -40 C). Minimum and maximum are taken over those corners, and typical is tt. The figures come from `signoff run signoff/berlux.toml` on commit 7bf3886, which ended in SIGNOFF PASS (recorded in doc/records/signoff_values.csv by `make signoff-values`). Offsets are the mean less and plus 3 sigma of 30 fixed-seed mismatch samples. Rows marked "own" are the project's own, beyond the specification's.

| Row | Limit | Min | Typ | Max | Run | Netlist |
|---|---|---|---|---|---|---|
| Transimpedance at 10 MHz (dBohm) | at least 66 | 66.85 | 71.72 | 72.00 | ac | extracted core |
| Bandwidth, -3 dB (MHz) | at least 900 | 983.1 | 1307 | 1428 | ac | extracted core |
| Input-referred noise, 1 MHz to 1 GHz (nA) | at most 250 | 153.4 | 168.3 | 196.9 | noise | extracted core |
| TIA loop phase margin (deg) | at least 50 | 90.2 | 92.9 | 97.5 | tia_loop | extracted core |
| Cancellation loop phase margin (deg) | at least 50 | 78.9 | 81.2 | 84.9 | alc_loop | extracted core |
| Cancellation corner at 100 uA (kHz) | at most 1000 | 262.8 | 398.8 | 608.8 | ambient | extracted core |
| Gain loss at 100 uA (dB) | at most 1 | -0.040 | -0.005 | 0.020 | ambient | extracted core |
| Offset at 100 uA, 3 sigma (mV) | within 20 | -4.32 | -3.96 to 4.79 | 4.87 | offset | extracted core |
| Supply power (mW) | at most 24 at tt | | 22.71 | | power | extracted core |
| Start-up settling (us) | at most 10 | 0.101 | 0.141 | 0.235 | startup | extracted core |
| Pulse transimpedance at tt (dBohm) | at least 64 | | 71.47 | | pulse | extracted core |
| Pulse transimpedance (dBohm) | at least 64 | 66.65 | 71.47 | 71.75 | pulse | extracted core |
| Model bandwidth error (%) | within 10 | -0.012 | 0.306 | 0.328 | model | model against extracted core |
| Overload recovery, stretch (ns) | at most 10 | 1.10 | 1.74 | 1.84 | overload | extracted core |
| Overload stress, own (V) | at most 1.6 | 0.881 | 0.897 | 0.942 | overload | extracted core |
| Offset with no light, own, 3 sigma (mV) | within 20 | -5.53 | -4.94 to 3.71 | 4.02 | offset | extracted core |
| Model bandwidth, own (MHz) | at least 900 | 986.4 | 1311 | 1432 | model | model |

The pulse rows start the whole receiver from 0 V, switch 100 uA of ambient light on, and take the step of two 10 uA, 5 ns returns. The start-up row also requires the start-up branch to drive at least 10% of the reference current while the testbench holds the mirror gates off. Overload recovery counts from the end of a 1 mA, 10 ns overload until the output stays within 10% of its peak excursion.

## Typical curves

Each plot has one trace per corner, and its limit as a dotted line. `make datasheet` draws them from the recorded runs in doc/records.

![transimpedance](plots/transimpedance.png)

Transimpedance against frequency with the 0.5 pF photodiode (`make curves`, extracted core, commit b00316e).

![T-coil against conventional TIA](plots/coil_comparison.png)

The TIA with its T-coil against the conventional TIA, the same TIA with the photodiode on its gate, at each corner (`make curves`, schematic TIA with the schematic bias block, commit b00316e).

![noise density](plots/noise_density.png)

Input-referred noise density with no light (`make curves`, extracted core, commit b00316e).

![small return](plots/return_small.png)

Output step for a 10 uA, 5 ns return on 100 uA of ambient light, from the settled operating point (`make curves`, extracted core, commit b00316e).

![overload](plots/overload.png)

Differential output during and after a 1 mA, 10 ns overload (`make curves`, extracted core, commit b00316e).

![supply rejection](plots/supply_rejection.png)

Rejection from the supply to the differential output (`make supply-rejection`, extracted core, commit 5a8e064). The specification sets no limit, so the dotted line marks 0 dB.

## Headroom

The table gives the operating point of each node that the architecture's headroom table names, with no light unless it says so (`make headroom`, extracted core, commit b00316e, recorded in doc/records/headroom.csv). The targets are set at ss_cold, the corner with the least headroom.

| Node | Target at ss_cold | ss_cold (V) | tt (V) | ff_cold (V) |
|---|---|---|---|---|
| TIA gate and output | 0.7 to 0.8 V | 0.679 | 0.634 | 0.627 |
| TIA load drop | at least 0.28 V | 0.401 | 0.566 | 0.693 |
| Bias branches, highest | at most 0.95 V | 0.728 | 0.741 | 0.661 |
| Post-amplifier stage 1 tail | at least 0.15 V | 0.133 | 0.166 | 0.176 |
| Post-amplifier stage 1 outputs | about 0.98 V | 0.977 | 1.047 | 1.185 |
| Post-amplifier stage 2 outputs | about 0.98 V | 0.957 | 1.015 | 1.145 |
| Buffer output common mode | about 0.92 V | 0.940 | 1.005 | 1.130 |
| Cancellation OTA pair, drain to source | at least 0.15 V | 0.327 | 0.263 | 0.292 |
| Cancellation OTA folding sources, source to drain | near 0.15 V | 0.130 | 0.177 | 0.164 |
| Cancellation sink gate, no light | 0.15 V to vdd - 0.25 V | 0.476 | 0.394 | 0.392 |
| Cancellation sink gate, 100 uA | 0.15 V to vdd - 0.25 V | 0.700 | 0.643 | 0.613 |

Two nodes sit outside their targets at ss_cold. The TIA gate and output rest at 0.679 V, 21 mV under the target, and the first post-amplifier tail has 0.133 V, 17 mV under its 0.15 V. Every row of the electrical characteristics still holds there, and transimpedance at ss_cold has 0.85 dB of margin. Both are listed in signoff/pending.

## Noise contributions

The table splits the input-referred noise from 1 MHz to 1 GHz at tt with no light by device group (`make noise-contributions`, commit b00316e, recorded in doc/records/noise_contributions.csv). It runs on the schematic core, because the extracted core's devices are renumbered. The groups add in power to 167.4 nA, against 168.3 nA for the noise row on the extracted core.

| Group | Noise (nA) | Share of the noise power (%) |
|---|---|---|
| Feedback resistor Rf | 89.0 | 28.3 |
| Cancellation loop | 80.8 | 23.3 |
| TIA load and bleed | 60.9 | 13.3 |
| Post-amplifier | 58.1 | 12.0 |
| TIA input device and clamp | 52.9 | 10.0 |
| Coil series resistances | 43.2 | 6.6 |
| Photodiode series resistance | 33.1 | 3.9 |
| Replica and low-pass | 20.4 | 1.5 |
| Bias | 14.6 | 0.8 |
| Buffer | 8.4 | 0.3 |
| Testbench load | 5.2 | 0.1 |

The cancellation loop is the second largest source even with no light, because its sink always carries the standing current that lets the loop null an offset of either sign. Most of it comes from the sink's 1.5 kohm degeneration resistor (54.8 nA).

## Ambient light

With 100 uA of ambient light the input-referred noise rises to 179.4 nA at tt and to 211.9 nA at ss_hot_lowres, the noisiest corner (`make noise-ambient`, extracted core, recorded in doc/records/noise_ambient.txt). This does not count the shot noise of the ambient photocurrent itself, which the testbench's ideal source lacks.

The cancellation range is the highest ambient current at which the offset and gain-loss rows still hold (`make cancellation-range`, extracted core, 25 uA steps, recorded in doc/records/cancellation_range.txt). The recovery time is how long the output stays more than 20 mV from its baseline after 100 uA of ambient light steps on or off in 200 ps (`make ambient-step`, extracted core, commit 5a8e064, recorded in doc/records/ambient_step.txt).

| | tt | ss_hot | ss_hot_lowres | ss_cold | ff_cold | ss_cold_wcs |
|---|---|---|---|---|---|---|
| Cancellation range (uA) | 300 | 200 | 250 | 250 | at least 400 | not run |
| Recovery after a step up (us) | 2.24 | 2.98 | 2.08 | 2.73 | 1.65 | 4.04 |
| Recovery after a step down (us) | 2.31 | 3.15 | 2.24 | 2.72 | 1.67 | 4.00 |

The slowest case, ss_cold_wcs, is ss at 1.08 V and -40 C with high-resistance poly. A faster attack of the loop is not built, and the recovery stays listed in signoff/pending.

## Supply rejection

The receiver has little supply rejection in band, because the replica reference is low-passed at 2 MHz, so ripple reaches the main TIA's output but not the reference (`make supply-rejection`, extracted core, commit 5a8e064, recorded in doc/records/supply_rejection.txt). You must filter the supply so that ripple near 1 GHz stays well under 1 mV.

| | tt | ss_hot | ss_hot_lowres | ss_cold | ff_cold | ff_hot_high |
|---|---|---|---|---|---|---|
| Rejection at 1 MHz (dB) | 15.0 | 12.4 | 13.4 | 17.6 | 17.3 | 12.8 |
| Rejection at 100 MHz (dB) | 9.8 | 9.2 | 8.6 | 12.4 | 9.8 | 7.2 |
| Rejection at 1 GHz (dB) | -3.0 | -3.0 | -3.6 | -0.1 | -3.3 | -5.7 |
| Input current per mV of ripple at 1 GHz (uA) | 0.43 | 0.51 | 0.57 | 0.52 | 0.41 | 0.42 |

A negative rejection means that the ripple appears larger at the output. ff_hot_high is ff at 1.32 V and 105 C. A filtered or regulated TIA supply is not built, and the supply rejection stays listed in signoff/pending.

## T-coil against the conventional TIA

The conventional TIA is the same TIA, at the same current, with the photodiode on its gate and no coil (`make curves`, schematic TIA and bias, 177 fF on the output, commit b00316e, recorded in doc/records/conventional.csv). The T-coil raises the bandwidth of the TIA by a factor of 1.65 to 1.84, and lowers its noise, because the photodiode's capacitance no longer sits on the gate.

| Corner | Conventional bandwidth (MHz) | With T-coil (MHz) | Conventional noise (nA) | With T-coil (nA) | berlux receiver bandwidth (MHz) |
|---|---|---|---|---|---|
| tt | 816 | 1471 | 146.0 | 132.9 | 1307 |
| ss_hot | 689 | 1261 | 165.6 | 151.7 | 983 |
| ss_hot_lowres | 781 | 1435 | 174.8 | 158.8 | 1268 |
| ss_cold | 880 | 1454 | 138.3 | 125.3 | 1327 |
| ff_cold | 920 | 1558 | 130.8 | 118.3 | 1428 |

The transimpedance of the TIA is the same with and without the coil (60.9 to 62.7 dBohm over the corners). The derivation of the coil and its tuning at every corner are in the T-coil input network note, sections Derivation and Results.

## Behavioural model

model/berlux.va is a Verilog-A model of the whole receiver, with the receiver's pins (pd outp outn vdd vss). It holds the transimpedance, two pole pairs and the zero pair of the T-coil and TIA, the two post-amplifier poles, the buffer's input pole and output stage with its tail-current limit, the cancellation loop, and the input-referred noise as a white and an f-squared part. Compile it with OpenVAF and load one card of model/cards, one per corner:

```
openvaf model/berlux.va -o berlux.osdi
```

```
.include model/cards/berlux_tt.spice
Nreceiver pd outp outn vdd 0 berlux_model
.control
pre_osdi berlux.osdi
.endc
```

The pd pin is a virtual ground at the TIA's input level, and outp and outn are the back-terminated output pair, so you load the model exactly as the receiver. Its noise sources act in .noise only.

Each card is fitted from block simulations at its corner by the model testbench (benches/model.py): the TIA with its coil and photodiode and the post-amplifier from ac runs of the receiver at their own nodes, the buffer alone into its 100 ohm load, the cancellation loop alone at 100 uA, and the TIA's own .noise. The fit never reads the receiver's output response. `make model-cards` writes the cards. The table compares the model with the extracted receiver (`signoff run signoff/berlux.toml` on commit 7bf3886, as printed by its model testbench at each corner).

| Corner | Zt model / receiver (dBohm) | Bandwidth model / receiver (MHz) | Error (%) | Noise model / receiver (nA) | Cancellation corner model / receiver (kHz) |
|---|---|---|---|---|---|
| tt | 71.73 / 71.72 | 1310.5 / 1306.5 | 0.31 | 163.1 / 168.3 | 410.3 / 398.8 |
| ss_hot | 72.00 / 72.00 | 986.4 / 983.1 | 0.33 | 178.9 / 186.6 | 279.2 / 273.9 |
| ss_hot_lowres | 70.31 / 70.31 | 1271.4 / 1268.2 | 0.25 | 187.9 / 196.9 | 330.6 / 329.1 |
| ss_cold | 66.86 / 66.85 | 1326.7 / 1326.8 | -0.01 | 150.6 / 160.5 | 268.6 / 262.8 |
| ff_cold | 71.33 / 71.30 | 1432.4 / 1428.5 | 0.27 | 148.2 / 153.4 | 626.5 / 608.8 |

The model's noise is 3 to 6% under the receiver's, because it holds the TIA's noise alone and leaves out the post-amplifier and buffer. The cancellation corner is 1 to 3% high, because one pole beyond the integrator stands for a loop that has more.

## Lidar returns

The lidar sweep runs returns through the model with the tt card (`make lidar`, tools/lidar.py on commit 3a8eab6, 21.5 minutes on two cores, recorded in doc/records/lidar.csv). Each return is a trapezoid with 1 ns linear edges, 3 ns wide at half height, on 0 or 100 uA of ambient light, with 200 seeded returns at each of 12 amplitudes from 0.3 uA to 1 mA. The noise is an estimate from .noise, because ngspice's devices are silent in transient. The transistor receiver's output noise from .noise at tt (extracted core, 1 MHz to 5 GHz) is referred back through the model and fed as a seeded Gaussian current beside the photocurrent. With 100 uA of ambient light the ambient's own shot noise (2qI, 178.9 nA from 1 MHz to 1 GHz) is added. The noise at the model's output in transient is within 0.1% of its .noise figure. The returns' own shot noise is not included.

SNR is the noise-free peak over the rms output noise. The fixed threshold is 5 mV, about six times the rms noise with no light, and a return counts as detected when the output crosses it within 8 ns. The constant-fraction pick-off uses a fraction of 0.3 and 0.5 ns of delay. Times are taken against the instant the photocurrent reaches half its amplitude, so the walk is the fixed threshold's mean time.

| Amplitude (uA) | SNR, no light | Detected, no light | Jitter, fixed threshold (ps) | Jitter, constant fraction (ps) | Walk (ps) | SNR, 100 uA | Detected, 100 uA | Jitter, fixed threshold, 100 uA (ps) | Jitter, constant fraction, 100 uA (ps) |
|---|---|---|---|---|---|---|---|---|---|
| 0.6 | 2.73 | 1% | | | | 1.98 | 17% | | |
| 1.2 | 5.45 | 99.5% | 482 | 211 | 1156 | 3.97 | 98.5% | 435 | 438 |
| 2.5 | 11.4 | 100% | 81.9 | 135.6 | 393 | 8.26 | 100% | 113.0 | 184.8 |
| 5 | 22.7 | 100% | 43.3 | 67.5 | 137 | 16.5 | 100% | 59.4 | 101.4 |
| 10 | 44.9 | 100% | 27.8 | 32.6 | -2 | 32.7 | 100% | 38.6 | 44.9 |
| 20 | 86.9 | 100% | 19.8 | 16.0 | -91 | 63.1 | 100% | 26.3 | 21.7 |
| 50 | 178 | 100% | 13.2 | 5.9 | -174 | 129 | 100% | 19.2 | 8.2 |
| 100 | 231 | 100% | 9.9 | 2.8 | -219 | 168 | 100% | 14.7 | 4.0 |
| 1000 | 242 | 100% | 4.9 | 1.2 | -297 | 176 | 100% | 4.5 | 1.5 |

Below about 1 uA the returns are lost in the noise, and the few threshold crossings there are noise, so the table leaves their timing out (doc/records/lidar.csv keeps every point). The fixed threshold walks by about 690 ps from 2.5 uA to 1 mA, while the constant-fraction pick-off has less jitter than the fixed threshold from 20 uA up. Above about 100 uA the output clips at the buffer's limit, so SNR stops rising.

![SNR](plots/lidar_snr.png)

![jitter](plots/lidar_jitter.png)

The model's pulse was checked against the extracted transistor receiver at tt with the signal alone, no noise, on 100 uA of ambient light (`signoff sim signoff/lidar.toml lidar_check --corner tt`, recorded in doc/records/lidar_check.txt).

| Amplitude (uA) | Peak, model / transistors (mV) | Fixed threshold, model / transistors (ps) | Constant fraction, model / transistors (ps) |
|---|---|---|---|
| 10 | 37.88 / 38.28 | -0.5 / -21.9 | 589.9 / 571.7 |
| 100 | 194.2 / 194.0 | -228.3 / -237.5 | 506.2 / 508.5 |
| 1000 | 203.3 / 202.0 | -330.7 / -340.7 | 287.1 / 287.1 |

The sweep was run at tt only.

## Layout

The core (both TIAs, the replica's dummy and low-pass, and the post-amplifier) is drawn by layout/core.py from the kit's PCells. It measures 81.1 um by 199.7 um and carries 1774 fF of wiring capacitance. `signoff run signoff/core.toml` checks it with the kit's DRC deck, LVS and the receiver's bandwidth with the core extracted.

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
