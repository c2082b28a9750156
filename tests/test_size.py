# ----------------------------------------------------------------------------
# test_size.py: widths from tables and the written block
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from hunmira import size


def synthetic_table():
    # weak inversion flattens at 25, strong inversion falls as 1/sqrt(density)
    density = np.logspace(-10, -4, 200)
    gm_id = 1 / (1 / 25 + np.sqrt(density / 1e-5) / 10)
    return {"id_per_um": density, "gm_id": gm_id}


def test_density_known_answer():
    table = synthetic_table()
    # gm/ID of 1/(0.04 + 0.1) = 7.14 sits at 1e-5 A/um
    assert size.density_at(table, 1 / 0.14) == pytest.approx(1e-5, rel=0.01)


def test_width_from_gm_id_scales_with_current():
    table = synthetic_table()
    rule = size.Rule("c", "w", "nfet_01v8", 1.0, "gm_id", 1 / 0.14, 20e-6)
    assert size.width(rule, table) == pytest.approx(2.0, abs=size.GRID)
    rule.current = 40e-6
    assert size.width(rule, table) == pytest.approx(4.0, abs=size.GRID)


def test_width_from_area():
    rule = size.Rule("c", "w", "nfet_01v8", 0.7, "area", 3.92)
    assert size.width(rule) == pytest.approx(5.6)


def test_out_of_table_target_fails():
    rule = size.Rule("c", "w", "nfet_01v8", 1.0, "gm_id", 40.0, 1e-6)
    with pytest.raises(ValueError):
        size.width(rule, synthetic_table())


def test_rewrite_needs_exactly_one_block():
    block = size.BEGIN + "\n.param w = 1\n" + size.END
    text = "x\n" + size.BEGIN + "\n.param w = 2\n" + size.END + "\ny\n"
    assert size.rewrite(text, block) == "x\n" + block + "\ny\n"
    with pytest.raises(ValueError):
        size.rewrite("no block here\n", block)
    with pytest.raises(ValueError):
        size.rewrite(text + text, block)


def test_copied_width_reaches_both_cells():
    rules = [size.Rule("core", "w_unit", "nfet_01v8", 0.7, "area", 3.92, reason="own",
                       copies=(("bias", "replica unit"),)),
             size.Rule("core", "w_other", "nfet_01v8", 0.5, "area", 1.0, reason="other")]
    widths = {"w_unit": 5.6, "w_other": 2.0}
    assert size.cells(rules) == ["bias", "core"]
    assert size.entries(rules, "core") == [("w_unit", "own"), ("w_other", "other")]
    assert size.entries(rules, "bias") == [("w_unit", "replica unit")]
    bias = size.block(size.entries(rules, "bias"), widths)
    assert bias.splitlines() == [size.BEGIN, ".param w_unit     = 5.60   $ replica unit", size.END]


def test_core_unit_widths_reach_the_bias_replica():
    written = {name for name, _ in size.entries(size.RULES, "hm_bias")}
    assert written == {"w_mirror", "w_shifter"}
