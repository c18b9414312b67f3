"""Tests of the datasheet's readers, tables and plots"""

import csv
import math
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import curves  # noqa: E402
import datasheet  # noqa: E402
import records  # noqa: E402
import tables  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"

# ASCII raw file of per-device integrated noise, written into each test's own folder
NOISE_RAW = """Title: * noise case
Date: today
Plotname: Integrated Noise
Flags: real
No. Variables: 6
No. Points: 1
Variables:
	0	in_rms_na	notype
	1	i(inoise_total)	current
	2	i(inoise_total_n.xdut.xopen.xcore.xmain.xrf.nr1)	current
	3	i(inoise_total_n.xdut.xopen.xcore.xmain.xrf.nr1_body thermal noise)	current
	4	i(inoise_total_r.xpd.rseries)	current
	5	i(inoise_total_r.xpd.rseries_thermal)	current
Values:
 0	5e+02
	5e-07
	3e-07
	3e-07
	4e-07
	4e-07
"""


@pytest.fixture
def noise_raw(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(NOISE_RAW)
    return path


def test_a_table_reads_past_its_comment_lines():
    print("datasheet: supply rejection case with a comment line")
    rows = records.read_table(CASES / "supply_rejection.csv", ("freq_hz", "psrr_db"), ("corner",))
    assert [row["corner"] for row in rows] == ["tt", "tt", "ff_cold"]
    assert rows[1]["freq_hz"] == 1e7
    assert rows[2]["psrr_db"] == 17.28


@pytest.mark.parametrize("case", ["garbled.csv", "not_a_number.csv", "absent.csv"])
def test_a_bad_table_fails(case):
    print(f"datasheet: {case} must fail")
    with pytest.raises(records.RecordError):
        records.read_table(CASES / case, ("freq_hz", "psrr_db"), ("corner",))


def test_a_missing_column_fails():
    print("datasheet: a column that the file lacks")
    with pytest.raises(records.RecordError, match="no column gain_db"):
        records.read_table(CASES / "supply_rejection.csv", ("freq_hz", "gain_db"), ("corner",))


def test_nan_passes_only_where_allowed():
    print("datasheet: undetected returns have no jitter")
    numeric = ("gain", "amplitude_ua", "jitter_fixed_ps")
    rows = records.read_table(CASES / "lidar.csv", numeric, allow_nan=("jitter_fixed_ps",))
    assert math.isnan(rows[0]["jitter_fixed_ps"]) and rows[1]["jitter_fixed_ps"] == 12.5
    with pytest.raises(records.RecordError, match="not a finite number"):
        records.read_table(CASES / "lidar.csv", numeric)


def test_wrdata_columns_and_a_short_line(tmp_path):
    print("datasheet: two vectors from wrdata, then a line cut short")
    good = tmp_path / "good.txt"
    good.write_text(" 1e6 62.1 1e6 61.0\n 2e6 62.0 2e6 60.5\n")
    scale, data = records.read_columns(good, 2)
    assert scale == [1e6, 2e6] and data == [[62.1, 62.0], [61.0, 60.5]]
    bad = tmp_path / "bad.txt"
    bad.write_text(" 1e6 62.1 1e6 61.0\n 2e6 62.0\n")
    with pytest.raises(records.RecordError, match="line 2"):
        records.read_columns(bad, 2)


def test_thinning_keeps_both_ends(tmp_path):
    print("datasheet: every third point of seven, and the last, from runs without --at")
    for corner in records.CORNERS:
        folder = tmp_path / "spec" / "bench" / corner
        folder.mkdir(parents=True)
        (folder / "curve.txt").write_text("".join(f" {n} {10 * n}\n" for n in range(7)))
    rows = curves.collect(tmp_path, "bench", "curve.txt", 1, 1, 1, 3, gains=None)
    assert [row[1] for row in rows[:3]] == ["0", "3", "6"]
    assert len(rows) == 3 * len(records.CORNERS)


def test_figures_come_from_the_run_log():
    print("datasheet: figures of a run log, then a failed one")
    figures = tables.read_figures(CASES / "run.log")
    assert figures == {"coil_zt_dbohm": 61.95084, "coil_bw_mhz": 1464.47}
    with pytest.raises(records.RecordError, match="failed"):
        tables.read_figures(CASES / "failed.log")


def test_device_noise_drops_the_parts_and_groups_the_devices(noise_raw):
    print("datasheet: two devices of 300 and 400 nA make 500 nA")
    total, devices = tables.device_noise(tables.read_raw(noise_raw))
    assert total == 5e-7
    assert devices == {"n.xdut.xopen.xcore.xmain.xrf.nr1": 3e-7, "r.xpd.rseries": 4e-7}
    assert tables.group_of("n.xdut.xopen.xcore.xmain.xrf.nr1").startswith("Rf")
    assert tables.group_of("n.xdut.xopen.xcore.xmain.xrf2.nr1").startswith("Rf")
    assert tables.group_of("n.xdut.xopen.xcore.xmain.xms.nsg13_lv_pmos").startswith("Rf")
    assert tables.group_of("n.xdut.xopen.xcore.xmain.xmls.nsg13_lv_pmos").startswith("Load and bleed")
    assert tables.group_of("n.xdut.xopen.xdecoder.xmhigh_n.nsg13_lv_nmos") == "Gain decoder"
    assert tables.group_of("r.xpd.rseries") == "Photodiode 20 ohm"
    assert tables.group_of("n.xdut.xopen.xcore.xmain.xm1.nsg13_lv_nmos").startswith("Input device")
    assert tables.group_of("n.xdut.xopen.xcore.xmain.xm2.nsg13_lv_pmos").startswith("Load and bleed")
    assert tables.group_of("rload") == "Bench load, 100 ohm"
    assert tables.group_of("rgain") == "Bench gain source, 1 kohm"
    with pytest.raises(records.RecordError, match="no noise group"):
        tables.group_of("n.xdut.xopen.xspare.xm1.nsg13_lv_nmos")


def test_a_raw_file_with_a_value_missing_fails(tmp_path):
    print("datasheet: a raw file cut one value short")
    text = NOISE_RAW.rstrip().rsplit("\n", 1)[0] + "\n"
    short = tmp_path / "short.raw"
    short.write_text(text)
    with pytest.raises(records.RecordError, match="5 values for 6 variables"):
        tables.read_raw(short)


def test_headroom_verdict_in_both_directions():
    print("datasheet: headroom verdicts below, within and above")
    assert tables.verdict(0.13, 0.15, None) == "below"
    assert tables.verdict(0.17, 0.15, None) == "within"
    assert tables.verdict(0.96, None, 0.95) == "above"
    assert tables.verdict(0.75, 0.7, 0.8) == "within"
    assert tables.verdict(0.68, 0.7, 0.8) == "below"
    assert tables.verdict(0.5, None, None) == "guide"


def write_headroom_runs(folder, bench, entries, corners, value):
    """Write one run.log a corner and gain, each figure at value, and the values.csv beside them."""
    for corner in corners:
        for gain in (0, 1):
            run = folder / "spec" / bench / f"{corner}_gain_{gain}.0"
            run.mkdir(parents=True)
            (run / "run.log").write_text("".join(f"{entry[0]} = {value + gain}\n" for entry in entries))
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    return folder / "spec" / "values.csv"


def test_headroom_table_in_both_gains(tmp_path):
    print("datasheet: headroom table from the extracted and the schematic runs, both gains")
    values = write_headroom_runs(tmp_path / "nodes", "headroom", tables.HEADROOM, tables.HEADROOM_CORNERS, 0.7)
    devices = write_headroom_runs(tmp_path / "devices", "headroom_devices", tables.HEADROOM_DEVICES, tables.HEADROOM_CORNERS, 0.7)
    output = tmp_path / "headroom.csv"
    tables.headroom(SimpleNamespace(values=values, devices=devices, output=output, command="case"))
    rows = list(csv.reader(line for line in output.read_text().splitlines() if not line.startswith("#")))
    assert rows[0][-2:] == ["ss_cold_against_target", "high_ss_cold_against_target"]
    gate = next(row for row in rows if row[0] == "TIA gate")
    assert gate[2:8] == ["0.700"] * 3 + ["1.700"] * 3
    assert gate[-2:] == ["within", "above"]
    assert any(row[0].startswith("Main TIA input device XM1, no light") for row in rows)


def test_headroom_table_without_the_high_gain_fails(tmp_path):
    print("datasheet: headroom table with no high-gain run")
    values = write_headroom_runs(tmp_path / "nodes", "headroom", tables.HEADROOM, tables.HEADROOM_CORNERS, 0.7)
    devices = write_headroom_runs(tmp_path / "devices", "headroom_devices", tables.HEADROOM_DEVICES, tables.HEADROOM_CORNERS, 0.7)
    shutil.rmtree(tmp_path / "devices" / "spec" / "headroom_devices" / "tt_gain_1.0")
    with pytest.raises(records.RecordError, match="tt_gain_1.0"):
        tables.headroom(SimpleNamespace(values=values, devices=devices, output=tmp_path / "headroom.csv", command="case"))


def test_a_missing_corner_fails():
    print("datasheet: curves without ss_hot")
    rows = [{"corner": corner} for corner in records.CORNERS if corner != "ss_hot"]
    with pytest.raises(records.RecordError, match="ss_hot"):
        datasheet.by_corner(rows, "case")


# Sign-off rows that the plots quote, by the name of the specified gain's row
QUOTED = ("transimpedance", "bandwidth", "noise", "function", "overload_recovery")

# Waveform cases in us and mV: the ambient step recovers in RECOVERY_US after the step up and half that after the
# step down, each power-up run leaves the 20 mV band last at READY_US from the ramp's start (ss_cold the slowest in
# the specified gain and ff_cold in the high gain), and the gain switching glitches fall by 10 mV a corner
RECOVERY_US = {0: (0.4, 0.5, 0.6, 0.7, 0.8), 1: (1.4, 1.5, 1.6, 1.7, 1.8)}
READY_US = {0: (8, 9, 8.5, 12, 7), 1: (9, 10, 9.5, 11, 13.5)}


def step_points(recovery):
    """Return (time_us, vdiff_mv) of a step up and down around a 0 mV baseline."""
    return [(0, 0), (0.5, 0), (1, 0), (1.01, 190), (1 + recovery, 30), (1.02 + recovery, 10), (5.5, 0), (6, 0),
            (6.01, -190), (6 + recovery / 2, -30), (6.02 + recovery / 2, -10), (11, 0)]


def ready_points(settle):
    """Return (time_us, light_mv, dark_mv), the light run leaving the band last at settle and the dark at 7.33 us."""
    return [(0, 0, 0), (5, 0, -10), (6, 60, -40), (settle, 30, -20), (settle + 0.1, 10, -15), (17, 0, 0), (18, 0, 0)]


def switch_points(index):
    """Return (time_us, vdiff_mv) of the toggle run, with glitches of 180 and 150 mV at tt, less 10 mV a corner."""
    return [(0, 1), (0.8, 1), (1, 1), (1.0015, 181 - 10 * index), (1.1, 30), (1.2, 5), (6.5, 5), (7, 5),
            (8.0015, 5 - 150 + 10 * index), (8.2, 0), (14, 0), (14.3, 0)]


def write_waveforms(folder):
    """Write the ambient step, power-up and gain switching records of the cases above."""
    step = ["# generated by a test", "corner,gain,time_us,vdiff_mv"]
    ready = ["# generated by a test", "corner,gain,time_us,light_mv,dark_mv"]
    switch = ["# generated by a test", "corner,gain,time_us,vdiff_mv"]
    for index, corner in enumerate(records.CORNERS):
        for gain in records.GAINS:
            step += [f"{corner},{gain},{t:g},{v:g}" for t, v in step_points(RECOVERY_US[gain][index])]
            ready += [f"{corner},{gain},{t:g},{light:g},{dark:g}" for t, light, dark in ready_points(READY_US[gain][index])]
        switch += [f"{corner},0,{t:g},{v:g}" for t, v in switch_points(index)]
    for name, lines in (("ambient_step.csv", step), ("ready.csv", ready), ("gain_switch.csv", switch)):
        (folder / name).write_text("\n".join(lines) + "\n")


def write_inputs(folder):
    """Write a complete, small set of recorded inputs at every corner and in both gains."""
    gain_curves = {
        "transimpedance.csv": ("freq_hz", "zt_dbohm"),
        "noise_density.csv": ("freq_hz", "in_pa_per_rthz"),
        "group_delay.csv": ("freq_hz", "delay_ps"),
        "return_small.csv": ("time_ns", "vdiff_mv"),
        "overload.csv": ("time_ns", "vdiff_mv"),
    }
    (folder / "curves").mkdir()
    for name, columns in gain_curves.items():
        lines = ["# generated by a test", ",".join(("corner", "gain") + columns)]
        for corner in records.CORNERS:
            for gain in records.GAINS:
                lines += [f"{corner},{gain},{scale},{70 + gain + scale / 1e8:g}" for scale in (1, 4, 1e7, 1e9)]
        (folder / "curves" / name).write_text("\n".join(lines) + "\n")
    coil = ["# generated by a test", "corner,freq_hz,conventional_dbohm,coil_dbohm"]
    coil += [f"{corner},{scale},60,62" for corner in records.CORNERS for scale in (1e6, 1e9)]
    (folder / "curves" / "coil_comparison.csv").write_text("\n".join(coil) + "\n")
    write_waveforms(folder / "curves")
    values = ["row,where,value,unit,netlist"]
    for corner in records.CORNERS:
        for row in QUOTED:
            values.append(f"{row},{corner},10,unit,schematic")
            values.append(f"high_gain_{row},{corner} gain=1.0,20,unit,schematic")
    (folder / "signoff_values.csv").write_text("\n".join(values) + "\n")
    shutil.copy(CASES / "supply_rejection_gains.csv", folder / "supply_rejection.csv")
    shutil.copy(CASES / "lidar.csv", folder / "lidar.csv")


def make_plots(folder):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "datasheet.py"), "--curves", str(folder / "curves"),
                           "--values", str(folder / "signoff_values.csv"), "--supply", str(folder / "supply_rejection.csv"),
                           "--lidar", str(folder / "lidar.csv"), "--plots", str(folder / "plots")],
                          capture_output=True, text=True)


