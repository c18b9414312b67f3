#!/usr/bin/env python3
"""Datasheet tables from recorded runs"""

import argparse
import math
import os
import re
import subprocess
import sys
from importlib import metadata
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from records import CORNERS, RecordError, number, provenance, read_values, write_table  # noqa: E402

HEADROOM_CORNERS = ("ss_cold", "tt", "ff_cold")

# figure, node, target at ss_cold, least, most (None where the target is only a guide)
HEADROOM = (
    ("tia_gate_v", "TIA gate", "0.65 to 0.8 V", 0.65, 0.8),
    ("tia_out_v", "TIA output", "0.65 to 0.8 V", 0.65, 0.8),
    ("tia_load_drop_v", "TIA load drop", "at least 0.28 V", 0.28, None),
    ("core_nmos_branch_v", "Bias core NMOS branch (diode VGS and PMOS VDsat)", "at most 0.95 V", None, 0.95),
    ("core_pmos_branch_v", "Bias core PMOS branch (diode VSG, NMOS VDsat and resistor)", "at most 0.95 V", None, 0.95),
    ("ib_tia_branch_v", "Bias line ib_tia (block diode VGS and source VDsat)", "at most 0.95 V", None, 0.95),
    ("ib_rep_branch_v", "Bias line ib_rep (block diode VGS and source VDsat)", "at most 0.95 V", None, 0.95),
    ("ib_pa_branch_v", "Bias line ib_pa (block diode VGS and source VDsat)", "at most 0.95 V", None, 0.95),
    ("ib_buf_branch_v", "Bias line ib_buf (block diode VGS and source VDsat)", "at most 0.95 V", None, 0.95),
    ("ib_alc_branch_v", "Bias line ib_alc (block diode VGS and source VDsat)", "at most 0.95 V", None, 0.95),
    ("stage1_tail_v", "Post-amplifier stage 1 tail", "at least 0.125 V", 0.125, None),
    ("stage2_tail_v", "Post-amplifier stage 2 tail", "none given", None, None),
    ("stage1_outp_v", "Post-amplifier stage 1 output midp", "about 0.98 V", None, None),
    ("stage1_outn_v", "Post-amplifier stage 1 output midn", "about 0.98 V", None, None),
    ("stage2_outp_v", "Post-amplifier stage 2 output post_p", "about 0.98 V", None, None),
    ("stage2_outn_v", "Post-amplifier stage 2 output post_n", "about 0.98 V", None, None),
    ("buffer_cm_v", "Buffer output common mode", "about 0.92 V (1.05 V at tt, 1.19 V at ff_cold)", None, None),
    ("ota_pair_a_vds_v", "Cancellation OTA pair device XM1, drain to source", "at least 0.15 V", 0.15, None),
    ("ota_pair_b_vds_v", "Cancellation OTA pair device XM2, drain to source", "at least 0.15 V", 0.15, None),
    ("ota_source_a_vsd_v", "Cancellation folding source XM3, source to drain", "near 0.15 V", None, None),
    ("ota_source_b_vsd_v", "Cancellation folding source XM4, source to drain", "near 0.15 V", None, None),
    ("sink_gate_dark_v", "Cancellation sink gate, no light", "at least 0.15 V", 0.15, None),
    ("sink_gate_dark_margin_v", "vdd less the sink gate, no light", "at least 0.25 V", 0.25, None),
    ("sink_gate_ambient_v", "Cancellation sink gate, 100 uA of light", "at least 0.15 V", 0.15, None),
    ("sink_gate_ambient_margin_v", "vdd less the sink gate, 100 uA of light", "at least 0.25 V", 0.25, None),
)

# The same from the schematic core, whose devices keep their names
HEADROOM_DEVICES = (
    ("xm1_ma", "Main TIA input device XM1, no light (mA)", "none given", None, None),
    ("xm1_gm_ms", "Main TIA input device XM1 gm, no light (mS)", "none given", None, None),
    ("xm1_gm_id", "Main TIA input device XM1 gm/ID, no light (1/V)", "near 9", None, None),
    ("xm1_ambient_ma", "Main TIA input device XM1, 100 uA of light (mA)", "none given", None, None),
    ("xm1_ambient_gm_ms", "Main TIA input device XM1 gm, 100 uA of light (mS)", "none given", None, None),
    ("xm2_ma", "Main TIA bleed XM2, no light (mA)", "none given", None, None),
    ("stage1_tail_vdsat_v", "Post-amplifier stage 1 tail device VDsat", "none given", None, None),
    ("stage1_tail_room_v", "Post-amplifier stage 1 tail above its VDsat", "at least 0.01 V", 0.01, None),
)

