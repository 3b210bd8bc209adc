"""Device primitives drawn with klayout.db; every length is in nm."""

from dataclasses import dataclass

import klayout.db as db

from . import rules


class LayoutError(Exception):
    pass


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

CONTACTED_W = rules.CONT_SIZE + 2 * rules.ACTIV_ENCLOSE_CONT  # narrowest Activ that holds a contact
HEAD_HEIGHT = rules.CONT_SIZE + 2 * rules.POLY_ENCLOSE_CONT
STUB_METAL1 = rules.VIA_SIZE + 2 * rules.METAL1_ENCLOSE_VIA1 + 10
STUB_HEIGHT = 410  # M1.d: a lone stub of STUB_METAL1 needs this much height for its area
PAD_METAL1 = 310  # covers Via1 with its endcap on every side, and M1.d's area


def contact_gap(finger_w):
    """Gate to diffusion contact.

    A finger too narrow for a contact gets a wider Activ pad around each contact
    (a dog-bone), which keeps Gat.d from the gate, so the contact sits further out.
    """
    if finger_w >= CONTACTED_W:
        return rules.ACTIV_CONT_SPACE_POLY
    return rules.POLY_SPACE_ACTIV + rules.ACTIV_ENCLOSE_CONT


def end_width(finger_w):
    return contact_gap(finger_w) + rules.CONT_SIZE + rules.ACTIV_ENCLOSE_CONT


def inner_width(finger_w):
    return 2 * contact_gap(finger_w) + rules.CONT_SIZE


def mos_width(finger_w, lengths):
    """Activ length of a strip with the given gate lengths."""
    return 2 * end_width(finger_w) + (len(lengths) - 1) * inner_width(finger_w) + sum(lengths)


@dataclass
class Strip:
    """Where a drawn strip's terminals are, in the strip cell's own coordinates."""
    cell: object
    kind: str
    finger_w: int
    gates: list
    diffusions: list
    gate_x: list  # gate centres
    diffusion_x: list
    width: int  # Activ from x = 0 to width
    contact_y: int  # centre of the diffusion contacts
    stub: tuple  # Metal1 stubs from y0 to y1
    head_y: int  # centre of the gate heads
    low: int  # lowest drawn shape
    high: int  # highest drawn shape


