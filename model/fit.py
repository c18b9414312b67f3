#!/usr/bin/env python3
"""Receiver model from block simulations"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from fit_shapes import (FitError, fit_drive, fit_loop, fit_noise, fit_postamp, fit_tia, loop_shape,  # noqa: E402
                        read_figures, swing_limit)
from wrdata import ParseError, read_table  # noqa: E402

BENCHES = ROOT / "benches"
DECKS = ROOT / "model" / "decks"
CIRCUIT = ROOT / "circuits" / "berlux.spice"
MODEL_SOURCE = ROOT / "model" / "berlux.va"

CORE = "xdut.xopen.xcore"
OPEN = "xdut.xopen"
R_IN = 1.0
AMBIENT = 100e-6

# Gains by the level of the gain pin
GAINS = {0: "specified", 1: "high"}

# Fit bands
TIA_BAND = (10e6, 3e9)
POSTAMP_BAND = (10e6, 3e9)
BUFFER_BAND = (10e6, 10e9)
IMPEDANCE_BAND = (10e6, 1e9)
LOOP_BAND = (100e3, 10e6)

# Take the buffer's output as flat where its slope is under a tenth of the steepest
FLAT = 0.1

# Passes of the TIA and loop fits, until z_tia moves by less than SETTLED
PASSES = 6
SETTLED = 1e-3

# Parameters in the order of the model card
CARD = ("v_pd", "r_in", "z_tia", "f_tia", "q_tia", "f_tia2", "q_tia2", "f_notch", "q_notch", "a_pa", "f_pa", "f_pa2",
        "f_buf", "gm_buf", "i_tail", "r_out", "c_out", "f_loop", "f_loop_dark", "i_loop", "f_sense", "s_white", "s_f2",
        "i_quiescent")

# Printed parameters with their scale
SHOWN = (("v_pd", "v_pd_v", 1), ("z_tia", "z_tia_ohm", 1), ("f_tia", "f_tia_ghz", 1e-9), ("q_tia", "q_tia", 1),
         ("f_tia2", "f_tia2_ghz", 1e-9), ("q_tia2", "q_tia2", 1), ("f_notch", "f_notch_ghz", 1e-9),
         ("q_notch", "q_notch", 1), ("a_pa", "a_pa", 1), ("f_pa", "f_pa_ghz", 1e-9), ("f_pa2", "f_pa2_ghz", 1e-9),
         ("f_buf", "f_buf_ghz", 1e-9), ("gm_buf", "gm_buf_ms", 1e3), ("i_tail", "i_tail_ma", 1e3),
         ("r_out", "r_out_ohm", 1), ("c_out", "c_out_ff", 1e15), ("f_loop", "f_loop_khz", 1e-3),
         ("f_loop_dark", "f_loop_dark_khz", 1e-3), ("f_sense", "f_sense_mhz", 1e-6), ("i_quiescent", "i_quiescent_ma", 1e3))

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
FAILURE = re.compile(r"error|fail|abort|singular|too small|no convergence|cannot|can't|unknown", re.IGNORECASE)


class SetupError(Exception):
    pass


class SimulationError(Exception):
    pass


def progress(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def spice_number(word):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", word.lower())
    if not match:
        raise SetupError(f"'{word}' is not a SPICE number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def gain_setting(text):
    """Return the gain pin's level, 0 or 1, from the text of SIGNOFF_GAIN."""
    try:
        value = float(text)
    except ValueError:
        raise SetupError(f"SIGNOFF_GAIN is '{text}', not a number") from None
    if value not in GAINS:
        raise SetupError(f"SIGNOFF_GAIN is {text}; the receiver has gains 0 and 1 only")
    return int(value)


def card_name(corner, gain):
    return f"berlux_{corner}.spice" if gain == 0 else f"berlux_{corner}_{GAINS[gain]}.spice"


# Decks against the benches and the top level

def instance_lines(text):
    """Return the element lines of a netlist, each as a tuple of its words."""
    return [tuple(line.split()) for line in text.splitlines() if line[:1].isalpha()]


def control_lines(text):
    """Return the lines of a deck's .control block, less comments, blank lines and model loading."""
    match = re.search(r"^\.control\n(.*?)^\.endc", text, re.M | re.S)
    if not match:
        return None
    return [line.strip() for line in match.group(1).splitlines()
            if line.strip() and not line.lstrip().startswith("*") and not line.lstrip().startswith("pre_osdi")]


