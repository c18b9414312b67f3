# Design failures

Each entry is a failure met while designing berlux, with its cause and the fix that went in.

## Parallel runs read a half-written start-up file
Two hand runs in one folder could fail with "Unknown model type psp103va". The run helper copied the kit's .spiceinit on every call, so a second run could read the file while it was being written. sizing/kit.py now writes the file once, under a temporary name, and renames it.

## Wide PMOS did not scale
A PMOS reference of w=40u l=4u with ng=1 carried less current than one of w=20u, because the model's per-finger width limit breaks proportional scaling. Every mirror ratio in the cancellation loop is now built from repeated identical units, and the wide sink is split into four fingers.

## Narrow NMOS mirrors missed their ratio
A w=1u mirror from the w=10u ib diode gave 3.7 uA instead of 5 uA, and w=0.25u was as far off. All OTA currents in the cancellation loop now come from identical w=1u l=5u units, which stay at 1.14 to 1.18 uA over the corners.

## Cascode bias squeezed the folding sources
The cascode-bias diode of the cancellation OTA ran at a different current density from the cascodes, which left the folding current sources at 0.075 V, in triode. The diode is now four cascode units at the cascodes' density.

## High-resistance poly in the cascode bias
The first cascode-bias resistor was rhigh, which moves by 25% at its bcs corner and by -2300 ppm/K. The folding sources then had only 0.11 V at ss_hot_lowres. It is now rppd, which gives 0.15 to 0.18 V over the corners.

## Reference current spread too wide
The first bias resistor (l=16u) gave 49 uA at tt but 68 uA at ss_hot_lowres, because the beta-multiplier current rises with temperature and the bcs poly lowers R. The resistor was lengthened to 16.8u, which gives 46 uA at tt and 36 to 64 uA over the corners. The next entry raised the current again.

## Transimpedance lost at ss_cold
With 46 uA of bias at tt the whole receiver gave 68.3 dBohm at tt but 63.4 dBohm at ss_cold, 2.6 dB under the specification's 66 dBohm. The bias current is nearly proportional to absolute temperature, so it fell to 36 uA at -40 C, and each of the three resistively loaded stages after the TIA lost 1 to 1.6 dB, partly also from the bcs poly in their loads. The bias resistor was shortened to l=14.7u, which gives 55 uA at tt and 43 to 77 uA over the corners. ss_cold now reads 67.0 dBohm, at a cost of 22.6 mW at tt.

## Post-amplifier tails lost current at low drain voltage
The first post-amplifier tails (w=300u l=1u, mirrored from the w=10u l=1u diode) sat at 0.15 to 0.19 V while the diode sat at 0.38 V, and the first pair carried 8% (tt) to 17% (ss_cold) less than its ratio, while the second pair carried 16% more. The tails now run at 1 uA/um, in weak inversion, from a w=50u l=2u diode at the same density, which saturates near 0.1 V.

## Post-amplifier input load on the TIA
The T-coil was first tuned with 60 fF on the TIA output, an estimate of the post-amplifier's first pair. The pair (180 um, gain 1.8) loads the TIA with 205 fF once its Miller part is counted, and the TIA with its coil fell from 1567 to 1108 MHz at ss_hot in the whole receiver. The first pair was cut to 120 um (140 fF), and the T-coil was retuned with the real loads on the TIA output and on the photodiode node.

## Bleed mirror loaded the TIA output
With the bleed gate straight on its PMOS diode, the bleed's gate-drain capacitance, multiplied by its gain from the gate, put about 0.4 pF on the TIA output and pulled its open-loop pole to 3 GHz. A 46 kohm rhigh and a 1 pF cap_cmim filter the bleed gate to vdd, which moved the pole to 5.5 GHz.

## Too little TIA gain for a flat coil
With an open-loop gain near 4.6 and a 1.24 mA bleed, the termination Rf/(1+A) spread about 1.5 times over the corners, and no T-coil tuning kept the response flat at all of them (best worst corner 1.33 GHz). The bleed was raised to 2.4 mA with a 633 ohm load, for a gain of 6.3.

