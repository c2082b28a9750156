# ----------------------------------------------------------------------------
# test_model.py: equations and block runs of the channel model
# ----------------------------------------------------------------------------

import os
from pathlib import Path

import numpy as np
import pytest

from hunmira import model, netlist, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def grid(start=1e5, stop=3e9, points=50):
    decades = np.log10(stop / start)
    return start * 10 ** (np.arange(int(round(decades * points)) + 1) / points)


def empty_admittance():
    size = len(model.HELD)
    return model.Admittance(np.zeros((size, size)), np.zeros((size, size)), 0.0)


def device(gm, gds=0.0, gmbs=0.0):
    return {"gm": gm, "gds": gds, "gmbs": gmbs, "id": 0.0}


# ----------------------------------------------------------------------------
# Bandwidth
# ----------------------------------------------------------------------------

def test_single_pole_recovered():
    resistance, capacitance = 10e3, 1.5e-12
    system = model.System(np.array([[1 / resistance, 0.0], [-1 / resistance, 1.0]]),
                          np.array([[capacitance, 0.0], [0.0, 0.0]]), np.array([1.0, 0.0]), 1, 0)
    frequency = grid()
    found = model.minus_3db(frequency, np.abs(model.response(system, frequency)))
    expected = 1 / (2 * np.pi * resistance * capacitance)
    assert found == pytest.approx(expected, rel=0.02)
    poles, zeros = model.poles_and_zeros(system)
    assert poles[0][0] == pytest.approx(expected, rel=1e-6)
    assert zeros == []


def mirror_loop(gm1, gds1, gmb, extra_in, gate):
    """The core with ideal output devices and capacitance on IN and G only."""
    devices = {"MM1": device(gm1, gds1), "Mb1": device(gmb), "MM2": device(1.2e-3, 0.8e-3),
               "Mb2": device(0.9e-3), "Mc": device(1.0e-3)}
    admittance = empty_admittance()
    held = model.HELD.index
    admittance.capacitance[held("IN"), held("IN")] = extra_in
    admittance.capacitance[held("G"), held("G")] = gate
    admittance.conductance[held("SNS"), held("SNS")] = 1e-4
    admittance.conductance[held("VCAS"), held("VCAS")] = 1e-5
    return model.nodal_system(devices, admittance)


def test_second_order_loop_by_hand():
    # H = K/(a0 + a1 s + a2 s^2) with the source's 100 kOhm and 0.5 pF on IN
    gm1, gds1, gmb, extra_in, gate = 0.7e-3, 0.5e-3, 0.55e-3, 0.175e-12, 0.69e-12
    source = 1 / model.SOURCE_R
    c1 = model.SOURCE_C + extra_in
    a0 = gm1 + gds1 + source
    a1 = c1 + gate * (gds1 + gmb + source) / gmb
    a2 = c1 * gate / gmb
    f0 = np.sqrt(a0 / a2) / (2 * np.pi)
    q = np.sqrt(a0 * a2) / a1
    shape = 1 - 1 / (2 * q ** 2)
    expected = f0 * np.sqrt(shape + np.sqrt(shape ** 2 + 1))

    system = mirror_loop(gm1, gds1, gmb, extra_in, gate)
    frequency = grid()
    found = model.minus_3db(frequency, np.abs(model.response(system, frequency)))
    assert found == pytest.approx(expected, rel=0.02)
    poles, _ = model.poles_and_zeros(system)
    pair = [pole for pole in poles if pole[0] < 1e9]
    assert pair[0][0] == pytest.approx(f0, rel=1e-3)
    assert pair[0][1] == pytest.approx(1 / (2 * q), rel=1e-3)


def test_dc_gain_of_the_ideal_copy():
    # with gds of Mb2 and Mc zero, Iout = gmb2 (gm2 + gds2)/(gmb2 + gds2) vG
    system = mirror_loop(0.7e-3, 0.5e-3, 0.55e-3, 0.175e-12, 0.69e-12)
    gain = model.response(system, [0.0])[0].real
    copy = 0.9e-3 * (1.2e-3 + 0.8e-3) / (0.9e-3 + 0.8e-3)
    assert gain == pytest.approx(copy / (0.7e-3 + 0.5e-3 + 1 / model.SOURCE_R), rel=1e-9)


def test_minus_3db_never_falling_fails():
    with pytest.raises(model.ModelError):
        model.minus_3db([1e5, 1e6, 1e7], [1.0, 0.99, 0.98])


@pytest.mark.parametrize("pair, expected", [((70.0, 83.25), 15.916), ((83.25, 70.0), 18.929)])
def test_bw_error_uses_transistors_as_denominator(pair, expected):
    assert model.bw_error_pct(*pair) == pytest.approx(expected, abs=1e-3)


# ----------------------------------------------------------------------------
# Distortion
# ----------------------------------------------------------------------------

def test_thd_known_harmonics():
    frequency = 1e6
    time = np.arange(5000) / (1000 * frequency)
    phase = 2 * np.pi * frequency * time
    signal = 3 + np.sin(phase) + 0.0041 * np.sin(2 * phase) + 0.0021 * np.sin(3 * phase + 0.4)
    assert model.thd_pct(time, signal, frequency) == pytest.approx(0.461, rel=0.02)