def test_plots_are_written_and_small(tmp_path):
    print("datasheet: every plot from a complete set of inputs in both gains")
    write_inputs(tmp_path)
    done = make_plots(tmp_path)
    assert done.returncode == 0, done.stderr
    plots = sorted(path.name for path in (tmp_path / "plots").glob("*.png"))
    assert plots == ["ambient_step.png", "coil_comparison.png", "gain_switch.png", "group_delay.png",
                     "lidar_jitter.png", "lidar_snr.png", "noise_density.png", "overload.png", "ready.png",
                     "return_small.png", "supply_rejection.png", "transimpedance.png"]
    assert all((tmp_path / "plots" / name).stat().st_size < datasheet.SIZE_LIMIT for name in plots)


def drop_lines(path, start):
    lines = path.read_text().splitlines()
    kept = [line for line in lines if not line.startswith(start)]
    assert len(kept) < len(lines), f"no line of {path.name} starts with {start}"
    path.write_text("\n".join(kept) + "\n")


# damage, the message that must name it
DAMAGE = {
    "garble_lidar": "no column detected",
    "drop_lidar": "lidar.csv: no such file",
    "lidar_without_gain": "no column gain",
    "drop_a_value_row": "no noise row at ss_cold in gain 0",
    "drop_a_high_gain_row": "no high_gain_bandwidth row at ff_cold in gain 1",
    "repeat_a_value_row": "2 values of transimpedance at tt in gain 0",
    "drop_a_gain": "group_delay.csv: no rows in gain 1",
    "drop_a_corner_in_one_gain": "transimpedance.csv, gain 1: no rows at ss_hot",
    "drop_the_crossing_in_high_gain": "supply_rejection.csv, gain 1: no rows at ff_hot_high",
    "supply_without_gain": "no column gain",
    "unknown_gain": "noise_density.csv: rows in gain 2",
    "drop_a_corner_of_the_step": "ambient_step.csv, gain 1: no rows at ss_cold",
    "step_without_a_baseline": "ambient_step.csv, tt in gain 0: no points from 0.5 to 1 us",
    "ready_without_the_dark_run": "ready.csv: no column dark_mv",
    "ready_cut_short": "ready.csv: data row 3 does not have 5 fields",
    "switch_in_the_high_gain": "gain_switch.csv: rows in gain 1",
}


