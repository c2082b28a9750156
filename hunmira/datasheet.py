# ----------------------------------------------------------------------------
# datasheet.py: channel datasheet from a sign-off run
# ----------------------------------------------------------------------------

import argparse
import csv
import datetime
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import gdstk
import numpy as np

from hunmira import model, results, spice

TRIP_CORNER = "ss"
LEAVES      = ("hm_core", "hm_iv", "hm_comp", "hm_bias")
WATCHED     = ("ip", "bench", "hunmira", "signoff")
MODEL_BENCH = "model"

TRANSFER_COLUMNS = ["iin_ua", "iout_ua", "error_pct", "mm1_triode", "mm2_triode"]
RESPONSE_COLUMNS = ["frequency_hz", "transistors", "model"]
WAVE_COLUMNS     = ["sns", "vth", "comp", "iout"]

# unit of a model parameter by the end of its name, longest first
UNITS = (
    ("_pa_rthz", "pA/rtHz"),
    ("_per_ma",  "1/mA"),
    ("_kohm",    "kOhm"),
    ("_mhz",     "MHz"),
    ("_khz",     "kHz"),
    ("_pct",     "%"),
    ("_ua",      "uA"),
    ("_us",      "uS"),
    ("_ff",      "fF"),
    ("_ns",      "ns"),
    ("_na",      "nA"),
)

COMPARED = ("model_bw_mhz", "transistor_bw_mhz", "bw_error_pct", "delay_predicted_ns", "delay_transistor_ns")
NOISE    = "noise_estimate"
BAND     = ("noise_band_low_khz", "noise_band_high_mhz")
TRIODE   = {"MM1": "mm1", "MM2": "mm2"}
MISMATCH = (("transmission_error_sigma",      "Transmission error sigma at 50 uA"),
            ("comparator_offset_sigma_low",  "Comparator offset sigma at VTH = 0.45 V"),
            ("comparator_offset_sigma_mid",  "Comparator offset sigma at VTH = 1.0 V"),
            ("comparator_offset_sigma_high", "Comparator offset sigma at VTH = VDD - 0.1 V"))

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class DatasheetError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

@dataclass
class Row:
    name: str
    bench: str
    unit: str
    minimum: float = None
    maximum: float = None
    stretch: bool = False
    samples: int = 0
    own: bool = False

    @property
    def limit(self):
        bounds = []
        if self.minimum is not None:
            bounds.append(f"at least {self.minimum:g}")
        if self.maximum is not None:
            bounds.append(f"at most {self.maximum:g}")
        text = ", ".join(bounds) + (f" {self.unit}" if self.unit else "")
        return text + " (stretch)" if self.stretch else text


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float


@dataclass
class Config:
    path: Path
    corners: list
    rows: list


