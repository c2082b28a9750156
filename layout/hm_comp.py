# ----------------------------------------------------------------------------
# hm_comp.py: draws the comparator from its schematic
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sky130 import (CONT, DIFF_LICON, IMPLANT, LI_LICON, LICON_GATE,  # noqa: E402
                    LVTN_GATE, M1_MCON, M3_VIA2, NWELL_DIFF, POLY_ENDCAP,
                    POLY_LICON, POLY_LICON_SIDE, STRIP, TAP_LICON, VIA, VIA2, VIA2_END,
                    VIA2_SIDE, VIA_END, Drawing, ceil_to, end_column, schematic_lines, snap,
                    via2)

SCHEMATIC = Path("ip/hm_comp.spice")
OUTPUT = Path("build/layout/hm_comp.gds")

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

# Tiers from bottom to top. A tier faces up (gate contacts below the
# diffusion, source and drain tracks above) or down, so that the tracks of
# two tiers that share fast nets lie next to each other. Each segment gives
# its well, alignment and pattern. A token names a group of units (the
# instance name without its leading XM and trailing unit letter) and takes the
# next unit of that group; "-" is a dummy sized as its neighbour. A unit
# marked "^" takes its gate contact on the source and drain side, and one
# marked "~" swaps the sides, so that a fast net stays in the middle bands.
TIERS = [
    ("up",   [("sub",    "centre", "NCD PCN BN NCO SW_D SW_N EN_N")]),
    ("down", [("well",   "centre", "NCP BP BP PCU BPU EN_P PCD SW_P")]),
    ("down", [("sub",    "centre", "- DM DP -")]),
    ("up",   [("sub",    "centre", "- KP KM -"),
              ("sub",    "right",  "LN OD GN")]),
    ("down", [("well",   "centre", "- CP CM -"),
              ("well",   "right",  "LP GP GU INV_P~"),
              ("sub",    "right",  "INV_N~")]),
    ("down", [("sub",    "left",   "TN"),
              ("sub",    "centre", "- IN2 IN1 -"),
              ("tail_p", "right",  "- IP2 IP1 -")]),
    ("up",   [("sub",    "centre", "- IN1 IN2 -"),
              ("tail_p", "right",  "- IP1 IP2 -"),
              ("well",   "right",  "TP")]),
    ("down", [("well",   "centre", "- UM UP UM UP UM UP -")]),
    ("down", [("well",   "centre", "- UP UM UP UM UP UM -")]),
]

# The input trunks are held apart, a little off the axis of the quads.
PINNED = {"INP": -3.0, "INN": 3.0}

# Trunks of the fast nets are placed first, nearest their contacts.
FAST = ["stage", "sum_out", "COMP", "mirror", "top_p", "top_m", "bottom_p", "bottom_m"]

# body net and tap type of each kind of segment
WELLS = {
    "sub":    ("VSS", "ptap"),
    "well":   ("VDD", "ntap"),
    "tail_p": ("tail_p", "ntap"),
}

PORTS = ["VDD", "VSS", "EN", "INP", "INN", "NBIAS", "COMP"]

UNIT_GAP = 0.30                       # diffusion between units
LVT_GAP = 1.00                        # diffusion across an lvtn edge
SEGMENT_GAP = 1.80                    # tap to tap, two n-wells on two nets
SUBSTRATE_GAP = 0.80                  # tap to tap, substrate beside an n-well
MERGED_GAP = 0.30                     # tap to tap, one well
TAP_WIDTH = CONT + 2 * TAP_LICON
TAP_GAP = 0.40                        # unit to tap, implants abutting
GATE_CONTACT = 0.40                   # diffusion edge to the gate contact row
INNER_GATE_LENGTH = 0.50              # shortest gate contacted between its own straps
STRAP = CONT + 0.06                   # li over a row of gate contacts
BUS = VIA2 + 2 * VIA2_SIDE             # metal2 track width
BUS_PITCH = 0.60                      # wider than the rules, for less coupling
TRACK_END_GAP = 0.50                  # tracks that share a level
EXIT = 0.35                           # diffusion edge to the first track
GATE_EXIT = 0.35                      # gate contact to the first track
TRUNK = VIA2 + 2 * M3_VIA2            # metal3 trunk width
TRUNK_PITCH = 0.70
FAST_PITCH = 1.40                     # from a fast trunk to any other
TRUNK_STEP = 0.05
TRUNK_TRIES = 400

