# ----------------------------------------------------------------------------
# test_datasheet.py: datasheet tables from a synthetic run
# ----------------------------------------------------------------------------

import json
from pathlib import Path

import gdstk
import numpy as np
import pytest

from hunmira import datasheet, model

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = "hm_core extracted, other cells schematic"

LIMITS = """
kind = "models"
kit  = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.62
temp = 125

[[spec]]
name   = "bandwidth"
figure = "bw.bw_mhz"
min    = 50
unit   = "MHz"

[[spec]]
name      = "transmission_error_sigma"
figure    = "dc.err_50u_pct"
max       = 2.5
unit      = "%"
samples   = 30
statistic = "sigma"
corners   = ["tt"]

[[spec]]
name   = "model_bandwidth"
figure = "model.bw_error_pct"
max    = 15
unit   = "%"
"""

OWN = """
include = "{limits}"

[[spec]]
name   = "comparator_offset_low"
figure = "comp.offset_lo_mv"
min    = -5
max    = 5
unit   = "mV"

[[spec]]
name   = "input_voltage_disabled"
figure = "enable.vin_off_100u_mv"
max    = 300
unit   = "mV"

[[spec]]
name    = "distortion"
figure  = "model.thd_pct"
max     = 0.5
unit    = "%"
stretch = true
"""

VALUES = [
    "bandwidth,tt,107,MHz,schematic",
    "bandwidth,ss,83.25,MHz,schematic",
    'transmission_error_sigma,"tt, sigma of 30 samples",1.857,%,schematic',
    "model_bandwidth,tt,0.42,%,schematic",
    "model_bandwidth,ss,0.54,%,schematic",
    "comparator_offset_low,tt,-0.15,mV,schematic",
    "comparator_offset_low,ss,-1.2,mV,schematic",
    "input_voltage_disabled,ss,229.2,mV,schematic",
    "distortion,ss,0.2,%,schematic",
]

FIGURES = {"model_bw_mhz": 101.7, "transistor_bw_mhz": 102.2, "bw_error_pct": 0.42,
           "delay_predicted_ns": 6.27, "delay_transistor_ns": 6.33, "err_5u_pct": 14.3,
           "gm_mm1_us": 685.9, "mm1_triode_from_ua": 5.0, "mm2_triode_from_ua": 6.0,
           "noise_estimate_rms_na": 71.1, "noise_band_low_khz": 1.0, "noise_band_high_mhz": 50.0}

CELLS = {"bw": "hm_core hm_bias hm_comp", "dc": "hm_core hm_bias", "comp": "hm_comp",
         "enable": "hm_core hm_bias", "model": "hm_core hm_bias"}


def write_model(folder, figures=FIGURES):
    folder.mkdir(parents=True, exist_ok=True)
    currents = [5.0, 6.0, 7.0, 8.0]
    lines = ["iin_ua,iout_ua,error_pct,mm1_triode,mm2_triode"]
    lines += [f"{i},{i * 1.01},1.0,1,{int(i >= 6)}" for i in currents]
    (folder / "transfer.csv").write_text("\n".join(lines) + "\n")
    (folder / "response.csv").write_text("frequency_hz,transistors,model\n1e5,0.98,0.97\n1e8,0.6,0.61\n")
    (folder / "figures.json").write_text(json.dumps(figures))


def make_run(tmp_path, values=VALUES):
    tmp_path.mkdir(parents=True, exist_ok=True)
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    config = tmp_path / "config.toml"
    config.write_text(OWN.format(limits=limits))

    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(values) + "\n")
    (run / "netlists").mkdir()
    (run / "netlists" / "hm_core.spice").write_text("* hm_core, extracted by Magic\n.subckt hm_core IN OUT\n")
    (run / "netlists" / "hm_comp.schematic.spice").write_text("* hm_comp\n.subckt hm_comp INP INN\n")
    for bench, cells in CELLS.items():
        folder = run / "spec" / bench / ("tt_sample_1" if bench == "dc" else "tt")
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "cells.spice").write_text("".join(f".subckt {cell} A\n.ends\n" for cell in cells.split()))
    for corner in ("tt", "ss"):
        write_model(run / "spec" / "model" / corner)

    main = run / "spec" / "main" / "ss"
    main.mkdir(parents=True)
    (main / "run.sp").write_text("* main\nIIN   VDD  IN   pwl(0 10u 100n 10u 2.1u 90u)\n")
    rows = [f"{t:e} 1.5 {t:e} 1.12 {t:e} 0 {t:e} 1e-5" for t in np.linspace(0, 2e-6, 5)]
    (main / "main_wave.txt").write_text("\n".join(rows) + "\n")

    for corner, offset in (("tt", 0.0), ("ss", 0.5)):
        for bench, text in (("main", f"trip_error_pct = {1.2 + offset}\n"),
                            ("main_ith", f"trip_50u_pct = {1.0 + offset}\ntrip_10u_pct = {2.1 + offset}\n")):
            folder = run / "spec" / bench / corner
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "run.log").write_text(text)

    (tmp_path / "README.md").write_text(
        "| Figure | Value | Run |\n|---|---|---|\n"
        "| Transmission error sigma at 50 uA | 2.11 % | 200 samples, make mismatch |\n"
        "| Comparator offset sigma at VTH = 1.0 V | 2.05 mV | 200 samples, make mismatch |\n"
        "| Trip point sigma in current mode at ITH = 50 uA | 2.00 % | 200 samples, make trip |\n")
    (tmp_path / "pending").write_text("hunmira:spec:comparator_offset_sigma_low   3.04 mV against 5 mV\n")
    (tmp_path / "doc").mkdir()
    for index, leaf in enumerate(datasheet.LEAVES):
        (tmp_path / "doc" / f"{leaf}.png").write_bytes(b"png")
        write_leaf(tmp_path, leaf, width=10.0 + index, height=5.0)
    return run, config


