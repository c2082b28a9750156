# ----------------------------------------------------------------------------
# hm_bias.py: draws the bias cell from its schematic
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sky130 import (CONT, DIFF_LICON, DIFF_SPACE, IMPLANT, LI_LICON, LICON_GATE,  # noqa: E402
                    LICON_SPACE, M1_MCON, POLY_ENDCAP, POLY_LICON,
                    POLY_LICON_SIDE, STRIP, TAP_LICON, VIA, VIA_END, Drawing,
                    ceil_to, resolve, schematic_lines, snap, spread)
from sky130 import (CAPM_M3, LVTN_GATE, M3_SPACE, M3_VIA2, M4_VIA3, NWELL_DIFF, VIA2_END,  # noqa: E402
                    RES_HEAD, RES_SLOT_LENGTH, RES_RPM, RES_NPC, RES_POLY,
                    VIA2, VIA3, cap_mim, narrow_resistor)

SCHEMATIC = Path("ip/hm_bias.spice")
OUTPUT = Path("build/layout/hm_bias.gds")

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

# PMOS current units and their cascodes in a two-row common centroid.
# Each letter is a group of units. The second row is the first turned
# through 180 degrees, and X marks the one place where an odd unit of
# Ib1 faces an odd unit of the replica input current.
UNIT_ROW = "CBCACBCDXFECBCACBC"
ODD_PAIR = ("B", "E")
GROUPS = {
    "A": ("XMPREF", "XMCREF"),
    "B": ("XMPIB1_", "XMCIB1_"),
    "C": ("XMPIB2_", "XMCIB2_"),
    "D": ("XMPRG", "XMCRG"),
    "E": ("XMPRI", "XMCRI"),
    "F": ("XMPOF", "XMCOF"),
}
PROBE = "XMPPR"                       # beside the array, past the dummy

# Other devices, left to right, in rows from the bottom up. The reference
# amplifier, the switch on G and the IN clamp sit nearest the buses. The
# offset pair sits beside the amplifier's inputs, because a row's lvt
# devices must be side by side under one implant.
NMOS_ROWS = [
    ["XMREPB", "XMREPM", "XMINVN", "XMOFFREF", "XMOFFNB", "XMOFFVC", "XMOFFCP", "XMAIN",
     "XMAS", "XMASL", "XMNPR", "XMNCB", "XMREF", "XMCOPY", "XMTAIL", "XMIN1", "XMIN2",
     "XMDIODE", "XMFOLLOW", "XMSINK", "XMOFFG", "XMCLAMP", "XMLIMIT"],
]
PMOS_ROW = ["XMINVP", "XMOFFPG", "XMOFFLD", "XMOFFPR", "XMAIP", "XMSWCB", "XMPCB",
            "XMLD1", "XMLD2"]
RESISTOR_LINES = [["XRZ", "XRNB"]]
CAPACITORS = ["XCC", "XCDEC"]         # stacked, beside the buses

# Core nodes G and X2, the input and the reference loop's inner nodes are
# kept this many empty tracks or spines away from their neighbours, to cut
# the coupling that loads them.
SPACED = {"IB1": 1, "IB2": 1, "IN": 1, "COPY": 1, "LOAD": 1}

# G and X2 run on metal4, well above the n-well, and as far apart as the
# cell allows: coupling between them slows the channel about three times
# as much as the same capacitance to ground. G takes the first track of a
# channel and the first spine, X2 the last track and a spine of its own
# on the far side of the array.
HIGH_TRACKS = {"IB1", "IB2"}
FIRST, LAST = "IB1", "IB2"

BUS = 0.30                            # metal2 track width
TRACK_PITCH = 0.45
SPINE = 0.40                          # metal3 spine width
SPINE_PITCH = SPINE + M3_SPACE
TAP = CONT + 2 * TAP_LICON            # tap stripe height
DEVICE_GAP = 0.60                     # diffusion to diffusion in a free row
LVT_GAP = 1.00                        # around a pair of lvt devices
HEAD = 0.40                           # diffusion edge to gate contact centre
TAP_GAP = 0.40                        # diffusion edge to a tap stripe over it
FIRST_TRACK = 0.60                    # diffusion top to the first drain track
CHANNEL_MARGIN = 0.50
RESISTOR_PITCH = 1.00
RESISTOR_STAGGER = 3.00               # second line starts past the first's head
RES_END_GAP = 2.00                    # resistors end to end on one line
CAP_GAP = 2.00                        # last spine to the capacitor plates
CAP_TAB = 1.20                        # bottom plate beyond the capm for its vias
STRIPE = 0.40                         # metal4 width
UNIT_STRAP = 0.20                     # metal1 from a unit to its cascode
M3_PAD = 0.62                         # metal3 pad length, for its minimum area


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

