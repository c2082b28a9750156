# ----------------------------------------------------------------------------
# tables.py: gm/ID, ft and delay tables from ngspice sweeps
# ----------------------------------------------------------------------------

import argparse
import math
from pathlib import Path

import numpy as np

from hunmira import spice

# devices and the lengths the cells use
LENGTHS = {
    "nfet_01v8": [0.4, 0.5, 0.7, 1.0],
    "pfet_01v8": [0.5, 1.5],
}
WIDTH = 10.0
VDS = 0.9
SUPPLY = 1.8
COLUMNS = ["vgs", "id_per_um", "gm_id", "ft_hz", "delay_s"]


def deck(device, length, corner="tt"):
    kit = spice.pdk_root()
    model = f"sky130_fd_pr__{device}"
    instance = f"@m.xm.m{model}"
    area = f"ad={0.29 * WIDTH:.3f} as={0.29 * WIDTH:.3f} pd={2 * (WIDTH + 0.29):.2f} ps={2 * (WIDTH + 0.29):.2f}"
    if device.startswith("n"):
        body = f"XM d g 0 0 {model} w={WIDTH} l={length} {area}\nVD d 0 {VDS}\nVG g 0 0"
    else:
        body = (f"XM d g s s {model} w={WIDTH} l={length} {area}\n"
                f"VS s 0 {SUPPLY}\nVD d 0 {SUPPLY - VDS}\nVG g 0 {SUPPLY}")
    return f"""* {device} L={length} sweep
.lib {kit}/libs.tech/combined/sky130.lib.spice {corner}
.temp 27
{body}
.control
save {instance}[id] {instance}[gm] {instance}[cgg]
dc VG 0 {SUPPLY} 0.01
wrdata sweep.txt {instance}[id] {instance}[gm] {instance}[cgg]
.endc
.end
"""


def reduce(device, raw):
    """Turn the raw sweep into table columns, dropping leakage-level points."""
    vg = raw["x"]
    current = np.abs(raw["id"])
    vgs = vg if device.startswith("n") else SUPPLY - vg
    keep = current > 1e-9 * WIDTH
    current = current[keep]
    gm = np.abs(raw["gm"][keep])
    cgg = np.abs(raw["cgg"][keep])
    if keep.sum() < 10:
        raise spice.SpiceError(f"{device}: too few conducting points in the sweep")
    order = np.argsort(current)
    return {
        "vgs": vgs[keep][order],
        "id_per_um": current[order] / WIDTH,
        "gm_id": gm[order] / current[order],
        "ft_hz": gm[order] / (2 * math.pi * cgg[order]),
        "delay_s": cgg[order] * SUPPLY / current[order],
    }


def write(path, columns):
    header = ",".join(COLUMNS)
    data = np.column_stack([columns[name] for name in COLUMNS])
    np.savetxt(path, data, delimiter=",", header=header, comments="", fmt="%.6e")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise spice.SpiceError(f"missing table {path}: run make tables")
    with path.open() as handle:
        header = handle.readline().strip().split(",")
    if header != COLUMNS:
        raise spice.SpiceError(f"{path}: unexpected header {header}")
    data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if data.shape[1] != len(COLUMNS) or data.shape[0] < 10:
        raise spice.SpiceError(f"{path}: garbled table of shape {data.shape}")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def table_path(folder, device, length):
    return Path(folder) / f"{device}_L{length:g}.csv"


def main():
    parser = argparse.ArgumentParser(description="gm/ID tables from ngspice sweeps")
    parser.add_argument("--out", default="build/tables")
    args = parser.parse_args()
    out = Path(args.out)
    for device, lengths in LENGTHS.items():
        for length in lengths:
            folder = out / "runs" / f"{device}_L{length:g}"
            spice.run(deck(device, length), folder)
            raw = spice.table(folder / "sweep.txt", ["id", "gm", "cgg"])
            write(table_path(out, device, length), reduce(device, raw))
            print(f"{device} L={length:g}: {table_path(out, device, length)}")


if __name__ == "__main__":
    main()