def load_toml(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no configuration at {path}")
    with path.open("rb") as handle:
        try:
            return tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{path}: {error}") from None


def read_config(path):
    """Corners and [[spec]] rows, the included limits first, then the own rows."""
    path = Path(path)
    own = load_toml(path)
    included = own.get("include", [])
    included = [included] if isinstance(included, str) else included
    parts = [(load_toml(name), False) for name in included] + [(own, True)]

    corners, rows = [], []
    for settings, is_own in parts:
        for corner in settings.get("corner", []):
            corners.append(Corner(corner["name"], float(corner["vdd"]), float(corner["temp"])))
        for spec in settings.get("spec", []):
            if "." not in spec.get("figure", ""):
                raise DatasheetError(f"row {spec['name']} names no bench figure")
            rows.append(Row(spec["name"], spec["figure"].split(".")[0], spec.get("unit", ""),
                            spec.get("min"), spec.get("max"), spec.get("stretch", False),
                            spec.get("samples", 0), is_own))
    if not corners:
        raise DatasheetError(f"{path} and its includes hold no [[corner]]")
    if TRIP_CORNER not in [corner.name for corner in corners]:
        raise DatasheetError(f"no corner {TRIP_CORNER} for the trip waveform")
    return Config(path, corners, rows)


# ----------------------------------------------------------------------------
# Records of the run
# ----------------------------------------------------------------------------

def read_csv(path, columns):
    """A model record as columns of floats. A missing file, another header,
    a short line or a value that is not a finite number fails."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing {path}")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != columns:
        raise DatasheetError(f"{path} has the header {lines[0] if lines else 'none'}, not {columns}")
    if len(lines) < 3:
        raise DatasheetError(f"{path} holds fewer than two points")
    data = []
    for number, line in enumerate(lines[1:], 2):
        try:
            values = [float(text) for text in line]
        except ValueError:
            raise DatasheetError(f"{path} line {number}: unreadable {line}") from None
        if len(values) != len(columns) or not all(map(math.isfinite, values)):
            raise DatasheetError(f"{path} line {number}: {line}")
        data.append(values)
    table = np.array(data)
    return {name: table[:, index] for index, name in enumerate(columns)}


def read_figures(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing {path}")
    try:
        figures = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not isinstance(figures, dict) or not figures:
        raise DatasheetError(f"{path} holds no parameters")
    for name, value in figures.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DatasheetError(f"{path}: {name} is {value!r}, not a number")
    return figures


@dataclass
class Model:
    transfer: dict
    response: dict
    figures: dict


def read_models(run, corners):
    models = {}
    for corner in corners:
        folder = Path(run) / "spec" / MODEL_BENCH / corner.name
        if not folder.is_dir():
            raise DatasheetError(f"no model records for {corner.name} at {folder}")
        transfer = read_csv(folder / "transfer.csv", TRANSFER_COLUMNS)
        for name in ("mm1_triode", "mm2_triode"):
            if not np.all(np.isin(transfer[name], (0, 1))):
                raise DatasheetError(f"{folder / 'transfer.csv'}: {name} holds values other than 0 and 1")
        response = read_csv(folder / "response.csv", RESPONSE_COLUMNS)
        models[corner.name] = Model(transfer, response, read_figures(folder / "figures.json"))
    return models


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.lower())
    if not match:
        raise DatasheetError(f"unreadable SPICE number {text!r}")
    return float(match[1]) * SCALE.get(match[2], 1)


def source_points(deck):
    """(time, current) of the PWL of IIN in a deck."""
    match = re.search(r"(?im)^IIN\s+\S+\s+\S+\s+pwl\s*\(([^)]*)\)", deck)
    if not match:
        raise DatasheetError("the main deck has no PWL source IIN")
    numbers = [spice_number(word) for word in match[1].split()]
    if len(numbers) < 4 or len(numbers) % 2:
        raise DatasheetError(f"the PWL of IIN has {len(numbers)} numbers")
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def read_wave(run):
    folder = Path(run) / "spec" / "main" / TRIP_CORNER
    deck = folder / "run.sp"
    if not deck.is_file():
        raise DatasheetError(f"no main deck at {deck}")
    try:
        wave = spice.table(folder / "main_wave.txt", WAVE_COLUMNS)
    except spice.SpiceError as error:
        raise DatasheetError(str(error)) from None
    times, currents = source_points(deck.read_text())
    wave["iin"] = np.interp(wave["x"], times, currents)
    return wave


def read_trip_points(run, corners):
    """Trip error of each mode at each corner, from the benches' own logs,
    which print it at corners where no row judges it."""
    points = {}
    for bench, name, label in TRIP_POINTS:
        for corner in corners:
            log = Path(run) / "spec" / bench / corner.name / "run.log"
            if not log.is_file():
                raise DatasheetError(f"no {bench} run at {corner.name}: {log}")
            try:
                found = spice.figures(log.read_text())
            except spice.SpiceError as error:
                raise DatasheetError(str(error)) from None
            if name not in found:
                raise DatasheetError(f"{log} prints no {name}")
            points.setdefault(label, []).append(found[name])
    return points


def trip_rows(points):
    return [[label, *(f"{value:+.2f}" for value in values)] for label, values in points.items()]


# ----------------------------------------------------------------------------
# Results per corner
# ----------------------------------------------------------------------------

def read_values(run):
    try:
        return results.read_values(Path(run) / "spec" / "values.csv")
    except (FileNotFoundError, ValueError, KeyError) as error:
        raise DatasheetError(f"values.csv: {error}") from None


def corner_of(where):
    return re.split(r"[\s,]", where.strip(), maxsplit=1)[0]


def pick(row, values):
    """The shown (value, note) of one row at one corner: the worst of its
    values against the row's limits, with the sample statistic if any."""
    where, value = results.worst([(item["where"], item["value"]) for item in values], row.minimum, row.maximum)
    if "," in where:
        return value, where.split(",", 1)[1].strip()
    if len(values) > 1:
        return value, f"worst of {len(values)}"
    return value, ""


def number(value):
    """Four significant digits, with no exponent between 1e-3 and 1e7."""
    if 1e4 <= abs(value) < 1e7:
        return f"{value:.0f}"
    return f"{value:.4g}"


def cell_text(value, note):
    return f"{number(value)} ({note})" if note else number(value)


def bench_cells(run, bench):
    """Subcircuits that a bench ran, from its cells.spice files."""
    files = sorted((Path(run) / "spec" / bench).glob("*/cells.spice"))
    if not files:
        raise DatasheetError(f"no cells.spice of bench {bench} under {Path(run) / 'spec' / bench}")
    names = set()
    for path in files:
        names |= {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", path.read_text())}
    return names


def netlist_of(run, row, values, extracted):
    if row.bench == MODEL_BENCH:
        return "model"
    labels = sorted({item["netlist"] for item in values})
    if len(labels) != 1:
        raise DatasheetError(f"row {row.name} has the netlists {labels}")
    held = bench_cells(run, row.bench)
    return results.netlist_text(labels[0], [cell for cell in extracted if cell.lower() in held])


def result_rows(run, config, values, extracted):
    """A line of cells for every row: name, limit, a cell a corner, netlist."""
    names = [corner.name for corner in config.corners]
    known = {row.name for row in config.rows}
    for item in values:
        if item["row"] not in known:
            raise DatasheetError(f"values.csv holds row {item['row']}, which the configuration lacks")
        if corner_of(item["where"]) not in names:
            raise DatasheetError(f"values.csv: row {item['row']} at {item['where']!r}, no corner of the configuration")
    lines = []
    for row in config.rows:
        found = [item for item in values if item["row"] == row.name]
        cells = []
        for name in names:
            here = [item for item in found if corner_of(item["where"]) == name]
            cells.append(cell_text(*pick(row, here)) if here else "not run")
        netlist = netlist_of(run, row, found, extracted) if found else ""
        lines.append([row.name, row.limit, *cells, netlist])
    return lines


def mismatch_rows(values):
    lines = []
    for name, words in MISMATCH:
        found = [item for item in values if item["row"] == name]
        if not found:
            lines.append([words, "not run", "this run"])
            continue
        if len(found) != 1 or "," not in found[0]["where"]:
            raise DatasheetError(f"row {name} holds {len(found)} values, not one sample statistic")
        item = found[0]
        count = re.search(r"of (\d+) samples", item["where"])
        if not count:
            raise DatasheetError(f"row {name}: no sample count in {item['where']!r}")
        lines.append([words, f"{item['value']:.3g} {item['unit']}",
                      f"{count[1]} samples at {corner_of(item['where'])}, this run"])
    return lines


RECORDED = (("Transmission error sigma at 50 uA",               "%",  "make mismatch"),
            ("Comparator offset sigma at VTH = 1.0 V",          "mV", "make mismatch"),
            ("Trip point sigma in current mode at ITH = 50 uA", "%",  "make trip"))


def recorded_mismatch(readme):
    """The 200-sample sigmas of make mismatch and make trip, as the README
    records them."""
    path = Path(readme)
    if not path.is_file():
        raise DatasheetError(f"no {path} for the recorded 200-sample figures")
    rows = []
    for figure, unit, command in RECORDED:
        lines = [line for line in path.read_text().splitlines()
                 if line.startswith(f"| {figure} |") and "200 samples" in line and command in line]
        if len(lines) != 1:
            raise DatasheetError(f"{path} holds {len(lines)} table lines of the 200-sample {figure}, not one")
        value = re.search(rf"\|\s*([\d.]+) {unit}\s*\|", lines[0])
        if not value:
            raise DatasheetError(f"{path}: no value in {unit} in {lines[0]!r}")
        rows.append([figure, f"{value[1]} {unit}", f"200 samples at tt, {command}"])
    return rows


# ----------------------------------------------------------------------------
# Model figures
# ----------------------------------------------------------------------------

def unit_of(name):
    for suffix, unit in UNITS:
        if name.endswith(suffix):
            return unit
    return ""


def triode_rows(models, corners):
    lines = []
    for corner in corners:
        transfer, figures = models[corner.name].transfer, models[corner.name].figures
        cells = [corner.name]
        for device, prefix in TRIODE.items():
            start = model.triode_from(transfer["iin_ua"], transfer[f"{prefix}_triode"])
            recorded = figures.get(f"{prefix}_triode_from_ua")
            if (start is None) != (recorded is None) or start is not None and abs(start - recorded) > 1e-6:
                raise DatasheetError(f"{device} at {corner.name}: transfer.csv gives {start} uA, figures.json {recorded} uA")
            cells.append("not in triode at the top" if start is None else f"{start:g}")
        lines.append(cells)
    return lines


def shown_parameters(models, corners):
    """Names of the parameter table: every corner's, less those shown elsewhere."""
    left_out = {*COMPARED, *BAND} | {f"{prefix}_triode_from_ua" for prefix in TRIODE.values()}
    names = None
    for corner in corners:
        here = [name for name in models[corner.name].figures if name not in left_out]
        if names is not None and set(here) != set(names):
            raise DatasheetError(f"the model parameters at {corner.name} differ from {corners[0].name}'s: "
                                 f"{sorted(set(here) ^ set(names))}")
        names = names or here
    return names


def parameter_rows(models, corners, names):
    return [[name, unit_of(name), *(number(models[corner.name].figures[name]) for corner in corners)]
            for name in names]


def band(models, corners):
    bands = {tuple(models[corner.name].figures.get(name) for name in BAND) for corner in corners}
    if len(bands) != 1 or None in next(iter(bands)):
        raise DatasheetError(f"the noise band is not one pair of {BAND} over the corners")
    return next(iter(bands))


def compared_rows(models, corners):
    return [[corner.name, *(number(models[corner.name].figures[name]) for name in COMPARED)] for corner in corners]


# ----------------------------------------------------------------------------
# Run description
# ----------------------------------------------------------------------------

@dataclass
class RunInfo:
    folder: Path
    command: str
    commit: str
    dirty: list
    date: str
    verdict: str = None
    changed: list = field(default_factory=list)


def git(*words):
    try:
        done = subprocess.run(["git", *words], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git {' '.join(words)} failed: {error}") from None
    return done.stdout


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def describe_run(run, command):
    run = Path(run)
    commit = git("rev-parse", "--short", "HEAD").strip()
    dirty = sorted(line[3:] for line in git("status", "--porcelain", "--", *WATCHED).splitlines())
    report = run / "report.json"
    if not report.is_file():
        stamp = (run / "spec" / "values.csv").stat().st_mtime
        return RunInfo(run, "", commit, dirty, datetime.date.fromtimestamp(stamp).isoformat())
    try:
        data = json.loads(report.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{report}: {error}") from None
    if "verdict" not in data:
        raise DatasheetError(f"{report} holds no verdict")

    # The layout and extraction under build/ are rewritten byte for byte
    # differently by every build, so only the source folders are compared.
    changed = [name for name, digest in data.get("inputs", {}).items()
               if name.split("/")[0] in WATCHED and (not Path(name).is_file() or sha256(name) != digest)]
    date = datetime.date.fromtimestamp(report.stat().st_mtime).isoformat()
    return RunInfo(run, command, commit, dirty, date, f"SIGNOFF {data['verdict']}", sorted(changed))


def run_name(info):
    """A few words naming the run, for captions and plots."""
    kind = "sign-off run" if info.verdict else "run"
    dirty = " with uncommitted changes" if info.dirty else ""
    return f"{kind} of commit {info.commit}{dirty}, {info.date}"


def run_words(info):
    tree = f"commit {info.commit}"
    if info.dirty:
        tree += f" with uncommitted changes to {', '.join(info.dirty)}"
    if info.verdict is None:
        words = (f"the run in {info.folder} from {tree}, dated {info.date} by its values.csv, "
                 f"which holds no report.json and so no verdict")
    else:
        words = f"the sign-off run ``{info.command}`` in {info.folder} from {tree}, dated {info.date}, verdict {info.verdict}"
    if info.changed:
        words += f" (changed since the run: {', '.join(info.changed)})"
    return words


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def plotting():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    pyplot.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return pyplot


def save(pyplot, figure, path, stamp):
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.text(0.995, 0.005, stamp, ha="right", va="bottom", fontsize=6, color="0.4")
    figure.savefig(path, dpi=100, metadata={"Software": None})
    pyplot.close(figure)


def plot_transfer(models, corners, path, stamp):
    pyplot = plotting()
    figure, axes = pyplot.subplots(figsize=(6, 3.4))
    for corner in corners:
        transfer = models[corner.name].transfer
        axes.plot(transfer["iin_ua"], transfer["error_pct"], label=corner.name)
    axes.axhline(0, color="black", linewidth=0.6)
    axes.set_xlabel("input current (uA)")
    axes.set_ylabel("(Iout - Iin)/Iin (%)")
    axes.set_xlim(5, 100)
    axes.legend()
    save(pyplot, figure, path, stamp)


def plot_response(models, corners, path, stamp):
    pyplot = plotting()
    figure, axes = pyplot.subplots(figsize=(6, 3.4))
    for corner in corners:
        response = models[corner.name].response
        line, = axes.semilogx(response["frequency_hz"], 20 * np.log10(response["transistors"]), label=corner.name)
        axes.semilogx(response["frequency_hz"], 20 * np.log10(response["model"]), "--", color=line.get_color())
    axes.set_xlim(min(models[corner.name].response["frequency_hz"][0] for corner in corners),
                  max(models[corner.name].response["frequency_hz"][-1] for corner in corners))
    axes.axvline(50e6, color="black", linewidth=0.8, linestyle=":")
    axes.text(52e6, 0.05, "50 MHz", transform=axes.get_xaxis_transform())
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|Iout/Iin| (dB)")
    axes.set_ylim(-12, 2)
    axes.legend(title="solid: transistors, dashed: model", loc="lower left")
    save(pyplot, figure, path, stamp)


def plot_trip(wave, path, stamp):
    pyplot = plotting()
    figure, (currents, voltages, comp) = pyplot.subplots(3, 1, sharex=True, figsize=(6, 4.6),
                                                          gridspec_kw={"height_ratios": [3, 3, 2]})
    time = wave["x"] * 1e6
    currents.plot(time, wave["iin"] * 1e6, label="Iin (source setting)")
    currents.plot(time, wave["iout"] * 1e6, label="Iout")
    currents.set_ylabel("current (uA)")
    currents.legend()
    voltages.plot(time, wave["sns"], label="SNS")
    voltages.plot(time, wave["vth"], label="VTH")
    voltages.set_ylabel("voltage (V)")
    voltages.legend()
    comp.plot(time, wave["comp"], color="black")
    comp.set_ylabel("COMP (V)")
    comp.set_xlabel("time (us)")
    save(pyplot, figure, path, stamp)


def plot_modes(points, corners, limits, path, stamp):
    pyplot = plotting()
    figure, axes = pyplot.subplots(figsize=(6, 3.2))
    positions = np.arange(len(corners))
    width = 0.8 / len(points)
    for index, (label, values) in enumerate(points.items()):
        axes.bar(positions + (index - (len(points) - 1) / 2) * width, values, width, label=label)
    for limit, style, label in limits:
        axes.axhline(limit, color="black", linewidth=0.7, linestyle=style, label=label)
        axes.axhline(-limit, color="black", linewidth=0.7, linestyle=style)
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set_xticks(positions, [corner.name for corner in corners])
    axes.set_ylabel("trip current error (%)")
    axes.legend(loc="upper left", fontsize=7)
    save(pyplot, figure, path, stamp)


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def escape(text):
    """Text that RST shows as written: no substitution, emphasis or reference."""
    text = re.sub(r"([|*`\\])", r"\\\1", str(text))
    return re.sub(r"_(?=\s|$)", r"\\_", text)


def title(text, rule, number=None):
    if number is not None:
        text = f"{number}. {text}" if isinstance(number, int) else f"{number} {text}"
    return ["", text, rule * len(text), ""]


def table(header, rows):
    """An RST simple table, columns as wide as their longest cell."""
    for row in rows:
        if len(row) != len(header):
            raise DatasheetError(f"table line {row} has {len(row)} cells, not {len(header)}")
        if not row[0]:
            raise DatasheetError(f"table line {row} has an empty first cell")
    header, rows = [escape(cell) for cell in header], [[escape(cell) for cell in row] for row in rows]
    widths = [max(len(line[column]) for line in [header, *rows]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(header), rule, *(line(row) for row in rows), rule, ""]


def figure(name, caption):
    return [f".. figure:: {name}", "", f"   {escape(caption)}", ""]


DIAGRAM = r"""
::

                                   VDD
                                    |
                              +-----------+
                              |   hm_iv   |---- RTH (to VTH in current mode)
                              |  10 kOhm  |
                              +-----------+
                                    |
                                    +--- SNS ---> INN +---------+
                                    |                 | hm_comp |---> COMP
                                   OUT   VTH ---> INP |         |
                                    |                 +---------+
                              +-----------+                ^
   IN ---------+------------->|  hm_core  |                |
               |              +-----------+                |
               |                 ^   ^   ^                 |
               |               IB1  IB2  VCAS              |
               |                 |   |   |                 |
               |              +-----------+                |
               +--- clamp ----|  hm_bias  |---- NBIAS -----+
                              +-----------+
                                  ^     ^
                                IREF    EN
"""

PINS = [
    ["VDD", "supply", "supply, 1.62 to 1.98 V"],
    ["VSS", "supply", "ground"],
    ["EN", "input", "static enable, active high"],
    ["IREF", "input", "10 uA bias reference, flowing into the pin"],
    ["IN", "input", "sense current of 5 to 100 uA, flowing into the pin"],
    ["VTH", "input", "comparator threshold, referred to VDD"],
    ["COMP", "output", "high while SNS is below VTH"],
    ["OUT", "output", "core output current, into SNS"],
    ["SNS", "output", "resistor node, at VDD - R x Iout"],
    ["RTH", "analog", "low end of the replica resistor, tied to VTH in current mode, open in voltage mode"],
]

# strapping of the two threshold modes
MODES = [
    ["Voltage", "open", "driven as a voltage", "(VDD - VTH)/R", "follows R's corner and temperature"],
    ["Current", "tied to VTH", "ITH sunk from VTH and RTH", "ITH x Rth/R", "follows the match of Rth to R"],
]

# figures of the trip point in each mode, by bench
TRIP_POINTS = (("main",     "trip_error_pct", "voltage mode, 50 uA"),
               ("main_ith", "trip_50u_pct",   "current mode, 50 uA"),
               ("main_ith", "trip_10u_pct",   "current mode, 10 uA"))


def document(config, info, result_lines, models, mismatch, pending, plots, leaves, trips):
    corners = config.corners
    names = [corner.name for corner in corners]
    vdd = [corner.vdd for corner in corners]
    temp = [corner.temp for corner in corners]
    disabled = next((row for row in config.rows if row.name == "input_voltage_disabled"), None)
    if disabled is None or disabled.maximum is None or disabled.unit != "mV":
        raise DatasheetError("the configuration has no row input_voltage_disabled with a maximum in mV")
    low, high = band(models, corners)
    parameters = shown_parameters(models, corners)
    plain = [name for name in parameters if not name.startswith(NOISE)]
    noise = [name for name in parameters if name.startswith(NOISE)]
    source, short = run_words(info), run_name(info)

    text = [
        ".. Generated by hunmira/datasheet.py through make datasheet, do not edit.",
        f"   From {source}.",
    ]
    heading = "Hunmira current-sense channel"
    text += ["", "=" * len(heading), heading, "=" * len(heading), ""]
    text += title("Description", "=", 1)
    text += [
        "Hunmira is a current-sense channel on SKY130 for the peak-current-mode controller of a buck",
        "converter. A sense current of 5 to 100 uA flows into IN and is copied by a current mirror into a",
        "10 kOhm res_high_po resistor from VDD. The mirror's ratio and Ib2 make up the current that the",
        "specified 100 kOhm source shunt takes at V(IN), so Iin in every error row is the source's",
        "setting, and a source of higher impedance reads high by that share, V(IN)/100 kOhm over Iin.",
        "A two-stage continuous-time comparator drives COMP high while the resistor node SNS lies below",
        "the threshold VTH, that is while the sense current exceeds the threshold current. The mirror is",
        "designed to hold IN below 200 mV at 100 uA and to pass 50 MHz of small-signal bandwidth at every",
        "corner.",
        "",
        "Both mirror devices, MM1 and MM2, work in triode. On the input side the diode-connected level",
        "shifter Mb1, biased by the constant current Ib1, places IN one gate-source voltage below the",
        "mirror gate G. On the output side the shifter Mb2 carries the output current as a common-gate",
        "device, and Ib2 into its source node X2 cancels the offset of the input side. The output side",
        "is a scaled replica of the input side at 39 uA, where Mb2 reaches the current density of Mb1,",
        "and MM2 is 8/6 of MM1, so the cancellation tracks process and temperature. The cascode Mc keeps the swing",
        "of OUT away from Mb2. Its gate VCAS sits above a replica of G by the difference of two gate-source",
        "voltages, which follows the overdrive of Mb2 and Mc and not the resistor corner.",
        "",
        "While EN is low a switch in hm_bias holds IN near VSS. After EN rises a diode-connected limiter",
        "holds IN below 1.2 V until the core has started. The channel is built from four cells, as shown",
        "in the block diagram below.",
        *DIAGRAM.splitlines(),
        "",
    ]

    text += title("Pins", "=", 2)
    text += ["The pins of the top cell hm_channel are listed below.", ""]
    text += table(["Pin", "Direction", "Function"], PINS)
    text += [
        "While EN is low, IREF is shunted, G, NBIAS and VCAS are held at VSS, the PMOS gates at VDD, IN is",
        "clamped to VSS and COMP is low. OUT and SNS are separate pins so that a testbench can read the",
        "output current through a 0 V probe between them. In a product they are joined. A threshold of",
        "VDD - 0.5 V corresponds to 50 uA at the nominal 10 kOhm.",
        "",
    ]

    text += title("Threshold modes", "=", 3)
    text += [
        "The threshold can be set in two ways, chosen by wiring. In voltage mode VTH is driven as a voltage",
        "and the trip current is (VDD - VTH)/R, so it follows the resistor's corner and temperature. In",
        "current mode RTH, the low end of a replica of the sense resistor in hm_iv, is tied to VTH and the",
        "threshold current ITH is sunk from that node. COMP then rises where R x Iout exceeds Rth x ITH,",
        "which does not depend on the resistor corner, because both strings are the same segments",
        "interleaved in one row. The strapping is listed below.",
        "",
    ]
    text += table(["Mode", "RTH", "VTH", "Trip current", "Accuracy"], MODES)
    text += [
        "The trip error of each mode at each corner is listed below in percent of the threshold current.",
        "Voltage mode takes VTH = VDD - 0.5 V through 10 kOhm. Current mode takes ITH from an ideal",
        "source with 10 MOhm and 0.2 pF to VSS, which stand for the integrator's cascoded sink.",
        "",
    ]
    text += table(["Mode and threshold", *names], trip_rows(trips))
    text += figure(plots["modes"], f"Trip current error against corner in both modes ({short}).")

    text += title("Operating conditions", "=", 4)
    text += ["The channel is specified over the conditions below.", ""]
    text += table(["Parameter", "Min", "Typ", "Max", "Unit"], [
        ["Supply voltage VDD", f"{min(vdd):g}", "", f"{max(vdd):g}", "V"],
        ["Temperature", f"{min(temp):g}", "", f"{max(temp):g}", "C"],
        ["Sense current (source setting)", "5", "", "100", "uA"],
        ["Threshold VTH", "0.40", "", "VDD - 0.03", "V"],
        ["Source impedance at IN", "", "100 kOhm parallel 0.5 pF", "", ""],
        ["Bias reference into IREF", "", "10", "", "uA"],
    ])
    text += ["The channel also holds the limit below while it is disabled.", ""]
    text += table(["Parameter", "Max", "Unit", "Row"], [
        ["V(IN) with EN low and 100 uA from the source", f"{disabled.maximum / 1000:g}", "V", disabled.name],
    ])

    text += title("Results", "=", 5)
    text += [
        f"The table below gives every row of the specification and every own row of the sign-off",
        f"configuration at each corner ({', '.join(names)}). A row that is stated at fewer corners is marked",
        "not run at the others, and mismatch rows give their sample statistic. Limits of stretch rows gate",
        "nothing. The last column names the netlist that each figure was simulated on.",
        "",
    ]
    text += table(["Row", "Limit", *names, "Netlist"], result_lines)
    text += [f"The figures come from {source}.", ""]

    text += title("Plots", "=", 6)
    text += ["The plots below are drawn from the same run, which each caption names.", ""]
    text += title("Transfer error", "-", "6.1")
    text += [
        "The transfer error (Iout - Iin)/Iin is plotted against the input current at every corner from",
        "the model bench's static sweep. Above about 15 uA the error follows the slope of the transfer,",
        "which moves with temperature about a pivot near 39 uA, where Mb2 reaches the current density of",
        "Mb1. Below about 15 uA the error turns down at every corner. The errors are untrimmed.",
        "",
    ]
    text += figure(plots["transfer"], f"Transfer error against input current, one curve a corner ({short}).")
    text += [
        "Each mirror device stays in triode above the input currents listed below, taken from the same",
        "sweep. Below them it leaves triode.",
        "",
    ]
    text += table(["Corner", "MM1 in triode above (uA)", "MM2 in triode above (uA)"], triode_rows(models, corners))
    text += title("Frequency response", "-", "6.2")
    text += [
        "The magnitude of Iout/Iin at 50 uA is plotted at every corner. Solid lines are the AC run of the",
        "whole channel on transistors and dashed lines the model at the same frequencies. The dotted",
        "line marks 50 MHz.",
        "",
    ]
    text += figure(plots["response"], f"|Iout/Iin| against frequency, transistors solid and model dashed ({short}).")
    text += title("Trip waveform", "-", "6.3")
    text += [
        f"The main testbench drives a 4.3 us triangle from 10 to 90 uA and back into the channel with",
        f"VTH = VDD - 0.5 V. The waveform below is its run at {TRIP_CORNER}. The input current is the source",
        "setting, of which the 100 kOhm source resistance takes a small share.",
        "",
    ]
    text += figure(plots["trip"], f"Input and output current, SNS, VTH and COMP at {TRIP_CORNER} ({short}).")
    text += title("Layout", "-", "6.4")
    text += [
        "Every leaf is drawn by its own script under layout/ and signed off alone by its own",
        "configuration, which runs DRC in KLayout's deck and Magic's rules, LVS and a capacitance-only",
        "extraction. The sizes and wiring capacitances below come from those runs, and the pictures are",
        "drawn from the GDS by layout/picture.py, outside the sign-off run.",
        "",
    ]
    text += table(["Cell", "Size (um)", "Area (um2)", "Wiring (fF)", "Leaf sign-off"], leaf_rows(leaves))
    for leaf in leaves:
        text += figure(f"{leaf.name}.png", f"Layout of {leaf.name}.")

    text += title("Model parameters", "=", 7)
    text += [
        "The model bench builds an error and noise model of the channel from block runs at each corner.",
        "Its parameters are listed below, with every error untrimmed.",
        "",
    ]
    text += table(["Parameter", "Unit", *names], parameter_rows(models, corners, plain))
    text += [
        "The noise figures below are estimates of the current noise at SNS at 50 uA, referred to Iout.",
        "They add the channel's output current noise from .noise and the 10 kOhm stage's thermal noise,",
        "taken as the current sqrt(4kT/R) that makes the same voltage at SNS, because the comparator sees",
        "that voltage in full. The kit's res_high_po makes no thermal noise in ngspice (isnoisy=0 in its",
        f"model), so that share is added by hand. The rms figure covers {low:g} kHz to {high:g} MHz.",
        "",
    ]
    text += table(["Estimate", "Unit", *names], parameter_rows(models, corners, noise))
    text += ["The mismatch figures at tt are listed below with the runs that made them.", ""]
    text += table(["Figure", "Value", "Run"], mismatch)
    text += [
        "The model is compared with the transistors at each corner below. The bandwidth error is",
        "\\|model - transistors\\| / transistors, and the transistor delay is the delay testbench's deck run",
        "on the same cells.",
        "",
    ]
    text += table(["Corner", "Model BW (MHz)", "Transistor BW (MHz)", "BW error (%)",
                   "Predicted delay (ns)", "Transistor delay (ns)"], compared_rows(models, corners))

    text += title("Not met", "=", 8)
    if pending:
        text += ["The items below are not met yet and are listed as pending, each with its reason.", ""]
        text += table(["Item", "Reason"], pending)
    else:
        text += ["No item is pending.", ""]
    return "\n".join(text).rstrip() + "\n"


@dataclass
class Leaf:
    name: str
    width: float
    height: float
    area: float
    wiring: float
    verdict: str


def read_leaves(runs, layouts, names=LEAVES):
    """Size, area and wiring of each drawn leaf from its own sign-off run."""
    leaves = []
    for name in names:
        report = Path(runs) / name / "report.json"
        gds = Path(layouts) / f"{name}.gds"
        if not report.is_file():
            raise DatasheetError(f"no sign-off run of {name} at {report}: run make signoff")
        if not gds.is_file():
            raise DatasheetError(f"no layout of {name} at {gds}: run make layout")
        try:
            data = json.loads(report.read_text())
            figures = data["figures"]
            area, wiring = figures[f"{name}.area_um2"], figures[f"{name}.wiring_fF"]
            verdict = data["verdict"]
        except (json.JSONDecodeError, KeyError) as error:
            raise DatasheetError(f"{report}: no verdict, area or wiring figure ({error})") from None
        cell = next((top for top in gdstk.read_gds(gds).top_level() if top.name == name), None)
        if cell is None:
            raise DatasheetError(f"{gds} has no top cell {name}")
        (x0, y0), (x1, y1) = cell.bounding_box()
        leaves.append(Leaf(name, x1 - x0, y1 - y0, float(area), float(wiring), f"SIGNOFF {verdict}"))
    return leaves


def leaf_rows(leaves):
    return [[leaf.name, f"{leaf.width:.2f} x {leaf.height:.2f}", f"{leaf.area:.0f}",
             f"{leaf.wiring:.1f}", leaf.verdict] for leaf in leaves]


def read_pending(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no pending list at {path}")
    rows = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path}: no reason on {line!r}")
        rows.append(parts)
    return rows


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

def build(run, config_path, doc, readme, pending_path, command, leaf_runs="build/signoff",
          layouts="build/layout"):
    run, doc = Path(run), Path(doc)
    if not run.is_dir():
        raise DatasheetError(f"no sign-off run at {run}")
    config = read_config(config_path)
    leaves = read_leaves(leaf_runs, layouts)
    for leaf in leaves:
        if not (doc / f"{leaf.name}.png").is_file():
            raise DatasheetError(f"no layout picture at {doc / leaf.name}.png")

    # every input is read before anything is written
    values = read_values(run)
    try:
        extracted = results.extracted_cells(run / "netlists")
    except FileNotFoundError as error:
        raise DatasheetError(str(error)) from None
    result_lines = result_rows(run, config, values, extracted)
    models = read_models(run, config.corners)
    wave = read_wave(run)
    trips = read_trip_points(run, config.corners)
    mismatch = [*mismatch_rows(values), *recorded_mismatch(readme)]
    pending = read_pending(pending_path)
    info = describe_run(run, command)

    plots = {"transfer": "datasheet_transfer.png", "response": "datasheet_response.png",
             "trip": "datasheet_trip.png", "modes": "datasheet_modes.png"}
    text = document(config, info, result_lines, models, mismatch, pending, plots, leaves, trips)
    doc.mkdir(parents=True, exist_ok=True)
    stamp = f"Hunmira, {run_name(info)}"
    plot_transfer(models, config.corners, doc / plots["transfer"], stamp)
    plot_response(models, config.corners, doc / plots["response"], stamp)
    plot_trip(wave, doc / plots["trip"], stamp)
    limits = [(row.maximum, style, f"{row.name}, +/-{row.maximum:g} %")
              for name, style in (("trip_point_current", "--"), ("trip_point_current_low", ":"))
              for row in config.rows if row.name == name]
    plot_modes(trips, config.corners, limits, doc / plots["modes"], stamp)
    (doc / "datasheet.rst").write_text(text)
    return info


def main():
    parser = argparse.ArgumentParser(description="write doc/datasheet.rst and its plots from a sign-off run")
    parser.add_argument("--run", default="build/signoff/hunmira")
    parser.add_argument("--config", default="signoff/hunmira.toml")
    parser.add_argument("--doc", default="doc")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--pending", default="signoff/pending")
    args = parser.parse_args()
    info = build(args.run, args.config, args.doc, args.readme, args.pending, f"signoff run {args.config}")
    for name in info.changed:
        print(f"datasheet: {name} has changed since the run", file=sys.stderr)
    print(f"wrote {Path(args.doc) / 'datasheet.rst'} from {run_words(info)}")


if __name__ == "__main__":
    try:
        main()
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