def read_schematic(path):
    ports = None
    devices = {}
    params, lines = schematic_lines(path)
    for line in lines:
        if line.startswith(".subckt"):
            ports = line.split()[2:]
            continue
        if not line or line[0] in "*.":
            continue
        if line[0] != "X":
            sys.exit(f"hm_bias.py: cannot draw {line.split()[0]}")
        fields = line.split()
        name = fields[0]
        model = next((field for field in fields if field.startswith("sky130_fd_pr__")), None)
        if model is None:
            sys.exit(f"hm_bias.py: {name} has no kit model")
        nodes = fields[1:fields.index(model)]
        values = dict(field.split("=", 1) for field in fields[fields.index(model) + 1:])
        if "fet_01v8" in model:
            kind = "nmos" if "nfet" in model else "pmos"
            if len(nodes) != 4:
                sys.exit(f"hm_bias.py: {name} needs drain, gate, source and body")
            w, l = (resolve(values[key], params) for key in ("w", "l"))
            devices[name] = dict(kind=kind, model=model, nodes=nodes, w=w, l=l)
        elif model == "sky130_fd_pr__res_high_po_0p35":
            devices[name] = dict(kind="res", model=model, nodes=nodes,
                                 l=resolve(values["l"], params), w=0.35)
        elif model == "sky130_fd_pr__cap_mim_m3_1":
            w, l = (resolve(values[key], params) for key in ("w", "l"))
            devices[name] = dict(kind="cap", model=model, nodes=nodes, w=w, l=l)
        else:
            sys.exit(f"hm_bias.py: no drawing for {model} ({name})")
    for name, device in devices.items():
        body = {"nmos": "VSS", "pmos": "VDD", "res": "VSS"}.get(device["kind"])
        if body and device["nodes"][-1] != body:
            sys.exit(f"hm_bias.py: {name} needs its body on {body}")
    return ports, devices


def array_slots(devices):
    """Unit and cascode names for both rows of the array, in place order."""
    units, size = {}, {}
    for letter, (unit_prefix, cascode_prefix) in GROUPS.items():
        names = sorted((name for name in devices
                        if re.fullmatch(re.escape(unit_prefix) + r"\d+", name)),
                       key=lambda name: int(re.sub(r"\D", "", name[len(unit_prefix):])))
        pairs = []
        for name in names:
            cascode = cascode_prefix + name[len(unit_prefix):]
            if cascode not in devices:
                sys.exit(f"hm_bias.py: {name} has no cascode {cascode}")
            if devices[name]["nodes"][0] != devices[cascode]["nodes"][2]:
                sys.exit(f"hm_bias.py: {cascode} does not sit on {name}")
            for role, device in (("unit", name), ("cascode", cascode)):
                dims = (devices[device]["w"], devices[device]["l"])
                if size.setdefault(role, dims) != dims:
                    sys.exit(f"hm_bias.py: {device} differs in size from the other {role}s")
            pairs.append((name, cascode))
        units[letter] = pairs
    lower = [ODD_PAIR[0] if letter == "X" else letter for letter in UNIT_ROW]
    upper = [ODD_PAIR[1] if letter == "X" else letter for letter in reversed(UNIT_ROW)]
    rows = (lower, upper)
    need = {letter: sum(row.count(letter) for row in rows) for letter in GROUPS}
    for letter, pairs in units.items():
        if len(pairs) != need[letter]:
            sys.exit(f"hm_bias.py: {len(pairs)} units of group {letter} "
                     f"({GROUPS[letter][0]}*) against {need[letter]} places in the array")
    slots = [[units[letter].pop(0) for letter in pattern] for pattern in rows]
    if PROBE not in devices or (devices[PROBE]["w"], devices[PROBE]["l"]) != size["unit"]:
        sys.exit(f"hm_bias.py: {PROBE} is not a unit")
    return slots, size


# ----------------------------------------------------------------------------
# Rows of transistors
# ----------------------------------------------------------------------------

