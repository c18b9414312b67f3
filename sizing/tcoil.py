#!/usr/bin/env python3
"""T-coil tuning for the TIA input"""

import argparse
import itertools
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
# The locked corners that bound the coil, and the crossing corner with the narrowest receiver
TUNING_CORNERS = ("tt", "ss_hot", "ss_hot_lowres", "ff_cold", "ff_hot_low_wcs")
START = {"l1": 23e-9, "l2": 11e-9, "k": 0.35, "cb": 43e-15}

PHOTODIODE_C = 0.5e-12
PHOTODIODE_R = 20.0
GATE_WIRING = 15e-15
# Post-amplifier input with its Miller part (152 fF at 1 GHz and tt, printed beside the receiver bandwidth) and 25 fF of wiring
OUTPUT_LOAD = 177e-15
# Receiver load on each output: 0.2 pF of the benches and 30 fF of wiring
RECEIVER_LOAD = 230e-15
# Cancellation sink drain (36 fF) and 20 fF of wiring on the photodiode node
PHOTODIODE_NODE_LOAD = 56e-15
# None takes every bias line from circuits/bias.spice at the corner, a current in A feeds each block's ib alone
BIAS_CURRENT = None
BIAS_LINES = ("ib", "ib_replica", "ib_pa", "ib_buffer", "ib_alc")
COIL_LOSS = 2 * np.pi * 1e9 / 8

BANDWIDTH_TARGET = 1.5e9
TRANSFERS = {}
PEAKING_LIMIT_DB = 1.0
DIP_LIMIT_DB = -1.0
SEARCH_MARGIN_DB = 0.3
POINTS_PER_DECADE = 50

# Coarse grid, then a finer one around the best coarse point. The coupling is
# held to what one centre-tapped coil gives (0.2 to 0.5), and Cb to at least 10 fF.
COARSE_GRID = {
    "l1": np.arange(12e-9, 36.1e-9, 2e-9),
    "l2": np.array([1, 2, 3, 4, 5, 6, 8, 10, 12, 14, 16]) * 1e-9,
    "k": np.arange(0.20, 0.501, 0.05),
    "cb": np.array([10, 15, 20, 30, 40, 50, 60]) * 1e-15,
}
FINE_STEPS = {"l1": 0.5e-9, "l2": 0.5e-9, "k": 0.0125, "cb": 2.5e-15}
FINE_POINTS = 9
VERIFIED_CANDIDATES = 6


def header(corner):
    return "\n".join([
        f".include {ROOT / 'circuits/tia.spice'}",
        f".include {ROOT / 'circuits/tcoil.spice'}",
        f".include {ROOT / 'benches/photodiode.spice'}",
        kit.model_lines(corner),
        f"Vdd vdd 0 {kit.CORNERS[corner][1]}",
        bias_lines(("ib",)),
    ])


def bias_lines(used):
    """Feed the used ib lines from the bias block, or from fixed currents with --bias."""
    if BIAS_CURRENT is not None:
        return "\n".join(f"I{line} vdd {line} {BIAS_CURRENT}" for line in used)
    lines = [f".include {ROOT / 'circuits/bias.spice'}", "Xbias vdd 0 " + " ".join(BIAS_LINES) + " bias"]

    # Load every other line with the diode that each block puts on its own
    for line in BIAS_LINES:
        if line not in used:
            lines.append(f"XM{line} {line} {line} 0 0 sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u")
    return "\n".join(lines)


def sweep_line():
    return f"ac dec {POINTS_PER_DECADE} 1e6 1e10"


def chain_deck(corner, values=None):
    """Photodiode, T-coil and TIA with their loads; values None keeps the defaults of tcoil.spice."""
    overrides = "" if values is None else " l1={l1} l2={l2} k={k} cb={cb}".format(**values)
    return f"""* T-coil TIA response {corner}
{header(corner)}
Iph 0 junction dc 0 ac 1
Xpd junction pd photodiode
Xcoil pd tap gate tcoil{overrides}
Cpd pd 0 {PHOTODIODE_NODE_LOAD}
Xtia gate tap out vdd 0 ib 0 tia
Cgate gate 0 {GATE_WIRING}
Cout out 0 {OUTPUT_LOAD}
.control
{sweep_line()}
wrdata response.txt v(out)
.endc
.end
"""


