# ----------------------------------------------------------------------------
# margins.py: vds - vdsat of the core's output stack
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

from hunmira import netlist, spice

LEVELS = {"": 0.5, "_1v0": 1.0, "_1v6": 1.6}
MODEL = "msky130_fd_pr__nfet_01v8"


def stack(core):
    """The cascode fingers and the output shifter units, found by terminals."""
    cascode = netlist.by_terminals(core, "OUT", "VCAS", None)
    if not cascode:
        raise netlist.NetlistError("no device with gate VCAS and a diffusion on OUT")
    inner = {}
    for device, orientation in cascode:
        net = device.nodes[2] if orientation == 1 else device.nodes[0]
        inner.setdefault(net.upper(), net)
    if len(inner) != 1:
        raise netlist.NetlistError(f"the cascode fingers meet at {sorted(inner)}, not one net")
    y2 = inner.popitem()[1]
    shifter = netlist.by_terminals(core, y2, "G", "X2")
    if not shifter:
        raise netlist.NetlistError(f"no device from {y2} to X2 with gate G")
    return cascode, shifter


def margin_lines(group, instance, figure):
    """Control lines that leave the least vds - vdsat of a group in mV."""
    lines = []
    for index, (device, orientation) in enumerate(group):
        probe = f"@m.{instance}.{device.name.lower()}.{MODEL}"
        lines.append(f"let m{index} = ({orientation}*{probe}[vds] - {probe}[vdsat])*1000")
    lines.append(f"let {figure} = m0")
    for index in range(1, len(group)):
        lines.append(f"let {figure} = min({figure}, m{index})")
    return lines


def deck(circuit, header, cells, cascode, shifter):
    control = [".control"]
    for suffix, level in LEVELS.items():
        control += [f"alterparam vout = {level}", "reset", "op",
                    f"let held = v(OUT)"]
        control += margin_lines(shifter, "xcore", "mb2")
        control += margin_lines(cascode, "xcore", "mc")
        control += [f"echo \"held{suffix}_v = $&held\"",
                    f"echo \"mb2_margin{suffix}_mv = $&mb2\"",
                    f"echo \"mc_margin{suffix}_mv = $&mc\""]
    control.append(".endc")
    body = circuit.rstrip()
    if not body.endswith(".end"):
        raise netlist.NetlistError("the margins deck must end with .end")
    body = body[: -len(".end")]
    return "\n".join([body.rstrip(), f".include {header}", f".include {cells}", *control, ".end", ""])


def main():
    header = os.environ["SIGNOFF_HEADER"]
    cells = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    core = netlist.read(cells).get("hm_core")
    if core is None:
        raise netlist.NetlistError(f"{cells} holds no hm_core")
    cascode, shifter = stack(core)
    circuit = Path("bench/margins.sp").read_text()
    log = spice.run(deck(circuit, header, cells, cascode, shifter), folder / "margins")
    found = spice.figures(log)
    for suffix, level in LEVELS.items():
        for name in ("held", "mb2_margin", "mc_margin"):
            key = f"{name}{suffix}_{'v' if name == 'held' else 'mv'}"
            if key not in found:
                raise spice.SpiceError(f"no {key} in {folder / 'margins' / 'run.log'}")
        if abs(found[f"held{suffix}_v"] - level) > 1e-3:
            raise spice.SpiceError(f"OUT held at {found[f'held{suffix}_v']} V, not {level} V")
    for key, value in found.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (netlist.NetlistError, spice.SpiceError, KeyError) as error:
        print(f"margins: {error}", file=sys.stderr)
        sys.exit(1)