def top_level_lines():
    """Return the lines of berlux_open, with vss as ground."""
    match = re.search(r"^\.subckt berlux_open .*?^\.ends", CIRCUIT.read_text(), re.M | re.S | re.I)
    if not match:
        raise SetupError("circuits/berlux.spice has no berlux_open")
    return [tuple("0" if word == "vss" else word for word in line.split()) for line in match.group(0).splitlines()
            if line.strip()]


def deck_mismatches(decks=DECKS, benches=BENCHES):
    """Return how the fit's decks differ from the benches and the receiver's top level, one line each.

    The decks copy the bench's photodiode, receiver wiring and load, the top level's output wiring and
    cancellation loop, and the measures of the ac, noise and ambient benches, so that a change on either
    side cannot pass unnoticed.
    """
    def text(folder, name):
        path = folder / name
        return path.read_text() if path.is_file() else ""

    problems = []

    def holds(deck, lines, what):
        present = set(instance_lines(text(decks, deck)))
        for line in lines:
            if line not in present:
                problems.append(f"model/decks/{deck} lacks {what}: {' '.join(line)}")

    receiver = instance_lines(text(benches, "receiver.spice"))
    if not receiver:
        problems.append("benches/receiver.spice holds no elements")
    quiet = [tuple("photodiode_quiet" if word == "photodiode" else word for word in line) for line in receiver]
    holds("receiver.spice", receiver, "the line of benches/receiver.spice")
    holds("fit.sp", quiet, "the line of benches/receiver.spice")
    loads = [line for line in receiver if line[0].lower().startswith(("rload", "cload"))]
    holds("model_receiver.spice", [line for line in receiver if line[0] == "Xpd"] + loads,
          "the line of benches/receiver.spice")

    # Compare the output wiring, loop and decoder with the top level
    top = top_level_lines()
    wires = [line for line in top if line[0][:1] in "Cc" and len(line) == 4 and set(line[1:3]) & {"outp", "outn"}]
    holds("buffer.sp", loads + wires, "the load or wire load")
    holds("alc.sp", [line for line in top if line[0] in ("Xalc", "Xdecoder")], "the top level's line")

    # Compare the quiet photodiode with the bench's
    pattern = r"^\.subckt {} .*?^\.ends"
    bench_diode = re.search(pattern.format("photodiode"), text(benches, "photodiode.spice"), re.M | re.S)
    quiet_diode = re.search(pattern.format("photodiode_quiet"), text(decks, "fit.sp"), re.M | re.S)
    if not bench_diode or not quiet_diode:
        problems.append("benches/photodiode.spice or model/decks/fit.sp has no photodiode subcircuit")
    else:
        expected = [line + (("noisy=0",) if line[0][:1] in "Rr" else ()) for line in instance_lines(bench_diode.group(0))]
        if instance_lines(quiet_diode.group(0)) != expected:
            problems.append("photodiode_quiet in model/decks/fit.sp is not the bench's photodiode with quiet resistors")

    # Compare the measures
    for deck, bench in (("model_ac.sp", "ac.sp"), ("receiver_ac.sp", "ac.sp"), ("model_noise.sp", "noise.sp"),
                        ("model_ambient.sp", "ambient.sp")):
        ours, theirs = control_lines(text(decks, deck)), control_lines(text(benches, bench))
        if ours is None or ours != theirs:
            problems.append(f"the measures of model/decks/{deck} differ from benches/{bench}")
    return problems


# Corner and run folder

class Corner:
    def __init__(self):
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise SetupError(f"{' '.join(missing)} not set; run through signoff")
        self.folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        self.header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        self.name = os.environ["SIGNOFF_CORNER"]
        self.gain = gain_setting(os.environ.get("SIGNOFF_GAIN", "0"))
        self.levels = {}
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SetupError(f"{path} is missing")

    @property
    def label(self):
        return f"{self.name}, gain {self.gain} ({GAINS[self.gain]})"

    def prepare(self):
        """Write the simulator start-up file and the run's header and netlist for the decks."""
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
        lines = ["set num_threads=1", "set ng_nomodcheck"]
        lines += [f"osdi {kit / name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")

        (self.folder / "run_header.spice").write_text(f"* header of the run at {self.label}\n"
                                                      f".include {self.header}\n")

        # Keep the top levels without their includes, since the run's netlist brings the cells
        top = [line for line in CIRCUIT.read_text().splitlines() if not line.lower().startswith(".include")]
        (self.folder / "run_netlist.spice").write_text(f"* netlist of the run at {self.label}\n"
                                                       f".include {self.netlist}\n" + "\n".join(top) + "\n")
        self.write_levels()

    def write_levels(self):
        lines = [f"* levels found by the fit at {self.label}"]
        lines += [f".param {name}={value:.6g}" for name, value in self.levels.items()]
        (self.folder / "run_levels.spice").write_text("\n".join(lines) + "\n")

    def simulate(self, deck, name=None):
        """Run one deck of model/decks in the run folder, and fail on any simulator complaint."""
        name = name or Path(deck).stem
        path = DECKS / deck
        if not path.is_file():
            raise SetupError(f"{path} is missing")
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=self.folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(log)
        complaints = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
        if done.returncode != 0 or complaints:
            reason = complaints[0] if complaints else f"exit code {done.returncode}"
            raise SimulationError(f"{deck} failed: {reason} (see {name}.log)")
        return log


