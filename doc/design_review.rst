Design review
=============

The receiver plan was reviewed before design by reviewers who had no part in it, working from the requirements and the plan alone. Each finding below names its failing case, how severe it is, the fix that went into the plan or the circuits, and the test or run that covers it. A second review of the plan added the cases I1 and I2. The receiver was then reviewed on the schematic, at the five locked corners and nine more, which added R12 to R18. The receiver with its core drawn was reviewed on a clean clone and on the extracted core, which added R19 to R23, and the plan of the high gain was reviewed before it was built, which added M1 to M5. The receiver with its high gain was reviewed on a clean clone and on the extracted core, which added R24 to R28, and the plan of the quiet receiver was tried with ideal parts before it was built, which added Q1 to Q5. Status is as of the runs named in the README's results table, on the extracted core unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 18 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - A five-transistor OTA senses the buffer output at 1.05 V and cannot pull its output below its tail node (about 0.75 V), while the sink needs about 0.45 V to be off. With no light the sink then draws hundreds of uA.
     - high
     - Folded OTA in the cancellation loop with PMOS current-source tops, PMOS cascodes and an NMOS mirror output on a 10 pF cap_cmim, no divider in the sense path. The sink gate rests near 0.22 V with no light and reaches 0.81 V at 100 uA at ss_cold.
     - offset and pulse rows at every corner. The headroom table of the datasheet with the OTA and sink-gate voltages at ss_cold, tt and ff_cold (make headroom, recorded in doc/records/headroom.csv).
     - Offset and pulse met at every corner. The no-light floor of the sink gate no longer applies, because the sink always carries the standing current of R12 (its gate rests at 0.38 to 0.51 V with no light on the schematic). On the extracted core the sink gate sits at 0.39 to 0.48 V with no light and 0.61 to 0.70 V at 100 uA, and each OTA pair device keeps 0.26 V or more across it (make headroom).
   * - R2
     - With senp and senn swapped, .op still finds the balanced point, .ac cannot tell the sign, the no-light benches have the sink off, and 180 less the absolute phase prints 90 degrees.
     - high
     - The pulse bench starts from 0 V, steps 100 uA on and fails its figure unless the output is within 20 mV of zero and the sink carries 100 uA within 5% before the first return. alc_loop counts encirclements of -1 on the signed return ratio and prints no margin when there is one.
     - pulse and alc_loop rows at every corner. The planted fault alc_sense_swapped swaps the sense inputs and must fail the function_typical row.
     - Met at every corner. The fault is caught: the pulse bench reads 0.19 V of settled output and a sink current of 1.6 nA at tt, and prints no figure.
   * - R3
     - The replica's gate and feedback were tied inside the core, whose extracted netlist would replace the schematic, so no probe could reach the replica loop.
     - high
     - core has the ports rgate and rfb, tied at the top level. The top level also defines berlux_open, the receiver with the TIA, replica and cancellation loops cut, which the loop benches probe.
     - tia_loop row prints both loops. alc_loop row.
     - Met at every corner, both loops printed.
   * - R4
     - The T-coil loop crosses unity three times when stable. Continuous phase fails it, and a wrapped phase alone passes a -190 degree crossing as 350.
     - high
     - The margin at each crossing is 180 less the absolute wrapped angle. Encirclements of -1 are counted and must be zero. Gain margin is printed at every -180 degree crossing.
     - tia_loop row at every corner, with the crossings, gain margins and encirclement count in its log. tests/test_loopgain.py holds known-answer cases for each rule.
     - Met at every corner with no encirclement. tests/test_loopgain.py passes.
   * - R5
     - A T-coil tuned at typical dips near 1 GHz and falls to 0.84 GHz with high-resistance poly and 0.67 GHz at ss_hot.
     - high
     - The T-coil is tuned at ss_hot, ss_hot_lowres and ff_cold as well as tt, for the widest worst-corner bandwidth with no dip below -1 dB and under 1 dB of peaking, with the real loads of the post-amplifier and the sink. The derivation is in the T-coil input network note, section Derivation.
     - bandwidth row at every corner. sizing/tcoil.py prints the corner responses. The datasheet plots the TIA with its coil against the conventional TIA at each corner (make curves).
     - Bandwidth met at every corner on the extracted core (983.1 MHz at ss_hot). The coil is now tuned for the receiver (R13), so the TIA with its coil misses its own 1.5 GHz budget at tt, ss_hot, ss_hot_lowres and ff_hot_low_wcs (1261 MHz at ss_hot), and this is listed.
   * - R6
     - A start-up branch left on adds 20% to every ib line and passes every row. A reference stuck at 55% also passes.
     - medium
     - The startup measure prints a miss when the start-up branch carries more than 1% of the reference current at the end, or any ib line ends more than 10% from its .op value with a .nodeset on the working state.
     - startup row at every corner. tests/test_settle.py covers a branch left on and a reference stuck at 55%. The planted fault startup_stays_on keeps the branch on and must fail the row.
     - Met at every corner. The fault is caught: settle_us reads 1000 at tt.
   * - R7
     - No corner combined ss devices with low-resistance poly at 1.08 V and 105 C, the lowest-gain and noisiest die.
     - medium
     - The corner ss_hot_lowres is part of the sign-off, and the gain target at typical is set from it.
     - every row at ss_hot_lowres
     - Every row met at ss_hot_lowres.
   * - R8
     - The post-amplifier gain split put its stage outputs at 0.8 to 0.9 V while a 0.1 V load drop puts them near 0.99 V.
     - medium
     - The post-amplifier's stage outputs sit about 0.15 V and 0.17 V below the supply. The first pair runs near gm/ID 15 and the second near gm/ID 12 with half its width, so that each loads the stage before it less.
     - transimpedance and bandwidth rows. Stage levels in the datasheet's headroom table (make headroom).
     - Transimpedance and bandwidth met at every corner. The stage outputs sit at 0.96 to 0.98 V at ss_cold, but the first stage's tail has 0.133 V there, under its 0.15 V target, which is listed in signoff/pending.
   * - R9
     - An undegenerated 1 mS sink adds 105 to 130 nA from 1 MHz to 1 GHz at 100 uA.
     - medium
     - The sink is degenerated by rppd, 3 kohm at first and 1.5 kohm since the standing current of R12 was added.
     - make noise-ambient, recorded in doc/records/noise_ambient.txt.
     - Recorded on the extracted core: 163 to 212 nA over the corners at 100 uA, against 153 to 197 nA with no light.
   * - R10
     - The photodiode's 20 ohm and the coil resistances were left out of the noise budget, and the post-amplifier line was too low.
     - medium
     - Noise lines restated. .noise includes every resistor, the photodiode's series resistance and the coils' series resistances.
     - noise row at every corner. The datasheet's contribution table by device group (make noise-contributions, schematic core at tt).
     - Met at every corner on the extracted core (153 to 197 nA). At tt the photodiode's 20 ohm gives 33.1 nA and the coil resistances 43.2 nA.
   * - R11
     - The offset budget had no room for the OTA's loads, for the spread of a 30-sample sigma or for the systematic term of a finite OTA gain.
     - medium
     - The whole OTA is sized for about 1.3 mV of sigma with its current sources and mirror, from identical unit devices, with a DC gain of about 290 at tt and 334 at ff_cold (103 at ss_hot, where the output cascode has 0.11 V).
     - offset row, 30 samples at every corner
     - Met at every corner on the extracted core (worst 4.87 mV at ss_cold).
   * - I1
     - A 1 mA, 10 ns overload drives the TIA output to about 0.1 V, and the whole 1 mA then flows through Rf, taking the input gate toward 1.7 V, above the kit's 1.6 V limit for lv devices.
     - medium
     - A diode-connected NMOS across Rf, from fb to out, clamps the input during overload.
     - overload_stress, a row of the project's own configuration: the highest voltage at the TIA gate, across its gate and drain and at the photodiode node stays at or below 1.6 V at every corner.
     - Met at every corner on the extracted core (0.88 to 0.94 V). Without the clamp the gate reached 1.68 V at ss_hot on the schematic.
   * - I2
     - A slow supply ramp gives a self-biased reference no kick, so a start-up branch that is missing or too weak can pass a bench that only ramps the supply in 10 us.
     - medium
     - The startup bench runs a second start with the supply already at full value, the PMOS mirror gates at vdd and the NMOS gates at 0 V, and requires both starts to end at the same currents.
     - startup row at every corner
     - Met at every corner, both starts. With the start-up branch disabled the reference still starts from leakage in simulation (0.14 us at tt, 8.1 us at ss_cold), so the starts alone cannot fail a missing branch. The held operating point of R14 closes that gap.
   * - R12
     - With no light the cancellation loop can only turn its sink off, and the sink leaks 2.7 to 4.7 uA when hot. Thirty samples spread from -31 to +2 mV at tt and from -55 to -8 mV at ff, 105 C, 1.32 V, and the baseline moves by 30 to 55 mV as the ambient light goes from 0 to 20 uA.
     - high
     - A PMOS in the cancellation block, mirrored from its bias and degenerated, feeds a standing current of 15 to 39 uA into the sink node, and the sink always cancels it, so the loop regulates from no light up. The sink degeneration went from 3 to 1.5 kohm, so that the sink gate stays inside the OTA's swing with the standing current added. The noise row pays about 20 nA (149.4 to 169.8 nA at tt on the schematic).
     - dark_offset, a row of the project's own: the no-light offset within 20 mV at 3 sigma of 30 samples at every corner.
     - Met at every corner (worst -5.5 mV at ss_hot_lowres). At the crossing ff_hot_high the mean is -3.2 mV with 5.4 mV at 3 sigma on the schematic.
   * - R13
     - ss_hot reached 1004 MHz on a slow roll-off, and 20 to 30 fF more on each fast net of the core took it to 953 MHz, so the extracted core would miss 900 MHz.
     - high
     - The T-coil was retuned for the receiver's bandwidth rather than the TIA's alone, with ff_hot_low_wcs among its tuning corners and the estimated wire loads of the floorplan (L1 25.5 nH, L2 5 nH, k 0.225, Cb 57.5 fF). The gain is unchanged. The estimates and their comparison with the extraction are in the note on estimated wire loads.
     - bandwidth row on the extracted core at every corner, in signoff/berlux.toml and signoff/core.toml, and the crossings run (make crossings).
     - Met at every corner on the extracted core (983.1 MHz at ss_hot) and at every crossing corner.
   * - R14
     - With the start-up injector disabled the reference still starts from leakage in the models, so both transient starts pass a missing start-up branch. An operating point from the zero-current state lands on the working currents too, because the models have no solution near zero current.
     - medium
     - The startup bench adds an operating point with both mirror gates held off from the bench through 1 ohm, and the startup measure fails unless the start-up branch drives at least 10% of the working reference current into the reference there.
     - startup row at every corner. tests/test_settle.py holds known-answer, weak, missing and garbled cases for the rule. The planted fault startup_missing_branch ties the injector's gate to vss and must fail the row.
     - Met at every corner, the branch drives 411% (ss_cold) to 755% (ff_cold) of the reference current. The fault is caught (0.0004% at tt).
   * - R15
     - The degenerated sink runs out of drain voltage near 150 uA at ss, -40 C with high-resistance poly, where the offset reads 29 mV, and the transimpedance collapses by 200 uA.
     - medium
     - The range is recorded at every corner. The sink degeneration of R12 (1.5 kohm) also widens it.
     - make cancellation-range, recorded in doc/records/cancellation_range.txt
     - Recorded on the extracted core. See the README for the range at each corner.
   * - R16
     - The OTA's 1.14 uA tail slews its 10 pF at 0.11 V/us, so a 100 uA ambient step in 200 ps keeps the output more than 20 mV from its baseline for 5.0 us (up) and 4.6 us (down) at tt, and 11.3 and 7.2 us at ss, -40 C with high-resistance poly.
     - medium
     - The quiet receiver's attack boost (Q4) adds up to about 16 uA at tt into the integrator while the output is more than about 25 mV off.
     - ambient_recovery and high_gain_ambient_recovery at every corner (benches/ambient_step.sp). make ambient-step, recorded in doc/records/ambient_step.txt, also at ss_cold_wcs.
     - Met at every corner (signoff run on commit 55f3584): 0.45 to 0.88 us in the specified gain and 1.04 to 1.46 us in the high gain, against 1.6 to 3.2 us and 4.6 to 7.9 us before. At ss_cold_wcs 1.14 us in the specified gain, over the row's 1 us, and 1.77 us in the high gain (make ambient-step on commit 03f2b21), which signoff/pending lists.
   * - R17
     - The replica reference is low-passed at 2 MHz, so supply ripple reaches the TIA output and not the reference: -16 dB at 1 MHz, -9.3 dB at 100 MHz and +4.0 dB at 1.26 GHz from supply to differential output at tt.
     - medium
     - None yet. A filtered or regulated TIA supply is later work.
     - make supply-rejection (benches/supply_rejection.sp), recorded in doc/records/supply_rejection.txt and .csv, and its curve in the datasheet
     - Recorded on the extracted core: 12.4 to 17.6 dB of rejection at 1 MHz, and up to 3.8 dB of gain near 1.2 GHz at the five corners (6.3 dB at ff_hot_high), 0.41 to 0.57 uA at the input per mV of ripple at 1 GHz. Listed in signoff/pending until the TIA supply is filtered or regulated.
   * - R18
     - sizing/gmid.py saved cgg alone, which leaves out the overlap capacitances, so its fT and Cgg/W were optimistic, and a comment in tia.spice gave 3.3 mA in 96 um where the table gives 3.17 mA.
     - low
     - The tables add cgdol and cgsol to cgg and write Cgd per um. At gm/ID 9 and L 0.13 the nmos fT falls from 120 to 29 GHz at tt. The comments beside the TIA input device, the post-amplifier pairs and the buffer pair were corrected.
     - the sizing tables (make tables)
     - Done.
   * - R19
     - The wires from the drawn core to the blocks beside it carried no load. post_p and post_n (the core's outputs to the schematic buffer) and tap (the coil's centre to the core's fb) had none, and the extraction holds only the part inside the core. With 20 fF on each post-amplifier output and 10 fF on tap, ss_hot fell from 983.1 to 960.5 MHz.
     - medium
     - berlux_open loads tap with 10 fF and post_p and post_n with 20 fF each, from the floorplan distances (note on estimated wire loads, section Wires outside the core).
     - bandwidth row at every corner. The crossings run (make crossings).
     - Done. Before the gain switches these loads took ss_hot from 983.1 to 960.5 MHz. With the switches and the coil retuned for them, the bandwidth row reads 944.8 MHz at ss_hot (signoff run signoff/berlux.toml), and the crossings run gives at least 952 MHz at every crossing (ss_cold_wcs the narrowest, ff_hot_low_wcs at 1073 MHz, make crossings, recorded in doc/records/crossings.txt).
   * - R20
     - The pending row figure-labels was not a tool fault. signoff labels a run "schematic" when any listed block is a schematic, and the same deck on the same extracted core under signoff/core.toml prints netlist "layout".
     - medium
     - The row is gone from signoff/pending. The README and the datasheet say that their figures come from the receiver with its core extracted and the other blocks as schematics.
     - signoff/pending, read whole
     - Done. signoff/pending holds no figure-labels row.
   * - R21
     - The resistor row was mirror-symmetric, not common-centroid, with the Rf centres 13.6 um apart and the RL centres 5.2 um apart. The replica_out riser crossed the main gate line, which coupled 2.12 fF from gate to replica_out.
     - low
     - Each resistor is drawn as two parallel halves placed A B B A, with the main TIA's halves outside, and LVS merges the halves. The replica_out riser rises outside the span of the main gate line.
     - LVS in signoff/core.toml. The extracted coupling of gate and rgate (signoff extract signoff/core.toml core).
     - Done. LVS matches 42 devices and 12 ports, and DRC is clean (signoff run signoff/core.toml, SIGNOFF PASS). gate couples 0.11 fF to replica_out, against 2.12 fF before, and rgate 0.145 fF to tia_out. In the kit's models two parallel halves of half the width have 0.3% (load, 4 um) to 0.6% (feedback, 2 um) less resistance than one device of the full width (an ngspice operating point of each pair at tt), and the extracted figures carry that.
   * - R22
     - On a clean clone, make sim stopped with "there is no file build/gds/core.gds", and make test could not import gdstk unless .ci/run had made its virtual environment.
     - high
     - The Makefile makes build/venv from requirements.txt before any target that needs it, and make sim and make test make the layout (make test the tables too). .ci/run calls make test. The README's Use section opens with the two commands.
     - make sim and then make test on a clean clone with an empty HOME
     - Done. On a clean clone with an empty HOME, make sim and then make test ran through (see the README, section Use). make sim runs the main job in each row's own gain, because signoff sim with --at judges every row in the gain it is given.
   * - R23
     - The group-delay spread was not stated. From 10 MHz to 1 GHz it spread by 34 to 266 ps over the corners, which moves the lidar walk.
     - low
     - The curve benches write the group delay and print its spread from 10 MHz to 1 GHz and within the band. The datasheet plots it at each corner in both gains.
     - make curves
     - Done (make curves on commit 02504d2, recorded in doc/records/curves/group_delay.csv). From 10 MHz to 1 GHz the group delay spreads by 58.8 to 205.4 ps in the specified gain (ff_cold the widest) and by 299.4 to 507.0 ps in the high gain (ss_hot the widest), whose band ends near 300 MHz. The low end of the window sits on the cancellation loop's high-pass tail.
   * - M1
     - No value of Rf alone met both the gain and the bandwidth row of the high gain. Bandwidth went as Rf to the power -1.08 and gain as Rf to the power 1.04, so 250 MHz at ss_hot needed Rf at most 2.81 times the specified gain's and 76 dBohm at ss_cold at least 2.81 times.
     - high
     - Targets of at least 75 dBohm and 225 MHz. In the high gain a second PMOS switch adds load resistance and moves its current into the bleed, which raises the TIA's own loop gain with the same input-device current.
     - high_gain_transimpedance and high_gain_bandwidth at every corner on the extracted core
     - Met at every corner: 76.71 dBohm (ss_cold) to 81.82 dBohm (ss_hot), and 245.0 MHz (ss_hot) to 337.5 MHz (ss_cold). With Rf tripled and no load switch, ss_hot read 226 MHz on the schematic core. The spread of gain from ss_cold to ss_hot was not narrowed: 5.1 dB in the high gain, against 4.5 dB in the specified gain.
   * - M2
     - The switch is either large or resistive at nodes that sit at the input device's VGS, 0.6 to 0.68 V. An NMOS with its gate at vdd is nearly off at ss_cold, and about 200 fF on each side would take the specified gain under 900 MHz at ss_hot.
     - high
     - PMOS switches (20 um at L 0.13, two fingers) at the TIA output end of the feedback and load resistors, with their wells on their sources. The T-coil was retuned with the switches in place (k 0.2125, Cb 52.5 fF). The specified gain's ac, noise and tia_loop rows were run with the switches on the schematic core before the switches were drawn.
     - every locked row on the extracted core, before and after the switch
     - Every locked row met at every corner. In the specified gain the bandwidth at ss_hot went from 960.5 MHz (after R19, before the switch) to 944.8 MHz, the transimpedance at ss_cold from 66.85 to 67.66 dBohm, and the noise at tt from 168.3 to 173.8 nA.
   * - M3
     - Scaling the cancellation loop through the OTA breaks its offset or its speed. Cutting only the tail drops the OTA's DC gain about fivefold and leaves about 22 mV of offset at 3 sigma at ff_cold, while scaling every current together slews about three times slower.
     - high
     - In the high gain two more diode units join the bias input through an NMOS switch on the decoded line, so the tail, folding sources, cascodes, mirror and standing current all fall about threefold together. Four more units draw through the cascode gate resistor in the high gain only, so each current source keeps its headroom. The integrating capacitor is never switched.
     - high_gain_offset and high_gain_dark_offset. high_gain_alc_corner and high_gain_alc_phase_margin. make ambient-step in both gains. The planted fault alc_scaling_left_out removes the scaling and must fail high_gain_alc_corner. high_gain_ambient_recovery at every corner.
     - Met at every corner (signoff run on commit 55f3584): high-gain offsets within -2.73 to 8.00 mV at 100 uA and -5.56 to 4.56 mV with no light at 3 sigma, corner 392 to 764 kHz, margin 63.6 deg or more at 100 uA and 59.9 deg at 400 uA, ambient step 1.04 to 1.46 us. The fault is caught in the same run.
   * - M4
     - CI passes 30 minutes, because the high gain adds about 110 core-minutes of pulse, toggle, mismatch and overload runs.
     - medium
     - Each bench's time was measured first. The offset bench reads both gains in each mismatch sample with alterparam. The gain_switch bench starts from a settled operating point and toggles both ways in one run. The pulse bench takes steps of up to 20 ns outside the returns, held short across them by time marks, and the overload bench steps at 100 ps. The mode's fault is aimed at the short ambient bench.
     - the wall time of .ci/run and each bench's time
     - Measured on commit adb8738, where `make signoff` ran both configurations whole in 11 min 16 s of wall time on eight cores, against 25 min 48 s for the sign-off of the specified gain alone before these changes on the same machine under load. In CPU time the heaviest benches were offset (300 runs, 1249 s), the startup faults (516 and 508 s), gain_switch (5 runs, 341 s), overload (10 runs, 248 s), startup (228 s) and pulse (10 runs, 220 s). Before, pulse took 3300 s for 5 runs and overload 1256 s. .ci/run prints its own wall time. The quiet receiver added the supply rejection, ambient step, ready and toggle rows and three faults, and took .ci/run to 1323 s of make test on commit d09f24c. The offset bench now drives the pin high on the loaded circuit instead of reparsing the kit (5.0 to 3.3 s a run at tt), the pulse returns sit at 20 us instead of 55 us, the overload starts at 20 ns, start-up takes 40 ns steps at a 0.1% tolerance (the start-up fault that rings at ff_cold took 6 min 5 s alone and now 2 min 22 s), the faults are listed longest first, and CI runs the unit tests beside the sign-off. .ci/run on a clean clone of commit 6479913 with an empty HOME then took 845 s of wall time, 820 s of it in make test (spec 540 s and faults 259 s of the receiver's sign-off), and passed.
   * - M5
     - Supply ripple reaches the TIA input through the off switch, whose gate and well at vdd put 50 to 115 fF from vdd onto the branch node behind Rf.
     - medium
     - The switches sit at the TIA output end, their wells on their sources, and their gates on the decoder's line, which comes from a quiet supply (100 kohm and 2 pF) in the high gain. The replica's switches are identical.
     - high_gain_supply_rejection_band and high_gain_supply_rejection_high at every corner. make supply-rejection in both gains.
     - In band met at every corner: 14.4 to 21.2 dB from 1 to 100 MHz in the high gain (signoff run on commit 55f3584), against 4.1 to 9.9 dB at 100 MHz before. Above 100 MHz -1.05 to 3.79 dB against 6, open in signoff/pending after three recorded attempts (Q1).
   * - R24
     - In the high gain the open load branch takes its 0.55 mA away from the input device (3.53 to 3.00 mA at tt with 100 uA of light, gm 30.2 to 27.2 mS) while the bleed stays at 2.67 mA, and the comments beside the devices described a transfer that the circuit did not make.
     - medium
     - The high line switches a share of the bleed's bias mirror (XM7 with its switch XM8) into the PMOS diode, so the bleed XM2 rises from 2.67 to 3.18 mA in the high gain and no device is added on the TIA output. Every comment beside a device states the current that an operating point reads.
     - make headroom in both gains, which tables XM1's current and gm. high_gain_bandwidth at every corner.
     - XM1 keeps 3.49 of its 3.53 mA at tt and 2.40 of 2.49 mA at ss_cold in the high gain (make headroom). high_gain_bandwidth met at every corner (250 MHz at ss_hot, extracted core).
   * - R25
     - After power-up in the high gain the output reaches its settled level only 19 to 34 us after the supply ramp starts, and no row saw it.
     - medium
     - The attack boost of the cancellation loop (a window detector on the outputs behind its own 60 ns low-pass, which adds up to about 16 uA at tt into the integrator while the output is off by more than about 25 mV) also acts after power-up.
     - ready_time and high_gain_ready_time at every corner (benches/ready.sp, with and without 100 uA of light).
     - Met at every corner (signoff run on commit 55f3584): 0 us in both gains. A figure of 0 means that the output is within 20 mV of its settled level when the ramp ends. At ss_cold_wcs the high gain's run with no light has not settled 6 us after the ramp, which signoff/pending lists.
   * - R26
     - The gain_switch bench passed when the gain never changed, because both gains regulate to about 0 V, and the glitch after each edge was not bounded.
     - medium
     - The toggle run puts a 2 uA, 20 ns return near the end of each segment and prints step_db, the high gain's transimpedance less the specified gain's after each edge, and the glitch's peak after each edge.
     - gain_switch_step at every corner. The planted fault decoder_latches_high, whose pin inverter's pull-up takes its gate from the decoded line, so the line stays high once it has risen. It must fail gain_switch_step.
     - step_db reads 8.88 to 9.97 dB at the five corners (signoff run on commit 55f3584), where the fault is caught, and 0.00 dB with the pin driven only to 0.45 V (the review's case, run on a copy). The suggested fault, the quiet supply's resistor a hundred times larger, was run on a copy and is not seen (9.77 dB, settling 0.82 us), because the 2 pF on the quiet supply holds the switching charge of the gate lines, so a latching decoder is planted instead. On a copy with it at tt, step_db reads -0.001 dB while the settling row still passes (0.04 us), and ac and offset in both gains read as without it (71.62 and 81.49 dBohm, offsets within -4.15 to 5.36 mV over 30 samples).
   * - R27
     - The extraction carries no n-well capacitance, so each gain switch's well (22.7 um2 on its TIA output) loads a node that no run sees.
     - medium
     - The wells stay on the TIA outputs, because a well on vdd would bring supply ripple back onto the branch node. make well-bandwidth adds each switch's well as the kit's n-well diode and reruns the specified gain's bandwidth.
     - make well-bandwidth (doc/records/well_bandwidth.txt). The tool item well-capacitance in signoff/pending.
     - 1279, 985.0, 1223, 1236 and 1419 MHz with the wells at tt, ss_hot, ss_hot_lowres, ss_cold and ff_cold, against 1291, 993.2, 1234, 1249 and 1426 MHz without them.
   * - R28
     - The decoder's low output drove nothing.
     - low
     - Removed. The decoder has the single output high.
     - LVS of the core and the decoder's schematic.
     - Removed. signoff run signoff/core.toml ends in SIGNOFF PASS.
   * - Q1
     - 20 dB of supply rejection from 1 to 100 MHz is out of reach with the obvious fixes, because above 2 MHz the main TIA is nearly the whole supply path.
     - high
     - The replica's low-pass capacitor is split: 2 pF to vss, 1 pF to vdd and 7 pF to vss through 160 ohm, so that the reference follows the TIA output's ripple in band and rises with it above 100 MHz. The bleed gate is held on 2 pF to vdd. The cancellation loop has no standing current any more.
     - supply_rejection_band, high_gain_supply_rejection_band and both supply_rejection_high rows at every corner. make supply-paths records each block's path at tt in both gains.
     - In band met at every corner (signoff run on commit 55f3584): 20.3 to 26.8 dB in the specified gain and 14.4 to 21.2 dB in the high gain, against the trial's 16.0 and 10.4 dB. Above 100 MHz missed after three recorded attempts: 1.49 to 5.04 dB and -1.05 to 3.79 dB, because the main TIA's own supply gain peaks near 1.1 GHz with the T-coil and the replica has no coil to follow it. Both rows are in signoff/pending with their best figures.
   * - Q2
     - A series resistor in the TIA supply costs bandwidth at ss_hot before it costs headroom.
     - high
     - No series resistance in the TIA supply. The rejection comes from the split low-pass instead.
     - bandwidth at every corner on the extracted core.
     - Met: 1001 MHz at ss_hot in the specified gain (signoff run on commit 55f3584), up from 944.8 MHz.
   * - Q3
     - 40 nA of loop noise conflicts with the 300 uA range, since one degenerated sink cannot give both.
     - high
     - The standing current is gone. A quiet resistor (30 kohm) from an inverted copy of the integrator carries the offset current of either sign with no light, behind a 2.7 MHz filter, and the wide sink (780 ohm of degeneration) takes over at high light.
     - quiet_noise at every corner. make noise-contributions. make cancellation-range in both gains.
     - quiet_noise met at every corner: 141.4 to 186.3 nA (signoff run on commit 55f3584), against 159.7 to 201.4 nA before. The loop's own share with no light at tt is 30.1 nA, against the trial's 48.2 nA and the target's 40 nA (make noise-contributions on commit a74ec5b, schematic core). The range is at least 400 uA at every corner in both gains, the last step tried (make cancellation-range on commit 2dcd150), against 200 uA at ss_hot before. The quiet driver was narrowed after that record, because it starved the integrator at the hot fast crossings (doc/failures.md).
   * - Q4
     - A fast attack breaks the overload row, or limit-cycles behind a slow detector filter.
     - high
     - The boost's detector reads the outputs behind its own 60 ns low-pass, starts at about 25 mV off and adds at most about 16 uA at tt. It is quiet near balance (0.14 to 0.29 nA at tt in the ready runs).
     - ambient_recovery, high_gain_ambient_recovery and overload_recovery in both gains at every corner. The planted fault alc_boost_left_on.
     - Met at every corner (signoff run on commit 55f3584): 0.45 to 0.88 us in the specified gain and 1.04 to 1.46 us in the high gain, against the trial's 0.8 to 1.2 us in the high gain. The boost was retuned for the quiet sink, whose first combination read 0.53 to 1.63 us and 1.50 to 2.21 us. The fault alc_boost_left_on is caught. Overload recovery stays under the stretch row's 10 ns at the five corners; it fails at ff and 105 C in the high gain with no light (at most 1.83 ns, and 7.32 ns at ss_hot_lowres in the high gain, up from 2.45 ns, against the trial's 1.33 and 2.38 ns at tt, where it reads 1.37 and 2.61 ns).
   * - Q5
     - The range moves the corner, which the plan froze.
     - medium
     - The corner may move and is held under 1 MHz at every corner.
     - alc_corner and high_gain_alc_corner at every corner.
     - Met (signoff run on commit 55f3584): 365 to 700 kHz in the specified gain and 392 to 764 kHz in the high gain, margins at least 72.2 and 63.6 deg at 100 uA and 67.7 and 59.9 deg at 400 uA. At the twelve crossings the highest corner is 865 kHz at ff_hot_high in the high gain (make crossings on commit 55f3584).
   * - R29
     - Cancellation margin 47.5 deg at 400 uA, high gain, ff_hot_high.
     - medium
     - Boost diodes at l=2u, sense low-pass near 150 MHz.
     - alc_phase_margin_400ua rows, make alc-margin.
     - Met: at least 59.9 deg (signoff run on commit 55f3584), 50.1 at the crossings (make alc-margin).