SD = ceil_to(DIFF_LICON + CONT + LICON_GATE, 0.01)


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

def read_schematic(path):
    devices = {}
    for line in schematic_lines(path)[1]:
        if not line or line.startswith("*") or line.startswith("."):
            continue
        fields = line.split()
        name = fields[0]
        if not name.startswith("XM"):
            sys.exit(f"hm_comp.py: cannot place {name}")
        drain, gate, source, body, model = fields[1:6]
        values = dict(field.split("=", 1) for field in fields[6:])
        kind = model.replace("sky130_fd_pr__", "")
        if kind not in ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"):
            sys.exit(f"hm_comp.py: {name} is a {model}, which has no drawing")
        devices[name] = {
            "name": name, "drain": drain, "gate": gate, "source": source, "body": body,
            "pmos": kind.startswith("p"), "lvt": kind.endswith("lvt"),
            "w": float(values["w"]), "l": float(values["l"]),
        }
    return devices


def group_of(name):
    stem = name[2:]
    return stem[:-1] if stem[-1].islower() else stem


def assign(devices):
    """Give every slot its unit; a unit left over or missing stops the script."""
    left = {}
    for name in sorted(devices):
        left.setdefault(group_of(name), []).append(name)
    tiers = []
    for number, (facing, segments) in enumerate(TIERS):
        tier = {"up": facing == "up", "segments": []}
        for well, align, pattern in segments:
            body, _ = WELLS[well]
            slots = []
            for token in pattern.split():
                if token == "-":
                    slots.append({"dummy": True, "gate_inner": False, "sd_inner": True})
                    continue
                mark = token[-1] if token[-1] in "^~" else ""
                token = token.rstrip("^~")
                if mark and len(left.get(token, [])) > 1:
                    sys.exit(f"hm_comp.py: {token} has matched units, which keep one side")
                names = left.get(token)
                if not names:
                    sys.exit(f"hm_comp.py: tier {number} wants a unit of {token}, "
                             f"which the schematic does not hold")
                unit = dict(devices[names.pop(0)], dummy=False, gate_inner=bool(mark),
                            sd_inner=mark != "~")
                if mark == "^" and unit["l"] < INNER_GATE_LENGTH:
                    sys.exit(f"hm_comp.py: {unit['name']} is too short for its gate contact "
                             f"among its own source and drain straps")
                if unit["body"] != body or unit["pmos"] != (well != "sub"):
                    sys.exit(f"hm_comp.py: {unit['name']} has body {unit['body']}, "
                             f"not that of its segment in tier {number}")
                slots.append(unit)
            for index, slot in enumerate(slots):
                if not slot["dummy"]:
                    continue
                neighbours = [slots[k] for k in (index - 1, index + 1) if 0 <= k < len(slots)]
                model = next((n for n in neighbours if not n["dummy"]), None)
                if model is None:
                    sys.exit(f"hm_comp.py: a dummy of tier {number} has no unit beside it")
                slot.update(name=None, drain=body, gate=body, source=body, body=body,
                            pmos=model["pmos"], lvt=model["lvt"], w=model["w"], l=model["l"])
            tier["segments"].append({"well": well, "align": align, "body": body,
                                     "slots": slots})
        tiers.append(tier)
    for names in left.values():
        if names:
            sys.exit(f"hm_comp.py: {' '.join(names)} have no slot in the tiers")
    return tiers


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

