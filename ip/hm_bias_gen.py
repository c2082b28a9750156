# ----------------------------------------------------------------------------
# hm_bias_gen.py: types out hm_bias.spice from its size table
# ----------------------------------------------------------------------------
# usage: python3 ip/hm_bias_gen.py [out=PATH] [key=value ...]
import re
import sys

P = dict(
    out="ip/hm_bias.spice",
    unit_w=6.0, unit_l=1.5,         # PMOS unit 2.5 uA
    casc_w=6.0, casc_l=0.5,         # PMOS cascode
    cb_w=1.0, cb_l=4.0,             # cascode bias diode
    cbn_w=1.0, cbn_l=2.0,           # cascode bias sink from NBIAS
    ota_in_w=4.0, ota_in_l=1.0,
    ota_ld_w=2.0, ota_ld_l=1.0,
    tail_w=2.0, tail_l=1.2,
    cc_w=18.0, cc_l=18.0,
    rz_l=40.0,
    rvcas_l=58.0,
    cdec_w=16.0, cdec_l=16.0,
    assist=1,
    prn_w=1.0, prn_l=4.0,           # probe sink, half a unit
    as_w=2.0, as_l=0.5,             # assist switch
    asl_w=4.0, asl_l=1.0,           # assist current limit from NBIAS
    clamp_w=1.8, clamp_l=0.5,       # IN clamp while disabled
    limit_w=2.0, limit_l=0.5,       # IN limiter while the core starts
    n_ref=4, n_ib1=9, n_ib2=16, n_rg=2, n_ri=3,
)
for arg in sys.argv[1:]:
    key, value = arg.split("=", 1)
    if isinstance(P[key], str):
        P[key] = value
    elif isinstance(P[key], int):
        P[key] = int(value)
    else:
        P[key] = float(value)


def core_unit(name, instance):
    """Width and length of one hm_core unit, as make size wrote them."""
    text = open("ip/hm_core.spice").read()
    width = re.search(rf"^\.param\s+{name}\s*=\s*([0-9.]+)", text, re.M)
    length = re.search(rf"^{instance}\s.*\sl=([0-9.]+)", text, re.M)
    if not width or not length:
        sys.exit(f"hm_bias_gen.py: no {name} or {instance} in ip/hm_core.spice")
    return float(width.group(1)), float(length.group(1))


W_MIRROR, L_MIRROR = core_unit("w_mirror", "XMM1a")
W_SHIFTER, L_SHIFTER = core_unit("w_shifter", "XMb1a")


def geo(w):
    area = 0.29 * w
    perim = 2 * (w + 0.29)
    return f"ad={area:<8.4g} as={area:<8.4g} pd={perim:<8.4g} ps={perim:<8.4g}"


def mos(name, d, g, s, b, model, w, l, note=""):
    text = (f"X{name:<10} {d:<7} {g:<7} {s:<7} {b:<4} sky130_fd_pr__{model:<14}"
            f" w={w:<6g} l={l:<5g} {geo(w)}")
    return (text + f" $ {note}").rstrip() if note else text.rstrip()


def units(tag, count, inner, out, note):
    lines = []
    for index in range(1, count + 1):
        lines.append(mos(f"MP{tag}{index}", inner, "PGATE", "VDD", "VDD", "pfet_01v8",
                         P["unit_w"], P["unit_l"], note if index == 1 else ""))
        lines.append(mos(f"MC{tag}{index}", out, "VCP", inner, "VDD", "pfet_01v8",
                         P["casc_w"], P["casc_l"], "low Vov, held by VCP" if index == 1 else ""))
    return lines


def res(name, a, b, l, note):
    return f"X{name:<10} {a:<7} {b:<7} VSS  sky130_fd_pr__res_high_po  w=0.35   l={l:<5g} $ {note}"


def cap(name, a, b, w, l, note):
    return f"X{name:<10} {a:<7} {b:<7}      sky130_fd_pr__cap_mim_m3_1 w={w:<6g} l={l:<5g} $ {note}"


def rule(title=None):
    bar = "* " + "-" * 76
    return [bar] if title is None else [bar, f"* {title}", bar]


unit_area = P["unit_w"] * P["unit_l"]
min1_gate = "COPY"

L = []
L += rule("hm_bias.spice: bias cell, written by hm_bias_gen.py")
L += ["", ".subckt hm_bias VDD VSS EN IREF IB1 IB2 VCAS NBIAS IN", ""]

