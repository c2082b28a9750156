# ----------------------------------------------------------------------------
# model.py: error and noise model of the channel from block runs
# ----------------------------------------------------------------------------

import csv
import json
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import linalg
from scipy.interpolate import PchipInterpolator

from hunmira import margins, netlist, spice

# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------

SOURCE_R      = 100e3                     # shunt of the sense source
SOURCE_C      = 0.5e-12
BIAS          = 50e-6
SWEEP         = (5e-6, 100e-6, 0.25e-6)
ERROR_POINTS  = (5e-6, 10e-6, 50e-6, 100e-6)
ROUT_LEVELS   = (0.5, 1.0, 1.6)
HELD          = ("IN", "G", "X2", "Y2", "VCAS", "OUT", "SNS")
BIAS_LEVELS   = (5e-6, 7.5e-6, 10e-6, 15e-6, 20e-6, 30e-6, 40e-6, 50e-6, 60e-6, 75e-6, 100e-6)
ADMITTANCE_HZ = 1e6
AC_GRID       = (100e3, 3e9, 50)          # start, stop, points a decade
OVERDRIVES_MV = (5, 10, 20, 50, 100, 200, 400)
STEP          = (10e-6, 90e-6, 20e-9, 1e-9)   # low, high, edge start, edge
NOISE_BAND    = (1e3, 50e6)
SINE          = (40e-6, 35e-6, 1e6)       # bias, amplitude, frequency
SINE_CYCLES   = 8
SINE_DROPPED  = 3
SINE_POINTS   = 2000                      # a cycle
HARMONICS     = range(2, 11)
BOLTZMANN     = 1.380649e-23
FET           = "msky130_fd_pr__nfet_01v8"

# physical drain, gate and source of each device group
ROLES = {
    "MM1": ("IN", "G", "VSS"),
    "Mb1": ("G", "G", "IN"),
    "MM2": ("X2", "G", "VSS"),
    "Mb2": ("Y2", "G", "X2"),
    "Mc":  ("OUT", "VCAS", "Y2"),
}


class ModelError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Devices of the core
# ----------------------------------------------------------------------------

def core_devices(core):
    """Units of each device group found by terminals, in either diffusion
    order, and the net between the output shifter and the cascode (Y2)."""
    cascode, shifter = margins.stack(core)
    groups = {
        "MM1": netlist.by_terminals(core, "IN", "G", "VSS"),
        "Mb1": netlist.by_terminals(core, "G", "G", "IN"),
        "MM2": netlist.by_terminals(core, "X2", "G", "VSS"),
        "Mb2": shifter,
        "Mc":  cascode,
    }
    for name, units in groups.items():
        if not units:
            raise netlist.NetlistError(f"no unit of {name} ({' '.join(ROLES[name])}) in {core.name}")
    device, orientation = shifter[0]
    inner = device.nodes[0] if orientation == 1 else device.nodes[2]
    return groups, inner


def held_core(text, inner):
    """The hm_core subcircuit of a netlist, renamed hm_core_held, with its
    inner net Y2 brought out as a last port."""
    match = re.search(r"^\.subckt\s+hm_core\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise netlist.NetlistError("the netlist holds no hm_core subcircuit")
    ports = match.group(1).split()
    if inner.upper() in (port.upper() for port in ports):
        raise netlist.NetlistError(f"{inner} is a port of hm_core already")
    return f".subckt hm_core_held {' '.join(ports)} {inner}{match.group(2)}.ends hm_core_held\n"


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

@dataclass
class Run:
    header: str
    cells: str
    folder: Path
    root: Path
    vdd: float

    def blocks(self):
        return (self.root / "bench" / "model_blocks.spice").read_text()

    def deck(self, title, body, control, blocks=True):
        parts = [f"{title}", f".include {self.header}", f".include {self.cells}"]
        if blocks:
            parts.append(self.blocks())
        parts += [body.strip(), ".control", control.strip(), ".endc", ".end", ""]
        return "\n".join(parts)

    def simulate(self, name, text):
        """Figures printed by one deck, run in its own folder."""
        return spice.figures(spice.run(text, self.folder / name, root=self.root))

    def table(self, name, file, columns):
        return spice.table(self.folder / name / file, columns)


def need(found, names, where):
    """The named figures of a run; a missing one fails the model."""
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"{where}: no {', '.join(missing)} in its log")
    return [found[name] for name in names]


CHANNEL = f"""
IIN   VDD  IN   dc {BIAS} ac 1
RS    IN   0    {SOURCE_R} noisy=0
CS    IN   0    {SOURCE_C}
XCORE IN OUT G X2 VCAS 0 hm_core
VPR   SNS  OUT  0
"""


@dataclass
class Point:
    level: float                # source setting
    devices: dict               # group: summed gm, gds, gmbs, id
    voltages: dict              # HELD node: volts
    iout: float