## Sign error in the nodal T-coil model
The first nodal model in sizing/tcoil.py stamped the mutual term with the wrong sign and gave 900 MHz where ngspice gave 1624 MHz. It was found by comparing the two and fixed. They now agree to the printed digit.

## Starting coil values peaked
The starting values (L1 23 nH, L2 11 nH, k 0.35, Cb 43 fF) peaked by 1.94 dB at tt and 3.52 dB at ff_cold with the real gate capacitance of about 120 fF, Miller part included. The coil was retuned by the search.

## Overload stressed the input device
Without a clamp, a 1 mA overload drove the TIA output to 0.03 V and the gate to 1.68 V at ss_hot, above the kit's 1.6 V limit for lv devices. A diode-connected NMOS across Rf now holds the gate near 0.9 V.

## A powered start does not prove the start-up branch
With the start-up injector's gate tied to vss, the reference still started from junction leakage and the zero initial state (0.14 us at tt, 8.1 us at ss_cold), and .op found the working point without a nodeset. The transient starts catch a branch that stays on, not one that is missing. The held operating point of the entry below closes that gap.

## A measure lost between two sweeps
The ambient bench first read the no-light transimpedance as a vector after the second .ac had made a new plot, and ngspice stopped with "vector zt_dark is not available". The value is now kept in a control variable between the two sweeps.

## Coil tuned for the TIA alone left the receiver narrow
The coil (L1 18 nH, L2 6.5 nH, k 0.3125, Cb 60 fF) was tuned for the widest -3 dB point of the TIA with its coil. At the high-resistance corners that response already fell by 2.3 dB at 1 GHz, and the post-amplifier and buffer added 0.8 dB, so with the estimated wire loads the receiver reached 988 MHz at ss_hot and 969 MHz at ff_hot_low_wcs. The search now maximises the receiver's bandwidth from the measured post-amplifier and buffer transfer, with ff_hot_low_wcs among its corners. The new coil (L1 25.5 nH, L2 5 nH, k 0.225, Cb 57.5 fF) gives 1051 and 1070 MHz there, at the same gain.

## Fixed bias current misread the stages after the TIA
With 55 uA into every ib line the post-amplifier and buffer gave 5.3 dB at ss_hot_lowres, against 9.6 dB in the receiver, where the bias block gives about 77 uA. The T-coil search now takes every ib line from the bias block at each corner, and keeps a fixed current only for the `--bias` check.

## Input sources left off the substrate
The first drawing of the core failed LVS with the input row's sources on a net of their own. The source bus of the common-centroid row reached every source strip but nothing else. It now runs across the row to both sides of the substrate ring.

## Extracted wiring on the fast nets
The first estimated wire loads (10 fF on gate, 10 fF on tia_out, 5 fF on replica_out, 10 fF on each middle net and 15 fF on each post-amplifier output) were well under what the extraction found, and so were the later floorplan estimates on tia_out and the middle nets. Most of it is the coupling between the full-length Metal1 strips of each fingered device: tia_out has 22 fF to vdd from the bleed's strips and 19 fF to vss, and each middle net has 15 fF to its tail. The first drawing reached 918 MHz at ss_hot. The drain buses over the fingers were cut to 1 um and the fast Metal3 wires to 0.4 um, which gave 927 MHz with the first coil. The coil retuned for the receiver's bandwidth brought it to 996.5 MHz.

## No-light offset left uncorrected
With no light the cancellation loop could only turn its sink off, so an output offset that needed current sourced into the photodiode node stayed, and the hot sink leaked 2.7 to 4.7 uA on top. Thirty samples spread from -31 to +2 mV at tt and from -55 to -8 mV at ff, 105 C, 1.32 V. A PMOS in the cancellation block now feeds a standing current of 18 to 39 uA into the sink node, mirrored from the block's bias, and the sink always cancels it. The loop regulates from no light up, and the no-light offset is a row of its own.

## Standing current source in triode loaded the photodiode node
The first standing current source (w=8u, l=1u or 2u, with 0.2 V of degeneration) left its drain in triode at the 1.08 V corners, where its channel put 30 fF on the photodiode node and the bandwidth at ss_hot fell from 1004 to 955 MHz. The device is now w=1.5u l=0.75u with 0.05 V of degeneration, which stays saturated and adds 2 to 5 fF.