class Row:
    """One row of transistors, gates contacted below and diffusion strapped above."""

    def __init__(self, kind, y0, height, local=(), flip=False):
        self.kind, self.y0, self.height = kind, y0, height
        self.flip = flip              # gates contacted above, diffusion strapped below
        self.local = set(local)       # nets strapped straight to the next row
        self.strap_up = False         # which way the local straps leave
        self.items = []               # (x0, w, l, drain, gate, source, lvt)

    def add(self, x0, w, l, drain, gate, source, lvt=False):
        self.items.append((x0, w, l, drain, gate, source, lvt))

    def gate_terminals(self):
        return [(x0 + sd_width() + l / 2, gate) for x0, w, l, _, gate, _, _ in self.items]

    def drain_terminals(self):
        result = []
        for x0, w, l, drain, _, source, _ in self.items:
            for x, net in ((x0 + sd_width() / 2, source), (x0 + sd_width() * 1.5 + l, drain)):
                if net not in self.local:
                    result.append((x, net))
        return result

    def local_columns(self):
        result = []
        for x0, w, l, drain, _, source, _ in self.items:
            for x, net in ((x0 + sd_width() / 2, source), (x0 + sd_width() * 1.5 + l, drain)):
                if net in self.local:
                    result.append((snap(x), net))
        return result

    @property
    def left(self):
        return min(x0 for x0, *_ in self.items)

    @property
    def right(self):
        return max(x0 + 2 * sd_width() + l for x0, _, l, *_ in self.items)


def sd_width():
    return ceil_to(DIFF_LICON + CONT + LICON_GATE, 0.01)


def device_width(l):
    return 2 * sd_width() + l


def draw_row(d, row, gate_tracks, drain_tracks):
    sd = sd_width()
    sign = -1 if row.flip else 1
    base = row.y0 + row.height if row.flip else row.y0
    heads, low_vt = [], []
    for x0, w, l, drain, gate, source, lvt in row.items:
        y0, y1 = (base - w, base) if row.flip else (base, base + w)
        d.rect("diff", x0, y0, x0 + 2 * sd + l, y1)
        for x, net in ((x0 + sd / 2, source), (x0 + 1.5 * sd + l, drain)):
            if net in row.local:
                local_column(d, x, y0, y1, row.strap_up)
                continue
            d.column(x, y0, y1, drain_tracks[net])
            if w < 0.6:
                # the li of a single contact falls short of the minimum area
                d.rect("li", x - CONT / 2, y0 + w / 2 - 0.2, x + CONT / 2, y0 + w / 2 + 0.2)
            d.via(x, drain_tracks[net])

        gate_x = x0 + sd + l / 2
        y_head = base - sign * HEAD
        far = y0 - POLY_ENDCAP if row.flip else y1 + POLY_ENDCAP
        head = max(l, CONT + 2 * POLY_LICON_SIDE)
        pad = CONT / 2 + POLY_LICON
        d.rect("poly", gate_x - l / 2, y_head, gate_x + l / 2, far)
        d.rect("poly", gate_x - head / 2, y_head - pad, gate_x + head / 2, y_head + pad)
        half = d.poly_contacts(gate_x, y_head, head)
        d.rect("li", gate_x - half, y_head - CONT / 2 - LI_LICON - 0.01,
               gate_x + half, y_head + CONT / 2 + LI_LICON + 0.01)
        d.square("mcon", gate_x, y_head, CONT)
        track = gate_tracks[gate]
        d.rect("met1", gate_x - STRIP / 2, track, gate_x + STRIP / 2,
               y_head + sign * (CONT / 2 + M1_MCON))
        d.via(gate_x, track)
        heads.append((gate_x - half, gate_x + half))
        if lvt:
            low_vt.append((x0, x0 + 2 * sd + l, y1))

    # one implant over the row's lvt devices, which sit side by side
    if low_vt:
        d.rect("lvtn", min(x for x, _, _ in low_vt) - LVTN_GATE, row.y0 - LVTN_GATE,
               max(x for _, x, _ in low_vt) + LVTN_GATE, max(y for *_, y in low_vt) + LVTN_GATE)
    d.npc(min(left for left, _ in heads), max(right for _, right in heads), base - sign * HEAD)
    implant = "nsdm" if row.kind == "nmos" else "psdm"
    d.rect(implant, row.left - IMPLANT, row.y0 - IMPLANT, row.right + IMPLANT,
           row.y0 + row.height + IMPLANT)