# group, path prefixes below the top level; the first group that matches a device takes it
NOISE_GROUPS = (
    ("Rf (XRF, with XRF2 and its switch XMS)", ("xdut.xopen.xcore.xmain.xrf.", "xdut.xopen.xcore.xmain.xrf2.",
                                                "xdut.xopen.xcore.xmain.xms.")),
    ("Input device (XM1, with the clamp XM6)", ("xdut.xopen.xcore.xmain.xm1.", "xdut.xopen.xcore.xmain.xm6.")),
    ("Load and bleed (XRL, XRLB and its switch XMLS, XM2 and its bias XM3 to XM5, XRG, XCG)", ("xdut.xopen.xcore.xmain.",)),
    ("Photodiode 20 ohm", ("xpd.",)),
    ("Coil resistances (and Cb's series resistance)", ("xdut.xopen.xcoil.",)),
    ("Replica and low-pass", ("xdut.xopen.xcore.xreplica.", "xdut.xopen.xcore.xrlowpass.",
                              "xdut.xopen.xcore.xclowpass.", "xdut.xopen.xcore.xcdummy.")),
    ("Post-amplifier", ("xdut.xopen.xcore.xpostamp.",)),
    ("Buffer", ("xdut.xopen.xbuffer.",)),
    ("Cancellation loop", ("xdut.xopen.xalc.",)),
    ("Bias", ("xdut.xopen.xbias.",)),
    ("Gain decoder", ("xdut.xopen.xdecoder.",)),
    ("Bench load, 100 ohm", ("rload",)),
    ("Bench gain source, 1 kohm", ("rgain",)),
)

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_figures(log):
    """Read every 'name = number' line that a deck printed into its run.log."""
    log = Path(log)
    if not log.is_file():
        raise RecordError(f"{log}: no such file")
    figures = {}
    for index, line in enumerate(log.read_text(errors="replace").splitlines(), start=1):
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1)] = number(match.group(2), f"{log}: line {index}")
    return figures


def figures_of(runs, bench, corner, names):
    figures = read_figures(Path(runs) / "spec" / bench / corner / "run.log")
    absent = [name for name in names if name not in figures]
    if absent:
        raise RecordError(f"{bench} at {corner}: no figure {', '.join(absent)} in its run.log")
    return figures


def runs_folder(values):
    """The --out folder of a signoff sim run, from the values.csv it left."""
    values = Path(values)
    if not values.is_file():
        raise RecordError(f"{values}: no such file")
    return values.parent.parent


def conventional(arguments):
    runs = runs_folder(arguments.values)
    rows = []
    for corner in CORNERS:
        receiver = figures_of(runs, "receiver_curves", corner, ("zt_dbohm", "bw_mhz", "in_rms_na"))
        pair = figures_of(runs, "coil_comparison", corner, (
            "conventional_zt_dbohm", "conventional_bw_mhz", "conventional_in_rms_na",
            "coil_zt_dbohm", "coil_bw_mhz", "coil_in_rms_na"))
        rows.append([corner,
                     f"{pair['conventional_zt_dbohm']:.2f}", f"{pair['conventional_bw_mhz']:.0f}",
                     f"{pair['conventional_in_rms_na']:.1f}",
                     f"{pair['coil_zt_dbohm']:.2f}", f"{pair['coil_bw_mhz']:.0f}", f"{pair['coil_in_rms_na']:.1f}",
                     f"{pair['coil_bw_mhz'] / pair['conventional_bw_mhz']:.2f}",
                     f"{receiver['zt_dbohm']:.2f}", f"{receiver['bw_mhz']:.0f}", f"{receiver['in_rms_na']:.1f}"])
        print(f"tables: conventional {corner}: {pair['conventional_bw_mhz']:.0f} MHz against "
              f"{pair['coil_bw_mhz']:.0f} MHz with the T-coil", flush=True)
    header = provenance(arguments.command,
                        "conventional and coil: the schematic tia with the schematic bias block, photodiode 0.5 pF and 20 ohm, "
                        "177 fF on the output, 71 fF on the conventional gate, 56 fF on pd and 15 fF on the gate behind the coil",
                        "receiver: berlux with the extracted core, 100 ohm and 0.2 pF a side; noise integrated from 1 MHz to 1 GHz")
    write_table(arguments.output, header,
                ("corner", "conventional_zt_dbohm", "conventional_bw_mhz", "conventional_in_rms_na",
                 "coil_zt_dbohm", "coil_bw_mhz", "coil_in_rms_na", "coil_bandwidth_ratio",
                 "receiver_zt_dbohm", "receiver_bw_mhz", "receiver_in_rms_na"), rows)