def operating_points(run, groups, inner):
    """gm, gds and gmbs of each device group at every bias level, summed
    over its units from ngspice's operating point, with the node voltages.
    gm, gds and gmbs do not depend on which diffusion a netlist names the
    drain."""
    nodes = {node: f"v({node})" for node in HELD if node != "Y2"}
    nodes["Y2"] = f"v(xcore.{inner})"
    control = []
    for level_index, level in enumerate(BIAS_LEVELS):
        control += [f"alter iin dc = {level:.6g}", "op"]
        for node, vector in nodes.items():
            key = f"v_{node.lower()}_{level_index}"
            control += [f"let {key} = {vector}", f'echo "{key} = $&{key}"']
        control += [f"let iout_{level_index} = i(VPR)", f'echo "iout_{level_index} = $&iout_{level_index}"']
        for units in groups.values():
            for device, _ in units:
                probe = f"@m.xcore.{device.name.lower()}.{FET}"
                for quantity in ("gm", "gds", "gmbs", "id"):
                    key = f"{device.name.lower()}_{quantity}_{level_index}"
                    control += [f"let {key} = {probe}[{quantity}]", f'echo "{key} = $&{key}"']
    found = run.simulate("op", run.deck("model operating points", CHANNEL, "\n".join(control)))

    points = []
    for level_index, level in enumerate(BIAS_LEVELS):
        keys = [f"v_{node.lower()}_{level_index}" for node in HELD]
        voltages = dict(zip(HELD, need(found, keys, "operating points")))
        devices = {}
        for name, units in groups.items():
            devices[name] = {}
            for quantity in ("gm", "gds", "gmbs", "id"):
                keys = [f"{device.name.lower()}_{quantity}_{level_index}" for device, _ in units]
                devices[name][quantity] = sum(need(found, keys, "operating points"))
        iout, = need(found, [f"iout_{level_index}"], "operating points")
        points.append(Point(level, devices, voltages, iout))
    return points


@dataclass
class Admittance:
    capacitance: np.ndarray     # C[j, k] = Im(Y[j, k])/w, rows and columns in HELD order
    conductance: np.ndarray     # Re(Y[j, k])
    iout_held: float


def node_admittance(run, points, cells_text, inner):
    """Y[j, k] = I_j / V_k with every node of HELD held by a source at its
    operating point and node k driven at ADMITTANCE_HZ, I_j the current the
    source of node j pushes into the blocks, at every bias level. C = Im(Y)/w
    takes overlap, junctions, wiring and the direction of conduction as the
    devices have them, far below the poles."""
    body = [held_core(cells_text, inner), f"XCORE IN OUT G X2 VCAS 0 {inner} hm_core_held"]
    body += [f"VH{node} {node} 0 dc {points[0].voltages[node]:.10g} ac 0" for node in HELD]
    control = []
    for level_index, point in enumerate(points):
        control += [f"alter vh{node.lower()} dc = {point.voltages[node]:.10g}" for node in HELD]
        control += ["op", f"let iout_held_{level_index} = -i(vhout)",
                    f'echo "iout_held_{level_index} = $&iout_held_{level_index}"']
        for column in HELD:
            source = f"vh{column.lower()}"
            control += [f"alter {source} acmag = 1", f"ac lin 1 {ADMITTANCE_HZ} {ADMITTANCE_HZ}",
                        "let w = 2*pi*frequency"]
            for row in HELD:
                key = f"{row}_{column}_{level_index}".lower()
                control += [f"let c_{key} = -imag(i(vh{row.lower()}))/w", f"let g_{key} = -real(i(vh{row.lower()}))",
                            f'echo "c_{key} = $&c_{key}"', f'echo "g_{key} = $&g_{key}"']
            control.append(f"alter {source} acmag = 0")
    found = run.simulate("admittance", run.deck("model node admittance", "\n".join(body), "\n".join(control)))

    result = []
    size = len(HELD)
    for level_index, point in enumerate(points):
        capacitance, conductance = np.zeros((size, size)), np.zeros((size, size))
        for j, row in enumerate(HELD):
            for k, column in enumerate(HELD):
                key = f"{row}_{column}_{level_index}".lower()
                capacitance[j, k], conductance[j, k] = need(found, [f"c_{key}", f"g_{key}"], "admittance")
        iout_held, = need(found, [f"iout_held_{level_index}"], "admittance")
        if abs(iout_held - point.iout) > 1e-3 * abs(point.iout):
            raise ModelError(f"the held run carries {iout_held} A at {point.level} A, the channel {point.iout} A")
        result.append(Admittance(capacitance, conductance, iout_held))
    return result


@dataclass
class Curve:
    iin: np.ndarray
    iout: np.ndarray
    mm1_triode: np.ndarray
    mm2_triode: np.ndarray

    def __call__(self, current):
        current = np.asarray(current)
        if np.any(current < self.iin[0] - 1e-12) or np.any(current > self.iin[-1] + 1e-12):
            raise ModelError("a current outside the swept range of the transfer curve")
        return PchipInterpolator(self.iin, self.iout)(current)