def load_values():
    """Return the bench's load resistance and capacitance a side."""
    lines = [line for line in instance_lines((BENCHES / "receiver.spice").read_text())
             if line[0].lower().startswith(("rload", "cload"))]
    resistors = [spice_number(line[3]) for line in lines if line[0][:1] in "Rr"]
    capacitors = [spice_number(line[3]) for line in lines if line[0][:1] in "Cc"]
    if len(resistors) != 1 or len(capacitors) != 2 or capacitors[0] != capacitors[1]:
        raise SetupError("benches/receiver.spice has no load of one resistor and two equal capacitors")
    return resistors[0], capacitors[0]


# Block fits

class Receiver:
    """The receiver's operating point, block responses and TIA noise, from one simulation."""

    def __init__(self, corner):
        progress(f"simulating the receiver for the TIA and post-amplifier at {corner.label}")
        corner.simulate("fit.sp")
        folder = corner.folder
        tia_out, reference = f"v({CORE}.tia_out)", f"v({CORE}.reference)"
        post_p, post_n, high = f"v({OPEN}.post_p)", f"v({OPEN}.post_n)", f"v({OPEN}.high)"

        point = read_table(folder / "fit_op.txt", ("v(pd)", "i(vsupply)", post_p, post_n, high))
        ac = read_table(folder / "fit_ac.txt", ("frequency", tia_out, reference, post_p, post_n, "v(copy_pd)"))
        noise = read_table(folder / "fit_noise.txt", ("frequency", "inoise_spectrum"))
        self.v_pd = float(point["v(pd)"][0])
        self.supply = -float(point["i(vsupply)"][0])
        self.common_mode = float(point[post_p][0] + point[post_n][0]) / 2

        # Check that the decoder selects the gain asked for
        selected = float(point[high][0]) > float(os.environ.get("SIGNOFF_VDD", "1.2")) / 2
        if selected != (corner.gain == 1):
            raise FitError(f"the decoder's high line rests at {float(point[high][0]):.3f} V, "
                           f"which does not select gain {corner.gain}")

        # Remove the input pole that the model's own input adds in the bench, and turn both gains positive
        self.frequency = ac["frequency"].real
        tia = ac[tia_out] - ac[reference]
        input_share = ac["v(copy_pd)"] / R_IN
        self.tia = -tia / input_share
        self.postamp = -(ac[post_p] - ac[post_n]) / tia

        # Refer the noise to the model's own input in the same way
        self.noise_frequency = noise["frequency"].real
        share = np.interp(self.noise_frequency, self.frequency, np.abs(input_share))
        self.noise = (noise["inoise_spectrum"].real * share) ** 2

    def band(self, limits):
        return (self.frequency >= limits[0]) & (self.frequency <= limits[1])