def verdict(value, least, most):
    if least is None and most is None:
        return "guide"
    if least is not None and value < least:
        return "below"
    if most is not None and value > most:
        return "above"
    return "within"


def headroom(arguments):
    runs = runs_folder(arguments.values)
    device_runs = runs_folder(arguments.devices)
    columns = [(gain, corner) for gain in (0, 1) for corner in HEADROOM_CORNERS]
    figures = {}
    for gain, corner in columns:
        folder = f"{corner}_gain_{gain}.0"
        figures[gain, corner] = figures_of(runs, "headroom", folder, [entry[0] for entry in HEADROOM])
        figures[gain, corner].update(figures_of(device_runs, "headroom_devices", folder, [entry[0] for entry in HEADROOM_DEVICES]))
    rows = []
    for name, node, target, least, most in HEADROOM + HEADROOM_DEVICES:
        rows.append([node, target] + [f"{figures[column][name]:.3f}" for column in columns]
                    + [verdict(figures[gain, "ss_cold"][name], least, most) for gain in (0, 1)])
    for gain, label in ((0, "specified"), (1, "high")):
        misses = [row[0] for row in rows if row[-2 + gain] in ("below", "above")]
        print(f"tables: headroom at ss_cold in the {label} gain misses its target at {len(misses)} nodes: "
              f"{'; '.join(misses) or 'none'}", flush=True)
    header = provenance(arguments.command,
                        "operating points of the receiver with the extracted core and no light, the sink gate also with 100 uA",
                        "bias and alc are schematics in every run, so their saturation voltages (@n...[vdss]) need no --schematic",
                        "the rows in units other than volts and the tail's VDsat come from the schematic core, whose devices keep their names",
                        "targets are those of the architecture's headroom table, judged at ss_cold (1.08 V, -40 C), except the TIA gate "
                        "and output and the stage 1 tail, which doc/failures.md restates")
    names = [f"{corner}" for corner in HEADROOM_CORNERS] + [f"high_{corner}" for corner in HEADROOM_CORNERS]
    write_table(arguments.output, header, ["node", "target_ss_cold"] + names
                + ["ss_cold_against_target", "high_ss_cold_against_target"], rows)


