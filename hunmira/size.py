# ----------------------------------------------------------------------------
# size.py: device sizes from the gm/ID tables
# ----------------------------------------------------------------------------

import argparse
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hunmira import spice, tables

BEGIN = "* sizes, written by make size"
END = "* end of sizes"
GRID = 0.05


@dataclass
class Rule:
    cell: str
    name: str
    device: str
    length: float
    kind: str          # "gm_id": current and gm/ID target, "area": gate area
    value: float       # gm/ID target, or area in um2
    current: float = 0.0
    reason: str = ""


# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------

RULES = [
    Rule("hm_core", "w_mirror", "nfet_01v8", 0.7, "area", 2.61,
         reason="MM1 of 6 units holds 15.7 um2 for the mismatch row"),
    Rule("hm_core", "w_shifter", "nfet_01v8", 0.4, "gm_id", 21.6, 5.625e-6,
         reason="Mb1 unit at Ib1/4, low density keeps the slope flat over temperature"),
    Rule("hm_core", "w_cascode", "nfet_01v8", 0.5, "gm_id", 19.7, 12.5e-6,
         reason="Mc finger at 50 uA/4, low Vov keeps Y2 up at OUT = 0.5 V"),
]


def density_at(table, gm_id):
    """Current per um of width where the table reaches a gm/ID."""
    density = table["id_per_um"]
    ratio = table["gm_id"]
    # strong-inversion branch only, where gm/ID falls as density rises
    peak = int(np.argmax(ratio))
    density, ratio = density[peak:], ratio[peak:]
    if not ratio[-1] <= gm_id <= ratio[0]:
        raise ValueError(f"gm/ID {gm_id} outside the table's {ratio[-1]:.1f} to {ratio[0]:.1f}")
    return float(np.exp(np.interp(gm_id, ratio[::-1], np.log(density[::-1]))))


def width(rule, table=None):
    if rule.kind == "area":
        raw = rule.value / rule.length
    elif rule.kind == "gm_id":
        raw = rule.current / density_at(table, rule.value)
    else:
        raise ValueError(f"unknown rule kind {rule.kind}")
    return max(GRID, round(raw / GRID) * GRID)


def block(rules, widths):
    lines = [BEGIN]
    for rule in rules:
        text = f".param {rule.name:<10} = {widths[rule.name]:<6.2f}"
        lines.append(f"{text} $ {rule.reason}")
    lines.append(END)
    return "\n".join(lines)


def rewrite(text, new_block):
    pattern = re.compile(re.escape(BEGIN) + r".*?" + re.escape(END), re.S)
    if len(pattern.findall(text)) != 1:
        raise ValueError("the cell must hold exactly one block of sizes")
    return pattern.sub(lambda _: new_block, text)


def main():
    parser = argparse.ArgumentParser(description="write device sizes into the cells")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--ip", default="ip")
    args = parser.parse_args()
    widths = {}
    for rule in RULES:
        table = None
        if rule.kind == "gm_id":
            table = tables.read(tables.table_path(args.tables, rule.device, rule.length))
        widths[rule.name] = width(rule, table)
    for cell in sorted({rule.cell for rule in RULES}):
        path = Path(args.ip) / f"{cell}.spice"
        rules = [rule for rule in RULES if rule.cell == cell]
        path.write_text(rewrite(path.read_text(), block(rules, widths)))
        for rule in rules:
            print(f"{cell} {rule.name} = {widths[rule.name]:.2f} um")


if __name__ == "__main__":
    main()
