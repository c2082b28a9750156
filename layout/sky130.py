# ----------------------------------------------------------------------------
# sky130.py: layers, rules and drawing steps of the leaf scripts
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

import gdstk

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

# GDS layer and datatype, from $PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp
LAYER = {
    "nwell":    (64, 20),
    "diff":     (65, 20),
    "tap":      (65, 44),
    "nsdm":     (93, 44),
    "psdm":     (94, 20),
    "lvtn":     (125, 44),
    "hvtp":     (78, 44),
    "poly":     (66, 20),
    "poly_res": (66, 13),
    "rpm":      (86, 20),
    "licon":    (66, 44),
    "npc":      (95, 20),
    "li":       (67, 20),
    "mcon":     (67, 44),
    "met1":     (68, 20),
    "via":      (68, 44),
    "met2":     (69, 20),
    "via2":     (69, 44),
    "met3":     (70, 20),
    "capm":     (89, 44),
    "via3":     (70, 44),
    "met4":     (71, 20),
    "boundary": (235, 4),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------

# Minimum values in um, from the drc section of
# $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech
DIFF_SPACE      = 0.27    # diff/tap.3
POLY_SPACE      = 0.21    # poly.2
POLY_ENDCAP     = 0.13    # poly.8
CONT            = 0.17    # licon.1, mcon.1
LICON_SPACE     = 0.17    # licon.2
LICON_GATE      = 0.055   # licon.11
DIFF_LICON      = 0.06    # licon.5c
POLY_LICON      = 0.08    # licon.8a
POLY_LICON_SIDE = 0.05    # licon.8
PC_DIFF         = 0.19    # licon.14
TAP_LICON       = 0.12    # licon.7
NPC_LICON       = 0.10    # NPC grown around poly contacts
LI_LICON        = 0.08    # li.5
LI_SPACE        = 0.17    # li.3
MCON_SPACE      = 0.19    # mcon.2
M1_MCON         = 0.06    # met1.5
VIA             = 0.15    # via.1a
VIA_SPACE       = 0.17    # via.2
VIA_END         = 0.085   # via.5a, met2.5
VIA_SIDE        = 0.055   # via.4a, met2.4
METAL_SPACE     = 0.14    # met1.2, met2.2
IMPLANT         = 0.125   # nsdm and psdm enclosure of diffusion

# wells, threshold implant and upper metals
NWELL_DIFF      = 0.18    # diff/tap.8, diff/tap.10, also around an n-tap
NWELL_SPACE     = 1.27    # nwell.2a
NDIFF_NWELL     = 0.34    # diff/tap.9
LVTN_GATE       = 0.18    # lvtn.4b
LVTN_FET_SPACE  = 0.415   # lvtn.3b
VIA2            = 0.20    # via2.1a
VIA2_SIDE       = 0.04    # via2.4
VIA2_END        = 0.085   # via2.4a, via2.5
M3_WIDTH        = 0.30    # met3.1
M3_SPACE        = 0.30    # met3.2
M3_VIA2         = 0.065   # met3.4
VIA3            = 0.20    # via3.1a
VIA3_SPACE      = 0.20    # via3.2
M4_VIA3         = 0.065   # met4.3
CAPM_M3         = 0.14    # capm.3
CAPM_VIA3       = 0.14    # via3 edge to capm edge inside the plate

GRID = 0.005
STRIP = VIA + 2 * VIA_SIDE            # metal1 strap over a contact column


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def ceil_to(value, step):
    return snap(math.ceil(value / step - 1e-9) * step)


def spread(start, stop, size, step):
    """Centres of contacts of one size, as many as fit from start to stop, centred."""
    count = max(1, int((stop - start - size) // step) + 1)
    first = snap((start + stop) / 2 - (count - 1) * step / 2)
    return [snap(first + index * step) for index in range(count)]


def schematic_lines(path):
    """The .param values of a SPICE file, and its lines without comments."""
    params, lines = {}, []
    for line in Path(path).read_text().splitlines():
        line = line.split("$")[0].strip()
        match = re.match(r"\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)$", line)
        if match:
            params[match.group(1)] = float(match.group(2))
        else:
            lines.append(line)
    return params, lines


def resolve(text, params):
    """A size from the schematic, a number or the name of a .param."""
    text = text.strip("{}")
    return params[text] if text in params else float(text)


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        layer, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y, x0, y0, x1, y1):
        number, datatype = PIN[layer]
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                      layer=number, datatype=datatype))
        number, texttype = LABEL[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))

    def column(self, x, y0, y1, reach=None):
        """Diffusion contacts from y0 to y1, li and metal1 over them."""
        licons = spread(y0 + DIFF_LICON, y1 - DIFF_LICON, CONT, CONT + LICON_SPACE)
        for y in licons:
            self.square("licon", x, y, CONT)
        bottom = licons[0] - CONT / 2 - LI_LICON
        top = licons[-1] + CONT / 2 + LI_LICON
        self.rect("li", x - CONT / 2, bottom, x + CONT / 2, top)
        mcons = spread(bottom, top, CONT, CONT + MCON_SPACE)
        for y in mcons:
            self.square("mcon", x, y, CONT)
        low, high = mcons[0] - CONT / 2 - M1_MCON, mcons[-1] + CONT / 2 + M1_MCON
        if reach is not None:
            low, high = min(low, reach), max(high, reach)
        self.rect("met1", x - STRIP / 2, low, x + STRIP / 2, high)

    def via(self, x, y):
        """Via on a vertical metal1 strap under a horizontal metal2 bus."""
        self.square("via", x, y, VIA)
        self.rect("met1", x - STRIP / 2, y - VIA / 2 - VIA_END, x + STRIP / 2, y + VIA / 2 + VIA_END)

    def poly_contacts(self, x, y, width):
        """Gate contacts across a gate of the given length; returns their half span."""
        inset = width / 2 - POLY_LICON_SIDE
        centres = spread(x - inset, x + inset, CONT, CONT + LICON_SPACE)
        for centre in centres:
            self.square("licon", centre, y, CONT)
        return (centres[-1] - centres[0]) / 2 + CONT / 2

    def npc(self, x0, x1, y):
        self.rect("npc", x0 - NPC_LICON, y - CONT / 2 - NPC_LICON,
                  x1 + NPC_LICON, y + CONT / 2 + NPC_LICON)


