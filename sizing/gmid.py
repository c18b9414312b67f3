#!/usr/bin/env python3
"""gm/ID tables for the lv devices"""

import argparse
import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.interpolate import interp1d

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
LENGTHS_UM = (0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0)
TABLE_CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
WIDTH_UM = 10.0
VDS = 0.6
COLUMNS = ("corner", "device", "l_um", "vgs", "id_per_um", "gm_id", "ft_ghz", "gm_gds", "cgg_ff_per_um", "cgd_ff_per_um")
# ngspice's cgg of the PSP model leaves out the overlap capacitances, so they are saved and added
CAPACITANCES = ("cgg", "cgdol", "cgsol")
OUT = Path(__file__).resolve().parent.parent / "build" / "sizing"


def deck(device, corner, length):
    sign = -1 if "pmos" in device else 1
    area, perimeter = WIDTH_UM * 0.34, 2 * (WIDTH_UM + 0.34)
    probe = f"@n.xm1.n{device}"
    saved = " ".join(f"{probe}[{name}]" for name in ("ids", "gm", "gds") + CAPACITANCES)
    return f"""* gm/ID sweep {device} {corner} L={length}u
{kit.model_lines(corner)}
vd d 0 {sign * VDS}
vg g 0 0
XM1 d g 0 0 {device} w={WIDTH_UM}u l={length}u ng=1 as={area}p ad={area}p ps={perimeter}u pd={perimeter}u
.save {saved}
.control
dc vg 0 {sign * 1.2} {sign * 0.01}
wrdata sweep.txt {saved}
.endc
.end
"""


def sweep(device, corner, length):
    folder = OUT / "runs" / f"{device}_{corner}_{length}"
    kit.run(deck(device, corner, length), folder)
    data = np.loadtxt(folder / "sweep.txt")
    vgs, ids, gm, gds, intrinsic, overlap_drain, overlap_source = (np.abs(data[:, n]) for n in (0, 1, 3, 5, 7, 9, 11))
    cgg = intrinsic + overlap_drain + overlap_source
    keep = ids > 1e-9 * WIDTH_UM
    vgs, ids, gm, gds, cgg, cgd = vgs[keep], ids[keep], gm[keep], gds[keep], cgg[keep], overlap_drain[keep]
    return [dict(corner=corner, device=device, l_um=length, vgs=round(v, 4), id_per_um=i / WIDTH_UM, gm_id=g / i,
                 ft_ghz=g / (2 * np.pi * c) / 1e9, gm_gds=g / d, cgg_ff_per_um=c / WIDTH_UM * 1e15, cgd_ff_per_um=o / WIDTH_UM * 1e15)
            for v, i, g, d, c, o in zip(vgs, ids, gm, gds, cgg, cgd)]


def load(device):
    """Read one device's table as a list of dicts of floats."""
    path = OUT / f"{device}.csv"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: run sizing/gmid.py first")
    with open(path) as handle:
        return [{key: value if key in ("corner", "device") else float(value) for key, value in row.items()} for row in csv.DictReader(handle)]


def lookup(device, corner, length, gm_id, key):
    """Interpolate one column at a gm/ID, for one corner and a tabulated length."""
    rows = [row for row in load(device) if row["corner"] == corner and abs(row["l_um"] - length) < 1e-9]
    if not rows:
        raise KeyError(f"no table for {device} at {corner}, L = {length} um")
    ratio = np.array([row["gm_id"] for row in rows])
    values = np.array([row[key] for row in rows])
    # Keep the monotonic part from strong inversion up to the weak-inversion peak
    order = np.argsort(ratio)
    return float(interp1d(ratio[order], values[order], bounds_error=True)(gm_id))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    OUT.mkdir(parents=True, exist_ok=True)
    jobs = [(device, corner, length) for device in DEVICES for corner in TABLE_CORNERS for length in LENGTHS_UM]

    # Sweep every device, corner and length
    print(f"gmid: {len(jobs)} sweeps on {args.jobs} workers")
    with ThreadPoolExecutor(args.jobs) as pool:
        tables = list(pool.map(lambda job: sweep(*job), jobs))

    # Write one table per device
    for device in DEVICES:
        rows = [row for table, job in zip(tables, jobs) if job[0] == device for row in table]
        with open(OUT / f"{device}.csv", "w", newline="") as handle:
            writer = csv.DictWriter(handle, COLUMNS)
            writer.writeheader()
            writer.writerows(rows)
        print(f"gmid: wrote {OUT / (device + '.csv')} ({len(rows)} points)")

    # Print the points that the circuits are sized from
    for device in DEVICES:
        for corner in ("tt", "ss_cold"):
            for length, target in ((0.13, 9), (0.13, 17), (0.5, 17)):
                density = lookup(device, corner, length, target, "id_per_um")
                ft = lookup(device, corner, length, target, "ft_ghz")
                cgg = lookup(device, corner, length, target, "cgg_ff_per_um")
                cgd = lookup(device, corner, length, target, "cgd_ff_per_um")
                print(f"gmid: {device} {corner} L={length} gm/ID={target}: {density * 1e6:.2f} uA/um, fT {ft:.1f} GHz, "
                      f"Cgg {cgg:.2f} fF/um, Cgd {cgd:.2f} fF/um")


if __name__ == "__main__":
    main()