@pytest.mark.parametrize("damage", DAMAGE)
def test_damaged_inputs_fail_the_plots(tmp_path, damage):
    print(f"datasheet: {damage} must fail")
    write_inputs(tmp_path)
    curve_folder = tmp_path / "curves"
    if damage == "garble_lidar":
        (tmp_path / "lidar.csv").write_text("gain,ambient_ua,amplitude_ua\n0,0,1,2\n")
    elif damage == "drop_lidar":
        (tmp_path / "lidar.csv").unlink()
    elif damage == "lidar_without_gain":
        shutil.copy(CASES / "lidar_one_gain.csv", tmp_path / "lidar.csv")
    elif damage == "drop_a_value_row":
        drop_lines(tmp_path / "signoff_values.csv", "noise,ss_cold")
    elif damage == "drop_a_high_gain_row":
        drop_lines(tmp_path / "signoff_values.csv", "high_gain_bandwidth,ff_cold")
    elif damage == "repeat_a_value_row":
        with open(tmp_path / "signoff_values.csv", "a") as handle:
            handle.write("transimpedance,tt gain=0.0,11,unit,schematic\n")
    elif damage == "drop_a_gain":
        drop_lines(curve_folder / "group_delay.csv", tuple(f"{corner},1," for corner in records.CORNERS))
    elif damage == "drop_a_corner_in_one_gain":
        drop_lines(curve_folder / "transimpedance.csv", "ss_hot,1,")
    elif damage == "drop_the_crossing_in_high_gain":
        shutil.copy(CASES / "supply_rejection_no_high_crossing.csv", tmp_path / "supply_rejection.csv")
    elif damage == "supply_without_gain":
        shutil.copy(CASES / "supply_rejection.csv", tmp_path / "supply_rejection.csv")
    elif damage == "drop_a_corner_of_the_step":
        drop_lines(curve_folder / "ambient_step.csv", "ss_cold,1,")
    elif damage == "step_without_a_baseline":
        drop_lines(curve_folder / "ambient_step.csv", ("tt,0,0.5,", "tt,0,1,"))
    elif damage == "ready_without_the_dark_run":
        path = curve_folder / "ready.csv"
        path.write_text(path.read_text().replace(",dark_mv", ",dark"))
    elif damage == "ready_cut_short":
        path = curve_folder / "ready.csv"
        lines = path.read_text().splitlines()
        lines[4] = lines[4].rsplit(",", 1)[0]
        path.write_text("\n".join(lines) + "\n")
    elif damage == "switch_in_the_high_gain":
        with open(curve_folder / "gain_switch.csv", "a") as handle:
            handle.write("tt,1,0,1\n")
    else:
        with open(curve_folder / "noise_density.csv", "a") as handle:
            handle.write("tt,2,1e6,5\n")
    done = make_plots(tmp_path)
    assert done.returncode != 0
    assert done.stderr.startswith("datasheet:")
    assert DAMAGE[damage] in done.stderr


