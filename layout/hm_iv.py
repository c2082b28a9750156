# ----------------------------------------------------------------------------
# hm_iv.py: sense and replica strings, drawn from the schematic
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sky130 import (CONT, IMPLANT, LICON_SPACE, NWELL_DIFF, RES_HEAD, RES_NPC, RES_NTAP,  # noqa: E402
                    RES_PSDM, RES_RPM, RES_SPACE, TAP_LICON, VIA, VIA_END, VIA_SPACE,
                    Drawing, poly_resistor, resolve, ring_contacts, schematic_lines, snap,
                    spread)

SCHEMATIC = Path("ip/hm_iv.spice")
OUTPUT = Path("build/layout/hm_iv.gds")

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

# Segments side by side, left to right; "-" is an end dummy
ROW = "-ABBAABBA-"

# each letter is one series string, from its first net to its last
STRINGS = {"A": ("VDD", "SNS"), "B": ("VDD", "RTH")}

# widths that the kit's Magic extracts under each name
MODEL_WIDTH = {
    "sky130_fd_pr__res_high_po_0p35": 0.35,
    "sky130_fd_pr__res_high_po_0p69": 0.69,
    "sky130_fd_pr__res_high_po_1p41": 1.41,
    "sky130_fd_pr__res_high_po_2p85": 2.85,
    "sky130_fd_pr__res_high_po_5p73": 5.73,
}

SUPPLY = "VDD"
RING = CONT + 2 * TAP_LICON           # n-tap ring width
BUS = 0.30                            # metal2 exit width
PIN = 0.60                            # pin shape length


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

def read_schematic(path):
    segments = []
    sizes = set()
    params, lines = schematic_lines(path)
    for line in lines:
        if not line or line[0] in "*." or line.startswith("+"):
            continue
        fields = line.split()
        name = fields[0]
        if not name.upper().startswith("X") or len(fields) < 5:
            sys.exit(f"hm_iv.py: cannot place {name}")
        first, second, body, model = fields[1:5]
        if model not in MODEL_WIDTH:
            sys.exit(f"hm_iv.py: {name} is a {model}, not a res_high_po of a fixed width")
        if body != SUPPLY:
            sys.exit(f"hm_iv.py: {name} has its body on {body}, but the n-well is on {SUPPLY}")
        values = dict(field.split("=", 1) for field in fields[5:])
        if set(values) != {"l"}:
            sys.exit(f"hm_iv.py: {name} has parameters other than l")
        sizes.add((MODEL_WIDTH[model], resolve(values["l"], params)))
        segments.append((name, first, second))
    if len(sizes) != 1:
        sys.exit(f"hm_iv.py: segments of one row need one width and one length, not {sizes}")
    return segments, sizes.pop()


def chain(segments, start, stop):
    """Segments of one string in order, each as (name, entry net, exit net).

    The walk runs back from the last net, because every string starts on VDD."""
    left = list(segments)
    ordered = []
    net = stop
    while net != start:
        found = [segment for segment in left if net in segment[1:]]
        if len(found) != 1:
            sys.exit(f"hm_iv.py: {len(found)} segments on {net}, the string from "
                     f"{start} to {stop} must be a plain series")
        name, first, second = found[0]
        left.remove(found[0])
        previous = second if first == net else first
        ordered.insert(0, (name, previous, net))
        net = previous
    return ordered, left


def assign(pattern, segments):
    """Slots left to right, each a (name, top net, bottom net) or a dummy."""
    strings = {}
    left = segments
    for letter, (start, stop) in STRINGS.items():
        strings[letter], left = chain(left, start, stop)
    if left:
        sys.exit(f"hm_iv.py: {' '.join(name for name, _, _ in left)} in no string")
    slots = []
    placed = {letter: 0 for letter in strings}
    for letter in pattern:
        if letter == "-":
            slots.append((None, SUPPLY, SUPPLY))
            continue
        if letter not in strings or placed[letter] == len(strings[letter]):
            sys.exit(f"hm_iv.py: more {letter} slots in {pattern} than segments")
        index = placed[letter]
        placed[letter] += 1
        name, entry, leave = strings[letter][index]
        # every string enters at the top, then turns at alternate ends
        top, bottom = (entry, leave) if index % 2 == 0 else (leave, entry)
        slots.append((name, top, bottom))
    for letter, string in strings.items():
        if placed[letter] != len(string):
            sys.exit(f"hm_iv.py: {len(string) - placed[letter]} segments of string {letter} "
                     f"have no slot in {pattern}")
    return slots


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def via_array(d, head):
    x0, y0, x1, y1 = head
    for x in spread(x0 + VIA_END, x1 - VIA_END, VIA, VIA + VIA_SPACE):
        for y in spread(y0 + VIA_END, y1 - VIA_END, VIA, VIA + VIA_SPACE):
            d.square("via", x, y, VIA)