def place_segment(segment):
    """x of every unit and both taps, from the left tap at x = 0."""
    x = TAP_WIDTH + TAP_GAP
    previous = None
    for slot in segment["slots"]:
        if previous is not None:
            x += LVT_GAP if previous["lvt"] != slot["lvt"] else UNIT_GAP
        slot["x0"] = snap(x)
        slot["x1"] = snap(x + 2 * SD + slot["l"])
        x = slot["x1"]
        previous = slot
    segment["taps"] = [0.0, snap(x + TAP_GAP)]
    segment["width"] = snap(x + TAP_GAP + TAP_WIDTH)


def shift_segment(segment, dx):
    dx = snap(dx)
    for slot in segment["slots"]:
        slot["x0"] = snap(slot["x0"] + dx)
        slot["x1"] = snap(slot["x1"] + dx)
    segment["taps"] = [snap(x + dx) for x in segment["taps"]]
    segment["left"] = dx


def segment_gap(first, second):
    """Tap to tap: wells of one net merge, wells of two nets keep nwell.2a."""
    if first["well"] == second["well"]:
        return MERGED_GAP
    if "sub" in (first["well"], second["well"]):
        return SUBSTRATE_GAP
    return SEGMENT_GAP


def arrange(tiers):
    """Centre segments on the cell axis, left and right ones beside them; returns the axis."""
    for number, tier in enumerate(tiers):
        segments = tier["segments"]
        for segment in segments:
            place_segment(segment)
        centre = [s for s in segments if s["align"] == "centre"]
        if len(centre) != 1:
            sys.exit(f"hm_comp.py: tier {number} needs one centred segment")
        middle = centre[0]
        shift_segment(middle, -middle["width"] / 2)
        index = segments.index(middle)
        previous = middle
        for segment in segments[index + 1:]:
            if segment["align"] != "right":
                sys.exit(f"hm_comp.py: tier {number} lists a segment out of order")
            shift_segment(segment, previous["left"] + previous["width"]
                          + segment_gap(previous, segment))
            previous = segment
        previous = middle
        for segment in reversed(segments[:index]):
            if segment["align"] != "left":
                sys.exit(f"hm_comp.py: tier {number} lists a segment out of order")
            shift_segment(segment, previous["left"] - segment_gap(segment, previous)
                          - segment["width"])
            previous = segment
    low = min(s["left"] for t in tiers for s in t["segments"])
    for tier in tiers:
        for segment in tier["segments"]:
            shift_segment(segment, -low)
    return -low


def contacts(tiers):
    """x of every contact by band and net; band 2k lies below tier k, 2k + 1 above.

    Where a tier that faces up lies under one that faces down, a column of the
    upper tier that stands over a column of the same net drops straight to the
    lower one's track and adds no track of its own."""
    bands = {}
    for number, tier in enumerate(tiers):
        below, above = 2 * number, 2 * number + 1
        tier["gate_band"], tier["sd_band"] = (below, above) if tier["up"] else (above, below)
        lower = tiers[number - 1] if number else None
        facing = lower is not None and lower["up"] and not tier["up"]
        standing = {}
        if facing:
            for segment in lower["segments"]:
                for slot in segment["slots"]:
                    if slot["sd_inner"]:
                        standing[snap(slot["x0"] + SD / 2)] = slot["source"]
                        standing[snap(slot["x1"] - SD / 2)] = slot["drain"]
        for segment in tier["segments"]:
            for slot in segment["slots"]:
                slot["gate_x"] = snap(slot["x0"] + SD + slot["l"] / 2)
                slot["sd_band"] = tier["sd_band"] if slot["sd_inner"] else tier["gate_band"]
                slot["gate_band"] = tier["sd_band"] if slot["gate_inner"] else tier["gate_band"]
                slot["drops"] = set()
                for band, net, x in ((slot["sd_band"], slot["source"], slot["x0"] + SD / 2),
                                     (slot["sd_band"], slot["drain"], slot["x1"] - SD / 2),
                                     (slot["gate_band"], slot["gate"], slot["gate_x"])):
                    x = snap(x)
                    if band == tier["sd_band"] == below and standing.get(x) == net and net in FAST:
                        slot["drops"].add(x)
                        continue
                    bands.setdefault(band, {}).setdefault(net, []).append(x)
            for x0 in segment["taps"]:
                bands[tier["sd_band"]].setdefault(segment["body"], []).append(
                    snap(x0 + TAP_WIDTH / 2))
    return bands