L += rule("Enable")
L += [mos("MINVP", "EN_B", "EN", "VDD", "VDD", "pfet_01v8", 1, 0.15, "logic only"),
      mos("MINVN", "EN_B", "EN", "VSS", "VSS", "nfet_01v8", 0.5, 0.15, "logic only"),
      mos("MOFFREF", "IREF", "EN_B", "VSS", "VSS", "nfet_01v8", 2, 0.5, "shunts IREF at 60 mV"),
      mos("MOFFNB", "NBIAS", "EN_B", "VSS", "VSS", "nfet_01v8", 1, 0.5, "gate load only"),
      mos("MOFFVC", "VCAS", "EN_B", "VSS", "VSS", "nfet_01v8", 1, 0.5, "discharges VCAS decoupling"),
      mos("MOFFG", "IB1", "EN_B", "VSS", "VSS", "nfet_01v8", 1, 0.5, "core node G low when off"),
      mos("MOFFCP", "VCP", "EN_B", "VSS", "VSS", "nfet_01v8", 1, 0.5, "cascodes start fully on"),
      mos("MOFFPG", "PGATE", "EN", "VDD", "VDD", "pfet_01v8", 2, 0.5, "unit gates high when off"),
      mos("MOFFLD", "LOAD", "EN", "VDD", "VDD", "pfet_01v8", 1, 0.5, "amplifier load gate high when off"),
      mos("MCLAMP", "IN", "EN_B", "VSS", "VSS", "nfet_01v8", P["clamp_w"], P["clamp_l"],
          "W: 229 mV at 100 uA (ss), 1.8 fF at most. L: 44 pA at ff_hot")]
if P["assist"]:
    L += [mos("MOFFPR", "PROBE", "EN", "VDD", "VDD", "pfet_01v8", 1, 0.5, "assist idle when off")]
L += [""]

L += rule("Input limiter")
L += ["* The clamp lets go of IN with EN, about 80 ns before the core takes the",
      "* source current, and the source would charge IN towards 10 V in that",
      "* time. The diode holds IN below 1.2 V until G is up, and at the working",
      "* level of IN (under 0.2 V) it leaks a few nanoamperes at most."]
L += [mos("MLIMIT", "IN", "IN", "VSS", "VSS", "nfet_01v8", P["limit_w"], P["limit_l"],
          "1.13 V at 100 uA (ss), 3 nA at 100 uA (ff_hot)"),
      ""]

L += rule("Reference")
L += [mos("MREF", "IREF", "NBIAS", "VSS", "VSS", "nfet_01v8", 2, 1, "comparator mirror unit, keep"),
      res("RNB", "IREF", "NBIAS", 5, "no DC current, isolates NBIAS load"),
      mos("MCOPY", "COPY", "NBIAS", "VSS", "VSS", "nfet_01v8", 2, 1, "exact copy of MREF, vds held at NBIAS"),
      ""]

L += ["* The amplifier holds the copy drain at NBIAS so that the copy has the",
      "* same vds as MREF. A plain diode-connected PMOS has no room for this",
      "* at ss_cold, 1.62 V."]
L += [mos("MTAIL", "TAIL", "NBIAS", "VSS", "VSS", "nfet_01v8", P["tail_w"], P["tail_l"], "about 7 uA"),
      mos("MIN1", "LOAD", min1_gate, "TAIL", "VSS", "nfet_01v8_lvt", P["ota_in_w"], P["ota_in_l"], "lvt keeps tail vds at 1.62 V"),
      mos("MIN2", "PGATE", "NBIAS", "TAIL", "VSS", "nfet_01v8_lvt", P["ota_in_w"], P["ota_in_l"], "matched to MIN1"),
      mos("MLD1", "LOAD", "LOAD", "VDD", "VDD", "pfet_01v8_lvt", P["ota_ld_w"], P["ota_ld_l"], "lvt keeps MIN1 saturated"),
      mos("MLD2", "PGATE", "LOAD", "VDD", "VDD", "pfet_01v8_lvt", P["ota_ld_w"], P["ota_ld_l"], "matched to MLD1"),
      cap("CC", "PGATE", "CZ", P["cc_w"], P["cc_l"], "Miller, splits PGATE and COPY poles"),
      res("RZ", "CZ", "COPY", P["rz_l"], "Miller zero into the left half plane"),
      ""]