def transfer_curve(run, groups):
    """Iout(Iin) from a DC sweep of the source into hm_iv, with the region of
    MM1 and MM2 at every point: triode while |vds| < vdsat on every unit."""
    vectors = ["i(VPR)"]
    for name in ("MM1", "MM2"):
        for device, _ in groups[name]:
            probe = f"@m.xcore.{device.name.lower()}.{FET}"
            vectors += [f"{probe}[vds]", f"{probe}[vdsat]"]
    start, stop, step = SWEEP
    control = [f"save {' '.join(vectors)}", f"dc IIN {start} {stop} {step}",
               f"wrdata transfer.txt {' '.join(vectors)}"]
    run.simulate("transfer", run.deck("model transfer curve", CHANNEL, "\n".join(control)))
    columns = ["iout"] + [f"c{index}" for index in range(len(vectors) - 1)]
    data = run.table("transfer", "transfer.txt", columns)
    expected = int(round((stop - start) / step)) + 1
    if len(data["x"]) != expected:
        raise ModelError(f"transfer sweep has {len(data['x'])} points, not {expected}")
    regions = {}
    index = 0
    for name in ("MM1", "MM2"):
        triode = np.ones(expected, bool)
        for _ in groups[name]:
            vds, vdsat = data[f"c{index}"], data[f"c{index + 1}"]
            triode &= np.abs(vds) < vdsat
            index += 2
        regions[name] = triode
    return Curve(data["x"], data["iout"], regions["MM1"], regions["MM2"])


def output_resistance(run):
    """rout = 1/Re(Iout/V) at 1 kHz for each held level of OUT at 50 uA.
    A level that the run did not hold fails."""
    body = CHANNEL.replace(" ac 1", "").replace("VPR   SNS  OUT  0", "VPR   SNS  OUT  0\n.param vout=1\nVHOLD SNS  0    dc {vout} ac 1")
    control = []
    for index, level in enumerate(ROUT_LEVELS):
        control += [f"alterparam vout = {level}", "reset", "op", "let held = v(OUT)",
                    f'echo "held_{index} = $&held"', "ac lin 1 1k 1k",
                    "let conductance = real(i(VPR))", f'echo "conductance_{index} = $&conductance"']
    found = run.simulate("rout", run.deck("model output resistance", body, "\n".join(control)))
    result = {}
    for index, level in enumerate(ROUT_LEVELS):
        held, conductance = need(found, [f"held_{index}", f"conductance_{index}"], "output resistance")
        if abs(held - level) > 1e-3:
            raise ModelError(f"OUT held at {held} V, not {level} V")
        if conductance <= 0:
            raise ModelError(f"output conductance of {conductance} S at {level} V")
        result[level] = 1 / conductance
    return result


def comparator_delay(run):
    """Delay of hm_comp alone from INN crossing VTH = VDD - 0.5 V to COMP at
    VDD/2, for steps of +/- overdrive about VTH through 10 kOhm, COMP rising
    (INN falling) and falling. The comparator drives one inv_2."""
    vth = run.vdd - 0.5
    settle, hold = 10e-9, 40e-9
    period = settle + 2 * hold
    points = [(0.0, vth + OVERDRIVES_MV[0] / 1e3)]
    for index, overdrive in enumerate(OVERDRIVES_MV):
        start = index * period
        high, low = vth + overdrive / 1e3, vth - overdrive / 1e3
        points += [(start + 1e-9, high), (start + settle, high), (start + settle + 1e-9, low),
                   (start + settle + hold, low), (start + settle + hold + 1e-9, high)]
    pwl = " ".join(f"{time:.4g} {level:.6g}" for time, level in points)
    body = f"""
VDD   VDD  0     {{vdd}}
VENS  VENS 0     {{vdd}}
REN   VENS EN    1k
IB    VDD  NBIAS 10u
XMB   NBIAS NBIAS 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VTHS  VTHS 0     {vth:.6g}
RP    VTHS INP   10k
VSNS  SNSS 0     pwl({pwl})
RN    SNSS INN   10k
XC    VDD 0 EN INP INN NBIAS COMP hm_comp
XL    COMP 0 0 VDD VDD COMPB sky130_fd_sc_hd__inv_2
"""
    control = [f"tran 20p {len(OVERDRIVES_MV) * period:.4g}", f"let half = {run.vdd / 2:.6g}"]
    for index, overdrive in enumerate(OVERDRIVES_MV):
        fall_edge = index * period + settle - 0.5e-9
        rise_edge = fall_edge + hold
        control += [
            f"let rise_{index} = -1", f"let fall_{index} = -1",
            f"meas tran rise_{index} trig v(INN) val={vth:.6g} fall=1 td={fall_edge:.4g} "
            f"targ v(COMP) val={run.vdd / 2:.6g} rise=1 td={fall_edge:.4g}",
            f"meas tran fall_{index} trig v(INN) val={vth:.6g} rise=1 td={rise_edge:.4g} "
            f"targ v(COMP) val={run.vdd / 2:.6g} fall=1 td={rise_edge:.4g}",
            f"if rise_{index} > 0 and rise_{index} < {hold:.4g}",
            f'  echo "rise_{index} = $&rise_{index}"', "end",
            f"if fall_{index} > 0 and fall_{index} < {hold:.4g}",
            f'  echo "fall_{index} = $&fall_{index}"', "end",
        ]
    found = run.simulate("comparator", run.deck("model comparator delay", body, "\n".join(control), blocks=False))
    table = {}
    for index, overdrive in enumerate(OVERDRIVES_MV):
        rise, fall = need(found, [f"rise_{index}", f"fall_{index}"], "comparator delay")
        table[overdrive] = (rise, fall)
    return table


