Design review
=============

The receiver plan was reviewed before design by reviewers who had no part in it, working from the requirements and the plan alone. Each finding below names its failing case, how severe it is, the fix that went into the plan or the circuits, and the test or run that covers it. A second review of the plan added the cases I1 and I2. The receiver was then reviewed on the schematic, at the five locked corners and nine more, which added R12 to R18. Status is as of the runs named in the README's results table, on the extracted core unless it says otherwise.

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
     - offset and pulse rows at every corner. The headroom table with OTA and sink-gate voltages is part of the datasheet, which is not written yet.
     - Offset and pulse met at every corner. The no-light floor of the sink gate no longer applies, because the sink always carries the standing current of R12 (its gate rests at 0.38 to 0.51 V with no light on the schematic). Datasheet pending.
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
     - bandwidth row at every corner. sizing/tcoil.py prints the corner responses. The corner plot in the datasheet is pending.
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
     - transimpedance and bandwidth rows. Stage levels in the datasheet's headroom table, which is pending.
     - Transimpedance and bandwidth met at every corner. Stage levels wait for the datasheet.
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
     - noise row at every corner. The contribution table in the datasheet is pending.
     - Met at every corner (134 to 180 nA).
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
     - None yet. A faster attack is later work.
     - make ambient-step (benches/ambient_step.sp), recorded in doc/records/ambient_step.txt, and its figure in the datasheet
     - Recorded on the extracted core: 1.6 to 3.0 us up and 1.7 to 3.2 us down at the five corners, 4.0 us both ways at ss_cold_wcs. Listed in signoff/pending until a faster attack is built.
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
