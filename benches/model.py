#!/usr/bin/env python3
"""Receiver model from block simulations"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from model_fit import (FitError, fit_drive, fit_loop, fit_noise, fit_postamp, fit_tia, loop_shape, read_figures,
                       swing_limit)
from wrdata import ParseError, read_table

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CIRCUIT = ROOT / "circuits" / "berlux.spice"
MODEL_SOURCE = ROOT / "model" / "berlux.va"

CORE = "xdut.xopen.xcore"
OPEN = "xdut.xopen"
R_IN = 1.0
AMBIENT = 100e-6

# Fit bands
TIA_BAND = (10e6, 3e9)
POSTAMP_BAND = (10e6, 3e9)
BUFFER_BAND = (10e6, 10e9)
IMPEDANCE_BAND = (10e6, 1e9)
NOISE_BAND = (1e6, 3e9)
LOOP_BAND = (100e3, 10e6)

# Sweep the buffer over what the post-amplifier can deliver
SWEEP_LIMIT = 0.5
FLAT = 0.1

# Parameters in the order of the model card
CARD = ("v_pd", "r_in", "z_tia", "f_tia", "q_tia", "f_tia2", "q_tia2", "f_notch", "q_notch", "a_pa", "f_pa", "f_pa2",
        "f_buf", "gm_buf", "i_tail", "r_out", "c_out", "f_loop", "f_sense", "s_white", "s_f2", "i_quiescent")

# Printed parameters with their scale
SHOWN = (("v_pd", "v_pd_v", 1), ("z_tia", "z_tia_ohm", 1), ("f_tia", "f_tia_ghz", 1e-9), ("q_tia", "q_tia", 1),
         ("f_tia2", "f_tia2_ghz", 1e-9), ("q_tia2", "q_tia2", 1), ("f_notch", "f_notch_ghz", 1e-9),
         ("q_notch", "q_notch", 1), ("a_pa", "a_pa", 1), ("f_pa", "f_pa_ghz", 1e-9), ("f_pa2", "f_pa2_ghz", 1e-9),
         ("f_buf", "f_buf_ghz", 1e-9), ("gm_buf", "gm_buf_ms", 1e3), ("i_tail", "i_tail_ma", 1e3),
         ("r_out", "r_out_ohm", 1), ("c_out", "c_out_ff", 1e15), ("f_loop", "f_loop_khz", 1e-3), ("f_sense", "f_sense_mhz", 1e-6),
         ("i_quiescent", "i_quiescent_ma", 1e3))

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


def substitute(text, old, new, where):
    if text.count(old) != 1:
        raise SetupError(f"{where} holds '{old.strip()}' {text.count(old)} times, not once")
    return text.replace(old, new)


# Corner and run folder

class Corner:
    def __init__(self):
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise SetupError(f"{' '.join(missing)} not set; run through signoff")
        self.folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        self.header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        self.name = os.environ["SIGNOFF_CORNER"]
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SetupError(f"{path} is missing")

    def prepare(self):
        """Write the simulator start-up file and the receiver's top levels into the run folder."""
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
        lines = ["set num_threads=1", "set ng_nomodcheck"]
        lines += [f"osdi {kit / name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")

        top = [line for line in CIRCUIT.read_text().splitlines() if not line.lower().startswith(".include")]
        (self.folder / "berlux_top.spice").write_text("\n".join(top) + "\n")

    def simulate(self, name, text):
        """Run one deck in the run folder, and fail on any simulator complaint."""
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        for stale in self.folder.glob(f"{name}_*.txt"):
            stale.unlink()
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(log)
        complaints = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
        if done.returncode != 0 or complaints:
            reason = complaints[0] if complaints else f"exit code {done.returncode}"
            raise SimulationError(f"{name}.sp failed: {reason} (see {name}.log)")
        return log


# Decks

def receiver_text(corner, model=False):
    """Return the bench's receiver with its load, either in transistors or as the model."""
    text = (BENCHES / "receiver.spice").read_text()
    where = "benches/receiver.spice"
    text = substitute(text, ".include photodiode.spice", f".include {BENCHES / 'photodiode.spice'}", where)
    if model:
        text = substitute(text, ".include ../circuits/berlux.spice", ".include berlux_model.spice", where)
        text = substitute(text, "Xdut pd outp outn vdd 0 berlux\n", "Ndut pd outp outn vdd 0 berlux_model\n", where)
    else:
        text = substitute(text, ".include ../circuits/berlux.spice",
                          f".include {corner.netlist}\n.include berlux_top.spice", where)
    return text