def write_leaf(tmp_path, name, width, height, figures=None):
    folder = tmp_path / "leaves" / name
    folder.mkdir(parents=True, exist_ok=True)
    if figures is None:
        figures = {f"{name}.area_um2": width * height, f"{name}.wiring_fF": 12.5}
    (folder / "report.json").write_text(json.dumps({"verdict": "PASS", "figures": figures}))
    library = gdstk.Library()
    library.new_cell(name).add(gdstk.rectangle((1, 2), (1 + width, 2 + height)))
    (tmp_path / "layouts").mkdir(exist_ok=True)
    library.write_gds(tmp_path / "layouts" / f"{name}.gds")


def rows_of(tmp_path, values=VALUES):
    run, config_path = make_run(tmp_path, values)
    config = datasheet.read_config(config_path)
    read = datasheet.read_values(run)
    return {line[0]: line[1:] for line in datasheet.result_rows(run, config, read, ["hm_core"])}


# ----------------------------------------------------------------------------
# Results table
# ----------------------------------------------------------------------------

def test_result_cells(tmp_path):
    rows = rows_of(tmp_path)
    assert rows["bandwidth"] == ["at least 50 MHz", "107", "83.25", EXTRACTED]
    assert rows["transmission_error_sigma"] == ["at most 2.5 %", "1.857 (sigma of 30 samples)", "not run", EXTRACTED]
    assert rows["model_bandwidth"] == ["at most 15 %", "0.42", "0.54", "model"]
    assert rows["comparator_offset_low"] == ["at least -5, at most 5 mV", "-0.15", "-1.2", "schematic"]
    assert rows["input_voltage_disabled"] == ["at most 300 mV", "not run", "229.2", EXTRACTED]
    assert rows["distortion"] == ["at most 0.5 % (stretch)", "not run", "0.2", "model"]
    assert list(rows) == ["bandwidth", "transmission_error_sigma", "model_bandwidth",
                          "comparator_offset_low", "input_voltage_disabled", "distortion"]


def test_corner_pick_either_order(tmp_path):
    values = VALUES + ["bandwidth,tt temp=-40,61,MHz,schematic", "bandwidth,tt temp=125,55,MHz,schematic"]
    forward = rows_of(tmp_path / "forward", values)
    backward = rows_of(tmp_path / "backward", values[::-1])
    assert forward == backward
    assert forward["bandwidth"][1] == "55 (worst of 3)"


def test_unknown_row_or_corner_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="lacks"):
        rows_of(tmp_path / "row", VALUES + ["power,tt,0.58,mW,schematic"])
    with pytest.raises(datasheet.DatasheetError, match="no corner"):
        rows_of(tmp_path / "corner", VALUES + ["bandwidth,ff_cold,90,MHz,schematic"])


def test_bench_without_cells_fails(tmp_path):
    run, config = make_run(tmp_path)
    (run / "spec" / "comp" / "tt" / "cells.spice").unlink()
    with pytest.raises(datasheet.DatasheetError, match="cells.spice"):
        datasheet.result_rows(run, datasheet.read_config(config), datasheet.read_values(run), ["hm_core"])


def test_mismatch_sample_count(tmp_path):
    run, _ = make_run(tmp_path)
    lines = datasheet.mismatch_rows(datasheet.read_values(run))
    assert lines[0] == ["Transmission error sigma at 50 uA", "1.86 %", "30 samples at tt, this run"]
    assert lines[1][1] == "not run"
    recorded = datasheet.recorded_mismatch(tmp_path / "README.md")
    assert [row[1] for row in recorded] == ["2.11 %", "2.05 mV", "2.00 %"]