def draw(slots, width, length):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("hm_iv")
    d = Drawing(cell)

    pitch = snap(width + RES_SPACE)
    xs = [index * pitch for index in range(len(slots))]
    poly = (xs[0], -RES_HEAD, xs[-1] + width, length + RES_HEAD)

    # ring and well outline, inner edges of the ring
    inner = (poly[0] - RES_NTAP, poly[1] - RES_NTAP, poly[2] + RES_NTAP, poly[3] + RES_NTAP)
    outer = (inner[0] - RING, inner[1] - RING, inner[2] + RING, inner[3] + RING)
    well = (outer[0] - NWELL_DIFF, outer[1] - NWELL_DIFF, outer[2] + NWELL_DIFF, outer[3] + NWELL_DIFF)

    # stripes, dummies drawn exactly as segments
    heads = {}
    for (_, top_net, bottom_net), x0 in zip(slots, xs):
        bottom, top = poly_resistor(d, x0, 0.0, width, length)
        heads.setdefault(bottom_net, []).append(("bottom", x0, bottom))
        heads.setdefault(top_net, []).append(("top", x0, top))

    # series joins at alternate ends
    ports = {}
    bridges = []
    for net, ends in heads.items():
        if net == SUPPLY:
            for side, _, (x0, y0, x1, y1) in ends:
                if side == "top":
                    d.rect("met1", x0, y1, x1, inner[3] + RING / 2)
                else:
                    d.rect("met1", x0, inner[1] - RING / 2, x1, y0)
        elif len(ends) == 1:
            ports[net] = ends[0]
        else:
            ends.sort(key=lambda end: end[1])
            first, last = xs.index(ends[0][1]), xs.index(ends[-1][1])
            if len(ends) != 2 or ends[0][0] != ends[1][0]:
                sys.exit(f"hm_iv.py: {net} joins heads that are not at one end")
            (side, _, (x0, y0, _, y1)), (_, _, (_, _, x1, _)) = ends
            if last == first + 1:
                d.rect("met1", x0, y0, x1, y1)
            else:
                bridges.append((side, first, last, net))
                d.rect("met2", x0, y0, x1, y1)
                for _, _, head in ends:
                    via_array(d, head)

    # bridges over the row on metal2, clear of each other and of the port exits
    for side, first, last, net in bridges:
        for other_side, other_first, other_last, other in bridges:
            overlap = first <= other_last and other_first <= last
            if other != net and other_side == side and overlap:
                sys.exit(f"hm_iv.py: bridges {net} and {other} overlap at the {side} end")
        for port, (port_side, x, _) in ports.items():
            if port_side == side and first <= xs.index(x) <= last:
                sys.exit(f"hm_iv.py: bridge {net} crosses the exit of {port}")

    # port heads leave through the ring on metal2
    for net, (side, _, (hx0, hy0, hx1, hy1)) in ports.items():
        x = (hx0 + hx1) / 2
        if side == "top":
            y_via = hy1 - VIA / 2 - VIA_END
            edge = well[3]
        else:
            y_via = hy0 + VIA / 2 + VIA_END
            edge = well[1]
        d.square("via", x, y_via, VIA)
        reach = y_via + (VIA / 2 + VIA_END) * (1 if edge < y_via else -1)
        d.rect("met2", x - BUS / 2, reach, x + BUS / 2, edge)
        pin_end = edge - PIN if edge > y_via else edge + PIN
        d.label("met2", net, x, (edge + pin_end) / 2, x - BUS / 2, pin_end, x + BUS / 2, edge)

    # implants over the whole row
    d.rect("psdm", poly[0] - RES_PSDM, poly[1] - RES_PSDM, poly[2] + RES_PSDM, poly[3] + RES_PSDM)
    d.rect("npc", poly[0] - RES_NPC, poly[1] - RES_NPC, poly[2] + RES_NPC, poly[3] + RES_NPC)
    d.rect("rpm", poly[0] - RES_RPM, poly[1] - RES_RPM, poly[2] + RES_RPM, poly[3] + RES_RPM)

    # n-tap ring in one n-well, the resistor body
    sides = [
        (outer[0], outer[1], outer[2], inner[1]),
        (outer[0], inner[3], outer[2], outer[3]),
        (outer[0], inner[1], inner[0], inner[3]),
        (inner[2], inner[1], outer[2], inner[3]),
    ]
    for x0, y0, x1, y1 in sides:
        d.rect("tap", x0, y0, x1, y1)
        d.rect("nsdm", x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
        d.rect("li", x0, y0, x1, y1)
        d.rect("met1", x0, y0, x1, y1)
        horizontal = (x1 - x0) > (y1 - y0)
        if horizontal:
            ring_contacts(d, (y0 + y1) / 2, x0 + TAP_LICON, x1 - TAP_LICON, horizontal)
        else:
            ring_contacts(d, (x0 + x1) / 2, y0 + LICON_SPACE, y1 - LICON_SPACE, horizontal)
    d.rect("nwell", *well)

    d.label("met1", SUPPLY, outer[0] + RING / 2, outer[1] + RING / 2,
            outer[0], outer[1], outer[0] + RING, outer[1] + RING)

    (x0, y0), (x1, y1) = cell.bounding_box()
    d.rect("boundary", x0, y0, x1, y1)
    return library, (x0, y0, x1, y1)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    segments, (width, length) = read_schematic(SCHEMATIC)
    slots = assign(ROW, segments)
    library, extent = draw(slots, width, length)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)
    names = " ".join(name[1:] if name else "dummy" for name, _, _ in slots)
    print(f"row      {names}")
    print(f"{OUTPUT}: {extent[2] - extent[0]:.2f} x {extent[3] - extent[1]:.2f} um")


if __name__ == "__main__":
    main()