# Sign-off values in both gains

def test_sign_off_figures_by_corner_and_gain():
    print("datasheet: sign-off rows of a whole run and of signoff sim --at gain=1")
    values = records.read_sign_off(CASES / "signoff_values.csv")
    assert datasheet.figure_at(values, "transimpedance", "tt", 0) == 71.72274
    assert datasheet.figure_at(values, "transimpedance", "tt", 1) == 81.50617
    assert datasheet.figure_at(values, "bandwidth", "tt", 1) == 291.9291
    assert datasheet.figure_at(values, "noise", "tt", 1) == 61.2
    assert records.sign_off_figure(values, "transimpedance", "tt", 1) == 81.50617


def test_a_specified_row_in_high_gain_is_not_taken_for_the_specified_gain():
    print("datasheet: transimpedance at tt gain=1.0 must not stand in for the specified gain")
    values = records.read_sign_off(CASES / "signoff_values.csv")
    values["transimpedance"] = [entry for entry in values["transimpedance"] if entry[0] != "tt"]
    with pytest.raises(records.RecordError, match="no transimpedance row at tt in gain 0"):
        datasheet.figure_at(values, "transimpedance", "tt", 0)


@pytest.mark.parametrize("quantity, corner, gain, message", [
    ("bandwidth", "ss_hot", 0, "2 values of bandwidth at ss_hot in gain 0"),
    ("bandwidth", "ff_cold", 1, "no high_gain_bandwidth row at ff_cold in gain 1"),
    ("function", "tt", 1, "'one' is not a number"),
])
def test_a_missing_ambiguous_or_garbled_sign_off_row_fails(quantity, corner, gain, message):
    print(f"datasheet: {quantity} at {corner} in gain {gain} must fail")
    values = records.read_sign_off(CASES / "signoff_values.csv")
    with pytest.raises(records.RecordError, match=message):
        datasheet.figure_at(values, quantity, corner, gain)