def test_recorded_offset_missing_fails(tmp_path):
    make_run(tmp_path)
    readme = tmp_path / "README.md"
    readme.write_text(readme.read_text().replace("2.05 mV", "2.05 %"))
    with pytest.raises(datasheet.DatasheetError, match="mV"):
        datasheet.recorded_mismatch(readme)


# ----------------------------------------------------------------------------
# Model records
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_triode_from_either_order(order):
    iin = np.array([5.0, 5.25, 5.5, 5.75, 6.0])[::order]
    assert model.triode_from(iin, np.array([0, 1, 0, 1, 1])[::order]) == 5.75
    assert model.triode_from(iin, np.array([1, 1, 1, 1, 1])[::order]) == 5.0
    assert model.triode_from(iin, np.array([1, 1, 1, 1, 0])[::order]) is None


@pytest.mark.parametrize("order", [1, -1])
def test_model_tables_either_corner_order(tmp_path, order):
    run, config_path = make_run(tmp_path)
    corners = datasheet.read_config(config_path).corners[::order]
    models = datasheet.read_models(run, corners)
    assert datasheet.triode_rows(models, corners[:1]) == [[corners[0].name, "5", "6"]]
    names = datasheet.shown_parameters(models, corners)
    assert names == ["err_5u_pct", "gm_mm1_us", "noise_estimate_rms_na"]
    assert datasheet.parameter_rows(models, corners, ["gm_mm1_us"]) == [["gm_mm1_us", "uS", "685.9", "685.9"]]
    assert datasheet.band(models, corners) == (1.0, 50.0)


def test_units_from_names():
    assert datasheet.unit_of("noise_estimate_1khz_pa_rthz") == "pA/rtHz"
    assert datasheet.unit_of("rout_0v5_kohm") == "kOhm"
    assert datasheet.unit_of("noise_estimate_rms_na") == "nA"
    assert datasheet.unit_of("fit_curvature_per_ma") == "1/mA"
    assert datasheet.unit_of("pole1_damping") == ""


def test_missing_corner_folder_fails(tmp_path):
    run, config = make_run(tmp_path)
    for path in (run / "spec" / "model" / "ss").iterdir():
        path.unlink()
    (run / "spec" / "model" / "ss").rmdir()
    with pytest.raises(datasheet.DatasheetError, match="no model records for ss"):
        datasheet.read_models(run, datasheet.read_config(config).corners)


@pytest.mark.parametrize("name", ["transfer.csv", "response.csv", "figures.json"])
def test_missing_record_fails(tmp_path, name):
    run, config = make_run(tmp_path)
    (run / "spec" / "model" / "tt" / name).unlink()
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_models(run, datasheet.read_config(config).corners)


@pytest.mark.parametrize("text", [
    "iin_ua,iout_ua,error_pct,mm1_triode,mm2_triode\n5,5.1,2,1,1\n6,oops,2,1,1\n",
    "iin_ua,iout_ua,error_pct,mm1_triode,mm2_triode\n5,5.1,2,1,1\n6,6.1,2,1\n",
    "iin_ua,iout_ua,error_pct,mm1_triode,mm2_triode\n5,5.1,2,1,1\n6,nan,2,1,1\n",
    "iin_ua,iout_ua,error_pct,mm1_triode,mm2_triode\n5,5.1,2,1,1\n6,6.1,2,1,2\n",
    "iin,iout,error,mm1,mm2\n5,5.1,2,1,1\n6,6.1,2,1,1\n",
    "iin_ua,iout_ua,error_pct,mm1_triode,mm2_triode\n5,5.1,2,1,1\n",
    "",
])
def test_garbled_transfer_fails(tmp_path, text):
    run, config = make_run(tmp_path)
    (run / "spec" / "model" / "ss" / "transfer.csv").write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_models(run, datasheet.read_config(config).corners)


@pytest.mark.parametrize("text", ["{", "[1, 2]", '{"gm_mm1_us": "high"}', "{}"])
def test_garbled_figures_fail(tmp_path, text):
    run, config = make_run(tmp_path)
    (run / "spec" / "model" / "tt" / "figures.json").write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_models(run, datasheet.read_config(config).corners)


def test_parameters_missing_at_one_corner_fail(tmp_path):
    run, config_path = make_run(tmp_path)
    figures = dict(FIGURES)
    del figures["gm_mm1_us"]
    (run / "spec" / "model" / "ss" / "figures.json").write_text(json.dumps(figures))
    corners = datasheet.read_config(config_path).corners
    with pytest.raises(datasheet.DatasheetError, match="gm_mm1_us"):
        datasheet.shown_parameters(datasheet.read_models(run, corners), corners)