def downstream_deck(corner, level):
    """Post-amplifier and buffer from the TIA output to the 100 ohm load."""
    return f"""* Post-amplifier and buffer transfer {corner}
.include {ROOT / 'circuits/postamp.spice'}
.include {ROOT / 'circuits/buffer.spice'}
{kit.model_lines(corner)}
Vdd vdd 0 {kit.CORNERS[corner][1]}
{bias_lines(("ib_pa", "ib_buffer"))}
Vreference reference 0 dc {level}
Vin in 0 dc {level} ac 1
Xpostamp reference in post_p post_n vdd 0 ib_pa postamp
Xbuffer post_p post_n outp outn vdd 0 ib_buffer buffer
Rload outp outn 100
Cloadp outp 0 {RECEIVER_LOAD}
Cloadn outn 0 {RECEIVER_LOAD}
.control
{sweep_line()}
wrdata downstream.txt v(outp, outn) i(vin)
.endc
.end
"""


def downstream(corner, level, folder):
    """Return the transfer from the TIA output to the receiver output, and print the post-amplifier's input capacitance."""
    kit.run(downstream_deck(corner, level), folder, name="downstream")
    frequency, data = read_complex(folder / "downstream.txt", 2)
    high = np.argmin(np.abs(frequency - 1e9))
    capacitance = np.imag(-data[high, 1]) / (2 * np.pi * frequency[high])
    gain = 20 * np.log10(abs(data[np.argmin(np.abs(frequency - 1e7)), 0]))
    print(f"tcoil: {corner}: post-amplifier input {capacitance * 1e15:.0f} fF at 1 GHz, post-amplifier and buffer {gain:.2f} dB", flush=True)
    return data[:, 0]


def operating_deck(corner):
    return f"""* TIA operating point {corner}
{header(corner)}
Xtia gate gate out vdd 0 ib 0 tia
.control
op
echo "levels $&v(gate) $&v(out)"
.endc
.end
"""


def ports_deck(corner, gate_level, output_level):
    """Drive gate, fb and out in turn to read the biased TIA's admittance matrix."""
    return f"""* TIA port admittances {corner}
{header(corner)}
Vgate gate 0 dc {gate_level} ac 1
Vfb fb 0 dc {gate_level} ac 0
Vout out 0 dc {output_level} ac 0
Xtia gate fb out vdd 0 ib 0 tia
Cout out 0 {OUTPUT_LOAD}
Vcap top 0 dc 0 ac 1
XCtest top 0 cap_cmim w=5.3u l=5.3u
.control
{sweep_line()}
wrdata ports_gate.txt i(vgate) i(vfb) i(vout) i(vcap)
alter vgate acmag=0
alter vfb acmag=1
{sweep_line()}
wrdata ports_fb.txt i(vgate) i(vfb) i(vout)
alter vfb acmag=0
alter vout acmag=1
{sweep_line()}
wrdata ports_out.txt i(vgate) i(vfb) i(vout)
.endc
.end
"""


def read_complex(path, columns):
    data = np.loadtxt(path, ndmin=2)
    return data[:, 0], np.stack([data[:, 3 * n + 1] + 1j * data[:, 3 * n + 2] for n in range(columns)], axis=1)


