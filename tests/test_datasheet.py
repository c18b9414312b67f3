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
    assert plots == ["coil_comparison.png", "group_delay.png", "lidar_jitter.png", "lidar_snr.png",
                     "noise_density.png", "overload.png", "return_small.png", "supply_rejection.png",
                     "transimpedance.png"]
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