## Standing current pushed the sink gate to its ceiling
With the standing current added, the sink carried about 125 uA at 100 uA of light, and at ss_hot its gate reached 0.91 V, above the OTA output's range, so the offset at 100 uA grew to 16.9 mV at 3 sigma. The sink degeneration was cut from 3 to 1.5 kohm, which brings that offset back to 4.6 mV and lets the loop cancel 200 uA at ss_hot.

## An operating point cannot show a missing start-up branch
The startup bench now also takes an operating point from a .nodeset on the zero-current state (PMOS mirror gate at vdd, NMOS gate at 0). With the injector's gate tied to vss it still lands on the working currents at the five locked corners. So does Newton alone with gmin and source stepping off, and a DC sweep of the supply from 0 V, both tried at tt and ss_cold. With its NMOS gate held at 0 to 100 mV, the reference pushes 0.12 to 4.5 nA into that node at ss_cold, so the models have no solution near zero current and no operating point can stay there. The startup bench now takes one more operating point with both mirror gates held off from the bench through 1 ohm, and requires the start-up branch to drive at least 10% of the working reference current into the reference there. It drives 411 to 755% at tt, ss_cold and ff_cold, and less than 0.001% with the injector's gate on vss.

## Model with one pole pair for the T-coil and TIA
The first model held the T-coil and TIA as one pole pair and the post-amplifier as one pole. Fitted from the block simulations, its bandwidth missed the extracted receiver's by up to 15% (pole pair) and 13% (post-amplifier). The T-coil's response needs a second pole pair and the zero pair of the bridging capacitance, and the two post-amplifier stages need a pole each. The cancellation loop's pole beyond its integrator also lifted the gain near 10 MHz by about 0.14 dB, which moved the -3 dB reference. With those terms the model is within 0.33% at every corner.

## f-squared noise read only through ddt was silent
The model first made its f-squared noise as a white source on an internal node read through ddt(). In ngspice's .noise such a source contributes nothing, so the model's noise lacked its rising part. It is now a flicker_noise source of exponent -2 on that node.

## Lidar noise fed as an inline PWL was too slow
The first lidar sweep fed its seeded noise current as an inline PWL source with millions of points, and ngspice scanned the whole table at every step: 5.5 minutes for 10 us. The currents are now read from a file by an XSPICE filesource, which needs plain exponent numbers without SI suffixes.

## Interpolated output spiked near the returns
With `.option interp` the model deck's output showed spikes of about 37 V near the returns. The sweep now keeps the simulator's own steps and resamples the output with `linearize`.

## Coarse steps added output noise with the fitted card
With the fitted card's sharp zero pair (quality factor 1000), a 50 ps maximum step added about 3% of spurious output noise. The sweep holds the step to 10 ps, which matches the model's .noise to 0.1% and is no slower.

## Lengthened feedback resistor alone missed the high gain's bandwidth
With Rf tripled and the TIA otherwise unchanged, the high gain read 226 MHz at ss_hot on the schematic core, because the overdamped TIA's bandwidth goes as its own loop gain over Rf and the input capacitance. A second PMOS switch now adds load resistance in the high gain (XRLB behind XMLS) and moves its current into the bleed, so the input device keeps its current. The high gain then read 260 MHz at ss_hot on the schematic core.

## An NMOS gain switch is off at ss_cold
Every node of the feedback network sits at the input device's VGS, 0.6 to 0.68 V, so an NMOS switch with its gate at vdd has about 0.4 V of VGS at ss_cold and does not turn on there. The switches are PMOS with their wells on their sources, 576 to 1177 ohm per 10 um against 1.2 to 2.1 kohm with the well at vdd. The switch sits at the TIA output end of the feedback resistor, and its gate and well are fed from the decoder's quiet supply.

## Switch capacitance lifted the T-coil's peaking at ff_cold
The gain switches added about 10 fF per 10 um on each terminal to the TIA's nodes, and with the coil of the earlier tuning the specified gain peaked 1.01 dB at ff_cold. The coil was retuned with the switches in place (k 0.2125, Cb 52.5 fF), which gives 0.95 dB of peaking at ff_cold.