def local_column(d, x, y0, y1, top):
    """Diffusion contacts on li, with metal1 only at the end a strap reaches.

    Metal1 along the whole column would couple the cascode's source to its
    drain strap beside it, and the drain is core node G or X2."""
    licons = spread(y0 + DIFF_LICON, y1 - DIFF_LICON, CONT, CONT + LICON_SPACE)
    for y in licons:
        d.square("licon", x, y, CONT)
    d.rect("li", x - CONT / 2, licons[0] - CONT / 2 - LI_LICON, x + CONT / 2,
           licons[-1] + CONT / 2 + LI_LICON)
    y = licons[-1] if top else licons[0]
    d.square("mcon", x, y, CONT)
    d.rect("met1", x - STRIP / 2, y - CONT / 2 - M1_MCON, x + STRIP / 2, y + CONT / 2 + M1_MCON)
    return y


def local_end(row, height):
    """Height of the metal1 landing of a row's local columns."""
    licons = spread(row.y0 + DIFF_LICON, row.y0 + height - DIFF_LICON, CONT, CONT + LICON_SPACE)
    return licons[-1] if row.strap_up else licons[0]


def tap_stripe(d, kind, x0, x1, y0, x_spine):
    """Tap under a row, on li as far as the supply spine.

    The stripe carries no current, and on li it leaves metal1 free for the
    straps that cross it."""
    y1 = y0 + TAP
    d.rect("tap", x0, y0, x1, y1)
    d.rect("nsdm" if kind == "pmos" else "psdm", x0 - IMPLANT, y0 - IMPLANT,
           x1 + IMPLANT, y1 + IMPLANT)
    d.rect("li", x0, y0, x_spine + CONT / 2 + LI_LICON, y1)
    y = y0 + TAP / 2
    for x in spread(x0 + TAP_LICON, x1 - TAP_LICON, CONT, CONT + LICON_SPACE):
        d.square("licon", x, y, CONT)
    d.square("mcon", x_spine, y, CONT)
    return y


# ----------------------------------------------------------------------------
# Channels, tracks and spines
# ----------------------------------------------------------------------------

def track_plan(terminals, start, step):
    """One metal2 track per net, in order of first use from the left."""
    order = []
    for _, net in sorted(terminals):
        if net not in order:
            order.append(net)
    order = ends_apart(order)
    return {net: snap(start + step * slot) for net, slot in zip(order, slots_of(order))}


def ends_apart(nets):
    middle = [net for net in nets if net not in (FIRST, LAST)]
    return ([FIRST] if FIRST in nets else []) + middle + ([LAST] if LAST in nets else [])


def slots_of(nets):
    """Slot numbers of a sequence of nets, with free slots beside every spaced net."""
    slots, slot, free = [], 0, 0
    for index, net in enumerate(nets):
        if index > 0:
            slot += 1 + max(free, SPACED.get(net, 0))
        slots.append(slot)
        free = SPACED.get(net, 0)
    return slots


def draw_track(d, y, xs):
    reach = VIA / 2 + VIA_END
    d.rect("met2", min(xs) - reach, y - BUS / 2, max(xs) + reach, y + BUS / 2)


def via_stack(d, x, y):
    """Metal2 and metal3 pads with via2 and via3, over a via on a metal1 strap."""
    d.rect("met2", x - VIA2 / 2 - VIA2_END, y - BUS / 2, x + VIA2 / 2 + VIA2_END, y + BUS / 2)
    d.square("via2", x, y, VIA2)
    d.rect("met3", x - SPINE / 2, y - M3_PAD / 2, x + SPINE / 2, y + M3_PAD / 2)
    d.square("via3", x, y, VIA3)


