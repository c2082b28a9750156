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
    copies: tuple = ()  # (cell, reason) of each other cell that takes the same width


# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------

RULES = [
    Rule("hm_core", "w_mirror", "nfet_01v8", 0.7, "area", 2.61,
         reason="MM1 of 6 units holds 15.7 um2 for the mismatch row",
         copies=(("hm_bias", "XMREPM is one unit of hm_core's MM1"),)),
    Rule("hm_core", "w_shifter", "nfet_01v8", 0.4, "gm_id", 21.6, 5.625e-6,
         reason="Mb1 unit at Ib1/4, low density keeps the slope flat over temperature",
         copies=(("hm_bias", "XMREPB is one unit of hm_core's Mb1"),)),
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


def cells(rules):
    """Every cell that a rule writes into, its own or a copy."""
    return sorted({rule.cell for rule in rules} | {cell for rule in rules for cell, _ in rule.copies})


def entries(rules, cell):
    """(name, reason) of each width in a cell's block, its own rules first."""
    own = [(rule.name, rule.reason) for rule in rules if rule.cell == cell]
    copied = [(rule.name, reason) for rule in rules for other, reason in rule.copies if other == cell]
    return own + copied


def block(entries, widths):
    lines = [BEGIN]
    for name, reason in entries:
        text = f".param {name:<10} = {widths[name]:<6.2f}"
        lines.append(f"{text} $ {reason}")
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
    for cell in cells(RULES):
        path = Path(args.ip) / f"{cell}.spice"
        written = entries(RULES, cell)
        path.write_text(rewrite(path.read_text(), block(written, widths)))
        for name, _ in written:
            print(f"{cell} {name} = {widths[name]:.2f} um")


if __name__ == "__main__":
    main()
