# ----------------------------------------------------------------------------
# test_netlist.py: devices found by terminals, and the margins deck
# ----------------------------------------------------------------------------

import pytest

from hunmira import margins, netlist

SCHEMATIC = """
* drawn names
.subckt hm_core IN OUT G X2 VCAS VSS
XMM1a IN G VSS VSS sky130_fd_pr__nfet_01v8 w=5.6 l=0.7
XMb1a G G IN VSS sky130_fd_pr__nfet_01v8 w=6.95 l=0.7 $ shifter
XMb2a Y2 G X2 VSS sky130_fd_pr__nfet_01v8 w=6.95
+ l=0.7
XMca OUT VCAS Y2 VSS sky130_fd_pr__nfet_01v8 w=14.8 l=0.5
.ends
"""

# extraction renumbers devices, may swap diffusions and names inner nets
EXTRACTED = """
.subckt hm_core IN OUT G X2 VCAS VSS
X0 a_10_20# VCAS OUT VSS sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=14.8 l=0.5
X1 OUT VCAS a_10_20# VSS sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=14.8 l=0.5
X2 X2 G a_10_20# VSS sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=6.95 l=0.7
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5.6 l=0.7
C0 OUT G 0.2f
.ends
"""


def test_schematic_devices_by_terminals():
    core = netlist.parse(SCHEMATIC)["hm_core"]
    assert [(d.name, o) for d, o in netlist.by_terminals(core, "G", "G", "IN")] == [("XMb1a", 1)]
    assert [d.name for d, _ in netlist.by_terminals(core, "Y2", "G", "X2")] == ["XMb2a"]
    assert core.ports == ["IN", "OUT", "G", "X2", "VCAS", "VSS"]


def test_swapped_diffusion_gives_orientation():
    core = netlist.parse(EXTRACTED)["hm_core"]
    found = {d.name: o for d, o in netlist.by_terminals(core, "OUT", "VCAS", None)}
    assert found == {"X0": -1, "X1": 1}


def test_stack_follows_the_inner_net():
    cascode, shifter = margins.stack(netlist.parse(EXTRACTED)["hm_core"])
    assert sorted(d.name for d, _ in cascode) == ["X0", "X1"]
    assert [(d.name, o) for d, o in shifter] == [("X2", -1)]


def test_margin_lines_sign_and_minimum():
    core = netlist.parse(EXTRACTED)["hm_core"]
    cascode, _ = margins.stack(core)
    lines = margins.margin_lines(cascode, "xcore", "mc")
    assert lines[0].startswith("let m0 = (-1*@m.xcore.x0.")
    assert lines[1].startswith("let m1 = (1*@m.xcore.x1.")
    assert lines[-1] == "let mc = min(mc, m1)"


def test_stack_without_cascode_fails():
    core = netlist.parse(SCHEMATIC.replace("VCAS Y2 VSS", "G Y2 VSS"))["hm_core"]
    with pytest.raises(netlist.NetlistError):
        margins.stack(core)


@pytest.mark.parametrize("text", [
    ".subckt a x\n.subckt b y\n.ends\n.ends\n",
    ".subckt a x\nX1 x y z w nfet\n",
    "+ w=1\n",
    ".ends\n",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(netlist.NetlistError):
        netlist.parse(text)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(netlist.NetlistError):
        netlist.read(tmp_path / "absent.spice")