def figures(frequency, response):
    """Return Zt at 10 MHz (dBohm), first -3 dB point (Hz), peaking and worst dip (dB), per row of response."""
    response = np.atleast_2d(response)
    reference = np.argmin(np.abs(frequency - 1e7))
    if abs(frequency[reference] / 1e7 - 1) > 1e-6:
        raise ValueError("the sweep must contain 10 MHz")
    level = np.abs(response[:, reference])
    relative = 20 * np.log10(np.abs(response) / level[:, None])
    above = relative[:, reference:]
    rows = np.arange(len(response))

    # Find the first -3 dB crossing
    below = above < -3
    crossing = np.where(below.any(axis=1), below.argmax(axis=1), 0)
    log_frequency = np.log10(frequency[reference:])
    upper, lower = above[rows, crossing], above[rows, np.maximum(crossing - 1, 0)]
    fraction = (lower + 3) / np.where(lower > upper, lower - upper, 1)
    log_bandwidth = log_frequency[np.maximum(crossing - 1, 0)] + fraction * np.diff(log_frequency)[0]
    bandwidth = np.where(crossing > 0, 10 ** log_bandwidth, 0.0)

    # Take peaking over the whole sweep and dips only where the response rises again before the crossing
    peaking = np.maximum(above.max(axis=1), 0)
    inside = np.arange(above.shape[1])[None, :] < crossing[:, None]
    clipped = np.where(inside, above, -np.inf)
    later_maximum = np.maximum.accumulate(clipped[:, ::-1], axis=1)[:, ::-1]
    dipped = inside & (later_maximum - above > 0.05)
    dip = np.minimum(np.where(dipped, above, 0).min(axis=1), 0)
    return 20 * np.log10(level), bandwidth, peaking, dip


class PortModel:
    """Nodal model of photodiode, coil and Cb around the TIA admittances that ngspice gives at one corner."""

    def __init__(self, frequency, admittance, cap_scale, transfer):
        self.frequency = frequency
        self.transfer = transfer
        omega = 2j * np.pi * frequency
        self.omega = omega
        base = np.zeros((len(frequency), 4, 4), complex)
        photodiode = 1 / (PHOTODIODE_R + 1 / (omega * PHOTODIODE_C))
        base[:, 0, 0] += photodiode + omega * PHOTODIODE_NODE_LOAD
        base[:, 2, 2] += omega * GATE_WIRING
        order = (2, 1, 3)
        for row, node_row in enumerate(order):
            for column, node_column in enumerate(order):
                base[:, node_row, node_column] += admittance[:, row, column]
        self.base = base
        self.source = 1 / (1 + omega * PHOTODIODE_C * PHOTODIODE_R)
        self.cap_scale = cap_scale

    def responses(self, candidates):
        """Zt at out for an array of rows (l1, l2, k, cb)."""
        l1, l2, k, cb = (candidates[:, n, None] for n in range(4))
        omega = self.omega[None, :]
        z11 = COIL_LOSS * l1 + omega * l1
        z22 = COIL_LOSS * l2 + omega * l2
        z12 = omega * k * np.sqrt(l1 * l2)
        determinant = z11 * z22 - z12 ** 2
        y11, y22, y12 = z22 / determinant, z11 / determinant, -z12 / determinant
        bridge = omega * cb * self.cap_scale
        matrix = np.broadcast_to(self.base, (len(candidates),) + self.base.shape).copy()

        # Stamp coil 1 (a to tap), coil 2 (tap to b) and their mutual term
        a, tap, b = 0, 1, 2
        stamps = [(a, a, y11), (a, tap, y12 - y11), (a, b, -y12),
                  (tap, a, y12 - y11), (tap, tap, y11 + y22 - 2 * y12), (tap, b, y12 - y22),
                  (b, a, -y12), (b, tap, y12 - y22), (b, b, y22),
                  (a, a, bridge), (a, b, -bridge), (b, a, -bridge), (b, b, bridge)]
        for row, column, value in stamps:
            matrix[:, :, row, column] += value
        current = np.zeros(matrix.shape[:-1], complex)
        current[:, :, 0] = self.source[None, :]
        return np.linalg.solve(matrix, current[..., None])[..., 3, 0]