if P["assist"]:
    L += rule("Start-up assist")
    L += ["* A probe unit on PGATE works against a half-unit sink. Until the units",
          "* reach half their current, PROBE stays low and MAS pulls PGATE down",
          "* at about 20 uA. Without it the amplifier slews the unit gates at its",
          "* 7 uA tail current only."]
    L += [mos("MPPR", "PROBE", "PGATE", "VDD", "VDD", "pfet_01v8", P["unit_w"], P["unit_l"], "unit, in triode when settled"),
          mos("MNPR", "PROBE", "NBIAS", "VSS", "VSS", "nfet_01v8", P["prn_w"], P["prn_l"], "about 1.25 uA, trips at half a unit"),
          mos("MAIP", "ASSIST", "PROBE", "VDD", "VDD", "pfet_01v8", 1, 0.15, "logic only"),
          mos("MAIN", "ASSIST", "PROBE", "VSS", "VSS", "nfet_01v8", 0.5, 0.15, "logic only"),
          mos("MAS", "PGATE", "ASSIST", "ASRC", "VSS", "nfet_01v8", P["as_w"], P["as_l"], "switch, current set below"),
          mos("MASL", "ASRC", "NBIAS", "VSS", "VSS", "nfet_01v8", P["asl_w"], P["asl_l"], "limits the pull-down, bounds overshoot"),
          ""]

L += rule("Cascode bias")
L += ["* The narrow diode puts VCP low enough that each unit keeps at least",
      "* 180 mV above vdsat, and high enough that the cascodes hold their",
      "* drains up to about VDD - 0.4 V (core node G reaches 0.84 V)."]
L += [mos("MSWCB", "SCB", "EN_B", "VDD", "VDD", "pfet_01v8", 2, 0.15, "no current when off"),
      mos("MPCB", "VCP", "VCP", "SCB", "VDD", "pfet_01v8", P["cb_w"], P["cb_l"], "low W/L sets the unit vds margin"),
      mos("MNCB", "VCP", "NBIAS", "VSS", "VSS", "nfet_01v8", P["cbn_w"], P["cbn_l"], "about 2.5 uA"),
      ""]

L += rule("PMOS units, 2.5 uA each")
L += ["", "* reference, 10 uA"]
L += units("REF", P["n_ref"], "SREF", "COPY", f"{unit_area:g} um2, sets Ib2 mismatch")
L += ["", f"* Ib1, {2.5 * P['n_ib1']:g} uA"]
L += units("IB1_", P["n_ib1"], "SIB1", "IB1", "unit")
L += ["", f"* Ib2, {2.5 * P['n_ib2']:g} uA"]
L += units("IB2_", P["n_ib2"], "SIB2", "IB2", "unit")
L += [""]

L += rule("VCAS replica, one unit of the core input branch")
L += ["* Same unit devices as the core at the same current densities, so REPG",
      "* follows core node G at 50 uA input over corners."]
L += units("RG", P["n_rg"], "SRG", "VCAS", "Ib1 of one Mb1 unit")
L += units("RI", P["n_ri"], "SRI", "REPIN", "with RG, one MM1 unit at 50 uA")
L += [mos("MREPM", "REPIN", "REPG", "VSS", "VSS", "nfet_01v8", W_MIRROR, L_MIRROR, "one MM1 unit"),
      mos("MREPB", "REPG", "REPG", "REPIN", "VSS", "nfet_01v8", W_SHIFTER, L_SHIFTER, "one Mb1 unit"),
      res("ROFS", "VCAS", "REPG", P["rvcas_l"], "offset, about 290 mV at 5 uA, +/-10 % with res corner"),
      cap("CDEC", "VCAS", "VSS", P["cdec_w"], P["cdec_l"], "holds VCAS against Mc gate coupling"),
      ""]

L += rule("Wire loads")
nets = [("EN_B", 10), ("PGATE", 20), ("LOAD", 3), ("TAIL", 3), ("COPY", 5), ("VCP", 15),
        ("SCB", 2), ("SREF", 5), ("SIB1", 8), ("SIB2", 12), ("SRG", 3), ("SRI", 3),
        ("REPIN", 3), ("REPG", 3)]
if P["assist"]:
    nets += [("PROBE", 2), ("ASSIST", 2), ("ASRC", 2)]
for net, value in nets:
    L += [f"CW{net:<9} {net:<7} VSS  {value}f"]

# The core's own wiring comes from its extraction once it is drawn, so the
# routes from this cell to the core are estimated here.
routes = [("IB1", 10), ("IB2", 5), ("IN", 10)]
L += ["", "* routes to hm_core (G, X2 and the IN pin with the clamp)"]
for net, value in routes:
    L += [f"CW{net:<9} {net:<7} VSS  {value}f"]
L += ["", ".ends hm_bias"]

with open(P["out"], "w") as handle:
    handle.write("\n".join(L) + "\n")