def test_thd_part_cycles_refused():
    frequency = 1e6
    time = np.arange(5300) / (1000 * frequency)
    with pytest.raises(model.ModelError):
        model.thd_pct(time, np.sin(2 * np.pi * frequency * time), frequency)


def single_pole(time_constant, resistance=10e3):
    return model.System(np.array([[1 / resistance, 0.0], [-1 / resistance, 1.0]]),
                        np.array([[time_constant / resistance, 0.0], [0.0, 0.0]]), np.array([1.0, 0.0]), 1, 0)


def straight(slope=1.0, square=0.0):
    iin = np.linspace(4e-6, 101e-6, 389)
    return model.Curve(iin, slope * iin + square * iin ** 2, np.ones(iin.size, bool), np.ones(iin.size, bool))


def test_distortion_of_a_square_law():
    # Iout = Iin + a Iin^2 behind a fixed lag: H2/H1 = a A / (2 (1 + 2 a B))
    bias, amplitude, _ = model.SINE
    a = 2e3
    channel = model.Channel(np.array([4e-6, 101e-6]), [single_pole(1e-9), single_pole(1e-9)])
    expected = a * amplitude / (2 * (1 + 2 * a * bias)) * 100
    assert model.distortion_pct(channel, straight(1.0, a)) == pytest.approx(expected, rel=0.02)


def test_distortion_of_a_lag_that_follows_the_current():
    # y = u(t - tau(u)) with tau = tau0 + k u: H2/H1 = k A w / 2 on a straight curve
    _, amplitude, frequency = model.SINE
    tau0, k = 1.5e-9, 4.55e-5
    levels = np.array([4e-6, 101e-6])
    channel = model.Channel(levels, [single_pole(tau0 + k * level) for level in levels])
    expected = k * amplitude * 2 * np.pi * frequency / 2 * 100
    assert model.distortion_pct(channel, straight()) == pytest.approx(expected, rel=0.05)
    fixed = model.Channel(levels, [single_pole(tau0), single_pole(tau0)])
    assert model.distortion_pct(fixed, straight()) < 0.01


def test_group_delay_of_a_single_pole():
    time_constant = 3e-9
    w = 2 * np.pi * 1e6
    expected = time_constant / (1 + (w * time_constant) ** 2)
    assert model.group_delay(single_pole(time_constant), 1e6) == pytest.approx(expected, rel=1e-3)


# ----------------------------------------------------------------------------
# Transfer curve, picks and noise
# ----------------------------------------------------------------------------

def test_fit_recovers_a_quadratic():
    iin = np.arange(5e-6, 100.25e-6, 0.25e-6)
    iout = 0.9e-6 + 0.98 * iin + 40 * iin ** 2
    fit = model.transfer_fit(iin, iout)
    assert fit.gain == pytest.approx(0.98, rel=1e-6)
    assert fit.offset == pytest.approx(0.9e-6, rel=1e-6)
    assert fit.curvature == pytest.approx(40, rel=1e-6)
    assert abs(fit.worst_residual) < 1e-15


@pytest.mark.parametrize("order", [1, -1])
def test_worst_residual_either_order(order):
    iin = np.array([5e-6, 10e-6, 50e-6, 100e-6, 20e-6])
    iout = 1.01 * iin + np.array([0.0, 0.3e-6, -0.1e-6, 0.0, -0.2e-6])
    pairs = list(zip(iin, iout - 1.01 * iin))[::order]
    assert model.largest(pairs) == (10e-6, pytest.approx(0.3e-6))


def test_equal_magnitudes_pick_the_same_either_order():
    pairs = [(50.0, -2.0), (10.0, 2.0), (30.0, 1.0)]
    assert model.largest(pairs) == model.largest(pairs[::-1]) == (10.0, 2.0)


def test_error_and_triode_edge():
    iin = np.arange(5e-6, 100.25e-6, 0.25e-6)
    triode = iin >= 20e-6
    curve = model.Curve(iin, 1.02 * iin, np.ones(iin.size, bool), triode)
    assert model.error_pct(curve, 50e-6) == pytest.approx(2.0)
    assert model.triode_from(curve.iin, curve.mm2_triode) == pytest.approx(20e-6)
    assert model.triode_from(curve.iin[::-1], curve.mm2_triode[::-1]) == pytest.approx(20e-6)
    with pytest.raises(model.ModelError):
        curve(120e-6)


def test_comparator_table_interpolates_and_holds():
    table = {10: (6e-9, 5e-9), 100: (3e-9, 4e-9)}
    assert model.comparator_at(table, 0.0316228, 0) == pytest.approx(np.sqrt(18) * 1e-9, rel=1e-4)
    assert model.comparator_at(table, 0.4, 1) == pytest.approx(4e-9)
    assert model.comparator_at(table, 0.001, 0) == pytest.approx(6e-9)


