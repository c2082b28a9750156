# ----------------------------------------------------------------------------
# test_spice.py: ngspice output readers
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from hunmira import spice


def test_figures_reads_named_values():
    log = "Circuit: x\nerr_50u_pct = -0.25\nvin_100u_mv = 1.23e+02\nnoise\n"
    assert spice.figures(log) == {"err_50u_pct": -0.25, "vin_100u_mv": 123.0}


def test_figures_rejects_garbled_value():
    with pytest.raises(spice.SpiceError):
        spice.figures("bw_mhz = 1.2.3\n")


def test_table_missing_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.table(tmp_path / "absent.txt", ["id"])


def test_table_garbled_file_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("0 1 0 2\n0.1 oops 0.1 3\n")
    with pytest.raises(spice.SpiceError):
        spice.table(path, ["id", "gm"])


def test_table_wrong_width_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    np.savetxt(path, np.ones((5, 3)))
    with pytest.raises(spice.SpiceError):
        spice.table(path, ["id", "gm"])


def test_table_keeps_value_columns(tmp_path):
    path = tmp_path / "sweep.txt"
    x = np.linspace(0, 1, 5)
    np.savetxt(path, np.column_stack([x, 2 * x, x, -3 * x]))
    values = spice.table(path, ["a", "b"])
    assert np.allclose(values["a"], 2 * x)
    assert np.allclose(values["b"], -3 * x)