def test_a_row_of_two_returns_gives_the_lower():
    print("datasheet: function at tt of two returns, 71.47 and 71.48 dBohm")
    values = records.read_sign_off(CASES / "signoff_values.csv")
    assert datasheet.figure_at(values, "function", "tt", 0, min) == 71.47
    with pytest.raises(records.RecordError, match="2 values of function at tt in gain 0"):
        datasheet.figure_at(values, "function", "tt", 0)


def test_where_without_name_and_value_fails():
    print("datasheet: a where with a bare word after the corner")
    assert records.parse_where("tt ambient=0, 3sigma of 30 samples") == ("tt", {"ambient": 0})
    with pytest.raises(records.RecordError, match="not NAME=VALUE"):
        records.parse_where("tt sample3")


# Supply rejection and lidar with the gain column

def test_supply_rejection_by_gain_and_corner():
    print("datasheet: supply rejection of six corners in two gains")
    rows = datasheet.read_curves(CASES / "supply_rejection_gains.csv", ("freq_hz", "psrr_db"), datasheet.SUPPLY_CORNERS)
    assert list(rows) == [0, 1]
    assert list(rows[1]) == list(datasheet.SUPPLY_CORNERS)
    assert [point["psrr_db"] for point in rows[0]["ss_hot"]] == [14, -3]
    assert [point["psrr_db"] for point in rows[1]["ff_hot_high"]] == [10, -4]