def test_white_noise_band_and_resistor_share():
    frequency = np.logspace(2, 9, 141)
    density = np.full(frequency.size, 2e-12)
    assert model.band_rms(frequency, density, (1e3, 50e6)) == pytest.approx(2e-12 * np.sqrt(50e6 - 1e3), rel=1e-6)
    thermal = np.sqrt(4 * model.BOLTZMANN * 300.15 / 10e3)
    assert model.resistor_noise(10e3, 27) == pytest.approx(thermal)
    assert model.resistor_noise(10e3, 27) * 1e12 == pytest.approx(1.288, abs=1e-3)
    with pytest.raises(model.ModelError):
        model.band_rms(frequency, density, (10, 50e6))


# ----------------------------------------------------------------------------
# Missing and garbled ngspice output
# ----------------------------------------------------------------------------

class Canned(model.Run):
    """A run that returns a fixed log instead of simulating."""

    def __init__(self, log, folder):
        super().__init__("header.spice", "cells.spice", folder, ROOT, 1.8)
        self.log = log

    def simulate(self, name, text):
        (self.folder / name).mkdir(parents=True, exist_ok=True)
        return spice.figures(self.log)


def schematic_groups():
    core = netlist.read(ROOT / "ip" / "hm_core.spice")["hm_core"]
    return model.core_devices(core)


def test_missing_figures_fail(tmp_path):
    groups, inner = schematic_groups()
    with pytest.raises(model.ModelError):
        model.operating_points(Canned("v_in_0 = 0.09\n", tmp_path), groups, inner)


def test_garbled_figure_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        model.output_resistance(Canned("held_0 = 0.5\nconductance_0 = 1.3.e-7\n", tmp_path))


def test_empty_sweep_file_fails(tmp_path):
    groups, _ = schematic_groups()
    run = Canned("", tmp_path)
    (tmp_path / "transfer").mkdir()
    (tmp_path / "transfer" / "transfer.txt").write_text("")
    with pytest.raises(spice.SpiceError):
        model.transfer_curve(run, groups)


def test_missing_response_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        model.transistor_response(Canned("", tmp_path))


def test_held_level_that_slipped_fails(tmp_path):
    log = "".join(f"held_{k} = {level + 0.01}\nconductance_{k} = 1e-7\n" for k, level in enumerate(model.ROUT_LEVELS))
    with pytest.raises(model.ModelError):
        model.output_resistance(Canned(log, tmp_path))


# ----------------------------------------------------------------------------
# Devices written in either order
# ----------------------------------------------------------------------------

def test_reversed_units_are_found():
    core = netlist.read(CASES / "hm_core_reversed.spice")["hm_core"]
    groups, inner = model.core_devices(core)
    assert {name: len(units) for name, units in groups.items()} == {"MM1": 6, "Mb1": 4, "MM2": 8, "Mb2": 7, "Mc": 4}
    assert dict((d.name, o) for d, o in groups["Mb1"])["XMb1c"] == -1
    assert dict((d.name, o) for d, o in groups["Mc"])["XMcb"] == -1
    assert inner.upper() == "Y2"
    held = model.held_core((CASES / "hm_core_reversed.spice").read_text(), inner)
    assert held.splitlines()[0].split()[-1].upper() == "Y2"


def kit_header(folder):
    combined = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice"
    names = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
             "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_resistors.spice",
             "continuous/models_capacitors.spice", "continuous/models_diodes.spice",
             "corners/tt.spice", "corners/tt/specialized_cells.spice",
             "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice"]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {combined / name}" for name in names]
    lines += [".option method=gear", ".temp 27", ".param vdd=1.8", f".include {cells / 'sky130_fd_sc_hd.spice'}"]
    path = folder / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def held_run(folder, core_file):
    folder.mkdir()
    text = "\n".join((core_file.read_text(), *(
        (ROOT / "ip" / f"{cell}.spice").read_text() for cell in ("hm_bias", "hm_iv", "hm_comp", "hm_routes"))))
    cells = folder / "cells.spice"
    cells.write_text(text)
    run = model.Run(str(kit_header(folder)), str(cells), folder, ROOT, 1.8)
    groups, inner = model.core_devices(netlist.parse(text)["hm_core"])
    point = model.operating_points(run, groups, inner)[model.BIAS_LEVELS.index(model.BIAS)]
    return point.devices, model.node_admittance(run, [point], text, inner)[0]


def test_reversed_units_land_on_the_same_nodes(tmp_path):
    devices, admittance = held_run(tmp_path / "schematic", ROOT / "ip" / "hm_core.spice")
    reversed_devices, reversed_admittance = held_run(tmp_path / "reversed", CASES / "hm_core_reversed.spice")
    for name in devices:
        for quantity in ("gm", "gds", "gmbs"):
            assert reversed_devices[name][quantity] == pytest.approx(devices[name][quantity], rel=1e-4)
    scale = np.abs(admittance.capacitance).max()
    assert np.abs(reversed_admittance.capacitance - admittance.capacitance).max() < 1e-4 * scale
    gate = model.HELD.index("G")
    assert admittance.capacitance[gate, gate] > 300e-15