def output_noise(run):
    """Output current noise density at 50 uA from .noise, read as the voltage
    of a 1 Ohm current-controlled source on the probe. The source's 100 kOhm
    is noiseless here, so the figure is the channel's own."""
    body = CHANNEL + "HNS   NOUT 0    VPR 1\n"
    control = ["noise v(NOUT) IIN dec 20 100 1g", "setplot noise1", "wrdata noise.txt onoise_spectrum"]
    run.simulate("noise", run.deck("model output noise", body, "\n".join(control)))
    if "KLU" in (run.folder / "noise" / "run.log").read_text():
        raise ModelError("the noise run used KLU, which breaks .noise")
    data = run.table("noise", "noise.txt", ["density"])
    return data["x"], data["density"]


def transistor_response(run):
    """|Iout/Iin| of the whole channel at 50 uA from an AC run of the
    transistors, the figure the model is compared with."""
    start, stop, points = AC_GRID
    control = [f"ac dec {points} {start} {stop}", "wrdata response.txt mag(i(VPR))"]
    run.simulate("response", run.deck("model transistor response", CHANNEL, "\n".join(control)))
    data = run.table("response", "response.txt", ["magnitude"])
    return data["x"], data["magnitude"]


def transistor_delay(run):
    """The delay bench's own deck run on the same cells, printed beside the
    model's prediction."""
    lines = (run.root / "bench" / "delay.sp").read_text().splitlines()
    text = "\n".join([lines[0], f".include {run.header}", f".include {run.cells}", *lines[1:], ""])
    found = run.simulate("delay", text)
    return need(found, ["delay_ns"], "delay bench")[0] * 1e-9


# ----------------------------------------------------------------------------
# Static transfer
# ----------------------------------------------------------------------------

@dataclass
class Fit:
    gain: float
    offset: float
    curvature: float
    worst_residual: float
    worst_at: float


def transfer_fit(iin, iout):
    """Iout = offset + gain*Iin + curvature*Iin^2 by least squares over the
    sweep. The worst residual is the largest |Iout - fit|, with its Iin."""
    iin, iout = np.asarray(iin, float), np.asarray(iout, float)
    if iin.size < 4:
        raise ModelError("a fit needs at least four points")
    curvature, gain, offset = np.polyfit(iin, iout, 2)
    residual = iout - np.polyval((curvature, gain, offset), iin)
    worst = largest(zip(iin, residual))
    return Fit(gain, offset, curvature, worst[1], worst[0])


def largest(pairs):
    """The (where, value) pair of largest |value|; of equal magnitudes the
    one with the smaller key, so the order of the pairs does not matter."""
    pairs = list(pairs)
    if not pairs:
        raise ModelError("nothing to pick from")
    return min(pairs, key=lambda pair: (-abs(pair[1]), pair[0]))


def error_pct(curve, current):
    """Untrimmed transfer error (Iout - Iin)/Iin x 100 at one source setting."""
    return (float(curve(current)) - current) / current * 100


def triode_from(iin, triode):
    """Lowest input current above which a mirror device stays in triode, or
    None where it is out of triode at the top of the sweep."""
    order = np.argsort(iin, kind="stable")
    iin, triode = np.asarray(iin, float)[order], np.asarray(triode)[order]
    if not triode[-1]:
        return None
    index = len(triode) - 1
    while index > 0 and triode[index - 1]:
        index -= 1
    return float(iin[index])


# ----------------------------------------------------------------------------
# Small-signal network
# ----------------------------------------------------------------------------

@dataclass
class System:
    conductance: np.ndarray
    capacitance: np.ndarray
    drive: np.ndarray
    probe: int
    output: int


UNKNOWNS = ("IN", "G", "X2", "Y2", "VCAS", "O", "PROBE")