def test_supply_rejection_without_the_crossing_in_one_gain_fails():
    print("datasheet: supply rejection without ff_hot_high in the high gain")
    with pytest.raises(records.RecordError, match="gain 1: no rows at ff_hot_high"):
        datasheet.read_curves(CASES / "supply_rejection_no_high_crossing.csv", ("freq_hz", "psrr_db"),
                              datasheet.SUPPLY_CORNERS)


def test_lidar_sets_by_gain_and_ambient():
    print("datasheet: lidar sweep of two ambients in two gains")
    sets = datasheet.lidar_sets(CASES / "lidar.csv")
    assert list(sets) == [0, 1]
    assert sorted(sets[1]) == [0, 100]
    assert [point["snr"] for point in sets[1][0]] == [2.1, 21]
    assert math.isnan(sets[0][0][0]["jitter_fixed_ps"]) and sets[1][0][0]["jitter_fixed_ps"] == 210


@pytest.mark.parametrize("case, message", [
    ("lidar_one_gain.csv", "no column gain"),
    ("lidar_gain_ambients.csv", "different ambients"),
])
def test_a_lidar_sweep_without_both_gains_fails(case, message):
    print(f"datasheet: {case} must fail")
    with pytest.raises(records.RecordError, match=message):
        datasheet.lidar_sets(CASES / case)