def buffer(corner):
    progress(f"simulating the buffer at {corner.levels['post_common_mode']:.3f} V in common mode")
    corner.simulate("buffer.sp")
    folder = corner.folder
    r_load, c_load = load_values()

    point = read_table(folder / "buffer_op.txt", ("v(outp)", "v(outn)", "i(vbuffer)"))
    ac = read_table(folder / "buffer_ac.txt", ("frequency", "v(outp)", "v(outn)"))
    impedance = read_table(folder / "buffer_impedance.txt", ("frequency", "v(outp)", "v(outn)"))
    sweep = read_table(folder / "buffer_sweep.txt", ("v-sweep", "v(outp)", "v(outn)"))
    frequency = ac["frequency"].real

    # Output resistance and capacitance a side, less the bench's load
    progress("reading the output impedance")
    side = (impedance["v(outp)"] - impedance["v(outn)"]) / 2
    band = (frequency >= IMPEDANCE_BAND[0]) & (frequency <= IMPEDANCE_BAND[1])
    admittance = 1 / side[band]
    conductance = float(np.mean(admittance.real)) - 2 / r_load
    capacitance = float(np.mean(admittance.imag / (2 * math.pi * frequency[band]))) - c_load
    if conductance <= 0 or capacitance < 0:
        raise FitError(f"the buffer's output gives {conductance:g} S and {capacitance:g} F a side less the load")

    progress("fitting the buffer's transconductance and input pole")
    band = (frequency >= BUFFER_BAND[0]) & (frequency <= BUFFER_BAND[1])
    gain = ac["v(outp)"] - ac["v(outn)"]
    drive_fit, drive_error = fit_drive(frequency[band], gain[band] / side[band])

    # Tail current: the output swing at full drive, over the resistance that it sees a side
    progress("reading the tail current from the swept output")
    r_side = 1 / (conductance + 2 / r_load)
    swing = sweep["v(outp)"] - sweep["v(outn)"]
    i_tail = swing_limit(sweep["v-sweep"], swing, FLAT) / r_side

    parameters = dict(r_out=1 / conductance, c_out=capacitance, i_tail=i_tail, **drive_fit)
    output_common_mode = float(point["v(outp)"][0] + point["v(outn)"][0]) / 2
    return parameters, output_common_mode, drive_error


def cancellation(corner, sink_current, name):
    """Return the cancellation loop's transconductance from the output to the sink, with its integrator."""
    progress(f"simulating the cancellation loop at {sink_current * 1e6:g} uA")
    corner.levels.update(sink_current=sink_current)
    corner.write_levels()
    corner.simulate("alc.sp", name)
    point = read_table(corner.folder / "alc_op.txt", ("i(vsink)",))
    ac = read_table(corner.folder / "alc_ac.txt", ("frequency", "i(vsink)"))
    for table in ("op", "ac"):
        (corner.folder / f"alc_{table}.txt").replace(corner.folder / f"{name}_{table}.txt")
    sink = -float(point["i(vsink)"][0])
    if abs(sink - sink_current) > 0.01 * AMBIENT:
        raise FitError(f"the servo holds the sink at {sink * 1e6:.2f} uA, not {sink_current * 1e6:g} uA")
    transconductance = -ac["i(vsink)"]
    if transconductance[0].real <= 0:
        raise FitError("the cancellation loop has the wrong sign: more output draws less sink current")
    return ac["frequency"].real, transconductance


# Model card and its runs

def write_card(corner, parameters):
    lines = [f"* berlux_model at {corner.name}, gain={corner.gain} ({GAINS[corner.gain]} gain), "
             "fitted by model/fit.py from block simulations; do not edit",
             ".model berlux_model berlux"]
    lines += [f"+ {name}={parameters[name]:.6g}" for name in CARD]
    path = corner.folder / card_name(corner.name, corner.gain)
    path.write_text("\n".join(lines) + "\n")
    (corner.folder / "run_card.spice").write_text(f".include {path.name}\n")
    return path


def compile_model(corner):
    progress("compiling the model")
    done = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(corner.folder / "berlux.osdi")],
                          capture_output=True, text=True)
    if done.returncode != 0 or not (corner.folder / "berlux.osdi").is_file():
        raise SimulationError(f"openvaf failed on {MODEL_SOURCE.name}: {(done.stderr or done.stdout).strip()[-400:]}")


def compare(corner):
    """Run the model through the measures of the ac, noise and ambient benches, and the transistors through ac."""
    progress("simulating the model through the ac, noise and ambient measures")
    model = read_figures(corner.simulate("model_ac.sp"), ("zt_dbohm", "bw_mhz"))
    model.update(read_figures(corner.simulate("model_noise.sp"), ("in_rms_na",)))
    model.update(read_figures(corner.simulate("model_ambient.sp"), ("fhp_khz",)))

    progress("simulating the transistors through the ac measure")
    receiver = read_figures(corner.simulate("receiver_ac.sp"), ("zt_dbohm", "bw_mhz"))
    return model, receiver


