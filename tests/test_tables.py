# ----------------------------------------------------------------------------
# test_tables.py: reduction of device sweeps
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from hunmira import spice, tables

K = 1e-4
VT = 0.45
CGG = 20e-15


def square_law(vg, vgs):
    overdrive = np.clip(vgs - VT, 1e-3, None)
    return {"x": vg, "id": K * overdrive**2, "gm": 2 * K * overdrive,
            "cgg": np.full_like(vg, CGG)}


def test_nfet_square_law_known_answer():
    vg = np.linspace(0, 1.8, 181)
    result = tables.reduce("nfet_01v8", square_law(vg, vg))
    at = np.argmin(abs(result["vgs"] - 0.65))
    assert result["gm_id"][at] == pytest.approx(2 / 0.2, rel=1e-6)
    gm = 2 * K * 0.2
    assert result["ft_hz"][at] == pytest.approx(gm / (2 * math.pi * CGG), rel=1e-6)
    assert result["id_per_um"][at] == pytest.approx(K * 0.04 / tables.WIDTH, rel=1e-6)
    assert result["delay_s"][at] == pytest.approx(CGG * tables.SUPPLY / (K * 0.04), rel=1e-6)


def test_pfet_gate_counts_down_from_supply():
    vg = np.linspace(0, 1.8, 181)
    raw = square_law(vg, tables.SUPPLY - vg)
    raw["id"] = -raw["id"]
    result = tables.reduce("pfet_01v8", raw)
    at = np.argmin(abs(result["vgs"] - 0.75))
    assert result["gm_id"][at] == pytest.approx(2 / 0.3, rel=1e-6)
    assert np.all(np.diff(result["id_per_um"]) > 0)


def test_dead_sweep_fails():
    vg = np.linspace(0, 1.8, 50)
    raw = {"x": vg, "id": np.zeros_like(vg), "gm": np.zeros_like(vg), "cgg": np.ones_like(vg)}
    with pytest.raises(spice.SpiceError):
        tables.reduce("nfet_01v8", raw)


def test_read_missing_and_garbled(tmp_path):
    with pytest.raises(spice.SpiceError):
        tables.read(tmp_path / "none.csv")
    bad = tmp_path / "bad.csv"
    bad.write_text("vgs,gm_id\n1,2\n")
    with pytest.raises(spice.SpiceError):
        tables.read(bad)


def test_write_read_round_trip(tmp_path):
    vg = np.linspace(0, 1.8, 181)
    result = tables.reduce("nfet_01v8", square_law(vg, vg))
    path = tmp_path / "t.csv"
    tables.write(path, result)
    again = tables.read(path)
    assert np.allclose(again["gm_id"], result["gm_id"], rtol=1e-5)