def ring_contacts(d, along, start, stop, horizontal):
    """Tap contacts along one side of a ring, licon and mcon each at its own pitch."""
    for layer, step in (("licon", CONT + LICON_SPACE), ("mcon", CONT + MCON_SPACE)):
        for position in spread(start, stop, CONT, step):
            x, y = (position, along) if horizontal else (along, position)
            d.square(layer, x, y, CONT)


# ----------------------------------------------------------------------------
# Precision poly resistor
# ----------------------------------------------------------------------------

# res_high_po rules in um, from the drc and cifoutput sections of
# $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech
RES_SLOT_WIDTH  = 0.19    # licon.1b
RES_SLOT_LENGTH = 2.00    # licon.1c
RES_SLOT_SPACE  = 0.52    # slot pitch less width, as Magic writes them
RES_SLOT_BORDER = 0.08    # poly beyond a slot
RES_SPACE       = 0.48    # poly.9, also the kit's own array spacing
RES_PSDM        = 0.11    # psdm around the poly
RES_NPC         = 0.095   # npc around the poly
RES_RPM         = 0.20    # rpm.3
RES_NTAP        = 0.525   # rpm.3 + rpm.6 + nsd.5a
RES_HEAD = RES_SLOT_LENGTH + RES_SLOT_BORDER