## Replica low-pass resistor too close to the post-amplifier ring
The first drawing of the split resistors put the replica low-pass rhigh 1.0 um from the post-amplifier's guard ring, which broke the kit's pSD.b and EXTB.c spacing rules. It now sits 1.5 um away.

## Pulse measures found no points with long steps
With its maximum step raised from 1 ns to 20 ns, the pulse bench's measure windows around the returns held too few points and the measures failed. A pulse source for time marks gave no breakpoints. A PWL source with a corner every 0.5 ns across each return now holds the steps short there, and the figures match the 1 ns run to 0.003 dB at about an eighteenth of the time.

## Attack boost limit-cycled through slow mirror nodes
The first boost detector folded its pair into a diode, mirrored that current to two comparison nodes and mirrored each excess again into the integrator. In the high gain its nodes carried about 0.4 uA into 0.5 to 1 pF, so the boost turned on and off some hundreds of ns late, and the loop cycled at about 1 MHz with 150 mV at tt. The thresholds now sit on the pair drains themselves, with one diode each, and only the down side has a second mirror, which carries the whole boost current.

## Copy with a long drain swing missed the boost threshold
A sense copy of w=4u l=2u with 0.8 V across it carried 35% more than its diode at 0.29 V, which brought the up comparison to its threshold at balance. The boost then leaked 45 nA into the integrator in the high gain at tt and moved the output by 5 mV. The comparison no longer goes through a copy.

## Long NMOS leaked out of the integrator at ss_hot
At ss and 105 C the threshold of sg13_lv_nmos is 0.20 V at l=4u against 0.48 V at l=0.13u, and a w=1u l=4u device with its gate at 0 V leaks 1 nA. The boost's down output of that length drew 9 nA from the integrator and moved the high gain's output by 1.4 mV there. The down output and its diode are now l=0.13u, which leaves 2 to 3 nA at ss_hot and moves the output by 0.1 to 0.2 mV.

## Boost pair in moderate inversion gave a soft window
With a w=10u l=2u pair the tail did not switch fully until well past 200 mV, so the boost reached only 2 of its 5.8 uA during a 100 uA step, and the specified gain took 1.36 us at ss_hot. The pair is now w=20u l=1u, deep in weak inversion, and the threshold is two thirds of the tail (about 25 mV) for a shorter linear tail after the boost lets go.

## Supply ripple reached the output through the main TIA alone
Above the replica's 2 MHz low-pass the reference stayed still while the main TIA's output followed the supply at about 0.1 V per volt, so the differential output took the whole of it (8.6 to 12.0 dB of rejection at 100 MHz). Most of that ripple enters through the load resistors, the bleed's output conductance and the bleed gate, which Cgd of XM2 pulls off the supply above the gate filter's corner. The low-pass capacitor is now split: 1 pF returns to vdd, so the reference carries the same share of ripple as the TIA output, and 7 pF reaches ground through 160 ohm, so that share rises above 100 MHz as the TIA's does. The bleed gate capacitor grew from 1 pF to 2 pF. The extracted core then reads 17.1 to 27.3 dB from 1 to 100 MHz in the specified gain and 14.2 to 20.5 dB in the high gain (`signoff sim signoff/berlux.toml supply_rejection --corner tt,ss_hot,ss_hot_lowres,ss_cold,ff_cold --at gain=0,1`), 2.1 and 4.2 dB above the 15 and 10 dB targets. The extracted bandwidth at ss_hot rose from 944.8 to 993.2 MHz and the noise at tt fell from 173.8 to 172.8 nA with these changes and the bleed unit.

## Rejection above 100 MHz stays under 6 dB
Between 100 MHz and 1 GHz the main TIA's supply gain rises from 0.1 to 0.5 V per volt as its loop gain falls, and it peaks with the T-coil near 1.1 GHz, which the replica (0.5 pF on its gate, no coil) does not share. Three attempts were made against the 6 dB target, each fitted at the five corners in both gains from the schematic core's supply and reference transfers. A fixed split of the low-pass capacitor gave at best -1.1 dB above 100 MHz. The damped split with the 2 pF bleed gate capacitor, which is built, gives -0.9 to 5.2 dB extracted (ss_hot_lowres in the high gain the least). A 3 pF bleed gate capacitor was fitted at -0.3 dB worst and left out for its area. Ripple injected into the TIA gate through a capacitor from vdd made the peak larger, because it adds to the TIA's own ripple there. Rejection above 100 MHz now needs the TIA output's own supply gain lowered near 1 GHz, for example a filtered load, which the bandwidth at ss_hot and the area of a capacitor near 100 pF limit.

