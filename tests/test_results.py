# ----------------------------------------------------------------------------
# test_results.py: worst-corner pick and the results table
# ----------------------------------------------------------------------------

import pytest

from hunmira import results


@pytest.mark.parametrize("order", [1, -1])
def test_worst_upper_limit_either_order(order):
    values = [("tt", 120.0), ("ss", 150.0), ("ff", 100.0)][::order]
    assert results.worst(values, maximum=200) == ("ss", 150.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_lower_limit_either_order(order):
    values = [("tt", 90.0), ("ss", 61.0), ("ff", 120.0)][::order]
    assert results.worst(values, minimum=50) == ("ss", 61.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_two_sided_keeps_sign(order):
    values = [("tt", 0.2), ("ss", -1.3), ("ff_hot", 1.1)][::order]
    assert results.worst(values, -2, 2) == ("ss", -1.3)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_off_centre_band(order):
    # a band of 2 to 4: 3.9 has less room than 2.2
    values = [("tt", 2.2), ("ff", 3.9), ("ss", 3.0)][::order]
    assert results.worst(values, 2, 4) == ("ff", 3.9)


def test_empty_pick_fails():
    with pytest.raises(ValueError):
        results.worst([], maximum=1)
    with pytest.raises(ValueError):
        results.worst([("tt", 1.0)])


def test_missing_and_garbled_values(tmp_path):
    with pytest.raises(FileNotFoundError):
        results.read_values(tmp_path / "none.csv")
    bad = tmp_path / "bad.csv"
    bad.write_text("row,value\nx,1\n")
    with pytest.raises(ValueError):
        results.read_values(bad)
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("row,where,value,unit,netlist\nx,tt,abc,mV,schematic\n")
    with pytest.raises(ValueError):
        results.read_values(garbled)


def test_table_names_corner_and_netlist(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "bandwidth,tt,107,MHz,schematic\nbandwidth,ss,91,MHz,schematic\n")
    limits = {"bandwidth": {"text": "at least 50", "min": 50}, "delay": {"text": "at most 15", "max": 15}}
    text = results.table(results.read_values(path), limits)
    assert "| bandwidth | at least 50 | 91 MHz | ss | schematic |" in text
    assert "| delay | at most 15 | not run | | |" in text


def test_extracted_cells_from_the_netlist_header(tmp_path):
    (tmp_path / "hm_core.spice").write_text("* hm_core, extracted by Magic\n.subckt hm_core\n")
    (tmp_path / "hm_iv.schematic.spice").write_text("* hm_iv\n.subckt hm_iv\n")
    assert results.extracted_cells(tmp_path) == ["hm_core"]
    with pytest.raises(FileNotFoundError):
        results.extracted_cells(tmp_path / "absent")


def test_table_names_the_extracted_cell():
    rows = [{"row": "bandwidth", "where": "ss", "value": 83.0, "unit": "MHz", "netlist": "schematic"}]
    limits = {"bandwidth": {"text": "at least 50", "min": 50}}
    text = results.table(rows, limits, ["hm_core"])
    assert "| hm_core extracted, other cells schematic |" in text
    assert "| schematic |" in results.table(rows, limits)


def test_table_marks_model_figures():
    rows = [{"row": "model_bandwidth", "where": "ss", "value": 0.5, "unit": "%", "netlist": "schematic"}]
    limits = {"model_bandwidth": {"text": "at most 15", "max": 15, "figure": "model.bw_error_pct"}}
    text = results.table(rows, limits, ["hm_core"])
    assert "| model, from block runs (hm_core extracted, other cells schematic) |" in text