# Group delay

def test_group_delay_spread_keeps_to_its_band():
    print("datasheet: spread from 10 MHz to 1 GHz, ends written with six digits")
    frequency = [1e6, 9.99999e6, 1e8, 1.00000e9, 3e9]
    delay = [5000, 700, 650, 500, 100]
    assert records.delay_spread(frequency, delay) == 200
    with pytest.raises(records.RecordError, match="fewer than two"):
        records.delay_spread([1e6, 5e8, 3e9], [1, 2, 3])


def test_group_delay_legend_quotes_the_curve(tmp_path):
    print("datasheet: group delay legend spreads of 600 and 250 ps")
    write_inputs(tmp_path)
    lines = ["# generated by a test", "corner,gain,freq_hz,delay_ps"]
    for corner in records.CORNERS:
        lines += [f"{corner},0,{f:g},{d}" for f, d in ((1e6, 9000), (1e7, 900), (1e9, 300), (3e9, 50))]
        lines += [f"{corner},1,{f:g},{d}" for f, d in ((1e6, 9000), (1e7, 700), (1e8, 720), (1e9, 470))]
    (tmp_path / "curves" / "group_delay.csv").write_text("\n".join(lines) + "\n")
    labels = {}
    real_save = datasheet.save

    def keep_labels(figure, panels, *rest):
        for gain, axes in zip(records.GAINS, panels):
            labels[gain] = axes.get_legend_handles_labels()[1]
        real_save(figure, panels, *rest)

    datasheet.save = keep_labels
    try:
        datasheet.plot_group_delay(tmp_path / "curves", tmp_path)
    finally:
        datasheet.save = real_save
    assert labels[0][0] == "tt: 600 ps spread"
    assert labels[1][4] == "ff_cold: 250 ps spread"
    assert (tmp_path / "group_delay.png").stat().st_size < datasheet.SIZE_LIMIT


# Supply rejection limits and the waveforms

@pytest.fixture
def legends(monkeypatch):
    """Keep each panel's legend labels and lines while the plots are drawn and written as usual."""
    kept = []
    real_save = datasheet.save

    def keep(figure, panels, *rest):
        kept.append([dict(zip(axes.get_legend_handles_labels()[1], axes.get_legend_handles_labels()[0]))
                     for axes in panels])
        real_save(figure, panels, *rest)

    monkeypatch.setattr(datasheet, "save", keep)
    return kept


def test_supply_rejection_limits_cover_their_own_bands(tmp_path, legends):
    print("datasheet: supply rejection limits of 15, 10 and 6 dB over their bands, least rejection in the legend")
    datasheet.plot_supply(CASES / "supply_rejection_gains.csv", tmp_path)
    specified, high = legends[0]
    band = specified["15 dB, supply_rejection_band"]
    assert list(band.get_xdata()) == [1e6, 100e6] and list(band.get_ydata()) == [15, 15]
    assert list(specified["6 dB, supply_rejection_high"].get_xdata()) == [100e6, 3e9]
    assert list(high["10 dB, high_gain_supply_rejection_band"].get_ydata()) == [10, 10]
    assert list(high["6 dB, high_gain_supply_rejection_high"].get_xdata()) == [100e6, 3e9]
    assert "tt: at least 15.0 dB to 100 MHz, -3.0 dB above" in specified
    assert "ff_hot_high: at least 10.0 dB to 100 MHz, -4.0 dB above" in high
    assert (tmp_path / "supply_rejection.png").stat().st_size < datasheet.SIZE_LIMIT