## The load switch's current vanished in the high gain
In the high gain the open load branch took its 0.55 mA away from the input device, whose current fell from 3.53 to 3.00 mA at tt while the bleed stayed at 2.67 mA. A bleed unit now switches in with the high gain: XM7, a fraction of the mirror XM5, adds 24 uA to the bleed diode through XM8 on the decoder's high line, so XM2 rises to 3.18 mA and XM1 keeps 3.49 of its 3.53 mA at tt (2.40 of 2.49 at ss_cold). The unit switches the mirror rather than a bleed finger, which keeps the switch's capacitance off the TIA output. The decoder's low line, which drove nothing, is gone.

## Headroom targets at ss_cold, restated
At ss_cold the TIA gate and output rest at 0.677 V against 0.7 to 0.8 V, and the first post-amplifier tail at 0.131 V against 0.15 V. Both targets assumed the input device at gm/ID near 9, while at -40 C it runs at gm/ID 10.4, so its VGS is lower for the same transconductance. What the gate level must give is room for the first tail, and the tail's saturation voltage is 0.115 V there (@n...[vdss] on the schematic core), so 0.131 V leaves it 17 mV into saturation, as much as the 15 mV that tt leaves (0.165 V against 0.150 V), with gds/ID of 0.83 per volt against 0.71. The load drop holds at 0.403 V against 0.28 V, and the extracted transimpedance at ss_cold is 67.74 dBohm. The targets now read 0.65 to 0.8 V for the TIA gate and output, and at least 0.125 V and 10 mV above its saturation voltage for the first tail (`make headroom`, doc/records/headroom.csv), which every node meets in both gains.

## The attack boost slowed down with the quiet sink
The attack boost was sized against the degenerated sink with its standing current, and recovered from a 100 uA step in 0.45 to 0.94 us and 0.96 to 1.65 us in the two gains. With the quiet sink and its 780 ohm wide sink in the same loop, the same boost recovers in 0.53 to 1.63 us and 1.50 to 2.21 us (signoff run on commit 753bab0), missing at ss_hot and ss_cold. The step was run with the integrator, the quiet node, the sink currents and the boost current saved (the ambient_step deck at ss_hot and ss_cold in both gains). In the specified gain the step down was the slow one. The wide sink turns off once the integrator falls to about 0.3 V (0.4 V at ss_cold), but the quiet node stays at ground until the integrator is within about 0.05 V of its no-light level, so XRQ keeps sinking about 21 uA. That current holds the output 50 to 80 mV off, where the boost gave only 0.9 to 1.5 uA, and the integrator crossed the 0.1 V between the two sinks on the OTA and this remnant. The boost was weak everywhere, 2.6 to 4.6 uA at ss_cold and ss_hot even when far off, because the conducting side of its pair ran in triode with 10 mV across it at tt. Its tail sat a VGS under the 1.0 V outputs and its drain a diode's VSG under vdd. In the high gain a third of that current carried the integrator 0.31 to 0.37 V up and back, which took 1.7 to 2.2 us at ss_hot and ss_cold. The boost now reads the outputs through a divider to three quarters, so the pair keeps 0.16 V at tt, and its threshold is four and a half source units against a tail of eight, so it acts from about 25 mV at every corner. Four copies of a wider diode feed the integrator, up to 16 uA at tt. The step now takes 0.50 to 0.75 us in the specified gain and 0.72 to 1.56 us in the high gain (`signoff sim signoff/berlux.toml ambient_step --corner tt,ss_hot,ss_hot_lowres,ss_cold,ff_cold --at gain=0,1` on commit c8717eb). The slowest cases are now steps up, where the boost carries the output past its level and the opposite side pulls it back.