def port_model(corner, folder):
    log = kit.run(operating_deck(corner), folder, name="operating")
    gate_level, output_level = (float(x) for x in log.split("levels")[1].split()[:2])
    kit.run(ports_deck(corner, gate_level, output_level), folder, name="ports")
    frequency, gate_drive = read_complex(folder / "ports_gate.txt", 4)
    _, fb_drive = read_complex(folder / "ports_fb.txt", 3)
    _, out_drive = read_complex(folder / "ports_out.txt", 3)

    # Current into a port is minus the current through its source
    admittance = -np.stack([gate_drive[:, :3], fb_drive, out_drive], axis=2)
    side = 5.3
    nominal = 1.5e-15 * side ** 2 + 40e-18 * 4 * side
    measured = np.imag(-gate_drive[:, 3]) / (2 * np.pi * frequency)
    cap_scale = float(np.median(measured[frequency < 1e9]) / nominal)
    # Report the open-loop gain with fb open and the capacitance at the gate
    middle, high = np.argmin(np.abs(frequency - 1e7)), np.argmin(np.abs(frequency - 1e9))
    reduced = admittance[middle] - np.outer(admittance[middle][:, 1], admittance[middle][1, :]) / admittance[middle][1, 1]
    gain = abs(reduced[2, 0] / reduced[2, 2])
    gate_capacitance = np.imag(admittance[high][0, 0]) / (2 * np.pi * frequency[high])
    print(f"tcoil: {corner}: gate {gate_level:.3f} V, out {output_level:.3f} V, open-loop gain {gain:.2f}, "
          f"gate {gate_capacitance * 1e15:.0f} fF, cap_cmim x{cap_scale:.3f}", flush=True)
    TRANSFERS[corner] = downstream(corner, output_level, folder)
    return PortModel(frequency, admittance, cap_scale, TRANSFERS[corner])


def score(results):
    """Worst receiver bandwidth over corners, or a penalty when the TIA with its coil breaks the flatness limits anywhere."""
    _, _, peaking, dip, receiver = results
    margin = SEARCH_MARGIN_DB
    flat = (peaking < PEAKING_LIMIT_DB - margin).all(axis=0) & (dip > DIP_LIMIT_DB + margin).all(axis=0)
    return np.where(flat, receiver.min(axis=0), 0.0)


def evaluate(models, candidates, chunk=400):
    """Zt, bandwidth, peaking and dip of the TIA with its coil, and the receiver bandwidth, as corner by candidate arrays."""
    stacked = []
    for model in models:
        parts = []
        for n in range(0, len(candidates), chunk):
            response = model.responses(candidates[n:n + chunk])
            parts.append(figures(model.frequency, response) + (figures(model.frequency, response * model.transfer)[1],))
        stacked.append([np.concatenate([part[m] for part in parts]) for m in range(5)])
    return [np.stack([corner[m] for corner in stacked]) for m in range(5)]


def grid(axes):
    return np.array(list(itertools.product(*(axes[name] for name in ("l1", "l2", "k", "cb")))))


def search(models):
    # Sweep the coarse grid
    coarse = grid(COARSE_GRID)
    coarse_score = score(evaluate(models, coarse))
    best = coarse[np.argmax(coarse_score)]
    print(f"tcoil: coarse grid, {len(coarse)} points, best worst-corner receiver bandwidth {coarse_score.max() / 1e9:.3f} GHz", flush=True)

    # Refine around the best coarse point
    offsets = np.arange(FINE_POINTS) - FINE_POINTS // 2
    fine_axes = {name: best[n] + offsets * FINE_STEPS[name] for n, name in enumerate(("l1", "l2", "k", "cb"))}
    fine = grid(fine_axes)
    lowest = np.array([COARSE_GRID[name].min() for name in ("l1", "l2", "k", "cb")])
    highest = np.array([COARSE_GRID[name].max() for name in ("l1", "l2", "k", "cb")])
    fine = fine[((fine >= lowest - 1e-18) & (fine <= highest + 1e-18)).all(axis=1)]
    fine_score = score(evaluate(models, fine))
    print(f"tcoil: fine grid, {len(fine)} points, best worst-corner receiver bandwidth {fine_score.max() / 1e9:.3f} GHz", flush=True)
    ranked = fine[np.argsort(-fine_score)]
    return [dict(zip(("l1", "l2", "k", "cb"), row)) for row in ranked[:VERIFIED_CANDIDATES]]