def nodal_system(devices, admittance):
    """(G + sC) x = b Iin over x = (v_IN, v_G, v_X2, v_Y2, v_VCAS, v_O, i_probe).

    Each device group adds i_ds = gm (v_g - v_s) + gds (v_d - v_s) - gmbs v_s
    from drain to source. C is the held-node capacitance matrix, with OUT and
    SNS both at v_O but on either side of the probe:
        core side     i_probe = i_ds(Mc) + s C[OUT, :] v
        resistor side 0 = v_O/R + s C[SNS, :] v + i_probe
    1/R and the output conductance of the VCAS replica are the real parts of
    their own held admittances. The source adds 1/100 kOhm and its 0.5 pF on
    IN, once, as no source was present in the admittance run.

    Kept: the loop of MM1 and Mb1 (a pole pair), X2, the cascode node Y2,
    VCAS with its decoupling and replica, and OUT with SNS. Dropped: the
    inner nodes of hm_bias, hm_comp and the resistor segments, whose
    currents appear in the held admittances at ADMITTANCE_HZ but whose own
    poles lie far above the band, and the output conductance of the bias
    current sources on G and X2, a few nS against the millisiemens of the
    loop.
    """
    index = {name: position for position, name in enumerate(UNKNOWNS)}
    index["OUT"] = index["O"]
    index["VSS"] = None
    size = len(UNKNOWNS)
    g, c = np.zeros((size, size)), np.zeros((size, size))

    for name, (drain, gate, source) in ROLES.items():
        values = devices[name]
        d, gg, s = index[drain], index[gate], index[source]
        terms = [(gg, values["gm"]), (s, -values["gm"]), (d, values["gds"]),
                 (s, -values["gds"]), (s, -values["gmbs"])]
        for node, value in terms:
            if node is None:
                continue
            if d is not None:
                g[d, node] += value
            if s is not None:
                g[s, node] -= value

    columns = [index["IN"], index["G"], index["X2"], index["Y2"], index["VCAS"], index["O"], index["O"]]
    rows = columns[:6] + [index["PROBE"]]
    for j, row in enumerate(rows):
        for k, column in enumerate(columns):
            c[row, column] += admittance.capacitance[j, k]

    sns, vcas = HELD.index("SNS"), HELD.index("VCAS")
    g[index["O"], index["PROBE"]] -= 1
    g[index["PROBE"], index["PROBE"]] += 1
    g[index["PROBE"], index["O"]] += admittance.conductance[sns, sns]
    g[index["VCAS"], index["VCAS"]] += admittance.conductance[vcas, vcas]
    g[index["IN"], index["IN"]] += 1 / SOURCE_R
    c[index["IN"], index["IN"]] += SOURCE_C

    drive = np.zeros(size)
    drive[index["IN"]] = 1
    return System(g, c, drive, index["PROBE"], index["O"])


def response(system, frequency, unknown=None):
    """x(jw) = (G + jwC)^-1 b, the probe current (or another unknown) per
    ampere of source current."""
    pick = system.probe if unknown is None else unknown
    frequency = np.atleast_1d(np.asarray(frequency, float))
    values = [linalg.solve(system.conductance + 2j * np.pi * f * system.capacitance, system.drive)[pick]
              for f in frequency]
    return np.array(values)


def minus_3db(frequency, magnitude):
    """First frequency where |H| falls to |H(f0)|/sqrt(2), f0 the first point,
    interpolated linearly between points as ngspice's meas does."""
    frequency, magnitude = np.asarray(frequency, float), np.asarray(magnitude, float)
    if frequency.size < 2 or frequency.size != magnitude.size:
        raise ModelError("a response needs matching frequency and magnitude points")
    if not np.all(np.diff(frequency) > 0):
        raise ModelError("frequencies must rise")
    target = magnitude[0] / np.sqrt(2)
    below = np.nonzero(magnitude <= target)[0]
    if below.size == 0 or below[0] == 0:
        raise ModelError("the response never falls 3 dB inside its frequency range")
    k = below[0]
    share = (magnitude[k - 1] - target) / (magnitude[k - 1] - magnitude[k])
    return frequency[k - 1] + share * (frequency[k] - frequency[k - 1])


def poles_and_zeros(system):
    """Roots of det(G + sC) = 0, and of the same with the drive and the probe
    current bordering it, as frequencies |s|/2pi with their damping -Re(s)/|s|."""
    poles = linalg.eigvals(system.conductance, -system.capacitance)
    size = len(system.drive)
    pick = np.zeros(size)
    pick[system.probe] = 1
    bordered_g = np.block([[system.conductance, -system.drive[:, None]], [pick[None, :], np.zeros((1, 1))]])
    bordered_c = np.block([[system.capacitance, np.zeros((size, 1))], [np.zeros((1, size + 1))]])
    zeros = linalg.eigvals(bordered_g, -bordered_c)

    def listed(roots):
        roots = roots[np.isfinite(roots)]
        roots = roots[np.abs(roots) > 0]
        roots = roots[roots.imag >= 0]
        return sorted(((abs(root) / (2 * np.pi), -root.real / abs(root)) for root in roots))

    return listed(poles), listed(zeros)


