"""Tests of the datasheet's readers, tables and plots"""

import math
import shutil
import subprocess
import sys
from pathlib import Path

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
    numeric = ("amplitude_ua", "jitter_fixed_ps")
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
    print("datasheet: every third point of seven, and the last")
    for corner in records.CORNERS:
        folder = tmp_path / "spec" / "bench" / corner
        folder.mkdir(parents=True)
        (folder / "curve.txt").write_text("".join(f" {n} {10 * n}\n" for n in range(7)))
    rows = curves.collect(tmp_path, "bench", "curve.txt", 1, 1, 1, 3)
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


def test_a_missing_corner_fails():
    print("datasheet: curves without ss_hot")
    rows = [{"corner": corner} for corner in records.CORNERS if corner != "ss_hot"]
    with pytest.raises(records.RecordError, match="ss_hot"):
        datasheet.by_corner(rows, "case")


def write_inputs(folder):
    """Write a complete, small set of recorded inputs at every corner."""
    curve_files = {
        "transimpedance.csv": ("freq_hz", "zt_dbohm"),
        "noise_density.csv": ("freq_hz", "in_pa_per_rthz"),
        "coil_comparison.csv": ("freq_hz", "conventional_dbohm", "coil_dbohm"),
        "return_small.csv": ("time_ns", "vdiff_mv"),
        "overload.csv": ("time_ns", "vdiff_mv"),
    }
    (folder / "curves").mkdir()
    for name, columns in curve_files.items():
        lines = ["# generated by a test", ",".join(("corner",) + columns)]
        for corner in records.CORNERS:
            lines += [f"{corner},{scale}," + ",".join(["70"] * (len(columns) - 1)) for scale in (1, 4, 1e9)]
        (folder / "curves" / name).write_text("\n".join(lines) + "\n")
    values = ["row,where,value,unit,netlist"]
    for corner in records.CORNERS:
        for row in ("transimpedance", "bandwidth", "noise", "function", "overload_recovery"):
            values.append(f"{row},{corner},10,unit,schematic")
    (folder / "signoff_values.csv").write_text("\n".join(values) + "\n")
    supply = ["corner,freq_hz,psrr_db"] + [f"{corner},{f},10" for corner in records.CORNERS for f in (1e6, 1e9)]
    (folder / "supply_rejection.csv").write_text("\n".join(supply) + "\n")
    shutil.copy(CASES / "lidar.csv", folder / "lidar.csv")


def make_plots(folder):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "datasheet.py"), "--curves", str(folder / "curves"),
                           "--values", str(folder / "signoff_values.csv"), "--supply", str(folder / "supply_rejection.csv"),
                           "--lidar", str(folder / "lidar.csv"), "--plots", str(folder / "plots")],
                          capture_output=True, text=True)


def test_plots_are_written_and_small(tmp_path):
    print("datasheet: every plot from a complete set of inputs")
    write_inputs(tmp_path)
    done = make_plots(tmp_path)
    assert done.returncode == 0, done.stderr
    plots = sorted(path.name for path in (tmp_path / "plots").glob("*.png"))
    assert plots == ["coil_comparison.png", "lidar_jitter.png", "lidar_snr.png", "noise_density.png",
                     "overload.png", "return_small.png", "supply_rejection.png", "transimpedance.png"]
    assert all((tmp_path / "plots" / name).stat().st_size < datasheet.SIZE_LIMIT for name in plots)


@pytest.mark.parametrize("damage", ["garble_lidar", "drop_lidar", "drop_a_value_row"])
def test_damaged_inputs_fail_the_plots(tmp_path, damage):
    print(f"datasheet: {damage} must fail")
    write_inputs(tmp_path)
    if damage == "garble_lidar":
        (tmp_path / "lidar.csv").write_text("ambient_ua,amplitude_ua\n0,1,2\n")
    elif damage == "drop_lidar":
        (tmp_path / "lidar.csv").unlink()
    else:
        lines = (tmp_path / "signoff_values.csv").read_text().splitlines()
        (tmp_path / "signoff_values.csv").write_text("\n".join(line for line in lines if not line.startswith("noise,ss_cold")))
    done = make_plots(tmp_path)
    assert done.returncode != 0
    assert done.stderr.startswith("datasheet:")