def transfer(corner, folder):
    """Post-amplifier and buffer transfer at one corner, measured once."""
    if corner not in TRANSFERS:
        log = kit.run(operating_deck(corner), folder, name="operating")
        output_level = float(log.split("levels")[1].split()[1])
        TRANSFERS[corner] = downstream(corner, output_level, folder)
    return TRANSFERS[corner]


def simulate(corner, values, folder):
    """Zt, bandwidth, peaking and dip of the TIA with its coil in ngspice, and the receiver bandwidth."""
    kit.run(chain_deck(corner, values), folder, name="response")
    frequency, response = read_complex(folder / "response.txt", 1)
    zt, bandwidth, peaking, dip = figures(frequency, response[:, 0])
    receiver = figures(frequency, response[:, 0] * transfer(corner, folder))[1]
    return zt[0], bandwidth[0], peaking[0], dip[0], receiver[0]


def simulate_corners(values, out, label, jobs):
    def one(corner):
        return simulate(corner, values, out / label / corner)
    with ThreadPoolExecutor(jobs) as pool:
        return dict(zip(TUNING_CORNERS, pool.map(one, TUNING_CORNERS)))


def flat(table):
    return all(peak < PEAKING_LIMIT_DB and dip > DIP_LIMIT_DB for _, _, peak, dip, _ in table.values())


def passes(table):
    return flat(table) and all(row[1] >= BANDWIDTH_TARGET for row in table.values())


def report(table):
    """Print the flatness verdict and the corners that miss the 1.5 GHz budget of the TIA with its coil."""
    print(f"tcoil: flatness {'pass' if flat(table) else 'FAIL'} (peak < 1 dB, dip > -1 dB at every corner)")
    short = [corner for corner, row in table.items() if row[1] < BANDWIDTH_TARGET]
    print(f"tcoil: 1.5 GHz budget {'FAIL at ' + ', '.join(short) if short else 'pass'}")


def describe(values):
    return "L1 {:.1f} nH, L2 {:.1f} nH, k {:+.3f}, Cb {:.1f} fF".format(values["l1"] * 1e9, values["l2"] * 1e9, values["k"], values["cb"] * 1e15)


def print_table(table):
    print(f"tcoil: {'corner':<14} {'Zt dBohm':>9} {'BW MHz':>8} {'peak dB':>8} {'dip dB':>7} {'receiver BW MHz':>16}")
    for corner, (zt, bandwidth, peaking, dip, receiver) in table.items():
        print(f"tcoil: {corner:<14} {zt:9.2f} {bandwidth / 1e6:8.0f} {peaking:8.2f} {dip:7.2f} {receiver / 1e6:16.0f}")


def series_deck(values):
    return f"""* T-coil series inductance
{kit.model_lines("tt")}
.include {ROOT / 'circuits/tcoil.spice'}
Vdrive a 0 dc 0 ac 1
Xcoil a tap 0 tcoil l1={values['l1']} l2={values['l2']} k={values['k']} cb={values['cb']}
.control
ac lin 1 1e7 1e7
let inductance = mag(imag(-1 / i(vdrive)) / (2 * pi * 1e7))
echo "inductance $&inductance"
.endc
.end
"""


