# ----------------------------------------------------------------------------
# hm_core.py: draws the mirror core from its schematic
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sky130 import (CONT, DIFF_LICON, DIFF_SPACE, IMPLANT, LICON_GATE,  # noqa: E402
                    LICON_SPACE, PC_DIFF, POLY_ENDCAP, POLY_LICON,
                    LI_LICON, POLY_LICON_SIDE, POLY_SPACE, TAP_LICON, VIA, VIA_END,
                    Drawing, ceil_to, resolve, ring_contacts, schematic_lines, snap)

SCHEMATIC = Path("ip/hm_core.spice")
OUTPUT = Path("build/layout/hm_core.gds")

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

# Common-centroid rows, left to right; "-" is an end dummy
MIRROR_ROW = "-BABABABBABABAB-"
SHIFTER_ROW = "-DDCDCDCDCDD-"
SLOT_DEVICE = {"A": "MM1", "B": "MM2", "C": "Mb1", "D": "Mb2"}

# drain, gate, source of each device in the schematic
TERMINALS = {
    "MM1": ("IN", "G", "VSS"),
    "MM2": ("X2", "G", "VSS"),
    "Mb1": ("G", "G", "IN"),
    "Mb2": ("Y2", "G", "X2"),
    "Mc":  ("OUT", "VCAS", "Y2"),
}

BUS = 0.30                            # metal2 bus width
RING = CONT + 2 * TAP_LICON           # p-tap ring width
RING_GAP = 0.60                       # device diffusion to ring
BUS_PITCH = 0.45
GATE_GAP = 0.50                       # upper bus to the G strap
G_TO_SHIFTER = 0.36                   # G strap to the shifter diffusion
DUMMY_CONTACT = 0.36                  # diffusion edge to a dummy's gate contact
EXIT = 0.55                           # diffusion edge to the bus beyond it
STRAP = CONT + 0.06                   # li strap over a row of gate contacts
PAD = 0.32                            # metal1 pad under the VCAS via
RING_MARGIN = 0.45                    # outermost bus to the ring


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

def read_schematic(path):
    devices = {name: [] for name in TERMINALS}
    sizes = {}
    params, lines = schematic_lines(path)
    for line in lines:
        if not line.startswith("X"):
            continue
        fields = line.split()
        name, drain, gate, source = fields[:4]
        device = name[1:-1]
        if device not in TERMINALS:
            sys.exit(f"hm_core.py: unknown instance {name}")
        if (drain, gate, source) != TERMINALS[device]:
            sys.exit(f"hm_core.py: {name} is not wired as {device}")
        values = dict(field.split("=", 1) for field in fields[6:])
        size = tuple(resolve(values[key], params) for key in ("w", "l"))
        if sizes.setdefault(device, size) != size:
            sys.exit(f"hm_core.py: {name} differs in size from the other {device} units")
        devices[device].append(name)
    for device, names in devices.items():
        if not names:
            sys.exit(f"hm_core.py: no {device} in {path}")
    return devices, sizes


def assign(pattern, devices):
    """Give the k-th slot of a letter to the k-th unit; empty slots are dummies."""
    left = {letter: list(devices[SLOT_DEVICE[letter]])
            for letter in set(pattern) - {"-"}}
    slots = []
    for letter in pattern:
        names = left.get(letter)
        if names:
            slots.append((SLOT_DEVICE[letter], names.pop(0)))
        else:
            slots.append((None, None))
    for letter, names in left.items():
        if names:
            sys.exit(f"hm_core.py: {len(names)} {SLOT_DEVICE[letter]} units "
                     f"have no slot in {pattern}")
    return slots


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def unit_geometry(l_mirror, l_shifter):
    # The gates of the two rows meet at the G strap half a pitch apart, so
    # poly spacing between them sets the pitch before diffusion spacing does.
    sd = ceil_to(DIFF_LICON + CONT + LICON_GATE, 0.01)
    widths = {"mirror": 2 * sd + l_mirror, "shifter": 2 * sd + l_shifter}
    longest = max(l_mirror, l_shifter)
    pitch = ceil_to(max(max(widths.values()) + DIFF_SPACE, 2 * (longest + POLY_SPACE)), 0.1)
    return sd, widths, pitch