@dataclass
class Channel:
    levels: np.ndarray          # bias levels of the source
    systems: list               # one System a level

    def at(self, current):
        return self.systems[list(self.levels).index(current)]

    def gains(self):
        return np.array([response(system, [0.0])[0].real for system in self.systems])


def group_delay(system, frequency):
    """tau = -d(arg H)/dw of the probe current at one frequency."""
    low, high = frequency * 0.99, frequency * 1.01
    phase = np.unwrap(np.angle(response(system, [low, high])))
    return float(-(phase[1] - phase[0]) / (2 * np.pi * (high - low)))


def settle(system, time, drive, unknown):
    """x(t) of C dx/dt + G x = b u(t) by backward Euler, from the DC solution
    at u(0), returning one unknown."""
    time, drive = np.asarray(time, float), np.asarray(drive, float)
    step = time[1] - time[0]
    if not np.allclose(np.diff(time), step, rtol=1e-6, atol=0):
        raise ModelError("settle needs a uniform time step")
    factors = linalg.lu_factor(system.capacitance / step + system.conductance)
    state = linalg.solve(system.conductance, system.drive * drive[0])
    out = np.empty_like(drive)
    out[0] = state[unknown]
    for n in range(1, len(time)):
        state = linalg.lu_solve(factors, system.capacitance @ state / step + system.drive * drive[n])
        out[n] = state[unknown]
    return out


# ----------------------------------------------------------------------------
# Delay, distortion and noise
# ----------------------------------------------------------------------------

def comparator_at(table, overdrive, edge):
    """Comparator delay at an overdrive, interpolated in log-log between the
    table's steps and held at its ends; edge 0 is COMP rising, 1 falling."""
    levels = np.array(sorted(table))
    delays = np.array([table[level][edge] for level in levels])
    clipped = np.clip(overdrive * 1e3, levels[0], levels[-1])
    return float(np.exp(np.interp(np.log(clipped), np.log(levels), np.log(delays))))


def predicted_delay(system, curve, table):
    """Delay of the 10 to 90 uA step to COMP, as in the delay bench:
        t = t_cross - t_in + t_comp(overdrive)
    t_cross is when the model's SNS, driven about 50 uA, crosses its 50 uA
    level (the threshold), t_in when the source passes 50 uA, and the
    overdrive R (Iout(90 uA) - Iout(50 uA)), or its 10 uA twin, gives the
    comparator's delay from its table. Returns rising and falling COMP."""
    low, high, start, edge = STEP
    step = 10e-12
    time = np.arange(0, start + 100e-9, step)
    ramp = np.clip((time - start) / edge, 0, 1)
    resistance = 1 / system.conductance[UNKNOWNS.index("PROBE"), UNKNOWNS.index("O")]
    delays = []
    for edge_index, (before, after) in enumerate(((low, high), (high, low))):
        source = before + (after - before) * ramp - BIAS
        sense = settle(system, time, source, system.output)
        crossing = np.nonzero(np.sign(sense) != np.sign(sense[0]))[0]
        if crossing.size == 0:
            raise ModelError("the model's SNS never crosses the threshold")
        k = crossing[0]
        t_cross = time[k - 1] + step * sense[k - 1] / (sense[k - 1] - sense[k])
        t_in = start + edge * (BIAS - before) / (after - before)
        overdrive = resistance * abs(float(curve(after)) - float(curve(BIAS)))
        delays.append(t_cross - t_in + comparator_at(table, overdrive, edge_index))
    return delays