def sign_check(out, jobs):
    """Simulate the defaults of tcoil.spice with both signs of K at tt."""
    values = read_defaults()
    flipped = dict(values, k=-values["k"])
    uncoupled = dict(values, k=0.0)
    cases = (("positive", values), ("negative", flipped), ("uncoupled", uncoupled))

    # Measure L from a to b with the tap open, to see which sign adds the mutual inductance
    for label, case in cases:
        log = kit.run(series_deck(case), out / "sign" / f"series_{label}", name="series")
        series = float(log.split("inductance ")[-1].split()[0])
        print(f"tcoil: K {case['k']:+.3f}: L from a to b {series * 1e9:.2f} nH (L1 + L2 = {(case['l1'] + case['l2']) * 1e9:.2f} nH)", flush=True)

    # Compare the responses
    transfer("tt", out / "sign" / "transfer")
    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(lambda case: simulate("tt", case[1], out / "sign" / case[0]), cases))
    for (label, case), (zt, bandwidth, peaking, dip, receiver) in zip(cases, results):
        print(f"tcoil: tt, K {case['k']:+.3f} ({label}): Zt {zt:.2f} dBohm, BW {bandwidth / 1e6:.0f} MHz, peak {peaking:.2f} dB, "
              f"dip {dip:.2f} dB, receiver {receiver / 1e6:.0f} MHz")


def read_defaults():
    line = next(line for line in (ROOT / "circuits/tcoil.spice").read_text().splitlines() if line.startswith(".subckt tcoil"))
    fields = dict(item.split("=") for item in line.split() if "=" in item)
    units = {"n": 1e-9, "f": 1e-15}
    return {name: float(fields[name][:-1]) * units[fields[name][-1]] if fields[name][-1] in units else float(fields[name])
            for name in ("l1", "l2", "k", "cb")}


def main():
    global BIAS_CURRENT
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "tcoil")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--sign", action="store_true", help="only compare the signs of K at tt")
    parser.add_argument("--check", action="store_true", help="only simulate the values in circuits/tcoil.spice")
    parser.add_argument("--bias", type=float, default=None, help="a fixed current into every ib, in A, instead of the bias block")
    args = parser.parse_args()
    BIAS_CURRENT = args.bias

    if args.sign:
        sign_check(args.out, args.jobs)
        return
    if args.check:
        values = read_defaults()
        print(f"tcoil: tcoil.spice holds {describe(values)}", flush=True)
        table = simulate_corners(None, args.out, "check", args.jobs)
        print_table(table)
        report(table)
        sys.exit(0 if passes(table) else 1)

    # Read the TIA admittances at each corner
    with ThreadPoolExecutor(args.jobs) as pool:
        models = list(pool.map(lambda corner: port_model(corner, args.out / "ports" / corner), TUNING_CORNERS))

    # Compare the nodal model with ngspice at the starting point
    start = simulate_corners(START, args.out, "start", args.jobs)
    print(f"tcoil: start {describe(START)}")
    modelled = evaluate(models, grid({name: [value] for name, value in START.items()}))
    for n, corner in enumerate(TUNING_CORNERS):
        print(f"tcoil: {corner}: ngspice BW {start[corner][1] / 1e6:.0f} MHz peak {start[corner][2]:.2f} dB dip {start[corner][3]:.2f} dB "
              f"receiver {start[corner][4] / 1e6:.0f} MHz, nodal BW {modelled[1][n, 0] / 1e6:.0f} MHz peak {modelled[2][n, 0]:.2f} dB "
              f"dip {modelled[3][n, 0]:.2f} dB receiver {modelled[4][n, 0] / 1e6:.0f} MHz")

    # Search on the nodal model and keep the flat leader with the widest receiver in ngspice
    candidates = search(models)
    chosen, chosen_table = None, None
    for n, values in enumerate(candidates):
        table = simulate_corners(values, args.out, f"candidate{n}", args.jobs)
        worst = min(row[4] for row in table.values())
        print(f"tcoil: candidate {n}: {describe(values)}: worst receiver BW {worst / 1e6:.0f} MHz, {'flat' if flat(table) else 'not flat'}", flush=True)
        if flat(table) and (chosen is None or worst > min(row[4] for row in chosen_table.values())):
            chosen, chosen_table = values, table
    if chosen is None:
        print("tcoil: FAIL, no candidate kept the TIA with its coil flat in ngspice")
        sys.exit(1)
    print(f"tcoil: chosen {describe(chosen)}")
    print_table(chosen_table)
    report(chosen_table)


if __name__ == "__main__":
    main()