def test_triode_record_mismatch_fails(tmp_path):
    run, config_path = make_run(tmp_path)
    (run / "spec" / "model" / "tt" / "figures.json").write_text(json.dumps(FIGURES | {"mm2_triode_from_ua": 7.0}))
    corners = datasheet.read_config(config_path).corners
    with pytest.raises(datasheet.DatasheetError, match="MM2 at tt"):
        datasheet.triode_rows(datasheet.read_models(run, corners), corners)


# ----------------------------------------------------------------------------
# Trip waveform and the whole document
# ----------------------------------------------------------------------------

def test_trip_points_of_both_modes(tmp_path):
    run, config_path = make_run(tmp_path)
    corners = datasheet.read_config(config_path).corners
    points = datasheet.read_trip_points(run, corners)
    assert points["current mode, 10 uA"] == [2.1, 2.6]
    assert datasheet.trip_rows(points)[0] == ["voltage mode, 50 uA", "+1.20", "+1.70"]
    (run / "spec" / "main_ith" / "tt" / "run.log").write_text("trip_10u_pct = 2.1\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_trip_points(run, corners)


def test_source_points():
    times, currents = datasheet.source_points("IIN VDD IN pwl(0 10u 100n 10u 2.1u 90u)\n")
    assert np.allclose(times, [0, 100e-9, 2.1e-6])
    assert np.allclose(currents, [10e-6, 10e-6, 90e-6])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.source_points("IIN VDD IN dc 10u\n")


def build(tmp_path, run, config):
    return datasheet.build(run, config, tmp_path / "doc", tmp_path / "README.md", tmp_path / "pending",
                           f"signoff run {config}", tmp_path / "leaves", tmp_path / "layouts")


def test_leaf_sizes_from_their_runs(tmp_path):
    make_run(tmp_path)
    leaves = datasheet.read_leaves(tmp_path / "leaves", tmp_path / "layouts")
    assert [leaf.name for leaf in leaves] == list(datasheet.LEAVES)
    assert datasheet.leaf_rows(leaves)[1] == ["hm_iv", "11.00 x 5.00", "55", "12.5", "SIGNOFF PASS"]


@pytest.mark.parametrize("damage", ["report", "wiring", "gds"])
def test_leaf_without_its_run_fails(tmp_path, damage):
    make_run(tmp_path)
    if damage == "report":
        (tmp_path / "leaves" / "hm_comp" / "report.json").unlink()
    elif damage == "wiring":
        write_leaf(tmp_path, "hm_comp", 10.0, 5.0, figures={"hm_comp.area_um2": 50.0})
    else:
        (tmp_path / "layouts" / "hm_comp.gds").unlink()
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_leaves(tmp_path / "leaves", tmp_path / "layouts")


def test_build_writes_document(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    run, config = make_run(tmp_path)
    (run / "report.json").write_text(json.dumps({"verdict": "OPEN", "inputs": {}}))
    build(tmp_path, run, config)
    text = (tmp_path / "doc" / "datasheet.rst").read_text()
    assert text.startswith(".. Generated by hunmira/datasheet.py through make datasheet")
    assert "verdict SIGNOFF OPEN" in text.splitlines()[1]
    assert "hunmira:spec:comparator_offset_sigma_low" in text
    assert "1.857 (sigma of 30 samples)" in text
    assert ".. figure:: hm_bias.png" in text
    assert "current mode, 10 uA" in text
    for name in ("transfer", "response", "trip", "modes"):
        size = (tmp_path / "doc" / f"datasheet_{name}.png").stat().st_size
        assert 0 < size < 100_000


def test_changed_input_is_named(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    run, _ = make_run(tmp_path)
    (run / "report.json").write_text(json.dumps({"verdict": "PASS", "inputs": {"bench/main.sp": "0" * 64}}))
    info = datasheet.describe_run(run, "signoff run signoff/hunmira.toml")
    assert info.changed == ["bench/main.sp"]
    assert "changed since the run: bench/main.sp" in datasheet.run_words(info)


@pytest.mark.parametrize("missing", ["spec/main/ss/main_wave.txt", "spec/values.csv", "spec/model/tt/response.csv",
                                     "spec/main_ith/ss/run.log"])
def test_build_fails_and_writes_nothing(tmp_path, monkeypatch, missing):
    monkeypatch.chdir(ROOT)
    run, config = make_run(tmp_path)
    (run / missing).unlink()
    with pytest.raises(datasheet.DatasheetError):
        build(tmp_path, run, config)
    assert not (tmp_path / "doc" / "datasheet.rst").exists()
    assert not list((tmp_path / "doc").glob("datasheet_*.png"))