def draw(devices, sizes):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("hm_core")
    d = Drawing(cell)

    w_mirror, l_mirror = sizes["MM1"]
    w_shifter, l_shifter = sizes["Mb1"]
    w_cascode, l_cascode = sizes["Mc"]
    if sizes["MM2"] != sizes["MM1"] or sizes["Mb2"] != sizes["Mb1"]:
        sys.exit("hm_core.py: units of one row need one width and one length")

    sd, unit_widths, pitch = unit_geometry(l_mirror, l_shifter)
    length = {"mirror": l_mirror, "shifter": l_shifter}
    gate_mid = {row: sd + length[row] / 2 for row in length}

    mirror = assign(MIRROR_ROW, devices)
    shifter = assign(SHIFTER_ROW, devices)

    # vertical plan, mirror diffusion from y = 0
    y_m1 = w_mirror
    y_x2 = snap(y_m1 + EXIT)
    y_in = snap(y_x2 + BUS_PITCH)
    y_g = snap(y_in + GATE_GAP)
    y_s0 = snap(y_g + G_TO_SHIFTER)
    y_s1 = snap(y_s0 + w_shifter)
    y_y2 = snap(y_s1 + EXIT)
    bus_y = {"X2": y_x2, "IN": y_in, "G": y_g, "Y2": y_y2}

    # horizontal plan, shifter row centred on the mirror row within half a
    # pitch, its gates half a pitch from the mirror gates
    x_mirror = [index * pitch for index in range(len(mirror))]
    shift = round((len(mirror) - len(shifter)) / 2) * pitch - pitch / 2
    x_shifter = [index * pitch + shift for index in range(len(shifter))]
    rows_left = min(x_mirror[0], x_shifter[0])
    rows_right = max(x_mirror[-1] + unit_widths["mirror"], x_shifter[-1] + unit_widths["shifter"])

    # cascode beside the rows, beyond a VSS column of the ring
    column_x0 = snap(rows_right + RING_GAP)
    x_mc = snap(column_x0 + RING + RING_GAP)
    inner_sd = ceil_to(2 * LICON_GATE + CONT + 0.01, 0.01)
    fingers = len(devices["Mc"])
    regions = []
    x = x_mc
    for index in range(fingers + 1):
        wide = sd if index in (0, fingers) else inner_sd
        regions.append((x, x + wide))
        x += wide + (l_cascode if index < fingers else 0)
    mc_right = x
    y_c1 = y_s1
    y_c0 = snap(y_c1 - w_cascode)
    y_out = snap(y_c0 - EXIT)
    y_vcas = snap(y_c1 + DUMMY_CONTACT)
    x_vcas = snap(mc_right + EXIT)

    # ring outline, inner edges
    ring_bottom = snap(min(-DUMMY_CONTACT - CONT / 2 - PC_DIFF - RING_MARGIN,
                           y_out - BUS / 2 - RING_MARGIN))
    ring_top = snap(y_y2 + BUS / 2 + RING_MARGIN)
    ring_left = snap(rows_left - RING_GAP)
    ring_right = snap(x_vcas + RING_GAP)
    outer = (ring_left - RING, ring_bottom - RING, ring_right + RING, ring_top + RING)

    dummy_poly = []

    # rows
    for row, slots, xs, y0, width in (("mirror", mirror, x_mirror, 0.0, w_mirror),
                                      ("shifter", shifter, x_shifter, y_s0, w_shifter)):
        y1 = y0 + width
        unit_w, l_row = unit_widths[row], length[row]
        left_col, right_col = sd / 2, unit_w - sd / 2
        for (device, _), x0 in zip(slots, xs):
            d.rect("diff", x0, y0, x0 + unit_w, y1)
            gate_x = x0 + gate_mid[row]
            # mirror units have the source on the left, shifter units the drain
            if device is None:
                nets = ("VSS", "VSS", "VSS")
            else:
                nets = TERMINALS[device]
            drain, _, source = nets
            left_net, right_net = (source, drain) if row == "mirror" else (drain, source)
            for x_col, net in ((x0 + left_col, left_net), (x0 + right_col, right_net)):
                if net == "VSS":
                    reach = ring_bottom - RING / 2 if row == "mirror" else ring_top + RING / 2
                    d.column(x_col, y0, y1, reach)
                elif net == "G":
                    d.column(x_col, y0, y1, y_g)
                    d.square("mcon", x_col, y_g, CONT)
                    d.via(x_col, y_g)
                else:
                    d.column(x_col, y0, y1, bus_y[net])
                    d.via(x_col, bus_y[net])
            pad = CONT / 2 + POLY_LICON
            if device is None and row == "mirror":
                y_contact = y0 - DUMMY_CONTACT
                d.rect("poly", gate_x - l_row / 2, y_contact - pad, gate_x + l_row / 2, y1 + POLY_ENDCAP)
                dummy_poly.append((gate_x, y_contact, -1))
            elif device is None:
                y_contact = y1 + DUMMY_CONTACT
                d.rect("poly", gate_x - l_row / 2, y0 - POLY_ENDCAP, gate_x + l_row / 2, y_contact + pad)
                dummy_poly.append((gate_x, y_contact, 1))
            elif row == "mirror":
                d.rect("poly", gate_x - l_row / 2, y0 - POLY_ENDCAP, gate_x + l_row / 2, y_g + pad)
            else:
                d.rect("poly", gate_x - l_row / 2, y_g - pad, gate_x + l_row / 2, y1 + POLY_ENDCAP)

    # dummy gates to the ring
    for gate_x, y_contact, outward in dummy_poly:
        half = d.poly_contacts(gate_x, y_contact, CONT + 2 * POLY_LICON_SIDE)
        d.npc(gate_x - half, gate_x + half, y_contact)
        ring_edge = ring_bottom - RING / 2 if outward < 0 else ring_top + RING / 2
        d.rect("li", gate_x - half, y_contact - outward * (CONT / 2 + LI_LICON),
               gate_x + half, ring_edge)

    # G strap
    g_left, g_right = None, None
    for row, slots, xs in (("mirror", mirror, x_mirror), ("shifter", shifter, x_shifter)):
        for (device, _), x0 in zip(slots, xs):
            if device is None:
                continue
            gate_x = x0 + gate_mid[row]
            half = d.poly_contacts(gate_x, y_g, length[row])
            left, right = gate_x - half, gate_x + half
            g_left = left if g_left is None else min(g_left, left)
            g_right = right if g_right is None else max(g_right, right)
    d.npc(g_left, g_right, y_g)
    d.rect("li", g_left - LI_LICON, y_g - STRAP / 2, g_right + LI_LICON, y_g + STRAP / 2)

    # buses between and above the rows
    for net in ("X2", "IN", "G"):
        d.rect("met2", outer[0], bus_y[net] - BUS / 2, rows_right, bus_y[net] + BUS / 2)
    mc_y2 = [(lo + hi) / 2 for index, (lo, hi) in enumerate(regions) if index % 2 == 0]
    y2_left = min(x0 + sd / 2 for (device, _), x0 in zip(shifter, x_shifter) if device == "Mb2")
    d.rect("met2", y2_left - VIA / 2 - VIA_END, y_y2 - BUS / 2, mc_y2[-1] + VIA / 2 + VIA_END,
           y_y2 + BUS / 2)

    # cascode on shared diffusion, Y2 OUT Y2 OUT Y2
    d.rect("diff", x_mc, y_c0, mc_right, y_c1)
    for index, (lo, hi) in enumerate(regions):
        centre = (lo + hi) / 2
        if index % 2 == 0:
            d.column(centre, y_c0, y_c1, y_y2)
            d.via(centre, y_y2)
        else:
            d.column(centre, y_c0, y_c1, y_out)
            d.via(centre, y_out)
        if index < fingers:
            gate_x = hi + l_cascode / 2
            d.rect("poly", hi, y_c0 - POLY_ENDCAP, hi + l_cascode,
                   y_vcas + CONT / 2 + POLY_LICON)
            half = d.poly_contacts(gate_x, y_vcas, l_cascode)
    first_gate = regions[0][1] + l_cascode / 2
    d.npc(first_gate - half, gate_x + half, y_vcas)
    d.rect("li", first_gate - CONT / 2 - LI_LICON, y_vcas - STRAP / 2,
           x_vcas + CONT / 2 + LI_LICON, y_vcas + STRAP / 2)
    d.square("mcon", x_vcas, y_vcas, CONT)
    d.square("met1", x_vcas, y_vcas, PAD)
    d.square("via", x_vcas, y_vcas, VIA)
    d.rect("met2", x_vcas - VIA / 2 - VIA_END, y_vcas - BUS / 2, outer[2], y_vcas + BUS / 2)

    # OUT swings about 15 times G, so it leaves on the far side of Mc and
    # the VSS column stays between it and the G and IN straps.
    out_left = (regions[1][0] + regions[1][1]) / 2 - VIA / 2 - VIA_END
    d.rect("met2", out_left, y_out - BUS / 2, outer[2], y_out + BUS / 2)

    # implants
    d.rect("nsdm", rows_left - IMPLANT, -IMPLANT, rows_right + IMPLANT, y_s1 + IMPLANT)
    d.rect("nsdm", x_mc - IMPLANT, y_c0 - IMPLANT, mc_right + IMPLANT, y_c1 + IMPLANT)

    # p-tap ring with a column between the rows and the cascode
    sides = [
        (outer[0], outer[1], outer[2], ring_bottom),
        (outer[0], ring_top, outer[2], outer[3]),
        (outer[0], ring_bottom, ring_left, ring_top),
        (ring_right, ring_bottom, outer[2], ring_top),
        (column_x0, ring_bottom, column_x0 + RING, ring_top),
    ]
    for x0, y0, x1, y1 in sides:
        d.rect("tap", x0, y0, x1, y1)
        d.rect("psdm", x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
        d.rect("li", x0, y0, x1, y1)
        d.rect("met1", x0, y0, x1, y1)
    for x0, y0, x1, y1 in sides:
        horizontal = (x1 - x0) > (y1 - y0)
        if horizontal:
            ring_contacts(d, y0 + RING / 2, x0 + TAP_LICON, x1 - TAP_LICON, horizontal)
        else:
            ring_contacts(d, (x0 + x1) / 2, y0 + LICON_SPACE, y1 - LICON_SPACE, horizontal)

    # ports on metal in the top cell
    half = BUS / 2
    for net in ("IN", "X2", "G"):
        y = bus_y[net]
        d.label("met2", net, outer[0] + 0.3, y, outer[0], y - half, outer[0] + 0.6, y + half)
    d.label("met2", "OUT", outer[2] - 0.3, y_out, outer[2] - 0.6, y_out - half, outer[2], y_out + half)
    d.label("met2", "VCAS", outer[2] - 0.3, y_vcas, outer[2] - 0.6, y_vcas - half, outer[2],
            y_vcas + half)
    d.label("met1", "VSS", outer[0] + RING / 2, outer[1] + RING / 2,
            outer[0], outer[1], outer[0] + RING, outer[1] + RING)

    (x0, y0), (x1, y1) = cell.bounding_box()
    d.rect("boundary", x0, y0, x1, y1)
    return library, (x0, y0, x1, y1), mirror, shifter


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    devices, sizes = read_schematic(SCHEMATIC)
    library, extent, mirror, shifter = draw(devices, sizes)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)
    width, height = extent[2] - extent[0], extent[3] - extent[1]
    for row, slots in (("mirror", mirror), ("shifter", shifter)):
        names = " ".join(name[1:] if name else "dummy" for _, name in slots)
        print(f"{row:8} {names}")
    print(f"{OUTPUT}: {width:.2f} x {height:.2f} um")


if __name__ == "__main__":
    main()
