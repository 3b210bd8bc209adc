"""Device primitives drawn with klayout.db; every length is in nm."""

from dataclasses import dataclass

import klayout.db as db

from . import rules


class LayoutError(Exception):
    pass


@dataclass(frozen=True)
class Terminal:
    """A point where a route to a channel starts: 'top' terminals leave on Metal2, 'bottom' ones on Metal1."""
    side: str
    x: int
    y: int
    net: str


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self._layers = {}

    def layer(self, spec):
        if spec not in self._layers:
            self._layers[spec] = self.layout.layer(*spec)
        return self._layers[spec]

    def box(self, cell, spec, x0, y0, x1, y1):
        left, right = sorted((x0, x1))
        bottom, top = sorted((y0, y1))
        for value in (left, right, bottom, top):
            if value % rules.GRID:
                raise LayoutError(f"{cell.name}: {value} nm is off the {rules.GRID} nm grid")
        cell.shapes(self.layer(spec)).insert(db.Box(left, bottom, right, top))

    def centred(self, cell, spec, x, y, width, height):
        self.box(cell, spec, x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)

    def text(self, cell, spec, x, y, label):
        cell.shapes(self.layer(spec)).insert(db.Text(label, db.Trans(x, y)))


def snap(value):
    return int(round(value / rules.GRID)) * rules.GRID


def contact_count(length, enclosure):
    """Contacts that fit in a run of the given length with the given enclosure at both ends."""
    room = length - 2 * enclosure
    if room < rules.CONT_SIZE:
        return 0
    return 1 + (room - rules.CONT_SIZE) // (rules.CONT_SIZE + rules.CONT_SPACE)