def thd_pct(time, signal, frequency):
    """sqrt(sum of |H_k|^2, k = 2..10) / |H_1| x 100 over a record of whole
    cycles at a uniform step. A record of part cycles is refused."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    step = time[1] - time[0]
    if not np.allclose(np.diff(time), step, rtol=1e-6, atol=0):
        raise ModelError("distortion needs a uniform time step")
    cycles = len(time) * step * frequency
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise ModelError(f"the record holds {cycles:.4f} cycles, not a whole number")
    cycles = int(round(cycles))
    if max(HARMONICS) * cycles >= len(signal) // 2:
        raise ModelError("too few points a cycle for the tenth harmonic")
    spectrum = np.abs(np.fft.rfft(signal - signal.mean()))
    fundamental = spectrum[cycles]
    return float(np.sqrt(sum(spectrum[k * cycles] ** 2 for k in HARMONICS)) / fundamental * 100)


def distortion_pct(channel, curve):
    """THD of Iout for 40 uA plus a 35 uA, 1 MHz sine. The sine passes the
    sampled transfer curve and then a lag whose time constant follows the
    output current:
        dIout/dt = (Iout_static(Iin) - Iout) / tau(Iout)
    tau(I) is the group delay at 1 MHz of the network at bias I, from its
    poles and zeros, and falls from about 7 ns at 5 uA to 2 ns at 100 uA as
    Mb2 moves from weak to strong inversion. That change of lag over the
    cycle, not the curve, sets most of the distortion at 1 MHz. Backward
    Euler, the first cycles dropped as start-up."""
    bias, amplitude, frequency = SINE
    step = 1 / (frequency * SINE_POINTS)
    time = np.arange(SINE_CYCLES * SINE_POINTS) * step
    static = curve(bias + amplitude * np.sin(2 * np.pi * frequency * time))
    lags = np.array([group_delay(system, frequency) for system in channel.systems])
    if np.any(lags <= 0):
        raise ModelError("a bias level of the network leads instead of lagging")
    output = np.empty_like(static)
    output[0] = static[0]
    for n in range(1, len(time)):
        level = np.interp(output[n - 1], curve.iout, curve.iin)
        ratio = step / np.interp(level, channel.levels, lags)
        output[n] = (output[n - 1] + ratio * static[n]) / (1 + ratio)
    kept = SINE_DROPPED * SINE_POINTS
    return thd_pct(time[kept:], output[kept:], frequency)


def resistor_noise(resistance, temperature):
    """Thermal noise of the 10 kOhm stage as the current at SNS that would
    make the same voltage, which ngspice leaves out because the kit's
    res_high_po has isnoisy=0. The comparator sees the resistor's noise
    voltage in full, not the small share that circulates through rout:
        i = sqrt(4kT/R)"""
    kelvin = temperature + 273.15
    return np.sqrt(4 * BOLTZMANN * kelvin / resistance)


def band_rms(frequency, density, band):
    """sqrt of the integral of density^2 over the band, trapezoidal on the
    run's points, the ends interpolated in log frequency."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    low, high = band
    if low < frequency[0] or high > frequency[-1]:
        raise ModelError("the noise band lies outside the run's frequencies")
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    values = np.interp(np.log(grid), np.log(frequency), density)
    return float(np.sqrt(np.trapezoid(values ** 2, grid)))


def density_at(frequency, density, at):
    return float(np.interp(np.log(at), np.log(frequency), density))


def bw_error_pct(model, transistors):
    """|model - transistors| / transistors x 100."""
    if transistors <= 0:
        raise ModelError("the transistors' bandwidth must be positive")
    return abs(model - transistors) / transistors * 100


# ----------------------------------------------------------------------------
# Command bench
# ----------------------------------------------------------------------------

