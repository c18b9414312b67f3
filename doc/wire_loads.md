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

The extracted wiring capacitance below is the sum of the capacitors on each net of the extracted core (`signoff extract signoff/core.toml core`, build/extracted/core.spice, capacitance only). The whole core carries 1774 fF of wiring capacitance, most of it on vss, ib_pa and the two tails.

| Net | Estimated (fF) | Extracted (fF) |
|---|---|---|
| gate | 15 (10 in the core, 5 for the wire to the coil) | 8.4 in the core, 5 for the wire to the coil |
| fb | none | 6.3 |
| tia_out | 25 | 52.6 |
| rgate | 15 | 11.1 |
| rfb | none | 6.8 |
| replica_out | 15 | 49.5 |
| midp, midn | 15 | 24.8, 24.5 |
| outp, outn | 20 | 12.5, 12.4 |

The estimate missed the coupling between the full-length Metal1 strips inside each fingered device, which puts about 20 fF from tia_out to vdd in the bleed device and about 15 fF from each middle net to its tail. The replica nets carry no signal, so their excess costs no bandwidth. With the extracted core the receiver reaches 996.5 MHz at ss_hot, against 1051 MHz on the schematic with the estimates, and at least 1023.8 MHz at every crossing corner (`signoff sim signoff/berlux.toml ac` and `signoff sim signoff/crossings.toml ac` at those corners).
