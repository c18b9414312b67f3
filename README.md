# berlux

berlux is a low-noise optical receiver front end for automotive and industrial lidar on IHP SG13G2. It turns the current of a 0.5 pF photodiode into a differential voltage across a 100 ohm load, with about 70 dBohm of transimpedance and 1.5 GHz of bandwidth at the typical corner. A shunt-feedback TIA takes the photocurrent through a bridged T-coil, which keeps the photodiode capacitance off the amplifier's gate. A matched replica TIA gives the DC reference, two resistively loaded differential pairs add gain, and a 50 ohm back-terminated buffer drives the output. An ambient-light cancellation loop integrates the output and sinks the DC photocurrent at the photodiode, and a self-biased reference feeds every block. Everything runs on 1.2 V sg13_lv devices from one supply of 1.08 to 1.32 V, over -40 to 105 C.

```
 photodiode          tcoil                    core
 Iph, 0.5 pF,   pd --L1--+--L2-- gate -----> tia (main) --- tia_out --+
 20 ohm              |   |                    Rf back to tap          |
                     |  tap                                           +--> postamp --> buffer --> outp, outn (100 ohm)
                     |                        tia (replica) + 0.5 pF  |                       |
                     |                        8 kohm, 10 pF low-pass -+                       |
                     +-- sink <-- alc: sense low-pass, folded OTA, 10 pF, 3 kohm degenerated sink
 bias --> ib_tia, ib_rep, ib_pa, ib_buf, ib_alc (55 uA each at tt)
```

A positive photocurrent flows into pd, pulls the main TIA output down and makes v(outp) - v(outn) positive. The cancellation loop then raises its sink current until the differential output is back at zero.

## Results

Every figure below was measured on the transistor-level schematic (no layout is extracted yet) by `signoff sim signoff/berlux.toml BENCH --corner CORNER`, one call per bench and corner, which you can repeat with `make bench BENCH=... CORNER=...`. The offset is the worst of mean minus and plus 3 sigma over 30 fixed-seed mismatch samples. Limits are the specification's, and power is judged at tt only. A whole `signoff run signoff/berlux.toml` in CI gave the same figures at every corner where it judges a row.

| Row | Bench | Limit | tt | ss_hot | ss_hot_lowres | ss_cold | ff_cold |
|---|---|---|---|---|---|---|---|
| transimpedance (dBohm) | ac | at least 66 | 71.87 | 72.19 | 70.49 | 67.03 | 71.36 |
| bandwidth (MHz) | ac | at least 900 | 1497 | 1004 | 1431 | 1513 | 1637 |
| noise, 1 MHz to 1 GHz (nA) | noise | at most 250 | 149.4 | 169.8 | 180.3 | 145.4 | 134.3 |
| TIA loop phase margin (deg) | tia_loop | at least 50 | 93.8 | 95.1 | 96.9 | 93.5 | 93.6 |
| cancellation loop phase margin (deg) | alc_loop | at least 50 | 85.1 | 87.3 | 86.5 | 87.3 | 83.6 |
| cancellation corner at 100 uA (kHz) | ambient | at most 1000 | 236 | 164 | 196 | 155 | 363 |
| gain loss at 100 uA (dB) | ambient | at most 1 | -0.025 | 0.019 | 0.001 | -0.009 | -0.087 |
| offset at 100 uA, 3 sigma (mV) | offset | within 20 | 4.99 | 6.33 | 4.92 | 5.03 | 4.79 |
| power (mW) | power | at most 24 at tt | 22.63 | 19.26 | 23.84 | 15.26 | 27.18 |
| start-up settling (us) | startup | at most 10 | 0.141 | 0.149 | 0.142 | 0.235 | 0.101 |
| pulse transimpedance from power-up (dBohm) | pulse | at least 64 | 71.69 | 71.97 | 70.32 | 66.88 | 71.20 |
| overload recovery, stretch (ns) | overload | at most 10 | 1.56 | 1.45 | 1.45 | 1.52 | 1.62 |
| overload stress (V) | overload | at most 1.6 | 0.873 | 0.894 | 0.913 | 0.919 | 0.857 |
| model bandwidth error (%) | model | within 10 | not built | | | | |

The overload stress row belongs to this project's own configuration. It holds the highest voltage at the TIA gate, across its gate and drain and at the photodiode node during a 1 mA, 10 ns overload to the kit's 1.6 V limit for lv devices. Overload recovery counts from the end of the overload until the output stays within 10% of its peak excursion from the settled level.

With 100 uA of ambient light the input-referred noise rises to 149 to 196 nA over the corners (`make noise-ambient`, recorded in doc/records/noise_ambient.txt). The conventional TIA of benches/conventional.sp, the same TIA with the photodiode on its gate, reaches 872 MHz at tt (ngspice run by hand on that deck), where the TIA with its T-coil reaches 1666 MHz with the same load (`python3 sizing/tcoil.py --check`, T-coil input network, section Results).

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

`make tables` writes the gm/ID tables that the circuits are sized from (build/sizing), `python3 sizing/tcoil.py` tunes the T-coil, and `make noise-ambient` records .noise with 100 uA of ambient light at every corner. CI runs `.ci/run`, which installs what it needs, runs `make test` and ends with a count of passed and failed steps.

## Tools

You need ngspice (version 45 was used, with OSDI), the IHP SG13G2 kit under PDK_ROOT (ihp-sg13g2), Python 3 with numpy, scipy, matplotlib, gdstk and pytest (requirements.txt), GNU make, and the sign-off command `signoff`. The project needs `signoff` to judge every row at every corner. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, and it is not a sign-off.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits | one SPICE subcircuit a block: berlux, tcoil, core, tia, postamp, buffer, alc, bias |
| benches | the ngspice testbenches of the sign-off, the photodiode model, and the measures loopgain.py and settle.py |
| sizing | gm/ID tables, junction sizes and the T-coil search |
| signoff | the sign-off configuration, the locked limits and the pending list |
| tests | unit tests of the measures, their cases, and the planted faults |
| doc | the T-coil derivation, the design review table, the design failures and recorded runs |