def mos(drawing, name, kind, finger_w, lengths, gates, diffusions, contacts=None):
    """A row of gates over one Activ strip, Activ from y = 0 to finger_w.

    gates[i] is the net of gate i and diffusions[j] the net of diffusion j, so a
    device with dummies has its dummy gates and outer diffusions on one net.
    Every gate has a head above the strip, contacted under a Metal1 pad where
    contacts[i] is true (every head by default), and every diffusion a contact
    column under a Metal1 stub. The floorplan draws the vias and joins bare heads
    with GatPoly.
    """
    if kind not in ("nmos", "pmos"):
        raise LayoutError(f"{name}: unknown device kind {kind}")
    if isinstance(lengths, int):
        lengths = [lengths] * len(gates)
    if len(diffusions) != len(gates) + 1 or not gates:
        raise LayoutError(f"{name}: {len(gates)} gates need {len(gates) + 1} diffusions, got {len(diffusions)}")
    if len(lengths) != len(gates):
        raise LayoutError(f"{name}: {len(gates)} gates need {len(gates)} lengths, got {len(lengths)}")
    if finger_w < rules.ACTIV_WIDTH:
        raise LayoutError(f"{name}: finger width {finger_w} nm is under the {rules.ACTIV_WIDTH} nm minimum")
    if contacts is None:
        contacts = [True] * len(gates)
    if min(lengths) < rules.POLY_WIDTH:
        raise LayoutError(f"{name}: gate length {min(lengths)} nm is under the minimum")

    cell = drawing.layout.create_cell(name)
    gap = contact_gap(finger_w)
    narrow = finger_w < CONTACTED_W

    # diffusion centres and gate edges
    diffusion_x, gate_left = [], []
    x = 0
    for index in range(len(diffusions)):
        end = index in (0, len(diffusions) - 1)
        width = end_width(finger_w) if end else inner_width(finger_w)
        first = rules.ACTIV_ENCLOSE_CONT if index == 0 else gap
        diffusion_x.append(x + first + rules.CONT_SIZE // 2)
        x += width
        if index < len(gates):
            gate_left.append(x)
            x += lengths[index]
    total = x
    drawing.box(cell, rules.ACTIV, 0, 0, total, finger_w)

    # contacts, on dog-bone pads for a narrow finger
    contact_y = snap(finger_w / 2)
    if narrow:
        pad_low = contact_y - CONTACTED_W // 2
        pad_high = pad_low + CONTACTED_W
        edges = [0] + [edge for left, length in zip(gate_left, lengths) for edge in (left, left + length)] + [total]
        for index in range(len(diffusions)):
            left, right = edges[2 * index], edges[2 * index + 1]
            left += rules.POLY_SPACE_ACTIV if index > 0 else 0
            right -= rules.POLY_SPACE_ACTIV if index < len(diffusions) - 1 else 0
            drawing.box(cell, rules.ACTIV, left, pad_low, right, pad_high)
        spans = []
        for centre in diffusion_x:
            drawing.centred(cell, rules.CONT, centre, contact_y, rules.CONT_SIZE, rules.CONT_SIZE)
            spans.append((contact_y - rules.CONT_SIZE // 2, contact_y + rules.CONT_SIZE // 2))
        activ_low, activ_high = pad_low, pad_high
    else:
        spans = [contact_column(drawing, cell, centre, 0, finger_w, rules.ACTIV_ENCLOSE_CONT) for centre in diffusion_x]
        activ_low, activ_high = 0, finger_w
    bottom = spans[0][0] - rules.METAL1_ENDCAP_CONT
    top = spans[0][1] + rules.METAL1_ENDCAP_CONT
    if top - bottom < STUB_HEIGHT:
        middle = (top + bottom) // 2
        bottom = snap(middle - STUB_HEIGHT / 2)
        top = bottom + STUB_HEIGHT
    for centre in diffusion_x:
        drawing.box(cell, rules.METAL1, centre - STUB_METAL1 // 2, bottom, centre + STUB_METAL1 - STUB_METAL1 // 2, top)

    # gates with contacted heads, clear of the Activ (Gat.d) and of the stubs (M1.b)
    head_y = max(activ_high + rules.POLY_SPACE_ACTIV, finger_w + rules.POLY_ENDCAP) + HEAD_HEIGHT // 2
    head_y = max(head_y, top + rules.METAL1_SPACE + PAD_METAL1 // 2)
    head_bottom = head_y - HEAD_HEIGHT // 2
    gate_x = []
    for left, length, contacted in zip(gate_left, lengths, contacts):
        centre = left + length // 2
        gate_x.append(centre)
        drawing.box(cell, rules.GATPOLY, left, -rules.POLY_ENDCAP, left + length, head_bottom)
        # a long gate keeps its full length only up to a head of the usual size
        head_left = snap(centre - HEAD_HEIGHT / 2)
        drawing.box(cell, rules.GATPOLY, head_left, head_bottom, head_left + HEAD_HEIGHT, head_bottom + HEAD_HEIGHT)
        if contacted:
            drawing.centred(cell, rules.CONT, centre, head_y, rules.CONT_SIZE, rules.CONT_SIZE)
            drawing.centred(cell, rules.METAL1, centre, head_y, PAD_METAL1, PAD_METAL1)
    heads = [(x - PAD_METAL1 // 2, x + PAD_METAL1 // 2) for x, contacted in zip(gate_x, contacts) if contacted]
    for (_, right), (left, _) in zip(heads, heads[1:]):
        if left - right < rules.METAL1_SPACE:
            raise LayoutError(f"{name}: gate heads {left - right} nm apart, under the Metal1 space")

    low = min(-rules.POLY_ENDCAP, activ_low, bottom)
    if kind == "pmos":
        # pSD.i holds the gates, pSD.c the Activ ends
        side, end = rules.PSD_ENCLOSE_PGATE, rules.PSD_ENCLOSE_PACTIV_NWELL
        drawing.box(cell, rules.PSD, -end, min(activ_low - end, -side), total + end,
                    max(activ_high + end, finger_w + side))
        low = min(low, activ_low - end, -side)
    high = head_y + PAD_METAL1 // 2
    return Strip(cell, kind, finger_w, list(gates), list(diffusions), gate_x, diffusion_x, total, contact_y,
                 (bottom, top), head_y, low, high)


# taps

TAP_WIDTH = rules.CONT_SIZE + 2 * rules.ACTIV_ENCLOSE_CONT + 20
TAP_PITCH = rules.CONT_SIZE + rules.CONT_SPACE + 20


def tap(drawing, cell, kind, x0, y0, x1, y1):
    """A tie over the box, one row of contacts along its length under Metal1 of the same extent.

    kind 'ptap' is a substrate tie in pSD, 'ntap' an NWell tie (the caller draws the NWell).
    """
    if kind not in ("ptap", "ntap"):
        raise LayoutError(f"{cell.name}: unknown tap kind {kind}")
    drawing.box(cell, rules.ACTIV, x0, y0, x1, y1)
    if kind == "ptap":
        margin = rules.PSD_ENCLOSE_PACTIV_PWELL
        drawing.box(cell, rules.PSD, x0 - margin, y0 - margin, x1 + margin, y1 + margin)
    along, across = (x1 - x0, y1 - y0) if x1 - x0 >= y1 - y0 else (y1 - y0, x1 - x0)
    room = along - 2 * (rules.ACTIV_ENCLOSE_CONT + 10) - rules.CONT_SIZE
    if room < 0 or across < TAP_WIDTH:
        raise LayoutError(f"{cell.name}: a tap of {x1 - x0} by {y1 - y0} nm holds no contact")
    count = 1 + room // TAP_PITCH
    span = (count - 1) * TAP_PITCH + rules.CONT_SIZE
    start = snap(((x0 + x1) if along == x1 - x0 else (y0 + y1)) / 2 - span / 2)
    middle = snap(((y0 + y1) if along == x1 - x0 else (x0 + x1)) / 2)
    for index in range(count):
        low = start + index * TAP_PITCH
        if along == x1 - x0:
            drawing.box(cell, rules.CONT, low, middle - rules.CONT_SIZE // 2, low + rules.CONT_SIZE,
                        middle + rules.CONT_SIZE // 2)
        else:
            drawing.box(cell, rules.CONT, middle - rules.CONT_SIZE // 2, low, middle + rules.CONT_SIZE // 2,
                        low + rules.CONT_SIZE)
    drawing.box(cell, rules.METAL1, x0, y0, x1, y1)
