# ----------------------------------------------------------------------------
# results.py: worst-corner table of a sign-off run
# ----------------------------------------------------------------------------

import argparse
import csv
import re
from pathlib import Path

BEGIN = "<!-- results, written by python3 -m hunmira.results -->"
END = "<!-- end of results -->"


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no sign-off values at {path}: run signoff first")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    needed = {"row", "where", "value", "unit", "netlist"}
    if not rows or not needed <= set(rows[0]):
        raise ValueError(f"{path} lacks the columns {sorted(needed)}")
    for row in rows:
        row["value"] = float(row["value"])
    return rows


def worst(values, minimum=None, maximum=None):
    """The (where, value) pair with the least margin to its limits."""
    if not values:
        raise ValueError("no values to pick from")
    if minimum is None and maximum is None:
        raise ValueError("a row needs a minimum, a maximum or both")

    def margin(item):
        room = []
        if minimum is not None:
            room.append(item[1] - minimum)
        if maximum is not None:
            room.append(maximum - item[1])
        return min(room)

    return min(values, key=margin)


def extracted_cells(folder):
    """Cells whose netlist in a run's netlists folder is Magic's extraction."""
    folder = Path(folder)
    if not folder.is_dir():
        raise FileNotFoundError(f"no netlists folder at {folder}: run signoff first")
    cells = []
    for path in sorted(folder.glob("*.spice")):
        with path.open() as handle:
            if "extracted by Magic" in handle.readline():
                cells.append(path.stem)
    return cells


def netlist_text(label, extracted, figure=""):
    # signoff keeps the label "schematic" where an extracted cell runs among schematic ones
    cells = label
    if label == "schematic" and extracted:
        cells = f"{', '.join(extracted)} extracted, other cells schematic"
    if figure.startswith("model."):
        return f"model, from block runs ({cells})"
    return cells


def table(rows, limits, extracted=()):
    lines = ["| Row | Limit | Worst | Corner | Netlist |", "|---|---|---|---|---|"]
    for name, limit in limits.items():
        picked = [r for r in rows if r["row"] == name]
        if not picked:
            lines.append(f"| {name} | {limit['text']} | not run | | |")
            continue
        where, value = worst([(r["where"], r["value"]) for r in picked], limit.get("min"), limit.get("max"))
        source = next(r for r in picked if r["where"] == where)
        shown = f"{value:.4g} {source['unit']}".strip()
        netlist = netlist_text(source["netlist"], extracted, limit.get("figure", ""))
        lines.append(f"| {name} | {limit['text']} | {shown} | {where} | {netlist} |")
    return "\n".join(lines)


def read_limits(path):
    import tomllib
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    limits = {}
    for spec in config.get("spec", []):
        bounds = []
        if "min" in spec:
            bounds.append(f"at least {spec['min']}")
        if "max" in spec:
            bounds.append(f"at most {spec['max']}")
        limits[spec["name"]] = {"text": ", ".join(bounds), "figure": spec["figure"],
                                **{k: spec[k] for k in ("min", "max") if k in spec}}
    return limits


def rewrite(text, new_table, run):
    pattern = re.compile(re.escape(BEGIN) + r".*?" + re.escape(END), re.S)
    if len(pattern.findall(text)) != 1:
        raise ValueError("the README must hold exactly one results block")
    body = f"{BEGIN}\n{new_table}\n\nFrom {run}.\n{END}"
    return pattern.sub(lambda _: body, text)


def main():
    parser = argparse.ArgumentParser(description="write the worst-corner table into the README")
    parser.add_argument("--values", default="build/signoff/hunmira/spec/values.csv")
    parser.add_argument("--netlists", default="build/signoff/hunmira/netlists")
    parser.add_argument("--limits", default="signoff/hunmira.limits.toml")
    parser.add_argument("--run", required=True, help="words naming the run, printed under the table")
    parser.add_argument("--readme", default="README.md")
    args = parser.parse_args()
    text = table(read_values(args.values), read_limits(args.limits), extracted_cells(args.netlists))
    readme = Path(args.readme)
    readme.write_text(rewrite(readme.read_text(), text, args.run))


if __name__ == "__main__":
    main()
