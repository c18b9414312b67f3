# T-coil input network

The T-coil separates the 0.5 pF photodiode from the gate of the TIA input device. The photodiode connects at `a`, the feedback resistor Rf returns at the centre tap `tap`, and the TIA gate sits at `b`. L1 runs from `a` to `tap` and L2 from `tap` to `b`, coupled by k, and the bridging capacitance Cb joins `a` and `b`. The coils are lumped inductors with series resistance for a Q of 8 at 1 GHz and are never drawn. Cb is a kit cap_cmim, so it follows the cap corner (plus 10% at wcs, minus 10% at bcs).

| Port | Connects to |
|---|---|
| a | photodiode (node pd) and the cancellation sink |
| tap | TIA feedback node (fb) |
| b | TIA gate |

The subcircuit takes its values as parameters (`l1`, `l2`, `k`, `cb`), and the defaults in `circuits/tcoil.spice` are the tuned values below. The series resistance is set from each inductance inside the subcircuit, so you only change the four parameters.

## Derivation

The tap is terminated by the closed-loop input resistance of the TIA,

    R_T = Rf / (1 + A) = 1.48 kohm / 7.3 = 203 ohm   (tt)

where A is the open-loop gain of the TIA with fb open (6.32 at tt with 55 uA into ib, as `python3 sizing/tcoil.py` prints it). Because the transimpedance is close to Rf, R_T is about Zt / A, so it moves with the poly corner and with the gain of the input stage while the coils and the photodiode do not.

In T form, coupled coils with mutual inductance `M = k sqrt(L1 L2)` become an arm `L1 + M` from `a`, an arm `L2 + M` to `b`, and `-M` in series with the tap. The photodiode side then behaves as a second-order section into R_T,

    Zt(s) / Zt(0) = 1 / (1 + s R_T C_D + s^2 (L1 + M) C_D)

and a maximally flat section (Q = 0.707) asks for `L1 + M = R_T^2 C_D / 2`, about 10 nH with C_D = 0.5 pF. The gate side holds about 137 fF (122 fF at the gate at 1 GHz with the output held, plus 15 fF of wiring). Its arm `L2 + M` must resonate with that capacitance well above the band, so it stays a few nH.

The tuning that meets every tuning corner lies well away from this estimate. The search settles at `L1 + M = 27.9 nH` because the estimate leaves out the open-loop pole of the amplifier, the gate-side capacitance and the roll-off of the stages after the TIA. The gate arm `L2 + M` is 7.4 nH, which resonates with 137 fF at 5.0 GHz. For the symmetric bridged T-coil with the load at the tap, the classic closed-form design is given in "A Circuit for All Seasons: The Bridged T-Coil" (B. Razavi, IEEE Solid-State Circuits Magazine, Fall 2015). It does not apply directly here, because the capacitances sit at both ends and the termination is at the tap.