def contact_column(drawing, cell, x, y0, y1, enclosure):
    """A column of contacts centred in [y0, y1]; returns the span that the contacts cover."""
    count = contact_count(y1 - y0, enclosure)
    if count < 1:
        raise LayoutError(f"{cell.name}: no contact fits in {y1 - y0} nm")
    pitch = rules.CONT_SIZE + rules.CONT_SPACE
    span = count * rules.CONT_SIZE + (count - 1) * rules.CONT_SPACE
    first = snap((y0 + y1 - span) / 2)
    for index in range(count):
        bottom = first + index * pitch
        drawing.box(cell, rules.CONT, x - rules.CONT_SIZE // 2, bottom, x + rules.CONT_SIZE // 2, bottom + rules.CONT_SIZE)
    return first, first + span


# MOS strip

DIFFUSION_END = rules.ACTIV_CONT_SPACE_POLY + rules.CONT_SIZE + rules.ACTIV_ENCLOSE_CONT
DIFFUSION_INNER = 2 * rules.ACTIV_CONT_SPACE_POLY + rules.CONT_SIZE
HEAD_HEIGHT = rules.CONT_SIZE + 2 * rules.POLY_ENCLOSE_CONT
HEAD_GAP = rules.POLY_ENDCAP  # Activ to gate head
STUB_METAL1 = rules.VIA_SIZE + 2 * rules.METAL1_ENCLOSE_VIA1 + 10
PAD_METAL1 = 310  # covers Via1 with its endcap on every side, and M1.d's area


def mos(drawing, name, kind, finger_w, length, gates, diffusions):
    """A row of gates over one Activ strip, Activ from y = 0 to finger_w.

    gates[i] is the net of gate i and diffusions[j] the net of diffusion j, so a
    device with dummies has its dummy gates and outer diffusions on one net.
    Every gate has a contacted head above the strip, every diffusion a contact
    column under a Metal1 strip. Returns the cell and its terminals.
    """
    if kind not in ("nmos", "pmos"):
        raise LayoutError(f"{name}: unknown device kind {kind}")
    if len(diffusions) != len(gates) + 1 or not gates:
        raise LayoutError(f"{name}: {len(gates)} gates need {len(gates) + 1} diffusions, got {len(diffusions)}")
    if contact_count(finger_w, rules.ACTIV_ENCLOSE_CONT) < 1:
        raise LayoutError(f"{name}: finger width {finger_w} nm holds no contact")
    if length < rules.POLY_WIDTH:
        raise LayoutError(f"{name}: gate length {length} nm is under the minimum")

    cell = drawing.layout.create_cell(name)
    terminals = []
    head_width = max(length, HEAD_HEIGHT)

    # diffusion centres and gate left edges
    x = 0
    diffusion_x, gate_x = [], []
    for index in range(len(diffusions)):
        width = DIFFUSION_END if index in (0, len(diffusions) - 1) else DIFFUSION_INNER
        if index == 0:
            centre = rules.ACTIV_ENCLOSE_CONT + rules.CONT_SIZE // 2
        else:
            centre = x + rules.ACTIV_CONT_SPACE_POLY + rules.CONT_SIZE // 2
        diffusion_x.append(centre)
        x += width
        if index < len(gates):
            gate_x.append(x)
            x += length
    total = x
    drawing.box(cell, rules.ACTIV, 0, 0, total, finger_w)

    # gates with contacted heads
    head_bottom = finger_w + HEAD_GAP
    head_centre = head_bottom + HEAD_HEIGHT // 2
    for left, net in zip(gate_x, gates):
        centre = left + length // 2
        drawing.box(cell, rules.GATPOLY, left, -rules.POLY_ENDCAP, left + length, head_bottom)
        head_left = snap(centre - head_width / 2)
        drawing.box(cell, rules.GATPOLY, head_left, head_bottom, head_left + head_width, head_bottom + HEAD_HEIGHT)
        drawing.centred(cell, rules.CONT, centre, head_centre, rules.CONT_SIZE, rules.CONT_SIZE)
        drawing.centred(cell, rules.METAL1, centre, head_centre, PAD_METAL1, PAD_METAL1)
        drawing.centred(cell, rules.VIA1, centre, head_centre, rules.VIA_SIZE, rules.VIA_SIZE)
        terminals.append(Terminal("top", centre, head_centre - rules.VIA_SIZE // 2 - rules.METAL_ENDCAP_VIA, net))

    # source and drain contacts
    for centre, net in zip(diffusion_x, diffusions):
        bottom, top = contact_column(drawing, cell, centre, 0, finger_w, rules.ACTIV_ENCLOSE_CONT)
        drawing.box(cell, rules.METAL1, centre - STUB_METAL1 // 2, bottom - rules.METAL1_ENDCAP_CONT,
                    centre + STUB_METAL1 - STUB_METAL1 // 2, top + rules.METAL1_ENDCAP_CONT)
        terminals.append(Terminal("bottom", centre, top + rules.METAL1_ENDCAP_CONT, net))

    if kind == "pmos":
        margin = rules.PSD_ENCLOSE_PGATE
        drawing.box(cell, rules.PSD, -margin, -margin, total + margin, finger_w + margin)
    return cell, terminals, total


def mos_width(length, gate_count):
    """Activ length of a strip with the given gates."""
    return 2 * DIFFUSION_END + (gate_count - 1) * DIFFUSION_INNER + gate_count * length


def mos_height(finger_w):
    """Top of a strip's gate heads above the bottom of its Activ."""
    return finger_w + HEAD_GAP + HEAD_HEIGHT


# taps and guard rings

TAP_WIDTH = rules.CONT_SIZE + 2 * rules.ACTIV_ENCLOSE_CONT + 20


def guard_ring(drawing, name, kind, inner, top_contacts, bottom_contacts, net):
    """A tap ring around the box inner = (x0, y0, x1, y1).

    kind 'ptap' is a substrate tie in pSD, 'ntap' an NWell tie (the caller draws
    the NWell). The sides carry contact columns under Metal1; the top and bottom
    rows carry single contacts at the given x, so routes can cross the rows
    between them. Returns the cell and its terminals: a 'top' terminal for each
    top contact and a 'bottom' terminal for each bottom contact and each side.
    """
    if kind not in ("ptap", "ntap"):
        raise LayoutError(f"{name}: unknown tap kind {kind}")
    cell = drawing.layout.create_cell(name)
    x0, y0, x1, y1 = inner
    outer = (x0 - TAP_WIDTH, y0 - TAP_WIDTH, x1 + TAP_WIDTH, y1 + TAP_WIDTH)
    pieces = [
        (outer[0], outer[1], outer[2], y0),
        (outer[0], y1, outer[2], outer[3]),
        (outer[0], y0, x0, y1),
        (x1, y0, outer[2], y1),
    ]
    for piece in pieces:
        drawing.box(cell, rules.ACTIV, *piece)
        if kind == "ptap":
            drawing.box(cell, rules.PSD, piece[0] - rules.PSD_ENCLOSE_PACTIV_PWELL, piece[1] - rules.PSD_ENCLOSE_PACTIV_PWELL,
                        piece[2] + rules.PSD_ENCLOSE_PACTIV_PWELL, piece[3] + rules.PSD_ENCLOSE_PACTIV_PWELL)

    terminals = []
    top_centre = y1 + TAP_WIDTH // 2
    bottom_centre = y0 - TAP_WIDTH // 2
    for x in top_contacts:
        drawing.centred(cell, rules.CONT, x, top_centre, rules.CONT_SIZE, rules.CONT_SIZE)
        drawing.centred(cell, rules.METAL1, x, top_centre, PAD_METAL1, PAD_METAL1)
        drawing.centred(cell, rules.VIA1, x, top_centre, rules.VIA_SIZE, rules.VIA_SIZE)
        terminals.append(Terminal("top", x, top_centre - rules.VIA_SIZE // 2 - rules.METAL_ENDCAP_VIA, net))
    for x in bottom_contacts:
        drawing.centred(cell, rules.CONT, x, bottom_centre, rules.CONT_SIZE, rules.CONT_SIZE)
        terminals.append(Terminal("bottom", x, bottom_centre + rules.CONT_SIZE // 2 + rules.METAL1_ENDCAP_CONT, net))

    # side columns reach from the bottom row to the top row
    for centre in (x0 - TAP_WIDTH // 2, x1 + TAP_WIDTH // 2):
        bottom, top = contact_column(drawing, cell, centre, outer[1], outer[3], rules.ACTIV_ENCLOSE_CONT)
        drawing.box(cell, rules.METAL1, centre - STUB_METAL1 // 2, bottom - rules.METAL1_ENDCAP_CONT,
                    centre + STUB_METAL1 - STUB_METAL1 // 2, top + rules.METAL1_ENDCAP_CONT)
        terminals.append(Terminal("bottom", centre, top + rules.METAL1_ENDCAP_CONT, net))
    return cell, terminals, outer


# vias and routes

def via_stack(drawing, cell, x, y, lower, upper):
    """Vias from Metal(lower) up to Metal(upper) at one point, with pads on the metals in between.

    The end metals are left to the caller, whose track or stub must enclose the via.
    """
    if not 1 <= lower < upper <= 4:
        raise LayoutError(f"{cell.name}: no via stack from Metal{lower} to Metal{upper}")
    pad = 380  # Mn.d: 0.38 um square is the smallest square pad with enough area
    for level in range(lower, upper):
        drawing.centred(cell, rules.VIAS[level], x, y, rules.VIA_SIZE, rules.VIA_SIZE)
        if level > lower:
            drawing.centred(cell, rules.METALS[level], x, y, pad, pad)


def route(drawing, cell, metal, points, width):
    """A Manhattan path on one metal through the given points, with square ends."""
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if xa != xb and ya != yb:
            raise LayoutError(f"{cell.name}: route segment {xa},{ya} to {xb},{yb} is not Manhattan")
        half = width // 2
        drawing.box(cell, rules.METALS[metal], min(xa, xb) - half, min(ya, yb) - half,
                    max(xa, xb) + width - half, max(ya, yb) + width - half)