def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def build(run, cells_path):
    """Every parameter at one corner, as (figures, records)."""
    text = Path(cells_path).read_text()
    core = netlist.parse(text).get("hm_core")
    if core is None:
        raise netlist.NetlistError(f"{cells_path} holds no hm_core")
    groups, inner = core_devices(core)

    points = operating_points(run, groups, inner)
    admittances = node_admittance(run, points, text, inner)
    curve = transfer_curve(run, groups)
    rout = output_resistance(run)
    table = comparator_delay(run)
    noise_frequency, noise_density = output_noise(run)
    frequency, transistors = transistor_response(run)
    delay_transistors = transistor_delay(run)

    channel = Channel(np.array(BIAS_LEVELS), [nodal_system(point.devices, admittance)
                                               for point, admittance in zip(points, admittances)])
    centre = BIAS_LEVELS.index(BIAS)
    devices, admittance, system = points[centre].devices, admittances[centre], channel.at(BIAS)
    if abs(frequency[0] / AC_GRID[0] - 1) > 1e-6 or frequency[-1] < AC_GRID[1] * 0.99:
        raise ModelError(f"the transistor run spans {frequency[0]} to {frequency[-1]} Hz")
    model = np.abs(response(system, frequency))
    model_bw, transistor_bw = minus_3db(frequency, model), minus_3db(frequency, transistors)
    level_bw = [minus_3db(frequency, np.abs(response(one, frequency))) for one in channel.systems]
    poles, zeros = poles_and_zeros(system)
    fit = transfer_fit(curve.iin, curve.iout)
    delay_rise, delay_fall = predicted_delay(system, curve, table)
    resistance = 1 / admittance.conductance[HELD.index("SNS"), HELD.index("SNS")]
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    resistor_share = resistor_noise(resistance, temperature)
    total_density = np.sqrt(noise_density ** 2 + resistor_share ** 2)

    figures = {
        "model_bw_mhz": model_bw / 1e6,
        "transistor_bw_mhz": transistor_bw / 1e6,
        "bw_error_pct": bw_error_pct(model_bw, transistor_bw),
        "model_bw_10u_mhz": level_bw[BIAS_LEVELS.index(10e-6)] / 1e6,
        "model_gain_dc": float(model[0]),
        "transistor_gain_dc": float(transistors[0]),
        "thd_pct": distortion_pct(channel, curve),
        "fit_gain": fit.gain,
        "fit_offset_ua": fit.offset * 1e6,
        "fit_curvature_per_ma": fit.curvature * 1e-3,
        "fit_worst_residual_ua": fit.worst_residual * 1e6,
        "fit_worst_at_ua": fit.worst_at * 1e6,
    }
    for current in ERROR_POINTS:
        figures[f"err_{current * 1e6:.0f}u_pct"] = error_pct(curve, current)
    for name, triode in (("mm1", curve.mm1_triode), ("mm2", curve.mm2_triode)):
        start = triode_from(curve.iin, triode)
        figures[f"{name}_triode_points"] = int(triode.sum())
        if start is not None:
            figures[f"{name}_triode_from_ua"] = start * 1e6
    for level, value in rout.items():
        figures[f"rout_{str(level).replace('.', 'v')}_kohm"] = value / 1e3
    for name, values in devices.items():
        figures[f"gm_{name.lower()}_us"] = values["gm"] * 1e6
        figures[f"gds_{name.lower()}_us"] = values["gds"] * 1e6
        figures[f"gmbs_{name.lower()}_us"] = values["gmbs"] * 1e6
    for position, node in enumerate(HELD):
        figures[f"c_{node.lower()}_ff"] = admittance.capacitance[position, position] * 1e15
    figures["r_sns_kohm"] = resistance / 1e3
    figures["g_vcas_us"] = admittance.conductance[HELD.index("VCAS"), HELD.index("VCAS")] * 1e6
    for overdrive, (rise, fall) in table.items():
        figures[f"comp_{overdrive}mv_ns"] = max(rise, fall) * 1e9
    figures["delay_predicted_ns"] = max(delay_rise, delay_fall) * 1e9
    figures["delay_transistor_ns"] = delay_transistors * 1e9
    for position, (frequency_hz, damping) in enumerate(poles[:4], 1):
        figures[f"pole{position}_mhz"] = frequency_hz / 1e6
        figures[f"pole{position}_damping"] = damping
    for position, (frequency_hz, damping) in enumerate(zeros[:2], 1):
        figures[f"zero{position}_mhz"] = frequency_hz / 1e6
    figures["noise_estimate_1khz_pa_rthz"] = density_at(noise_frequency, total_density, 1e3) * 1e12
    figures["noise_estimate_1mhz_pa_rthz"] = density_at(noise_frequency, total_density, 1e6) * 1e12
    figures["noise_estimate_rms_na"] = band_rms(noise_frequency, total_density, NOISE_BAND) * 1e9
    figures["noise_estimate_resistor_pa_rthz"] = resistor_share * 1e12
    figures["noise_band_low_khz"] = NOISE_BAND[0] / 1e3
    figures["noise_band_high_mhz"] = NOISE_BAND[1] / 1e6

    records = {
        "transfer": (["iin_ua", "iout_ua", "error_pct", "mm1_triode", "mm2_triode"],
                     [(i * 1e6, o * 1e6, (o - i) / i * 100, int(a), int(b))
                      for i, o, a, b in zip(curve.iin, curve.iout, curve.mm1_triode, curve.mm2_triode)]),
        "response": (["frequency_hz", "transistors", "model"], list(zip(frequency, transistors, model))),
        "comparator": (["overdrive_mv", "rise_ns", "fall_ns"],
                       [(level, rise * 1e9, fall * 1e9) for level, (rise, fall) in table.items()]),
        "noise": (["frequency_hz", "ngspice_pa_rthz", "with_resistor_pa_rthz"],
                  list(zip(noise_frequency, noise_density * 1e12, total_density * 1e12))),
        "levels": (["iin_ua", "model_bw_mhz", "gain_dc"],
                   [(level * 1e6, bw / 1e6, gain)
                    for level, bw, gain in zip(BIAS_LEVELS, level_bw, channel.gains())]),
        "capacitance": (["row"] + [f"{node}_ff" for node in HELD],
                        [[node] + list(admittance.capacitance[j] * 1e15) for j, node in enumerate(HELD)]),
    }
    return figures, records


def parameter_table(figures, corner):
    lines = [f"Model parameters at {corner}. Noise figures are .noise estimates at SNS, referred",
             "to Iout, with the 10 kOhm stage's thermal noise sqrt(4kT/R) added by hand",
             "(noise_estimate_resistor).",
             "Errors are untrimmed.", "", "| Parameter | Value |", "|---|---|"]
    lines += [f"| {name} | {value:.6g} |" for name, value in figures.items()]
    return "\n".join(lines) + "\n"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    cells = os.environ["SIGNOFF_NETLIST"]
    run = Run(os.environ["SIGNOFF_HEADER"], cells, folder, Path.cwd(), float(os.environ["SIGNOFF_VDD"]))
    figures, records = build(run, cells)
    for name, (header, rows) in records.items():
        write_csv(folder / f"{name}.csv", header, rows)
    corner = os.environ.get("SIGNOFF_CORNER", "this corner")
    (folder / "parameters.md").write_text(parameter_table(figures, corner))
    (folder / "figures.json").write_text(json.dumps(figures, indent=1))
    for name, value in figures.items():
        if not np.isfinite(value):
            raise ModelError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, netlist.NetlistError, spice.SpiceError, KeyError, OSError, linalg.LinAlgError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