def poly_resistor(d, x0, y0, width, length):
    """One straight res_high_po stripe, body from y0 up; returns the two heads.

    The POLYRES marker runs one slot border into each head, as Magic writes
    it, so the marker's length is the l that Magic extracts.
    """
    y1 = y0 + length
    d.rect("poly", x0, y0 - RES_HEAD, x0 + width, y1 + RES_HEAD)
    d.rect("poly_res", x0, y0, x0 + width, y1)
    count = max(1, int((width - 2 * RES_SLOT_BORDER + RES_SLOT_SPACE)
                       // (RES_SLOT_WIDTH + RES_SLOT_SPACE)))
    pitch = RES_SLOT_WIDTH + RES_SLOT_SPACE
    first = snap(x0 + width / 2 - (count - 1) * pitch / 2)
    heads = []
    for bottom, top, slot0 in ((y0 - RES_HEAD, y0 + RES_SLOT_BORDER, y0 - RES_SLOT_LENGTH),
                               (y1 - RES_SLOT_BORDER, y1 + RES_HEAD, y1)):
        for index in range(count):
            x = snap(first + index * pitch)
            d.rect("licon", x - RES_SLOT_WIDTH / 2, slot0,
                   x + RES_SLOT_WIDTH / 2, slot0 + RES_SLOT_LENGTH)
        d.rect("li", x0, bottom, x0 + width, top)
        d.rect("met1", x0, bottom, x0 + width, top)
        for x in spread(x0 + M1_MCON, x0 + width - M1_MCON, CONT, CONT + MCON_SPACE):
            for y in spread(bottom + M1_MCON, top - M1_MCON, CONT, CONT + MCON_SPACE):
                d.square("mcon", x, y, CONT)
        heads.append((snap(x0), snap(bottom), snap(x0 + width), snap(top)))
    return heads


# ----------------------------------------------------------------------------
# Narrow resistor and MIM capacitor
# ----------------------------------------------------------------------------

RES_POLY        = 0.35    # width of res_high_po_0p35


def narrow_resistor(d, x, y, length, reach_low, reach_high):
    """Straight res_high_po of one contact width from x, body of the given length.

    The poly_res marker runs from contact to contact, so Magic reports the
    marker's length. Each head is strapped on metal1 up to its reach, with a
    via to the metal2 there."""
    heads = (x + RES_HEAD - RES_SLOT_LENGTH / 2, x + RES_HEAD + length + RES_SLOT_LENGTH / 2)
    d.rect("poly", x, y - RES_POLY / 2, x + 2 * RES_HEAD + length, y + RES_POLY / 2)
    d.rect("poly_res", x + RES_HEAD, y - RES_POLY / 2, x + RES_HEAD + length, y + RES_POLY / 2)
    for centre, reach in zip(heads, (reach_low, reach_high)):
        half = RES_SLOT_LENGTH / 2
        d.rect("licon", centre - half, y - RES_SLOT_WIDTH / 2, centre + half,
               y + RES_SLOT_WIDTH / 2)
        d.rect("li", centre - half - LI_LICON, y - RES_POLY / 2, centre + half + LI_LICON,
               y + RES_POLY / 2)
        mcons = spread(centre - half, centre + half, CONT, CONT + MCON_SPACE)
        for position in mcons:
            d.square("mcon", position, y, CONT)
        d.rect("met1", mcons[0] - CONT / 2 - M1_MCON, y - STRIP / 2 - 0.02,
               mcons[-1] + CONT / 2 + M1_MCON, y + STRIP / 2 + 0.02)
        d.rect("met1", centre - STRIP / 2, y, centre + STRIP / 2, reach)
        d.via(centre, reach)


def cap_mim(d, x, y, width, length, tab):
    """MIM capacitor with its capm corner at (x, y), top plate on metal4.

    The metal3 bottom plate runs out by tab on the left, where a column of
    via3 takes it up to a metal4 pad. Returns the heights at which metal4
    can leave the top plate and the bottom plate's pad to the left."""
    d.rect("capm", x, y, x + width, y + length)
    d.rect("met3", x - tab - CAPM_M3, y - CAPM_M3, x + width + CAPM_M3, y + length + CAPM_M3)
    d.rect("met4", x, y, x + width, y + length)
    step = 4 * VIA3
    inset = CAPM_VIA3 + 0.36
    for cx in spread(x + inset, x + width - inset, VIA3, step):
        for cy in spread(y + inset, y + length - inset, VIA3, step):
            d.square("via3", cx, cy, VIA3)
    pad_x = x - tab / 2
    bottom = y + 1.0
    for cy in spread(bottom - 0.5, bottom + 0.5, VIA3, VIA3 + VIA3_SPACE):
        d.square("via3", pad_x, cy, VIA3)
    d.rect("met4", pad_x - VIA3 / 2 - M4_VIA3 - 0.035, bottom - 0.65,
           pad_x + VIA3 / 2 + M4_VIA3 + 0.035, bottom + 0.65)
    return y + length - 1.0, bottom


# ----------------------------------------------------------------------------
# Metal3 trunks
# ----------------------------------------------------------------------------


def via2(d, x, y):
    """Via from a horizontal metal2 bus up to a vertical metal3 trunk."""
    d.square("via2", x, y, VIA2)
    d.rect("met3", x - VIA2 / 2 - M3_VIA2, y - VIA2 / 2 - M3_VIA2,
           x + VIA2 / 2 + M3_VIA2, y + VIA2 / 2 + M3_VIA2)


def end_column(d, x, y0, y1, reach):
    """Diffusion contacts from y0 to y1 under li, with one mcon and metal1 only at
    the end that faces reach, which keeps metal1 off the length of the device."""
    licons = spread(y0 + DIFF_LICON, y1 - DIFF_LICON, CONT, CONT + LICON_SPACE)
    for y in licons:
        d.square("licon", x, y, CONT)
    bottom = licons[0] - CONT / 2 - LI_LICON
    top = licons[-1] + CONT / 2 + LI_LICON
    d.rect("li", x - CONT / 2, bottom, x + CONT / 2, top)
    y = licons[-1] if reach >= top else licons[0]
    d.square("mcon", x, y, CONT)
    low, high = sorted((y, reach))
    d.rect("met1", x - STRIP / 2, low - CONT / 2 - M1_MCON, x + STRIP / 2,
           high + CONT / 2 + M1_MCON)
