# Estimated wire loads of the core

Until the core is drawn and extracted, the schematic carries an estimated wire load on each signal net of the TIAs and the post-amplifier (the capacitors under "wire loads, estimated" in `circuits/core.spice` and `circuits/postamp.spice`). The values come from the floorplan below, with 0.15 fF/um for a minimum-width lower metal over the substrate and its neighbours, plus the contacts, via stacks and fringe to the straps beside it. Each total is rounded up to 5 fF. Once the core is extracted, these capacitors go and the extraction brings the real ones.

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
| gate | across the guard ring, along the gate strap, up to the pin, and the lead to the coil's terminal | 35 | 5 | 5 | 15 |
| tia_out | drain strap of the input row, bleed drain strap, RL and Rf ends, clamp, to the post-amplifier's first pair and along its gate strap | 105 | 16 | 7 | 25 |
| rgate | replica gate strap, lead to the 0.5 pF dummy and to the rgate and rfb pins | 60 | 9 | 5 | 15 |
| replica_out | as tia_out without the post-amplifier branch, with the run to the low-pass resistor | 75 | 11 | 4 | 15 |
| midp, midn | first-pair drains with the centroid cross-over, load row, second-pair gate strap | 47 | 7 | 6 | 15 |
| outp, outn | second-pair drains, load row, run to the core's output pins toward the buffer | 60 | 9 | 6 | 20 |

The gate value includes about 5 fF for the lead from the coil's terminal, because `circuits/berlux.spice` carries no load on that net. The fringe on midp, midn, outp and outn includes the strap of the opposite output running beside it, which counts about twice for a differential signal. The output route to the buffer is not placed yet, so its value is rounded up further.

## Bandwidth with the estimated loads

The receiver keeps at least 900 MHz with twice the estimated loads at the corners where the high-resistance poly makes it narrowest.

| Corner | Estimated loads (MHz) | Twice the estimated loads (MHz) |
|---|---|---|
| ss_hot | 1051 | 1010 |
| ff_hot_low_wcs | 1070 | 1021 |
| fs_hot | 1321 | 1294 |

The figures come from the ac testbench (`signoff sim signoff/crossings.toml ac --corner ss_hot,ff_hot_low_wcs,fs_hot`). The doubled loads were a temporary edit of the two files and are not kept.
