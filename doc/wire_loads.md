# Estimated wire loads of the core

Before the core was drawn, the schematic carried an estimated wire load on each signal net of the TIAs and the post-amplifier, and the T-coil was retuned with them. The values come from the floorplan below, with 0.15 fF/um for a minimum-width lower metal over the substrate and its neighbours, plus the contacts, via stacks and fringe to the straps beside it. Each total is rounded up to 5 fF. The core is now drawn, so these capacitors are gone from `circuits/core.spice` and `circuits/postamp.spice`, and every testbench simulates the extracted core. The wire from the coil's terminal to the core's gate pin lies outside the core, so `circuits/berlux.spice` keeps 5 fF on it.

## Floorplan

The estimate assumes the following placement, which follows the device list of today.

| Row | Contents | Size |
|---|---|---|
| Input row | main and replica input devices interdigitated, 2 x 16 fingers of 6 um at L 0.13, two dummies at each end | 19 um long, 0.51 um gate pitch |
| Bleed row | main and replica bleed PMOS side by side, 24 fingers of 7 um at L 0.18 each | 14 um for each device |
| TIA resistor row | RL and Rf of both TIAs side by side with dummies | 25 um wide, 12 um tall |
| Post-amplifier | first pair common-centroid (2 x 12 fingers of 10 um), second pair common-centroid (2 x 6 fingers), load row of four rppd beside them, tails below | 13 um and 7 um pair rows |
| Capacitors | 0.5 pF replica dummy and 10 pF low-pass on cap_cmim, two 1 pF bleed filters, at the edge of the core | 18 um, 82 um and 26 um squares |

Each row sits in its own guard ring, which adds about 4 um between rows. The gate strap of the input row runs on the side away from the drain straps. A gate-to-drain coupling on the main device counts about seven times through the TIA gain, so the two straps must never run side by side.

## Estimates

| Net | Route | Length (um) | Wire (fF) | Contacts, vias, fringe (fF) | Value (fF) |
|---|---|---|---|---|---|
| gate | across the guard ring, along the gate strap, up to the pin, and the wire to the coil's terminal | 35 | 5 | 5 | 15 |
| tia_out | drain strap of the input row, bleed drain strap, RL and Rf ends, clamp, to the post-amplifier's first pair and along its gate strap | 105 | 16 | 7 | 25 |
| rgate | replica gate strap, lead to the 0.5 pF dummy and to the rgate and rfb pins | 60 | 9 | 5 | 15 |
| replica_out | as tia_out without the post-amplifier branch, with the run to the low-pass resistor | 75 | 11 | 4 | 15 |
| midp, midn | first-pair drains with the centroid cross-over, load row, second-pair gate strap | 47 | 7 | 6 | 15 |
| outp, outn | second-pair drains, load row, run to the core's output pins toward the buffer | 60 | 9 | 6 | 20 |

The gate value includes about 5 fF for the wire from the coil's terminal, because `circuits/berlux.spice` carried no load on that net then. The fringe on midp, midn, outp and outn includes the strap of the opposite output running beside it, which counts about twice for a differential signal. The output route to the buffer is not placed yet, so its value is rounded up further.

## Bandwidth with the estimated loads

The receiver keeps at least 900 MHz with twice the estimated loads at the corners where the high-resistance poly makes it narrowest.

| Corner | Estimated loads (MHz) | Twice the estimated loads (MHz) |
|---|---|---|
| ss_hot | 1051 | 1010 |
| ff_hot_low_wcs | 1070 | 1021 |
| fs_hot | 1321 | 1294 |

The figures come from the ac testbench (`signoff sim signoff/crossings.toml ac --corner ss_hot,ff_hot_low_wcs,fs_hot`). The doubled loads were a temporary edit of the two files and are not kept.

## Estimates against the extraction

The extracted wiring capacitance below is the sum of the capacitors on each net of the extracted core (`signoff extract signoff/core.toml core`, build/extracted/core.spice, capacitance only). The first column of extracted figures is the drawing before the gain switches, and the second is the drawing of commit adb8738, with the switches and the split resistors, which carried 1856 fF of wiring capacitance (1774 fF before the switches), most of it on vss, ib_pa and the two tails. The core as drawn now carries 2008 fF (`signoff run signoff/core.toml` on commit 29d749e). `signoff extract signoff/core.toml core` on the same commit puts 1407 fF of it on vss and 1133 fF on ib_pa, and reads gate, fb, tia_out, rgate, rfb, outp and outn within 0.2 fF of the second column; the other rows were not compared.

| Net | Estimated (fF) | Extracted before the switches (fF) | Extracted on commit adb8738 (fF) |
|---|---|---|---|
| gate | 15 (10 in the core, 5 for the wire to the coil) | 8.4 | 7.0 |
| fb | none | 6.3 | 5.3 |
| tia_out | 25 | 52.6 | 61.4 |
| rgate | 15 | 11.1 | 11.1 |
| rfb | none | 6.8 | 7.9 |
| replica_out | 15 | 49.5 | 58.6 |
| midp, midn | 15 | 24.8, 24.5 | 24.6, 24.3 |
| outp, outn | 20 | 12.5, 12.4 | 11.9, 12.1 |
| branch, main and replica | none | | 4.6, 4.6 |
| load branch, main and replica | none | | 5.7, 5.6 |
| high | none | | 4.9 |

The estimate missed the coupling between the full-length Metal1 strips inside each fingered device, which puts about 20 fF from tia_out to vdd in the bleed device and about 15 fF from each middle net to its tail. The switches' wells and wires add about 9 fF to each TIA output. The replica nets carry no signal, so their excess costs no bandwidth. The gate couples 0.11 fF to replica_out and rgate 0.145 fF to tia_out, since the replica's output rises outside the span of the main gate line.

## Wires outside the core

The extraction holds only the wiring inside the core. The wires from the core to the blocks beside it are loaded in berlux_open (`circuits/berlux.spice`) with these values, which at the floorplan's 0.15 fF/um with its vias stand for about 60 um from the coil's centre to the core's fb pin and about 130 um from each core output to the buffer.

| Net | Wire (fF) |
|---|---|
| gate, from the coil's terminal | 5 |
| tap, from the coil's centre to fb | 10 |
| post_p, post_n, from the core to the buffer | 20 each |
| sink | 20 |
| outp, outn | 30 each |

The tap and post-amplifier loads were added last. On the receiver as signed off before the gain switches (extracted core, `signoff sim signoff/berlux.toml ac` at the five corners), they cost 4 to 23 MHz of bandwidth.

| Corner | Without the tap and post-amplifier wires (MHz) | With them (MHz) |
|---|---|---|
| tt | 1306.5 | 1298.5 |
| ss_hot | 983.1 | 960.5 |
| ss_hot_lowres | 1268.2 | 1261.0 |
| ss_cold | 1326.8 | 1322.1 |
| ff_cold | 1428.5 | 1424.7 |

With the gain switches and the coil retuned for them, the receiver reads 1277, 944.8, 1207, 1232 and 1427 MHz at these corners (`signoff run signoff/berlux.toml` on commit adb8738).