def read_raw(path):
    """Read an ASCII ngspice raw file of one point into {name: value}."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise RecordError(f"{path}: not an ASCII raw file") from None
    names = []
    for line in lines[start:start + count]:
        fields = line.split("\t")
        if len(fields) != 4:
            raise RecordError(f"{path}: garbled variable line '{line}'")
        names.append(fields[2])
    tokens = " ".join(lines[values_at:]).split()
    if len(tokens) != count + 1:
        raise RecordError(f"{path}: {len(tokens) - 1} values for {count} variables")
    return {name: number(token, f"{path}: {name}") for name, token in zip(names, tokens[1:])}


def device_noise(raw):
    """Input-referred integrated noise of each device, from the i(inoise_total_...) vectors."""
    prefix = "i(inoise_total_"
    entries = {name[len(prefix):-1]: value for name, value in raw.items() if name.startswith(prefix)}
    if "i(inoise_total)" not in raw or not entries:
        raise RecordError("the raw file holds no inoise_total vectors")

    # Drop each device's parts (_thermal, _flicker, ...), which follow its own name
    devices = {name: value for name, value in entries.items()
               if not any(name.startswith(other + "_") for other in entries if other != name)}
    return raw["i(inoise_total)"], devices


def group_of(device):
    path = device.split(".", 1)[1] if re.match(r"^[a-z]\.", device) else device
    for group, prefixes in NOISE_GROUPS:
        if any(path == prefix or path.startswith(prefix) for prefix in prefixes):
            return group
    raise RecordError(f"device {device} belongs to no noise group")


def noise(arguments):
    total, devices = device_noise(read_raw(arguments.raw))
    groups = {group: [] for group, _ in NOISE_GROUPS}
    for device, value in devices.items():
        groups[group_of(device)].append((value, device))
    summed = math.sqrt(sum(value ** 2 for value in devices.values()))
    if abs(summed / total - 1) > 0.01:
        raise RecordError(f"the devices sum to {summed * 1e9:.2f} nA rss against inoise_total {total * 1e9:.2f} nA")
    row_figure = read_values(arguments.values).get((arguments.row, "tt"))
    if not row_figure:
        raise RecordError(f"{arguments.values}: no {arguments.row} row at tt")

    rows = []
    for group, members in groups.items():
        rms = math.sqrt(sum(value ** 2 for value, _ in members))
        largest = max(members, default=(0.0, "none"))
        rows.append([group, len(members), f"{rms * 1e9:.1f}", f"{100 * rms ** 2 / total ** 2:.1f}",
                     largest[1], f"{largest[0] * 1e9:.1f}"])
        print(f"tables: noise {group}: {rms * 1e9:.1f} nA", flush=True)
    rows.append(["Sum of the groups, rss (schematic core)", len(devices), f"{summed * 1e9:.1f}", "100.0", "", ""])
    rows.append(["inoise_total of the same run (schematic core)", "", f"{total * 1e9:.1f}", "", "", ""])
    rows.append([f"{arguments.row} row at tt (noise.in_rms_na, extracted core)", "", f"{row_figure[0]:.1f}",
                 "", "", ""])
    header = provenance(arguments.command,
                        f"input-referred noise integrated from 1 MHz to {arguments.band} with no light at tt in the "
                        f"{arguments.gain} gain, from ngspice's per-device inoise_total vectors, on the schematic core "
                        "so that its devices keep their names",
                        "share is each group's part of the total noise power")
    write_table(arguments.output, header,
                ("group", "devices", "in_rms_na", "share_pct", "largest_device", "largest_in_rms_na"), rows)


def first_line(command):
    """The first non-empty line that a tool prints about its version, or a plain note when it prints none."""
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=60, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise RecordError(f"{command[0]} is not on PATH") from None
    text = (done.stdout + "\n" + done.stderr).splitlines()
    lines = [line.strip(" *") for line in text if line.strip(" *")]
    if not lines:
        raise RecordError(f"{' '.join(command)} printed nothing")
    return lines[0]


def versions(arguments):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    changelog = kit / "CHANGELOG.md"
    if not changelog.is_file():
        raise RecordError(f"{changelog}: no such file")
    release = next((line[3:].strip() for line in changelog.read_text().splitlines() if line.startswith("## ")), None)
    if release is None:
        raise RecordError(f"{changelog}: no release heading")
    git = subprocess.run(["git", "-C", str(kit), "rev-parse", "HEAD"], capture_output=True, text=True)
    kit_commit = git.stdout.strip() if git.returncode == 0 else f"none recorded (no git history under {kit})"

    rows = [
        ["ngspice", first_line(["ngspice", "-v"])],
        ["OpenVAF", first_line(["openvaf", "--version"])],
        ["Magic", first_line(["magic", "--version"])],
        ["Netgen", first_line(["netgen", "-batch", "quit"])],
        ["KLayout", first_line(["klayout", "-v"])],
        ["Python", sys.version.split()[0]],
    ]
    for package in ("numpy", "scipy", "matplotlib", "gdstk", "pytest"):
        rows.append([f"Python {package}", metadata.version(package)])
    rows.append(["IHP SG13G2 kit release (CHANGELOG.md)", release])
    rows.append(["IHP SG13G2 kit commit", kit_commit])
    for tool, version in rows:
        print(f"tables: {tool}: {version}", flush=True)
    write_table(arguments.output, provenance(arguments.command, f"kit under {kit}"), ("tool", "version"), rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="table", required=True)
    table = commands.add_parser("conventional", help="the conventional TIA beside berlux, from the curves runs")
    table.add_argument("values", help="values.csv of the curves runs")
    table.add_argument("output")
    table = commands.add_parser("headroom", help="node voltages at ss_cold, tt and ff_cold in both gains")
    table.add_argument("values", help="values.csv of the headroom runs")
    table.add_argument("devices", help="values.csv of the headroom_devices runs on the schematic core")
    table.add_argument("output")
    table = commands.add_parser("noise", help="noise contributions by device group")
    table.add_argument("raw", help="noise_devices.raw of the noise_devices run")
    table.add_argument("values", help="values.csv of the noise row's run at tt")
    table.add_argument("output")
    table.add_argument("--row", default="noise", help="the noise row to set beside the sum")
    table.add_argument("--band", default="1 GHz", help="the top of the integrated band, for the header")
    table.add_argument("--gain", default="specified", choices=("specified", "high"))
    table = commands.add_parser("versions", help="tool and kit versions")
    table.add_argument("output")
    for table in commands.choices.values():
        table.add_argument("--command", required=True, help="the command that made the runs, for the header")
    arguments = parser.parse_args()

    try:
        {"conventional": conventional, "headroom": headroom, "noise": noise, "versions": versions}[arguments.table](arguments)
    except RecordError as error:
        sys.exit(f"tables: {error}")


if __name__ == "__main__":
    main()