def load_lines():
    """Return the bench's output load lines and its resistance and capacitance a side."""
    lines = [line for line in (BENCHES / "receiver.spice").read_text().splitlines()
             if re.match(r"(?i)[rc]load", line)]
    resistors = [spice_number(line.split()[3]) for line in lines if line.lower().startswith("r")]
    capacitors = [spice_number(line.split()[3]) for line in lines if line.lower().startswith("c")]
    if len(resistors) != 1 or len(capacitors) != 2 or capacitors[0] != capacitors[1]:
        raise SetupError("benches/receiver.spice has no load of one resistor and two equal capacitors")
    return lines, resistors[0], capacitors[0]


def top_level_lines():
    """Return the lines of berlux_open, with vss as ground."""
    text = CIRCUIT.read_text()
    match = re.search(r"^\.subckt berlux_open .*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise SetupError("circuits/berlux.spice has no berlux_open")
    return [" ".join("0" if word == "vss" else word for word in line.split()) for line in match.group(0).splitlines()]


def wire_lines():
    """Return the receiver's own capacitors at outp and outn."""
    return [line for line in top_level_lines()
            if line[:1] in "Cc" and len(line.split()) == 4 and set(line.split()[1:3]) & {"outp", "outn"}]


def alc_line():
    """Return the cancellation loop's instance as the top level wires it to outp and outn."""
    lines = [line for line in top_level_lines() if line.split()[:1] == ["Xalc"]]
    if len(lines) != 1 or set(lines[0].split()[1:3]) != {"outp", "outn"}:
        raise SetupError("berlux_open has no Xalc sensing outp and outn")
    return lines[0]


def quiet_photodiode():
    """Return a copy of the photodiode bench model whose resistors make no noise."""
    text = (BENCHES / "photodiode.spice").read_text()
    match = re.search(r"^\.subckt photodiode .*?^\.ends.*$", text, re.M | re.S | re.I)
    if not match:
        raise SetupError("benches/photodiode.spice has no photodiode subcircuit")
    lines = []
    for line in match.group(0).splitlines():
        if line.lower().startswith(".subckt"):
            line = line.replace("photodiode", "photodiode_quiet", 1)
        elif line[:1] in "Rr":
            line += " noisy=0"
        lines.append(line)
    return "\n".join(lines)


def fit_deck(corner):
    receiver = receiver_text(corner)
    receiver = substitute(receiver, "Xpd junction pd photodiode\n", "Xpd junction pd photodiode_quiet\n",
                          "benches/receiver.spice")
    probes = f"v({CORE}.tia_out) v({CORE}.reference) v({OPEN}.post_p) v({OPEN}.post_n) v(copy_pd)"
    return f"""* berlux receiver for the block fits
.include {corner.header}
{receiver}
* Copy the photodiode without the noise of its series resistor, which the bench around the model adds again
{quiet_photodiode()}

* Drive a second photodiode into the model's input resistance, for the input pole that the model adds
Icopy 0 copy_junction dc 0 ac 1
Xcopy copy_junction copy_pd photodiode
Rcopy copy_pd 0 {R_IN:g}

Vsupply vdd 0 {{vdd}}
Iph 0 junction dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
op
wrdata fit_op.txt v(pd) i(vsupply) v({OPEN}.post_p) v({OPEN}.post_n)
ac dec 50 1e6 1e10
wrdata fit_ac.txt {probes}
noise v({CORE}.tia_out, {CORE}.reference) iph dec 50 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}
setplot noise1
wrdata fit_noise.txt inoise_spectrum
.endc
.end
"""


def buffer_deck(corner, common_mode):
    loads, _, _ = load_lines()
    body = "\n".join(loads + wire_lines())
    return f"""* berlux buffer for its fit
.include {corner.header}
.include {corner.netlist}

* Feed the output stage from its own supply, so that its current is the tail's
Vsupply vdd 0 {{vdd}}
Vbuffer vdd_buffer 0 {{vdd}}
Xbias vdd 0 0 0 0 ib_buf 0 bias
Xbuffer inp inn outp outn vdd_buffer 0 ib_buf buffer

* load and the receiver's wiring at the outputs
{body}

* differential drive at the post-amplifier's output common mode
Vcm cm 0 dc {common_mode:.6f}
Vdrive drive 0 dc 0 ac 1
Ep inp cm drive 0 0.5
En inn cm drive 0 -0.5

* differential test current for the output impedance
Itest outn outp dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op
wrdata buffer_op.txt v(outp) v(outn) i(vbuffer)
ac dec 50 1e6 1e11
wrdata buffer_ac.txt v(outp) v(outn)
alter @vdrive[acmag]=0
alter @itest[acmag]=1
ac dec 50 1e6 1e11
wrdata buffer_impedance.txt v(outp) v(outn)
dc vdrive -{SWEEP_LIMIT:g} {SWEEP_LIMIT:g} 0.01
wrdata buffer_sweep.txt v(outp) v(outn)
.endc
.end
"""


def alc_deck(corner, common_mode, v_pd):
    return f"""* berlux cancellation loop for its transconductance
.include {corner.header}
.include {corner.netlist}
Vsupply vdd 0 {{vdd}}
Xbias vdd 0 0 0 0 0 ib_alc bias
{alc_line()}

* Hold the sink at the photodiode node's level
Vsink sink 0 dc {v_pd:.6f}

* Sensed output: an ac drive on top of a servo that sets the sink current at DC
* The servo settles on 1 F, so above a few hertz it leaves the loop open. Its tanh keeps the
* operating point search within 0.1 V of differential input.
Vcm cm 0 dc {common_mode:.6f}
Vdrive drive 0 dc 0 ac 1
Bsum sum drive v=0.1*tanh(v(servo))
Ep outp cm sum 0 0.5
En outn cm sum 0 -0.5
Bservo 0 servo i={AMBIENT:g}+i(vsink)
Cservo servo 0 1

.control
set wr_singlescale
set wr_vecnames
op
wrdata alc_op.txt i(vsink) v(servo)
ac dec 20 100 1e9
wrdata alc_ac.txt i(vsink)
.endc
.end
"""


def bench_deck(corner, bench, receiver_file, model):
    """Return a project bench with the corner's header and the given receiver."""
    text = (BENCHES / bench).read_text()
    where = f"benches/{bench}"
    text = substitute(text, ".include receiver.spice", f".include {corner.header}\n.include {receiver_file}", where)
    text = substitute(text, "\n.param vdd=1.2\n", "\n", where)
    if model:
        text = substitute(text, "\n.control\n", "\n.control\npre_osdi berlux.osdi\n", where)
    return text


# Block fits

class Receiver:
    """The receiver's operating point, block responses and TIA noise, from one simulation."""

    def __init__(self, corner):
        progress(f"simulating the receiver for the TIA and post-amplifier at {corner.name}")
        corner.simulate("fit", fit_deck(corner))
        folder = corner.folder
        tia_out, reference = f"v({CORE}.tia_out)", f"v({CORE}.reference)"
        post_p, post_n = f"v({OPEN}.post_p)", f"v({OPEN}.post_n)"

        point = read_table(folder / "fit_op.txt", ("v(pd)", "i(vsupply)", post_p, post_n))
        ac = read_table(folder / "fit_ac.txt", ("frequency", tia_out, reference, post_p, post_n, "v(copy_pd)"))
        noise = read_table(folder / "fit_noise.txt", ("frequency", "inoise_spectrum"))
        self.v_pd = float(point["v(pd)"][0])
        self.supply = -float(point["i(vsupply)"][0])
        self.common_mode = float(point[post_p][0] + point[post_n][0]) / 2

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


def buffer(corner, common_mode):
    progress(f"simulating the buffer at {common_mode:.3f} V in common mode")
    corner.simulate("buffer", buffer_deck(corner, common_mode))
    folder = corner.folder
    _, r_load, c_load = load_lines()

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


def cancellation(corner, common_mode, v_pd, low_frequency_gain):
    """Return the cancellation loop gain referred to the input, from the block's transconductance."""
    progress(f"simulating the cancellation loop at {AMBIENT * 1e6:g} uA")
    corner.simulate("alc", alc_deck(corner, common_mode, v_pd))
    point = read_table(corner.folder / "alc_op.txt", ("i(vsink)",))
    ac = read_table(corner.folder / "alc_ac.txt", ("frequency", "i(vsink)"))
    sink = -float(point["i(vsink)"][0])
    if abs(sink - AMBIENT) > 0.01 * AMBIENT:
        raise FitError(f"the servo holds the sink at {sink * 1e6:.2f} uA, not {AMBIENT * 1e6:g} uA")

    # Loop gain: sink transconductance with its integrator, times the receiver's low-frequency gain
    frequency = ac["frequency"].real
    loop = -ac["i(vsink)"] * low_frequency_gain
    if loop[0].real <= 0:
        raise FitError("the cancellation loop has the wrong sign: more output draws less sink current")
    return frequency, loop


# Model card and its runs

def write_card(corner, parameters):
    lines = [f"* berlux_model at {corner.name}, generated by benches/model.py from block simulations; do not edit",
             ".model berlux_model berlux"]
    lines += [f"+ {name}={parameters[name]:.6g}" for name in CARD]
    path = corner.folder / "berlux_model.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def compile_model(corner):
    progress("compiling the model")
    done = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(corner.folder / "berlux.osdi")],
                          capture_output=True, text=True)
    if done.returncode != 0 or not (corner.folder / "berlux.osdi").is_file():
        raise SimulationError(f"openvaf failed on {MODEL_SOURCE.name}: {(done.stderr or done.stdout).strip()[-400:]}")