def test_settling_interpolates_the_last_exit():
    print("datasheet: last exit from the 20 mV band, inside throughout, and never back inside")
    points = [{"time_us": t, "v": v} for t, v in ((1, 190), (1.4, 30), (1.42, 10), (5, 0))]
    assert datasheet.settling(points, "v", 0, 1, 5) == pytest.approx(0.41)
    assert datasheet.settling(points, "v", 0, 1.5, 5) == 0
    assert datasheet.settling(points[:2], "v", 0, 1, 5) == math.inf


def test_ambient_step_quotes_each_recovery(tmp_path, legends):
    print("datasheet: ambient step recoveries of 0.4 to 1.8 us up and half of that down")
    write_waveforms(tmp_path)
    datasheet.plot_ambient_step(tmp_path, tmp_path)
    specified, high = legends[0]
    assert "tt: recovers in 0.41 us up, 0.21 us down" in specified
    assert "ff_cold: recovers in 1.81 us up, 0.91 us down" in high
    assert "20 mV band" in specified and "2 us after each step, recovery limit" in high
    assert (tmp_path / "ambient_step.png").stat().st_size < datasheet.SIZE_LIMIT


def test_ready_marks_the_slowest_corner(tmp_path, legends):
    print("datasheet: power-up with ss_cold slowest in the specified gain and ff_cold in the high gain")
    write_waveforms(tmp_path)
    datasheet.plot_ready(tmp_path, tmp_path)
    specified, high = legends[0]
    assert "ss_cold: within 20 mV from 12.05 us, ready 2.05 us after the ramp, slowest" in specified
    assert "tt: within 20 mV from 8.05 us, ready 0.00 us after the ramp" in specified
    assert "ff_cold: within 20 mV from 13.55 us, ready 3.55 us after the ramp, slowest" in high
    assert sum(label.endswith("slowest") for label in specified) == 1
    assert specified[next(label for label in specified if label.endswith("slowest"))].get_linewidth() > 2
    assert (tmp_path / "ready.png").stat().st_size < datasheet.SIZE_LIMIT


def test_ready_without_the_settled_window_fails(tmp_path):
    print("datasheet: a power-up record that ends at 16 us")
    write_waveforms(tmp_path)
    drop_lines(tmp_path / "ready.csv", tuple(f"{corner},{gain},{t}," for corner in records.CORNERS
                                             for gain in records.GAINS for t in (17, 18)))
    with pytest.raises(records.RecordError, match="ready.csv, tt in gain 0: no points from 17 to 18 us"):
        datasheet.plot_ready(tmp_path, tmp_path)


def test_gain_switch_quotes_both_glitches_in_one_panel(tmp_path, legends):
    print("datasheet: gain switching glitches of 180 and 150 mV at tt, one panel")
    write_waveforms(tmp_path)
    datasheet.plot_gain_switch(tmp_path, tmp_path)
    assert len(legends[0]) == 1
    labels = legends[0][0]
    assert "tt: 180 mV glitch to the high gain, 150 mV back" in labels
    assert "ff_cold: 140 mV glitch to the high gain, 110 mV back" in labels
    assert "5 us after each edge, settling limit" in labels
    assert (tmp_path / "gain_switch.png").stat().st_size < datasheet.SIZE_LIMIT


def test_thinning_keeps_every_point_of_a_dense_window(tmp_path):
    print("datasheet: every tenth point of a 1 ns grid, and every point from 1 to 1.005 us")
    for corner in records.CORNERS:
        folder = curves.run_folder(tmp_path, "bench", corner, 0)
        folder.mkdir(parents=True)
        (folder / "wave.txt").write_text("".join(f" {n * 1e-9:.10e} {n * 1e-3:.10e}\n" for n in range(1021)))
    rows = curves.collect(tmp_path, "bench", "wave.txt", 1, 1e6, 1e3, 10, gains=(0,), dense=((1e-6, 1.005e-6),))
    times = [row[2] for row in rows if row[0] == "tt"]
    assert times[:3] == ["0", "0.01", "0.02"]
    assert times[100:108] == ["1", "1.001", "1.002", "1.003", "1.004", "1.005", "1.01", "1.02"]
    assert {row[1] for row in rows} == {"0"}