`sizing/tcoil.py` makes the search. The tuning corners are the four locked corners that bound the coil (tt, ss_hot, ss_hot_lowres and ff_cold) and the crossing corner ff_hot_low_wcs, where the receiver is narrowest. At each tuning corner it reads the biased TIA's admittance matrix between gate, fb and out from ngspice, with 177 fF on out (the post-amplifier input, 152 fF at 1 GHz with its Miller part, and 25 fF of wiring) and the bias block's own ib_tia current. It also measures the transfer of the post-amplifier and buffer from the TIA output into the 100 ohm receiver load. It then solves a nodal model of photodiode, coils, Cb, 15 fF of gate wiring, 56 fF on the photodiode node (the cancellation sink's drain and its wiring) and that matrix, and multiplies the TIA response by the measured transfer to get the receiver's response. At the starting point the nodal model and the ngspice chain agree to the printed digit at every corner. It sweeps a coarse grid of 7007 points and a fine grid of up to 6561 points around the best one. It keeps 0.3 dB of margin to the peaking and dip limits of the TIA with its coil at each corner and maximises the worst-corner bandwidth of the receiver. It then simulates the six best points in ngspice and keeps the flat one with the widest receiver. k is held between 0.2 and 0.5, the range of one centre-tapped coil, because an uncoupled pair needs two coils. The centre-tapped realisation and its area saving are described in "Two-Stage Distributed Amplifier and Cascaded Single-Stage Distributed Amplifier in 65 nm CMOS Process" (S. Kang, Y. Na, M. Seo), section III.A. Cb is held at 10 fF or more.

The search maximises the receiver's bandwidth rather than the TIA's own. At the high-resistance corners the roll-off of the TIA with its coil starts early, and the post-amplifier and buffer add about 0.8 dB at 1 GHz on top of it. A tuning that holds the TIA response flat up to 1 GHz therefore gives a wider receiver than one that pushes the TIA's own -3 dB point out. The wiring values are those of the core's estimated wire loads (Estimated wire loads of the core, section Estimates).

## Sign of k

In `tcoil.spice` the dots of L1 and L2 sit at `a` and `tap`. A current flowing from `a` through the tap to `b` enters both dots, so a positive SPICE k is series-aiding. The simulated inductance from `a` to `b` with the tap open confirms it (`python3 sizing/tcoil.py --sign` on the chosen values): 35.27 nH with k = +0.2125 and 25.67 nH with k = -0.2125, against 30.47 nH uncoupled.

The positive sign is the one that gives the wider response. In the same run at tt, the TIA with its coil reaches 1457 MHz and the receiver 1339 MHz with k = +0.2125. With k = -0.2125 they fall to 1368 MHz and 1196 MHz, and uncoupled they reach 1436 MHz and 1283 MHz.

The distributed-amplifier paper by Kang, Na and Seo (section II.C) writes the cutoff of the m-derived section with mutually coupled, centre-tapped coils as `f_c = 1 / (pi sqrt(L C (1 + k)))` (equation 6), against `1 / (pi sqrt(L C))` for the constant-k section (equation 5). It counts k as negative for the series-aiding connection, which is what raises the cutoff. The series-aiding pair is the one that puts `-M` in the centre branch of the T form, so the SPICE value k = +0.2125 used here is k = -0.2125 in the paper's convention. Note that the sign is tied to the tuning. At the starting values (L1 = 23 nH, L2 = 11 nH, Cb = 43 fF), k = +0.35 peaks by 1.94 dB at tt and by 3.52 dB at ff_cold (the starting point that `python3 sizing/tcoil.py` prints), so you must retune L1, L2 and Cb whenever you change the sign or the magnitude of k.

## Chosen values

| Parameter | Value |
|---|---|
| L1 (a to tap) | 25.5 nH, 20.0 ohm series |
| L2 (tap to b) | 5 nH, 3.9 ohm series |
| k (SPICE, dots at a and tap) | +0.2125 (M = 2.40 nH) |
| Cb | 52.5 fF, cap_cmim 5.9 um square |

## Results

The table gives the response of photodiode, T-coil and TIA with 177 fF on the output, 15 fF on the gate, 56 fF on the photodiode node and the bias block's current into ib, and the receiver bandwidth that the measured post-amplifier and buffer transfer gives with it. Bandwidth is the first -3 dB point above 10 MHz. Peaking is the highest level above the 10 MHz value, and the dip is the lowest level that the response rises from again before its -3 dB point. All figures come from `python3 sizing/tcoil.py --check`, which prints the flatness verdict and the corners that miss the 1.5 GHz budget of the TIA with its coil, and exits non-zero when either fails.

| Corner | Zt at 10 MHz (dBohm) | Bandwidth (MHz) | Peaking (dB) | Worst dip (dB) | Receiver bandwidth (MHz) |
|---|---|---|---|---|---|
| tt | 61.90 | 1457 | 0.00 | 0.00 | 1339 |
| ss_hot | 62.86 | 1201 | 0.00 | 0.00 | 1029 |
| ss_hot_lowres | 61.18 | 1396 | 0.00 | 0.00 | 1277 |
| ff_cold | 60.74 | 1565 | 0.95 | -0.02 | 1475 |
| ff_hot_low_wcs | 62.21 | 1375 | 0.00 | 0.00 | 1168 |

The TIA with its coil stays flat at every tuning corner, but it misses the 1.5 GHz that it was budgeted at tt, ss_hot, ss_hot_lowres and ff_hot_low_wcs, so the check prints FAIL. The tuning gives up that budget for bandwidth of the whole receiver at the high-resistance corners. The receiver's bandwidth row is judged on the whole chain, in the ac testbench. With the schematic core and its estimated wire loads, before the standing current of the cancellation sink was added, it read 1051 MHz at ss_hot and 1070 MHz at ff_hot_low_wcs. With the extracted core and the standing current it read 983.1 MHz at ss_hot and 997.2 MHz at ff_hot_low_wcs before the gain switches. With the switches, this coil and the loads of the wires from the core to the blocks beside it, it reads 944.8 MHz at ss_hot (`signoff run signoff/berlux.toml` on commit adb8738). The search still holds the photodiode node at the 56 fF measured before the standing current, which adds 2 to 5 fF and keeps the sink conducting with no light. The nodal receiver bandwidth reads about 3% lower than the ac testbench, because it leaves out the replica and the cancellation loop and holds the post-amplifier input at a fixed capacitance.

The conventional TIA, the same `tia` subcircuit with the photodiode straight on its gate, reaches 915 MHz at tt with 61.89 dBohm and 150 fF on its output (`benches/conventional.sp` in ngspice, printed as `conv_bw_mhz` and `conv_zt_dbohm`), and 924 MHz with 177 fF (the same deck with its load changed). The T-coil therefore gives 1.6 times its bandwidth.

You can repeat the search with `python3 sizing/tcoil.py` and the sign comparison with `python3 sizing/tcoil.py --sign`. Both write their decks under `build/tcoil` and run at most two ngspice processes.

## Gain switches

Both gains share this one lumped network. The gain switches of both TIAs hang on the TIA's nodes in either gain, so the coil is tuned with them in place and off, in the specified gain. With the coil of the earlier tuning (k 0.225, Cb 57.5 fF) the switches lifted the peaking at ff_cold to 1.01 dB. Lowering k to 0.2125 and Cb to 52.5 fF, with L1 and L2 kept, brings it to 0.95 dB.

## Bias current

The bleed carries about 70% of the input device current, so the bandwidth follows the current into ib. The search and the check take every ib line from the bias block at each corner, which gives 43 to 77 uA over the corners (55 uA at tt and 58 uA at ss_hot). With `--bias` every block gets one fixed current instead. At 43 uA into every ib line the receiver loses up to 92 MHz (ss_hot 970 MHz, ff_hot_low_wcs 1076 MHz), and at 77 uA ff_cold peaks by 1.33 dB, over the 1 dB that the tuning holds with the bias block's own currents (`python3 sizing/tcoil.py --check --bias 43e-6` and `--bias 77e-6`, with the coil of the gain switches).