def compare(corner):
    """Run the ac, noise and ambient benches on the model, and the ac bench on the transistors."""
    (corner.folder / "receiver_model.spice").write_text(receiver_text(corner, model=True))
    (corner.folder / "receiver_transistors.spice").write_text(receiver_text(corner))

    progress("simulating the model through the ac, noise and ambient benches")
    log = corner.simulate("model_ac", bench_deck(corner, "ac.sp", "receiver_model.spice", model=True))
    model = read_figures(log, ("zt_dbohm", "bw_mhz"))
    log = corner.simulate("model_noise", bench_deck(corner, "noise.sp", "receiver_model.spice", model=True))
    model.update(read_figures(log, ("in_rms_na",)))
    log = corner.simulate("model_ambient", bench_deck(corner, "ambient.sp", "receiver_model.spice", model=True))
    model.update(read_figures(log, ("fhp_khz",)))

    progress("simulating the transistors through the ac bench")
    log = corner.simulate("receiver_ac", bench_deck(corner, "ac.sp", "receiver_transistors.spice", model=False))
    receiver = read_figures(log, ("zt_dbohm", "bw_mhz"))
    return model, receiver


def main():
    corner = Corner()
    corner.prepare()
    receiver = Receiver(corner)
    parameters = dict(v_pd=receiver.v_pd, r_in=R_IN)
    errors = {}

    buffer_parameters, output_common_mode, errors["buffer_fit_error_db"] = buffer(corner, receiver.common_mode)
    parameters.update(buffer_parameters)
    parameters["i_quiescent"] = receiver.supply - parameters["i_tail"]
    if parameters["i_quiescent"] < 0:
        raise FitError("the tail current exceeds the receiver's supply current")

    progress("fitting the post-amplifier's gain and poles")
    band = receiver.band(POSTAMP_BAND)
    postamp_fit, errors["postamp_fit_error_db"] = fit_postamp(receiver.frequency[band], receiver.postamp[band])
    parameters.update(postamp_fit)

    progress("fitting the input-referred noise")
    noise_fit, errors["noise_fit_error_db"] = fit_noise(receiver.noise_frequency, receiver.noise)
    parameters.update(noise_fit)

    # First TIA fit, for the low-frequency gain around the cancellation loop
    progress("fitting the TIA's gain, pole pairs and zero pair")
    band = receiver.band(TIA_BAND)
    tia_fit, _ = fit_tia(receiver.frequency[band], receiver.tia[band])
    _, r_load, _ = load_lines()
    side = 1 / (1 / parameters["r_out"] + 2 / r_load)
    low_frequency_gain = tia_fit["z_tia"] * parameters["a_pa"] * parameters["gm_buf"] * side

    progress("fitting the cancellation loop's unity-gain frequency and pole")
    frequency, loop = cancellation(corner, output_common_mode, receiver.v_pd, low_frequency_gain)
    band = (frequency >= LOOP_BAND[0]) & (frequency <= LOOP_BAND[1])
    loop_fit, errors["loop_fit_error_db"] = fit_loop(frequency[band], loop[band])
    parameters.update(loop_fit)

    # Fit the TIA again with the model's own loop around it, which lifts the gain near 10 MHz.
    # The loop gain moves with z_tia by less than the fit's error, so one pass suffices.
    progress("fitting the TIA inside the cancellation loop")
    band = receiver.band(TIA_BAND)
    closed = 1 / (1 + loop_shape(2j * math.pi * receiver.frequency[band], **loop_fit))
    tia_fit, errors["tia_fit_error_db"] = fit_tia(receiver.frequency[band], receiver.tia[band], closed)
    parameters.update(tia_fit)

    write_card(corner, parameters)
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
        print(f"model: error at {os.environ.get('SIGNOFF_CORNER', 'no corner')}: {problem}", file=sys.stderr)
        sys.exit(1)