def main():
    corner = Corner()
    problems = deck_mismatches()
    if problems:
        raise SetupError("; ".join(problems))
    corner.prepare()
    receiver = Receiver(corner)
    parameters = dict(v_pd=receiver.v_pd, r_in=R_IN)
    errors = {}

    corner.levels.update(post_common_mode=receiver.common_mode, v_pd=receiver.v_pd)
    corner.write_levels()
    buffer_parameters, output_common_mode, errors["buffer_fit_error_db"] = buffer(corner)
    parameters.update(buffer_parameters)
    parameters["i_quiescent"] = receiver.supply - parameters["i_tail"]
    if parameters["i_quiescent"] < 0:
        raise FitError("the tail current exceeds the receiver's supply current")

    # Weigh the post-amplifier's points by the TIA's level, so that the fit holds where the receiver passes signal
    progress("fitting the post-amplifier's gain and poles")
    band = receiver.band(POSTAMP_BAND)
    level = np.abs(receiver.tia[band]) / abs(receiver.tia[band][0])
    postamp_fit, errors["postamp_fit_error_db"] = fit_postamp(receiver.frequency[band], receiver.postamp[band], level)
    parameters.update(postamp_fit)

    progress("fitting the input-referred noise")
    noise_fit, errors["noise_fit_error_db"] = fit_noise(receiver.noise_frequency, receiver.noise)
    parameters.update(noise_fit)

    # Fit the TIA and the cancellation loop in turn, since the loop gain scales with z_tia and the loop lifts the
    # TIA's gain near 10 MHz. In the high gain that lift moves z_tia by several percent, so one pass is not enough.
    # The fit deck has no light, so the TIA is taken out of the dark loop, whose sink carries only its standing current.
    corner.levels.update(output_common_mode=output_common_mode)
    loop_frequency, lit = cancellation(corner, AMBIENT, "alc")
    _, dark = cancellation(corner, 0.0, "alc_dark")
    loop_band = (loop_frequency >= LOOP_BAND[0]) & (loop_frequency <= LOOP_BAND[1])
    band = receiver.band(TIA_BAND)
    r_load, _ = load_values()
    side = 1 / (1 / parameters["r_out"] + 2 / r_load)
    closed, previous = 1.0, None
    for turn in range(1, PASSES + 1):
        progress(f"fitting the TIA's gain, pole pairs and zero pair, pass {turn}")
        tia_fit, errors["tia_fit_error_db"] = fit_tia(receiver.frequency[band], receiver.tia[band], closed)
        if previous is not None and abs(tia_fit["z_tia"] / previous - 1) < SETTLED:
            break
        previous = tia_fit["z_tia"]

        progress("fitting the cancellation loop's unity-gain frequency and pole, lit and dark")
        low_frequency_gain = tia_fit["z_tia"] * parameters["a_pa"] * parameters["gm_buf"] * side
        loop_fit, errors["loop_fit_error_db"] = fit_loop(loop_frequency[loop_band], (lit * low_frequency_gain)[loop_band])
        dark_fit, errors["dark_loop_fit_error_db"] = fit_loop(loop_frequency[loop_band],
                                                              (dark * low_frequency_gain)[loop_band])
        loop_fit.update(f_loop_dark=dark_fit["f_loop"], i_loop=AMBIENT)
        closed = 1 / (1 + loop_shape(2j * math.pi * receiver.frequency[band], dark_fit["f_loop"], loop_fit["f_sense"]))
    else:
        raise FitError(f"z_tia still moves by more than {SETTLED:.1%} after {PASSES} passes of the TIA and loop fits")
    parameters.update(loop_fit)
    parameters.update(tia_fit)

    card = write_card(corner, parameters)
    progress(f"wrote {card.name}")
    compile_model(corner)
    model, transistors = compare(corner)

    error = 100 * (model["bw_mhz"] - transistors["bw_mhz"]) / transistors["bw_mhz"]
    print(f"bw_error_pct = {error:.3f}")
    print(f"zt_dbohm = {model['zt_dbohm']:.3f}")
    print(f"bw_mhz = {model['bw_mhz']:.2f}")
    print(f"in_rms_na = {model['in_rms_na']:.2f}")
    print(f"fhp_khz = {model['fhp_khz']:.2f}")
    print(f"receiver_zt_dbohm = {transistors['zt_dbohm']:.3f}")
    print(f"receiver_bw_mhz = {transistors['bw_mhz']:.2f}")
    for key, name, scale in SHOWN:
        print(f"{name} = {parameters[key] * scale:.5g}")
    print(f"white_pa_rthz = {math.sqrt(parameters['s_white']) * 1e12:.4g}")
    for name, value in errors.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SetupError, SimulationError, ParseError, FitError) as problem:
        print(f"model: error at {os.environ.get('SIGNOFF_CORNER', 'no corner')}, "
              f"gain {os.environ.get('SIGNOFF_GAIN', '0')}: {problem}", file=sys.stderr)
        sys.exit(1)