## A standing current of a few uA does not cover the offset
The loop can only sink, so a standing current into the sink node must cover every offset that needs current sourced into the photodiode node. Over 30 mismatch samples of the extracted receiver with no light, the current that the sink must carry beyond the standing current spread from -5.3 to +11.3 uA, with a sigma of 2.9 to 3.7 uA over the five corners (a probe deck printing the sink and standing currents, run through signoff sim with --samples 30). A quiet sink of a few uA on the same gate as the wide sink did not help either, because a heavily degenerated sink needs its gate 0.3 V or more above the wide sink's turn-on to swing over that offset. The standing current is replaced by a quiet resistor from an inverted copy of the integrator, which carries the offset current of either sign with no standing current.

## The quiet driver pulled the integrator below the OTA's output range
The quiet driver XMQ rests the integrator at 0.12 to 0.28 V with no light, so that the wide sink stays off. There the output mirror XM8 (1 um by 20 um) left saturation at the hot corners, and the OTA's gain fell: the offset with no light read -12.8 mV at ss_hot and -14.7 mV at ss_hot_lowres without mismatch. A mirror of 4 um by 20 um reads -3.0 and -3.2 mV. A mirror of 8 um by 20 um read -1.3 mV but its gate capacitance cost 8 degrees of the high gain's loop margin at ff_cold, and 8 um by 10 um kept the margin but lost gain at the top of the range (11.7 mV at 300 uA at ss_hot).

## The quiet driver starved the integrator at hot fast crossings
`make crossings` on commit 54b9cdc found the no-light offset at -23.3 to -24.7 mV (3 sigma) at the four ff crossings at 105 C in the specified gain and -31.7 to -34.7 mV in the high gain, against -7.9 mV before the quiet sink, and -18.2 and -23.3 mV at fs_hot. The quiet driver XMQ (80 um by 1 um) drew 20 uA at 105 C with its gate at only 96 mV (51 mV in the high gain), so the integrator sat below the output mirror's saturation and the OTA lost its gain (a probe deck of the sink currents, ff_hot_high_wcs). XMQ is now 20 um wide. In weak inversion its transconductance at the same current is unchanged, and its gate rests about 55 mV higher: 0.15 V at ff_hot_high_wcs and 0.24 V at tt. The offset at ff_hot_high_wcs, ff_hot_low_wcs and fs_hot then reads at worst -10.3 mV with no light and -13.4 mV in the high gain at 3 sigma (`signoff sim signoff/crossings.toml offset` on a copy). The wide sink then carries 1.4 uA with no light at tt, and the noise at ss_hot_lowres rises from 184.9 to 186.4 nA (limit 190). A 10 um driver read -2.1 mV without mismatch at ff_hot_high_wcs but rests the gate at 0.27 V at tt, where the wide sink's current adds more noise.

## A threshold close to balance leaves the boost leaking at rest
With four and a half source units against four units of the tail at balance, the source units sit only about 0.1 V from vdd at ss_hot, so the boost's diodes and their copies conduct a little. The ready bench reads 14.0 and 16.3 nA summed over both sides once settled with light at ss_hot and ss_hot_lowres (10.2 and 12.5 nA with no light), against 0.04 to 1.2 nA at the other corners. The two sides leak in opposite directions, so about 4 nA or less reaches the integrator. Narrower copies leaked less but lost the margin on the step. A diode and copies of w=4u l=2u read about half the leakage and 0.86 us at tt, and w=2u l=2u about a quarter and 0.83 us and 1.69 us at ss_hot in the two gains (the ambient_step deck, specified and high gain). The copies stayed at w=4u l=1u until the loop's margin at 105 C needed the lower leakage (next section).

## The attack boost and the sense low-pass cost the cancellation loop its margin at 105 C
The alc_loop testbench held the photocurrent at 100 uA, while the loop's unity-gain frequency rises with the light, because the wide sink's transconductance grows with its current. At 400 uA in the high gain it crossed at 1.83 MHz with 47.5 deg at ff_hot_high, 43.7 deg at ff_hot_high_wcs and 47.7 deg at ff_hot_low_wcs (the same testbench with Iph at 400 uA, commit 9262ad8). A probe deck that splits the current into the integrator by device (ff_hot_high, high gain, 400 uA) found two contributions beside the OTA's own lag. The boost's diodes conduct about 12 nA each at rest at 105 C, so the boost adds a linear path worth about half the OTA's transconductance behind its 60 ns filter, 68 deg later than the OTA at the crossover. With the boost's outputs removed the same loop read 57.8 deg. The sense low-pass near 16 MHz took another 4 deg. Five changes were tried on the receiver with the extracted core (`signoff sim signoff/crossings.toml alc_loop ambient ambient_step ready` at the five corners, the four ff crossings at 105 C and ss_cold_wcs, on copies of the project):