def place_trunks(bands, axis):
    """One metal3 trunk for each net found in more than one band, widest span first."""
    spans = {}
    for band, nets in bands.items():
        for net, xs in nets.items():
            spans.setdefault(net, []).append((band, xs))
    def rank(net):
        bands = [band for band, _ in spans[net]]
        return (FAST.index(net) if net in FAST else len(FAST), min(bands) - max(bands))

    trunks = {}
    taken = []
    for net in sorted(spans, key=rank):
        if len(spans[net]) < 2:
            continue
        low = min(band for band, _ in spans[net])
        high = max(band for band, _ in spans[net])
        xs = sorted(x for _, points in spans[net] for x in points)
        goal = axis + PINNED[net] if net in PINNED else xs[len(xs) // 2]
        for attempt in range(TRUNK_TRIES):
            offset = ((attempt + 1) // 2) * TRUNK_STEP * (1 if attempt % 2 else -1)
            x = snap(goal + offset)
            if all(abs(x - other) >= (FAST_PITCH if fast or net in FAST else TRUNK_PITCH)
                   or high < bottom or low > top
                   for other, bottom, top, fast in taken):
                break
        else:
            sys.exit(f"hm_comp.py: no room for the trunk of {net}")
        taken.append((x, low, high, net in FAST))
        trunks[net] = x
    return trunks


def pack(bands, trunks):
    """Nets of a band whose tracks do not overlap share a level; level 0 is nearest the
    diffusion and goes to the fast nets first."""
    reach = max(VIA / 2 + VIA_END, VIA2 / 2 + VIA2_END)
    levels, spans = {}, {}
    for band, nets in bands.items():
        ends = []
        levels[band] = {}
        order = sorted(nets, key=lambda n: (n not in FAST, min(nets[n] + [trunks.get(n, 1e9)])))
        for net in order:
            xs = nets[net] + ([trunks[net]] if net in trunks else [])
            left, right = snap(min(xs) - reach), snap(max(xs) + reach)
            spans[(band, net)] = (left, right)
            for level, end in enumerate(ends):
                if left >= end + TRACK_END_GAP:
                    ends[level] = right
                    break
            else:
                level = len(ends)
                ends.append(right)
            levels[band][net] = level
    return levels, spans


def stack(tiers, levels):
    """y of every tier and track level, from the bottom up."""
    band_y = {}
    y = 0.0
    for number, tier in enumerate(tiers):
        below, above = 2 * number, 2 * number + 1
        count = max(levels[below].values()) + 1
        nearest = snap(y + (count - 1) * BUS_PITCH)
        band_y[below] = [snap(nearest - level * BUS_PITCH) for level in range(count)]
        height = max(slot["w"] for segment in tier["segments"] for slot in segment["slots"])
        if tier["up"]:
            tier["y_contact"] = snap(nearest + GATE_EXIT)
            tier["y0"] = snap(tier["y_contact"] + GATE_CONTACT)
            tier["y1"] = snap(tier["y0"] + height)
            base = snap(tier["y1"] + EXIT)
        else:
            tier["y0"] = snap(nearest + EXIT)
            tier["y1"] = snap(tier["y0"] + height)
            tier["y_contact"] = snap(tier["y1"] + GATE_CONTACT)
            base = snap(tier["y_contact"] + GATE_EXIT)
        count = max(levels[above].values()) + 1
        band_y[above] = [snap(base + level * BUS_PITCH) for level in range(count)]
        y = snap(band_y[above][-1] + BUS_PITCH)
    return {band: {net: band_y[band][level] for net, level in nets.items()}
            for band, nets in levels.items()}


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def draw_segment(d, tier, segment, track_y):
    """Units stand on y0 in a tier that faces up and hang from y1 in one that faces down."""
    up, yc = tier["up"], tier["y_contact"]
    outward = -1 if up else 1                  # from the diffusion to the gate contacts
    slots = segment["slots"]

    def extent(width):
        return (tier["y0"], snap(tier["y0"] + width)) if up else (snap(tier["y1"] - width), tier["y1"])

    low, high = extent(max(slot["w"] for slot in slots))
    pad = CONT / 2 + POLY_LICON
    contacts = []

    for slot in slots:
        bottom, top = extent(slot["w"])
        d.rect("diff", slot["x0"], bottom, slot["x1"], top)

        # source on the left, drain on the right
        for x, net in ((slot["x0"] + SD / 2, slot["source"]),
                       (slot["x1"] - SD / 2, slot["drain"])):
            band = slot["sd_band"] - 1 if snap(x) in slot["drops"] else slot["sd_band"]
            track = track_y[band][net]
            end_column(d, x, bottom, top, track)
            d.via(x, track)

        # gate out to its contact row, or in among the straps to a contact of its own
        gate_x = slot["gate_x"]
        half_length = slot["l"] / 2
        if slot["gate_inner"]:
            edge, side = (top, 1) if up else (bottom, -1)
            y_gate = snap(edge + side * GATE_CONTACT)
            far = bottom - POLY_ENDCAP if up else top + POLY_ENDCAP
        else:
            y_gate, side = yc, outward
            far = top + POLY_ENDCAP if up else bottom - POLY_ENDCAP
        d.rect("poly", gate_x - half_length, y_gate + side * pad, gate_x + half_length, far)
        if slot["l"] < CONT + 2 * POLY_LICON_SIDE:
            head = CONT / 2 + POLY_LICON_SIDE
            d.rect("poly", gate_x - head, y_gate - pad, gate_x + head, y_gate + pad)
            half = d.poly_contacts(gate_x, y_gate, CONT + 2 * POLY_LICON_SIDE)
        else:
            half = d.poly_contacts(gate_x, y_gate, slot["l"])
        if slot["gate_inner"]:
            d.npc(gate_x - half, gate_x + half, y_gate)
        else:
            contacts.append((gate_x - half, gate_x + half))
        d.rect("li", gate_x - half - LI_LICON, y_gate - STRAP / 2, gate_x + half + LI_LICON,
               y_gate + STRAP / 2)
        d.square("mcon", gate_x, y_gate, CONT)
        track = track_y[slot["gate_band"]][slot["gate"]]
        d.rect("met1", gate_x - STRIP / 2, track, gate_x + STRIP / 2,
               y_gate - side * (CONT / 2 + M1_MCON))
        d.via(gate_x, track)

    if contacts:
        d.npc(min(c[0] for c in contacts), max(c[1] for c in contacts), yc)

    # implant and threshold marker over runs of like units
    implant = "psdm" if slots[0]["pmos"] else "nsdm"
    d.rect(implant, slots[0]["x0"] - IMPLANT, low - IMPLANT, slots[-1]["x1"] + IMPLANT,
           high + IMPLANT)
    run = []
    for slot in slots + [None]:
        if slot is not None and slot["lvt"]:
            run.append(slot)
            continue
        if run:
            bottom, top = extent(max(s["w"] for s in run))
            d.rect("lvtn", run[0]["x0"] - LVTN_GATE, bottom - LVTN_GATE,
                   run[-1]["x1"] + LVTN_GATE, top + LVTN_GATE)
            run = []

    # body taps at both ends, as high as the shortest unit
    body = segment["body"]
    ntap = WELLS[segment["well"]][1] == "ntap"
    bottom, top = extent(max(0.5, min(slot["w"] for slot in slots)))
    track = track_y[tier["sd_band"]][body]
    for x0 in segment["taps"]:
        d.rect("tap", x0, bottom, x0 + TAP_WIDTH, top)
        d.rect("nsdm" if ntap else "psdm", x0 - IMPLANT, bottom - IMPLANT,
               x0 + TAP_WIDTH + IMPLANT, top + IMPLANT)
        x = x0 + TAP_WIDTH / 2
        end_column(d, x, bottom, top, track)
        d.via(x, track)

    segment["tap_span"] = (bottom, top)
    segment["well_span"] = (low, high)
    if ntap:
        d.rect("nwell", segment["taps"][0] - NWELL_DIFF, low - NWELL_DIFF,
               segment["taps"][1] + TAP_WIDTH + NWELL_DIFF, high + NWELL_DIFF)


def bridge(d, tier):
    """Join the tap implant and well of neighbouring segments on one well."""
    segments = sorted(tier["segments"], key=lambda s: s["left"])
    for first, second in zip(segments, segments[1:]):
        if first["well"] != second["well"]:
            continue
        x0, x1 = first["taps"][1] + TAP_WIDTH, second["taps"][0]
        ntap = WELLS[first["well"]][1] == "ntap"
        bottom = max(first["tap_span"][0], second["tap_span"][0])
        top = min(first["tap_span"][1], second["tap_span"][1])
        d.rect("nsdm" if ntap else "psdm", x0, bottom - IMPLANT, x1, top + IMPLANT)
        if ntap:
            bottom = max(first["well_span"][0], second["well_span"][0])
            top = min(first["well_span"][1], second["well_span"][1])
            d.rect("nwell", x0, bottom - NWELL_DIFF, x1, top + NWELL_DIFF)


def route(d, track_y, spans, trunks):
    """Metal2 tracks, and the metal3 trunks that join a net's tracks."""
    ends = {}
    for (band, net), (left, right) in spans.items():
        y = track_y[band][net]
        d.rect("met2", left, y - BUS / 2, right, y + BUS / 2)
        if net in trunks:
            via2(d, trunks[net], y)
            low, high = ends.get(net, (y, y))
            ends[net] = (min(low, y), max(high, y))
    half = TRUNK / 2
    for net, (low, high) in ends.items():
        x = trunks[net]
        d.rect("met3", x - half, low - half, x + half, high + half)
    return {net: (trunks[net], low, high) for net, (low, high) in ends.items()}


def draw(devices):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("hm_comp")
    d = Drawing(cell)

    tiers = assign(devices)
    axis = arrange(tiers)
    bands = contacts(tiers)
    trunks = place_trunks(bands, axis)
    levels, spans = pack(bands, trunks)
    track_y = stack(tiers, levels)

    for tier in tiers:
        for segment in tier["segments"]:
            draw_segment(d, tier, segment, track_y)
        bridge(d, tier)
    trunks = route(d, track_y, spans, trunks)

    # ports on metal in the top cell
    for net in PORTS:
        if net in trunks:
            x, bottom, top = trunks[net]
            half = TRUNK / 2
            d.label("met3", net, x, top, x - half, top - half, x + half, top + half)
        else:
            band, (left, _) = next((band, spans[(band, net)]) for band in sorted(bands)
                                   if net in bands[band])
            y = track_y[band][net]
            x = left + BUS / 2
            d.label("met2", net, x, y, left, y - BUS / 2, left + BUS, y + BUS / 2)

    (x0, y0), (x1, y1) = cell.bounding_box()
    d.rect("boundary", x0, y0, x1, y1)
    return library, (x0, y0, x1, y1), tiers


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    devices = read_schematic(SCHEMATIC)
    library, extent, tiers = draw(devices)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)
    for number, tier in reversed(list(enumerate(tiers))):
        text = "  ".join(" ".join(slot["name"][2:] if slot["name"] else "dummy"
                                  for slot in segment["slots"])
                         for segment in tier["segments"])
        print(f"tier {number}  {text}")
    width, height = extent[2] - extent[0], extent[3] - extent[1]
    print(f"{OUTPUT}: {width:.2f} x {height:.2f} um")


if __name__ == "__main__":
    main()