def draw_spine_via(d, x, y):
    d.square("via2", x, y, VIA2)
    d.rect("met2", x - VIA2 / 2 - VIA2_END, y - BUS / 2, x + VIA2 / 2 + VIA2_END, y + BUS / 2)


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def draw(ports, devices):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("hm_bias")
    d = Drawing(cell)

    placed = set(CAPACITORS + [PROBE])
    for names in NMOS_ROWS + [PMOS_ROW] + RESISTOR_LINES:
        placed.update(names)
    slots, size = array_slots(devices)
    for pairs in slots:
        for unit, cascode in pairs:
            placed.update((unit, cascode))
    for name in devices:
        if name not in placed:
            sys.exit(f"hm_bias.py: {name} has no place in the layout")
    for name in placed:
        if name not in devices:
            sys.exit(f"hm_bias.py: {name} is placed but not in {SCHEMATIC}")

    sd = sd_width()
    w_unit, l_unit = size["unit"]
    w_cascode, l_cascode = size["cascode"]
    pitch = ceil_to(max(device_width(l_unit), device_width(l_cascode)) + DIFF_SPACE, 0.1)

    # rows, x only; y comes with the vertical plan
    def free_row(kind, names):
        row = Row(kind, 0, max(devices[name]["w"] for name in names))
        x = 0.0
        previous_lvt = False
        for name in names:
            device = devices[name]
            if device["kind"] != kind:
                sys.exit(f"hm_bias.py: {name} is no {kind}")
            lvt = device["model"].endswith("_lvt")
            if lvt != previous_lvt and row.items:
                x += LVT_GAP - DEVICE_GAP
            drain, gate, source, _ = device["nodes"]
            row.add(snap(x), device["w"], device["l"], drain, gate, source, lvt)
            x += device_width(device["l"]) + DEVICE_GAP
            previous_lvt = lvt
        return row

    def array_row(pairs, role, extra=None, flip=False):
        w, l = size[role]
        shift = 0.0 if role == "unit" else snap(sd + l_unit)
        if flip:
            shift = snap(shift + pitch / 2)
        local = {devices[unit]["nodes"][0] for unit, _ in pairs}
        row = Row("pmos", 0, w, local, flip)
        row.strap_up = (role == "unit") != flip
        row.add(shift, w, l, "VDD", "VDD", "VDD")
        for index, names in enumerate(pairs):
            drain, gate, source, _ = devices[names[0 if role == "unit" else 1]]["nodes"]
            row.add(snap((index + 1) * pitch + shift), w, l, drain, gate, source)
        row.add(snap((len(pairs) + 1) * pitch + shift), w, l, "VDD", "VDD", "VDD")
        if extra:
            drain, gate, source, _ = devices[extra]["nodes"]
            row.add(snap((len(pairs) + 2) * pitch), w, l, drain, gate, source)
        return row

    # The upper half of the array is the lower half mirrored about the
    # cascodes' shared drain channel, and moved by half a pitch so that the
    # drain straps from the two sides of that channel never meet.
    nmos = [free_row("nmos", names) for names in NMOS_ROWS]
    small = free_row("pmos", PMOS_ROW)
    units = [array_row(slots[0], "unit", PROBE), array_row(slots[1], "unit", flip=True)]
    cascodes = [array_row(slots[0], "cascode"), array_row(slots[1], "cascode", flip=True)]
    rows = nmos + [small, units[0], cascodes[0], cascodes[1], units[1]]
    rows_right = max(row.right for row in rows)

    # vertical order, from the bottom up
    sequence = []
    for row in nmos + [small, units[0], cascodes[0]]:
        sequence += [("tap", row), ("gate", [row]), ("row", row)]
        if row.kind == "nmos":
            # a second p-tap right above the row, since the tall replica
            # devices and the wide channel put the next tap out of reach
            sequence.append(("cover", row))
        if row is not cascodes[0]:
            sequence.append(("drain", [row]))
    sequence += [("drain", cascodes), ("row", cascodes[1]), ("gate", [cascodes[1]]),
                 ("tap", cascodes[1]), ("drain", [units[1]]), ("row", units[1]),
                 ("gate", [units[1]]), ("tap", units[1])]

    # resistor lines, x only
    lines = []
    for index, names in enumerate(RESISTOR_LINES):
        x = RESISTOR_STAGGER * index
        placed_line = []
        for name in names:
            device = devices[name]
            placed_line.append((name, x, device))
            x += device["l"] + 2 * RES_HEAD + RES_END_GAP
        lines.append(placed_line)

    # terminals of every channel, from the bottom up
    channels = []
    resistor_terminals = []
    for placed_line in lines:
        for name, x, device in placed_line:
            low, high = poly_resistor_heads(x, device["l"])
            resistor_terminals += [(low, device["nodes"][0]), (high, device["nodes"][1])]
    channels.append(resistor_terminals)
    for step, group in sequence:
        if step == "gate":
            channels.append([t for row in group for t in row.gate_terminals()])
        elif step == "drain":
            channels.append([t for row in group for t in row.drain_terminals()])

    # spines, one per net that leaves its channel
    uses = {}
    for index, terminals in enumerate(channels):
        for _, net in terminals:
            uses.setdefault(net, set()).add(index)
    cap_nets = [net for name in CAPACITORS for net in devices[name]["nodes"]]
    spine_nets = []
    for net in list(ports) + sorted(uses, key=lambda net: min(uses[net])):
        if net in spine_nets:
            continue
        if net in ports or net in cap_nets or len(uses.get(net, ())) > 1:
            spine_nets.append(net)
    spine_nets = [net for net in ends_apart(spine_nets) if net != LAST]
    x_spine0 = snap(rows_right + 1.5)
    spine_x = {net: snap(x_spine0 + SPINE_PITCH * slot)
               for net, slot in zip(spine_nets, slots_of(spine_nets))}
    spine_x[LAST] = snap(min(row.left for row in rows) - 1.5)
    spine_y = {net: [] for net in spine_x}

    # vertical plan
    y = 0.0
    resistor_y = []
    for index in range(len(lines)):
        resistor_y.append(snap(y + index * RESISTOR_PITCH))
    y = resistor_y[-1] + RES_POLY / 2 + 0.8
    plans = []
    tracks = track_plan(channels[0], y, TRACK_PITCH)
    plans.append(tracks)
    y = max(tracks.values()) + BUS / 2 + CHANNEL_MARGIN
    tap_rows = []
    nwell_bottom = None
    gate_plan, drain_plan = {}, {}
    channel = 1
    for index, (step, item) in enumerate(sequence):
        following = sequence[index + 1][0] if index + 1 < len(sequence) else None
        if step == "tap":
            tap_rows.append((item.kind, snap(y)))
            if item.kind == "pmos" and nwell_bottom is None:
                nwell_bottom = y - NWELL_DIFF
            y += TAP + CHANNEL_MARGIN
        elif step == "cover":
            y_tap = snap(item.y0 + item.height + TAP_GAP)
            tap_rows.append((item.kind, y_tap))
            y = y_tap + TAP + FIRST_TRACK
        elif step == "row":
            if item.flip:
                item.y0 = snap(y)
            y = item.y0 + item.height
            if not item.flip:
                y += FIRST_TRACK
        else:
            if step == "gate" and item[0].flip:
                y += HEAD + 0.75
            tracks = track_plan(channels[channel], y, TRACK_PITCH)
            plans.append(tracks)
            last = max(tracks.values())
            for row in item:
                (gate_plan if step == "gate" else drain_plan)[id(row)] = tracks
            if step == "gate" and not item[0].flip:
                item[0].y0 = snap(last + HEAD + 0.75)
            elif following == "row":
                y = last + FIRST_TRACK
            else:
                y = last + BUS / 2 + CHANNEL_MARGIN
            channel += 1
    top = y

    # resistors
    for (placed_line, y_line) in zip(lines, resistor_y):
        for name, x, device in placed_line:
            narrow_resistor(d, x, y_line, device["l"], plans[0][device["nodes"][0]],
                          plans[0][device["nodes"][1]])
    all_res = [(x, y_line, device) for placed_line, y_line in zip(lines, resistor_y)
               for _, x, device in placed_line]
    res_left = min(x for x, _, _ in all_res) - RES_RPM
    res_right = max(x + device["l"] + 2 * RES_HEAD for x, _, device in all_res) + RES_RPM
    res_bottom = resistor_y[0] - max(RES_POLY / 2 + RES_RPM, 0.635)
    res_top = resistor_y[-1] + max(RES_POLY / 2 + RES_RPM, 0.635)
    d.rect("rpm", res_left, res_bottom, res_right, res_top)
    d.rect("psdm", res_left, res_bottom, res_right, res_top)
    d.rect("npc", res_left + RES_RPM - RES_NPC, res_bottom + RES_RPM - RES_NPC,
           res_right - RES_RPM + RES_NPC, res_top - RES_RPM + RES_NPC)

    # transistor rows and their taps
    for row in rows:
        draw_row(d, row, gate_plan[id(row)], drain_plan[id(row)])

    # unit drains straight to their cascodes, narrow enough to pass the
    # cascode gate contacts
    for unit_row, cascode_row in zip(units, cascodes):
        cascode_columns = dict(cascode_row.local_columns())
        for x, net in unit_row.local_columns():
            if cascode_columns.get(x) != net:
                sys.exit(f"hm_bias.py: {net} at x = {x} has no cascode beside it")
            d.rect("met1", x - UNIT_STRAP / 2, local_end(unit_row, unit_row.height),
                   x + UNIT_STRAP / 2, local_end(cascode_row, cascode_row.height))
    for kind, y_tap in tap_rows:
        net = "VSS" if kind == "nmos" else "VDD"
        x0 = min(r.left for r in rows) - 0.3
        x1 = rows_right + 0.3
        y_mid = tap_stripe(d, kind, x0, x1, y_tap, spine_x[net])
        d.rect("met1", spine_x[net] - STRIP / 2, y_mid - CONT / 2 - M1_MCON,
               spine_x[net] + STRIP / 2, y_mid + CONT / 2 + M1_MCON)
        d.via(spine_x[net], y_mid)
        draw_spine_via(d, spine_x[net], y_mid)
        spine_y[net].append(y_mid)

    # n-well over the PMOS rows
    d.rect("nwell", min(r.left for r in rows) - 0.3 - NWELL_DIFF, nwell_bottom,
           rows_right + 0.3 + NWELL_DIFF, top)

    # tracks into spines
    for index, tracks in enumerate(plans):
        for net, y_track in tracks.items():
            xs = [x for x, name in channels[index] if name == net]
            high = net in HIGH_TRACKS
            if high:
                for x in xs:
                    via_stack(d, x, y_track)
            if net in spine_x:
                xs.append(spine_x[net])
                if high:
                    d.square("via3", spine_x[net], y_track, VIA3)
                else:
                    draw_spine_via(d, spine_x[net], y_track)
                spine_y[net].append(y_track)
            if high:
                reach = VIA3 / 2 + M4_VIA3 + 0.035
                d.rect("met4", min(xs) - reach, y_track - STRIPE / 2, max(xs) + reach,
                       y_track + STRIPE / 2)
            else:
                draw_track(d, y_track, xs)

    # capacitors, stacked beside the spines
    x_cap = snap(max(spine_x.values()) + SPINE_PITCH + CAP_GAP + CAP_TAB)
    y_cap = min(plans[1].values())
    for name in CAPACITORS:
        device = devices[name]
        top_net, bottom_net = device["nodes"]
        top_y, bottom_y = cap_mim(d, x_cap, y_cap, device["w"], device["l"], CAP_TAB)
        for net, y_stripe, x_from in ((top_net, top_y, x_cap), (bottom_net, bottom_y,
                                                                 x_cap - CAP_TAB / 2)):
            x = spine_x[net]
            d.rect("met4", x - SPINE / 2, y_stripe - STRIPE / 2, x_from, y_stripe + STRIPE / 2)
            d.square("via3", x, y_stripe, VIA3)
            spine_y[net].append(y_stripe)
        y_cap = snap(y_cap + device["l"] + 2 * CAPM_M3 + 3.0)

    # spines, each labelled at its top when it is a port
    for net, x in spine_x.items():
        ys = spine_y[net]
        low, high = min(ys) - VIA2 / 2 - M3_VIA2, max(ys) + VIA2 / 2 + M3_VIA2
        if net in ports:
            high = max(high, low + 2.0)
        d.rect("met3", x - SPINE / 2, low, x + SPINE / 2, high)
        if net in ports:
            d.label("met3", net, x, high - 0.3, x - SPINE / 2, high - 0.6, x + SPINE / 2, high)
    for net in ports:
        if net not in spine_x:
            sys.exit(f"hm_bias.py: port {net} has no spine")

    (x0, y0), (x1, y1) = cell.bounding_box()
    d.rect("boundary", x0, y0, x1, y1)
    return library, (x0, y0, x1, y1), slots


def poly_resistor_heads(x, length):
    """Centres of the two contact heads of a straight resistor starting at x."""
    return (snap(x + RES_HEAD - RES_SLOT_LENGTH / 2),
            snap(x + RES_HEAD + length + RES_SLOT_LENGTH / 2))


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    ports, devices = read_schematic(SCHEMATIC)
    library, extent, slots = draw(ports, devices)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)
    width, height = extent[2] - extent[0], extent[3] - extent[1]
    for index, pairs in enumerate(slots):
        names = " ".join(unit[2:] for unit, _ in pairs)
        print(f"row {index}  dummy {names} dummy")
    print(f"{OUTPUT}: {width:.2f} x {height:.2f} um")


if __name__ == "__main__":
    main()