- An output mirror of 1 um by 5 um (also 2 by 10, 1 by 10 and 2 by 5) gave 58.7 deg, but the loop gain near 1 MHz rose with the mirror's speed. The high gain's corner read 1216 kHz at ff_cold (1033 kHz with 2 by 10), and the high gain's ready time at ss_cold failed, because its output with no light drifted by 2.4 mV between 16 and 18 us.
- A boost threshold of five source units gave 52.7 deg, but the ambient step at ss_cold_wcs rose from 1.09 to 1.52 us.
- Boost diodes and copies of l=2u alone gave 49.8 deg, and l=3u gave 50.7 deg with the high gain's ambient step at ff_cold at 2.31 us.
- A sense low-pass of 5.3 kohm and 0.25 pF alone gave 49.8 deg. With the boost at l=2u it held every margin, but the 5.3 kohm loaded the outputs above its pole and the bandwidth at ss_hot fell from 1002 to 996 MHz.
- The sense low-pass at 21 kohm and 0.05 pF, with the boost at l=2u, is built.

The boost's rest current at ff_hot_high falls from 48 to 27 nA on the up side and from 67 to 41 nA on the down side, and its share of the loop from 0.48 to 0.27 of the OTA's. The sense low-pass, now near 150 MHz, takes 0.9 deg at the crossover (the probe deck), and the bandwidth at ss_hot reads 1001 MHz (signoff run on commit 55f3584). The margin at 400 uA is then at least 50.1 deg at every corner and crossing tried (`make alc-margin` on commit 03f2b21), and the ambient step at ss_cold_wcs reads 1.14 us in the specified gain (`make ambient-step` on the same commit).

## Overload recovery misses its stretch row at ff and 105 C in the high gain
With no light in the high gain, the 1 mA, 10 ns overload recovers in 24.2 ns at ff_hot_high and 17.3 ns at ff_hot_low, against the stretch row's 10 ns (`signoff sim signoff/crossings.toml overload --corner ff_hot_high,ff_hot_low --at gain=0,1` on commit 55f3584). The specified gain recovers there in 1.8 and 1.6 ns, and the row holds at the five sign-off corners. The cause was not traced by a run of this project. The report of the miss names the quiet path (XRQ with XCQ), which charges while the overload lifts pd by about 0.2 V and feeds that charge back into the input for about 60 ns afterwards. The row gates nothing, so it is not mended, and signoff/pending lists it.

## Tail rows out of reach of a substrate tie
The post-amplifier's tails were drawn as ten rows of one 30-finger device each, 71.7 um wide inside a substrate ring 2 um away, so the middle of each row lay up to 37.25 um from a tie, against the 20 um of the kit's latch-up rule LU.b. The kit's DRC deck flags a diffusion shape only when no part of it lies within the reach, so `signoff run signoff/core.toml` passed it. Each row is now three 10-finger parts with a substrate tie between them, and the farthest N+ diffusion lies 13.05 um from a tie (`make latchup` on commit 4768342), which make test now runs.

## The powered start stalled at ss_cold
With the core's tail rows cut into parts, the start-up bench's powered start at ss_cold stopped at 150 ns, as the reference kicked on, with "Timestep too small" on the photodiode's junction node, and gave no value. Nothing in the circuit jumps there: the same run passes with a maximum step of 10, 20 or 30 ns instead of 40 ns, and with trtol=1, but not with ten times the Newton iterations or a smaller gmin. The bench now takes trtol=1, which holds each step's truncation error to its estimate, and the five corners read start-up settling within 0.235 us (`signoff sim signoff/berlux.toml startup` at the five corners, with the core of commit 4768342).
