"""Floorplan of the burst-triggered latch, mirrored about x = 0 with the positive half on the left."""

import dataclasses
from dataclasses import dataclass

import klayout.db as db

from . import primitives, rules
from .primitives import LayoutError, snap

FLOORPLANNED = ("decoupled_triggered_latch",)

WIRE = rules.METAL_WIDTH  # signal wires on every metal
BAR = 220  # supply and bias bars on Metal1
PAD = 290  # a via's own pad on an end metal: the via and its endcap on every side
STACK_PAD = 380  # Mn.d: the smallest square pad with enough area, for metals inside a via stack
STUB_HALF = primitives.STUB_METAL1 // 2
HEAD_WIRE = primitives.PAD_METAL1  # Metal1 along a row of gate heads, as tall as their pads
PIN_PAD = 320
METAL1_WIDE_SPACE = 230  # M1.e: beside a head wire wider than 0.3 um

ROW_GAP = 660  # heads of one row to the lowest shape of the row above, with a bar between
WELL_GAP = 1100  # the same across an NWell edge
CLEAR_GAP = 400  # the same with no bar between
TIE_GAP = 220  # between two stretches of one tie column: Act.b, and Cnt.b between their end contacts
CROSS_OFFSET = 460  # a cross-coupling bar above the head row, clear of the landing pads
LANDING = 400  # a cross-coupled gate's via stack sits this far inward of its head
BOTTOM = 0

# vertical trunks of the left half, on Metal2
X_LP = -1400
X_TP = -2430
X_OUT = -3300
X_INP = -450  # the input bias device's drain, under the input pin
X_VBP = -5100  # the replica's drain and the damping diode's
SINK_FEED = 1000  # the sinks' gate bias joins their GatPoly this far out of the trigger node's trunk
X_ENABLE_GATE = -1700  # gate columns of the logic
X_RESET_GATE = -300
X_RESETB_GATE = 1500

# the sides: ties, supply trunks on Metal2, the enable trunk on Metal3 and the bias trunk on Metal4
X_NTAP = 6000  # inner edge of the NWell tie columns
X_PTAP = 6800  # inner edge of the substrate tie columns
X_VDD = X_NTAP + primitives.TAP_WIDTH // 2
X_VSS = X_PTAP + primitives.TAP_WIDTH // 2
X_EN = 7600
X_IBIAS = -8200


@dataclass
class Placed:
    """A strip in the top cell's coordinates, flipped about its origin's x axis if flip."""
    strip: object
    x: int
    y: int
    flip: bool = False

    def diffusion(self, index):
        return self.x + self.strip.diffusion_x[index]

    def gate(self, index):
        return self.x + self.strip.gate_x[index]

    def at(self, local):
        return self.y - local if self.flip else self.y + local

    @property
    def contact_y(self):
        return self.at(self.strip.contact_y)

    @property
    def head_y(self):
        return self.at(self.strip.head_y)

    @property
    def stub(self):
        ends = sorted((self.at(self.strip.stub[0]), self.at(self.strip.stub[1])))
        return ends[0], ends[1]

    @property
    def span(self):
        return self.x, self.x + self.strip.width


class Canvas:
    def __init__(self, name):
        self.drawing = primitives.Drawing()
        self.top = self.drawing.layout.create_cell(name)

    def box(self, spec, x0, y0, x1, y1, both=False):
        self.drawing.box(self.top, spec, x0, y0, x1, y1)
        if both:
            self.drawing.box(self.top, spec, -x0, y0, -x1, y1)

    def wire(self, metal, points, both=False, width=WIRE):
        """A Manhattan path through the points, each segment ending half a width beyond its points."""
        half = width // 2
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x0 != x1 and y0 != y1:
                raise LayoutError(f"wire {x0},{y0} to {x1},{y1} is not Manhattan")
            self.box(rules.METALS[metal], min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + width - half,
                     max(y0, y1) + width - half, both)

    def via(self, x, y, lower, upper, both=False, on_stub=False):
        """Vias from Metal(lower) to Metal(upper), with a pad on every metal they touch.

        A via on a drain's stub needs no Metal1 pad, because the stub encloses it.
        """
        if not 1 <= lower < upper <= 4:
            raise LayoutError(f"no via stack from Metal{lower} to Metal{upper}")
        for level in range(lower, upper):
            half = rules.VIA_SIZE // 2
            self.box(rules.VIAS[level], x - half, y - half, x + half, y + half, both)
        for level in range(lower, upper + 1):
            if level == 1 and on_stub:
                continue
            size = STACK_PAD if lower < level < upper else PAD
            self.box(rules.METALS[level], x - size // 2, y - size // 2, x + size - size // 2, y + size - size // 2,
                     both)

    def poly_contact(self, x, y, both=False):
        size, pad = primitives.HEAD_HEIGHT, primitives.PAD_METAL1
        self.box(rules.GATPOLY, x - size // 2, y - size // 2, x + size // 2, y + size // 2, both)
        self.box(rules.CONT, x - rules.CONT_SIZE // 2, y - rules.CONT_SIZE // 2, x + rules.CONT_SIZE // 2,
                 y + rules.CONT_SIZE // 2, both)
        self.box(rules.METAL1, x - pad // 2, y - pad // 2, x + pad - pad // 2, y + pad - pad // 2, both)

    def poly_bar(self, x0, x1, y, both=False):
        """GatPoly joining gate heads at one height."""
        half = primitives.HEAD_HEIGHT // 2
        self.box(rules.GATPOLY, min(x0, x1) - half, y - half, max(x0, x1) + half, y + half, both)

    def place(self, strip, x, y, both=False, flip=False):
        """The strip with its Activ's left edge at x, and its mirror image about x = 0 if both."""
        trans = db.Trans(db.Trans.M0, x, y) if flip else db.Trans(x, y)
        self.top.insert(db.CellInstArray(strip.cell.cell_index(), trans))
        if both:
            self.top.insert(db.CellInstArray(strip.cell.cell_index(), db.Trans(db.Trans.M90, 0, 0) * trans))
        return Placed(strip, x, y, flip)

    def stub_to(self, placed, index, y, both=False):
        """Metal1 from a diffusion's stub to a bar or a via at height y."""
        x = placed.diffusion(index)
        low, high = placed.stub
        self.box(rules.METAL1, x - STUB_HALF, min(y, low), x + STUB_HALF, max(y, high), both)

    def bar(self, x0, x1, y, both=False):
        self.box(rules.METAL1, x0, y - BAR // 2, x1, y + BAR // 2, both)

    def supply(self, x, y):
        """A supply bar across the block, on the supply trunks at +-x."""
        self.bar(-x, x, y)
        self.via(-x, y, 1, 2, both=True)

    def pin(self, x, y, net):
        """A port label with its pin over Metal1 already drawn at (x, y)."""
        half = PIN_PAD // 2
        self.box(rules.METAL1_PIN, x - half, y - half, x + half, y + half)
        self.box(rules.METAL1, x - half, y - half, x + half, y + half)
        self.drawing.text(self.top, rules.METAL1_TEXT, x, y, net)

    def label(self, metal, x, y, net):
        self.drawing.text(self.top, rules.TEXTS[metal], x, y, net)


# strips

def activ(strip):
    """Lowest and highest Activ of a strip, dog-bone pads included."""
    if strip.finger_w >= primitives.CONTACTED_W:
        return 0, strip.finger_w
    low = strip.contact_y - primitives.CONTACTED_W // 2
    return low, low + primitives.CONTACTED_W


def nm(value_um):
    return snap(value_um * 1000)


def single(canvas, device, reverse=False, contacts=None, name=None):
    """One device as its own strip, source first unless reversed."""
    count = device.fingers * device.multiplier
    diffusions = [device.source if index % 2 == 0 else device.drain for index in range(count + 1)]
    gates = [device.gate] * count
    if reverse:
        diffusions = diffusions[::-1]
    return primitives.mos(canvas.drawing, name or device.name, device.kind, nm(device.finger_w), nm(device.l), gates,
                          diffusions, contacts)


def same_shape(*devices):
    for device in devices[1:]:
        for attribute in ("kind", "finger_w", "l"):
            if getattr(device, attribute) != getattr(devices[0], attribute):
                raise LayoutError(f"{devices[0].name} and {device.name} differ in {attribute}, so they cannot "
                                  f"share a strip")


def mirrored_pair(canvas, name, first, second, dummies=False, contacts=None):
    """Two devices on one strip that meet on a shared middle source, the second the mirror image of the first."""
    same_shape(first, second)
    if first.fingers != second.fingers or first.multiplier != second.multiplier or first.source != second.source:
        raise LayoutError(f"{first.name} and {second.name} are not mirror images")
    count = first.fingers * first.multiplier
    if dummies and count % 2:
        raise LayoutError(f"{first.name}: dummies need a source at both ends, so an even finger count")
    half = [first.source if index % 2 == 0 else first.drain for index in range(count + 1)]
    other = [second.source if index % 2 == 0 else second.drain for index in range(count + 1)]
    diffusions = half[::-1] + other[1:]
    gates = [first.gate] * count + [second.gate] * count
    if dummies:
        gates = [first.source] + gates + [first.source]
        diffusions = [first.source] + diffusions + [first.source]
    return primitives.mos(canvas.drawing, name, first.kind, nm(first.finger_w), nm(first.l), gates, diffusions,
                          contacts)


def chain(canvas, name, devices, gates, diffusions):
    """Devices of one finger width sharing diffusions, in the given order of nets."""
    widths = {device.finger_w for device in devices}
    if len(widths) > 1:
        raise LayoutError(f"{name}: {', '.join(device.name for device in devices)} differ in finger width")
    lengths = []
    for index, gate in enumerate(gates):
        ends = {diffusions[index], diffusions[index + 1]}
        match = [device for device in devices if device.gate == gate and {device.drain, device.source} == ends]
        if len(match) != 1:
            raise LayoutError(f"{name}: no single device between {' and '.join(sorted(ends))} with its gate on {gate}")
        lengths.append(nm(match[0].l))
    return primitives.mos(canvas.drawing, name, devices[0].kind, nm(devices[0].finger_w), lengths, gates, diffusions)


def half_of(device, rows):
    """A device drawn in several rows of equal strips: one row's share of its fingers."""
    if device.fingers % rows:
        raise LayoutError(f"{device.name}: {device.fingers} fingers do not split into {rows} rows")
    return dataclasses.replace(device, fingers=device.fingers // rows, w=device.w / rows)


class Floorplan:
    """Rows of strips from the inputs at the bottom to the logic at the top.

    Region D (substrate) holds the input bias, the enable switch, the pair, the
    source link and the cross-coupled NMOS, region C (NWell) the damping, reset
    and trigger PMOS, with the damping bias's capacitor in a tongue of its NWell
    down the left side of region D, region B (substrate) the boosters with their
    switch, the bias devices, the trigger's sink, inhibit and reset, and the
    output NMOS, region A (NWell) the output and logic PMOS and region L the
    logic NMOS.
    """

    def __init__(self, design):
        self.devices = design.devices
        self.canvas = Canvas(design.cell)

    def draw(self):
        self.strips()
        self.stack()
        self.region_d()
        self.region_c()
        self.region_b()
        self.region_a()
        self.sides()
        return self.canvas.drawing, self.canvas.top

    def strips(self):
        devices, canvas = self.devices, self.canvas
        for name in ("boost_p", "boost_switch"):
            if devices[name].finger_w != devices["boost_p"].finger_w:
                raise LayoutError("boost_p and boost_switch differ in finger width, so they cannot share a strip")
        damping = [half_of(devices[name], 2) for name in ("damping_p", "damping_n")]
        count = damping[0].fingers
        damping_contacts = [True, True] + [False] * (2 * count - 2) + [True, True]
        self.strip = {
            "input_bias": single(canvas, devices["input_bias_p"]),
            "enable": single(canvas, devices["enable"], contacts=[False] * 2),
            "pair": mirrored_pair(canvas, "input_pair", devices["input_p"], devices["input_n"], dummies=True),
            "link": single(canvas, devices["link"], reverse=True),
            "cross": single(canvas, devices["cross_n_p"], reverse=True),
            "damping": mirrored_pair(canvas, "damping", *damping, dummies=True, contacts=damping_contacts),
            "reset": single(canvas, devices["reset_p"], reverse=True, contacts=[False]),
            "damping_diode": single(canvas, devices["damping_diode"], reverse=True),
            "decap": single(canvas, devices["damping_decap"]),
            "trigger": single(canvas, devices["trigger_p"], reverse=True),
            "latch_low": primitives.mos(canvas.drawing, "boost_and_switch", "nmos", nm(devices["boost_p"].finger_w),
                                        [nm(devices["boost_p"].l), nm(devices["boost_switch"].l)], ["TP", "RSTB"],
                                        ["LP", "FS", "VSS"], contacts=[True, False]),
            "replica": single(canvas, devices["replica"], reverse=True),
            "bias_diode": single(canvas, devices["bias_diode"]),
            "bias_enable": single(canvas, devices["bias_enable"], contacts=[False] * 2),
            "sink": single(canvas, devices["trigger_sink_p"], reverse=True),
            "inhibit": single(canvas, devices["inhibit_p"], reverse=True),
            "reset_trigger": single(canvas, devices["reset_trigger_p"], reverse=True, contacts=[False]),
            "output_down": single(canvas, devices["output_down_p"], reverse=True),
            "output_up": single(canvas, devices["output_up_p"], reverse=True),
            "enable_up": single(canvas, devices["enable_inverter_up"]),
            "enable_down": single(canvas, devices["enable_inverter_down"]),
            "nor_up": chain(canvas, "nor_up", [devices["reset_nor_up_reset"], devices["reset_nor_up_enable"]],
                            ["RST", "ENB"], ["VDD", "RSTM", "RSTB"]),
            "nor_down": chain(canvas, "nor_down", [devices["reset_nor_down_reset"], devices["reset_nor_down_enable"]],
                              ["RST", "ENB"], ["RSTB", "VSS", "RSTB"]),
            "reset_up": single(canvas, devices["reset_inverter_up"], reverse=True),
            "reset_down": single(canvas, devices["reset_inverter_down"], reverse=True),
        }

    # heights

    ORDER = (
        # row, strips in it, gap below (None: its heads on the row below's heads), flipped
        ("input_bias", ("input_bias",), ROW_GAP, False),
        ("enable", ("enable",), ROW_GAP, False),
        ("pair", ("pair",), ROW_GAP + 500, True),
        ("link", ("link",), ROW_GAP, False),
        ("cross", ("cross",), ROW_GAP, False),
        ("damping_low", ("damping",), CLEAR_GAP, False),
        ("damping_high", ("damping",), None, True),
        ("trigger", ("trigger", "reset", "damping_diode"), ROW_GAP, False),
        ("latch_low", ("latch_low", "replica", "bias_diode"), ROW_GAP, False),
        ("sink", ("sink", "bias_enable"), ROW_GAP + 300, False),
        ("inhibit", ("inhibit",), ROW_GAP + 300, False),
        ("reset_trigger", ("reset_trigger",), ROW_GAP + 300, False),
        ("output_down", ("output_down",), ROW_GAP, False),
        ("output_up", ("output_up",), WELL_GAP, False),
        ("logic_up", ("enable_up", "nor_up", "reset_up"), ROW_GAP, False),
        ("logic_down", ("enable_down", "nor_down", "reset_down"), WELL_GAP + 1700, True),
    )

    def stack(self):
        """Origin of every row, from the bottom up; a row's strips share its Activ bottom."""
        self.y, self.bar_y = {}, {}
        top = BOTTOM
        for row, names, gap, flip in self.ORDER:
            strips = [self.strip[name] for name in names]
            if flip:
                low = -max(strip.high for strip in strips)
                high = -min(strip.low for strip in strips)
            else:
                low = min(strip.low for strip in strips)
                high = max(strip.high for strip in strips)
            self.bar_y[row] = top + METAL1_WIDE_SPACE + BAR // 2
            if gap is None:
                below = self.ORDER[[entry[0] for entry in self.ORDER].index(row) - 1][0]
                head = self.y[below] + self.strip[names[0]].head_y
                self.y[row] = head + self.strip[names[0]].head_y
            else:
                self.y[row] = top + gap - low
            top = self.y[row] + high
        self.top_y = top

    def place(self, row, name, x, both=False):
        flip = dict((entry[0], entry[3]) for entry in self.ORDER)[row]
        return self.canvas.place(self.strip[name], x, self.y[row], both, flip)

    def at_diffusion(self, name, index, x):
        """Left edge that puts a strip's diffusion at x."""
        return x - self.strip[name].diffusion_x[index]

    def centred(self, name):
        width = self.strip[name].width
        if width % (2 * rules.GRID):
            raise LayoutError(f"{name}: a strip {width} nm wide cannot be centred on the grid")
        return -width // 2

    def head_to_stub(self, placed, gate, diffusion, both=False):
        """Metal1 from a gate's head along the head row and down (or up) a diffusion's stub."""
        x_gate, x_end = placed.gate(gate), placed.diffusion(diffusion)
        self.canvas.wire(1, [(x_gate, placed.head_y), (x_end, placed.head_y)], both=both, width=HEAD_WIRE)
        stub = placed.stub[0] if placed.flip else placed.stub[1]
        self.canvas.box(rules.METAL1, x_end - STUB_HALF, min(stub, placed.head_y), x_end + STUB_HALF,
                        max(stub, placed.head_y), both)

    # region D

    def region_d(self):
        c = self.canvas

        # input bias, its far ends on a bar along the bottom
        bias = self.place("input_bias", "input_bias", self.at_diffusion("input_bias", 1, X_INP), both=True)
        self.input_bias = bias
        bar = self.bar_y["input_bias"]
        c.bar(bias.diffusion(0) - STUB_HALF, -bias.diffusion(0) + STUB_HALF, bar)
        c.stub_to(bias, 0, bar, both=True)
        self.ibias_bottom = (bias.diffusion(0), bar)
        c.via(bias.gate(0), bias.head_y, 1, 2, both=True)
        c.wire(2, [(bias.gate(0), bias.head_y), (-X_VDD, bias.head_y)], both=True)

        # enable switch, its gates joined below the pair and fed from the enable trunks
        enable = self.place("enable", "enable", self.centred("enable"))
        bar = self.bar_y["enable"]
        c.supply(X_VSS, bar)
        for index in (0, 2):
            c.stub_to(enable, index, bar)
        reach = enable.diffusion(2) + STUB_HALF + rules.METAL1_SPACE + primitives.PAD_METAL1 // 2
        reach = snap(reach + 20)
        c.poly_bar(-reach, reach, enable.head_y)
        c.poly_contact(-reach, enable.head_y, both=True)
        c.via(-reach, enable.head_y, 1, 3, both=True)
        c.wire(3, [(-reach, enable.head_y), (-X_EN, enable.head_y)], both=True)
        self.enable_y = enable.head_y

        # pair, flipped so that its gates face the inputs
        pair = self.place("pair", "pair", self.centred("pair"))
        strip = self.strip["pair"]
        low, high = pair.stub
        tail_y = low + PAD // 2
        drain_y = high - PAD // 2
        tails = [index for index, net in enumerate(strip.diffusions) if net == "TAIL"]
        for index in tails:
            c.via(pair.diffusion(index), tail_y, 1, 2)
        c.wire(2, [(pair.diffusion(tails[0]), tail_y), (pair.diffusion(tails[-1]), tail_y)])
        c.via(0, enable.contact_y, 1, 2)
        c.wire(2, [(0, enable.contact_y), (0, tail_y)])
        drain = strip.diffusions.index("DP")
        c.via(pair.diffusion(drain), drain_y, 1, 2, both=True)
        inputs = [index for index, net in enumerate(strip.gates) if net == "INP"]
        c.wire(1, [(pair.gate(inputs[0]), pair.head_y), (pair.gate(inputs[-1]), pair.head_y)], both=True,
               width=HEAD_WIRE)
        landing = X_INP - 150
        c.via(landing, pair.head_y, 1, 3, both=True)
        c.via(X_INP, bias.contact_y, 1, 3, both=True)
        c.wire(3, [(X_INP, bias.contact_y), (X_INP, pair.head_y), (landing, pair.head_y)], both=True)
        for index in (0, len(strip.gates) - 1):
            end = 0 if index == 0 else len(strip.diffusions) - 1
            self.head_to_stub(pair, index, end)

        # source link, its drains carried up to the cross-coupled NMOS on the pair's drain wire
        link = self.place("link", "link", self.centred("link"))
        c.via(link.diffusion(0), link.contact_y, 1, 2, both=True)
        x_drain = pair.diffusion(drain)
        c.wire(2, [(link.diffusion(0), link.contact_y), (x_drain, link.contact_y)], both=True)

        # cross-coupled NMOS, each gate fed across the axis from the other side's trunk
        cross = self.place("cross", "cross", self.at_diffusion("cross", 0, X_LP), both=True)
        c.via(X_LP, cross.contact_y, 1, 2, both=True, on_stub=True)
        c.via(cross.diffusion(1), cross.contact_y, 1, 2, both=True)
        c.wire(2, [(x_drain, drain_y), (x_drain, cross.contact_y), (cross.diffusion(1), cross.contact_y)], both=True)
        self.cross_couple(cross, X_LP, 2)
        self.lp_bottom = cross.contact_y
        self.lp_label_y = cross.contact_y

        # the link's gate takes VDD from the damping rows' middle supply drain
        self.link_head = (0, link.head_y)
        self.region_d_rows = {"pair": pair, "link": link, "cross": cross}

    def cross_couple(self, placed, x_trunk, trunk_metal):
        """Each half's trunk to the other half's gate, on Metal3 above and below the heads."""
        c = self.canvas
        gate = placed.gate(0)
        landing = gate + LANDING
        c.wire(1, [(gate, placed.head_y), (landing, placed.head_y)], both=True, width=HEAD_WIRE)
        c.via(landing, placed.head_y, 1, 3, both=True)
        above, below = placed.head_y + CROSS_OFFSET, placed.contact_y
        # the left trunk runs above the heads to the right gate, the right one along the contacts to the left gate
        if trunk_metal < 3:
            c.via(x_trunk, above, trunk_metal, 3)
            c.via(-x_trunk, below, trunk_metal, 3)
        c.wire(3, [(x_trunk, above), (-landing, above), (-landing, placed.head_y)])
        c.wire(3, [(-x_trunk, below), (landing, below), (landing, placed.head_y)])

    # region C

    def region_c(self):
        c = self.canvas
        rows = [self.place(row, "damping", self.centred("damping")) for row in ("damping_low", "damping_high")]
        strip = self.strip["damping"]
        supply = [index for index, net in enumerate(strip.diffusions) if net == "VDD"]
        drains = [index for index, net in enumerate(strip.diffusions) if net == "LP"]
        gates = [index for index, net in enumerate(strip.gates) if net == "VBP"]
        # the upper row is flipped onto the lower one's gate heads; both take their supply from the trigger's bar,
        # the lower row through Metal1 across the joined heads
        bar = self.bar_y["trigger"]
        for placed in rows:
            for index in drains:
                c.via(placed.diffusion(index), placed.contact_y, 1, 2, both=True, on_stub=True)
            c.wire(2, [(placed.diffusion(drains[0]), placed.contact_y),
                       (placed.diffusion(drains[-1]), placed.contact_y)], both=True)
            # dummies to the outer supply diffusion
            self.head_to_stub(placed, 0, 0, both=True)
        for index in supply:
            x = rows[0].diffusion(index)
            c.box(rules.METAL1, x - STUB_HALF, rows[0].stub[1], x + STUB_HALF, rows[1].stub[0])
            c.stub_to(rows[1], index, bar)
        heads = rows[0].head_y
        c.poly_bar(rows[0].gate(gates[0]), -rows[0].gate(gates[0]), heads)
        c.via(rows[0].gate(gates[0]), heads, 1, 2)
        c.wire(2, [(rows[0].gate(gates[0]), heads), (X_VBP, heads)])
        c.via(0, rows[0].contact_y, 1, 2)
        c.wire(2, [(0, rows[0].contact_y), self.link_head])
        c.via(*self.link_head, 1, 2)

        # reset, its drain under the latch node's trunk and its gates joined on the axis under the reset trunk
        reset = self.place("trigger", "reset", self.at_diffusion("reset", 0, X_LP), both=True)
        c.supply(X_VDD, bar)
        c.stub_to(reset, 1, bar, both=True)
        c.via(X_LP, reset.contact_y, 1, 2, both=True, on_stub=True)
        c.poly_bar(reset.gate(0), -reset.gate(0), reset.head_y)
        c.poly_contact(0, reset.head_y)
        c.via(0, reset.head_y, 1, 4)
        self.rstb_bottom = reset.head_y

        # the damping mirror's diode beside the reset, on the left only
        diode = self.place("trigger", "damping_diode", self.at_diffusion("damping_diode", 0, X_VBP))
        c.stub_to(diode, 1, bar)
        c.via(X_VBP, diode.contact_y, 1, 2)
        self.head_to_stub(diode, 0, 0)
        self.vbp_bottom = rows[0].head_y

        # trigger beside the reset, its gate on the latch node's trunk
        trigger = self.place("trigger", "trigger", self.at_diffusion("trigger", 0, X_TP), both=True)
        c.stub_to(trigger, 1, bar, both=True)
        c.via(X_TP, trigger.contact_y, 1, 2, both=True)
        c.via(X_LP, trigger.head_y, 1, 2, both=True)
        c.wire(1, [(X_LP, trigger.head_y), (trigger.gate(0), trigger.head_y)], both=True, width=HEAD_WIRE)
        self.tp_bottom = trigger.contact_y
        self.region_c_span = (rows[0].y + activ(self.strip["damping"])[0], trigger.y + activ(trigger.strip)[1])
        self.decap(rows[0])

    def decap(self, damping):
        """The damping bias's capacitor beside region D, under the left end of the damping rows.

        Region D is narrow there, so the capacitor takes that corner instead of a row of
        its own, which would lengthen the latch nodes' trunks. Its NWell is a tongue of
        region C's, tied by its own stretch of the left NWell tie column.
        """
        c = self.canvas
        strip = self.strip["decap"]
        if len(strip.gates) != 1:
            raise LayoutError("damping_decap: the corner beside region D holds a single finger")
        left = -X_NTAP + rules.PSD_SPACE_NACTIV_NWELL + rules.PSD_ENCLOSE_PACTIV_NWELL
        top = damping.y + self.strip["damping"].low - CLEAR_GAP
        placed = c.place(strip, left, top - strip.high)
        well_right = left + strip.width + rules.NWELL_ENCLOSE_PACTIV
        well_low = placed.y - rules.NWELL_ENCLOSE_PACTIV
        for name, row in self.region_d_rows.items():
            ends = sorted(row.at(edge) for edge in activ(row.strip))
            if row.span[0] < well_right + rules.NWELL_SPACE_NACTIV and ends[1] > well_low - rules.NWELL_SPACE_NACTIV:
                raise LayoutError(f"damping_decap: its NWell comes within {rules.NWELL_SPACE_NACTIV} nm of the {name}")
        self.decap_well = (well_right, well_low)

        # both diffusions to the tie column on Metal1 across the gate
        middle = placed.y + snap(strip.finger_w / 2)
        c.wire(1, [(-X_NTAP, middle), (placed.diffusion(1), middle)])
        # the gate's head to the damping bias's trunk
        c.wire(2, [(X_VBP, damping.head_y), (X_VBP, placed.head_y), (placed.gate(0), placed.head_y)])
        c.via(placed.gate(0), placed.head_y, 1, 2)

    # region B

    def region_b(self):
        c = self.canvas

        # boosters and their switch, the switch's gates joined on the axis
        low = self.place("latch_low", "latch_low", self.at_diffusion("latch_low", 0, X_LP), both=True)
        bar = self.bar_y["latch_low"]
        c.supply(X_VSS, bar)
        c.stub_to(low, 2, bar, both=True)
        c.via(X_LP, low.contact_y, 1, 2, both=True, on_stub=True)
        c.wire(2, [(X_LP, self.lp_bottom), (X_LP, low.contact_y)], both=True)
        c.via(X_TP, low.head_y, 1, 2, both=True)
        c.wire(1, [(X_TP, low.head_y), (low.gate(0), low.head_y)], both=True, width=HEAD_WIRE)
        c.via(low.diffusion(1), low.contact_y, 1, 3, both=True)
        c.wire(3, [(low.diffusion(1), low.contact_y), (-low.diffusion(1), low.contact_y)])
        c.poly_bar(low.gate(1), -low.gate(1), low.head_y)
        c.poly_contact(0, low.head_y)
        c.via(0, low.head_y, 1, 4)

        # bias: the replica beside the diode, the enable device in the row above
        replica = self.place("latch_low", "replica", self.at_diffusion("replica", 0, X_VBP))
        diode_x = replica.span[1] + rules.ACTIV_SPACE + 20 - self.strip["bias_diode"].diffusion_x[0] + \
            self.strip["bias_diode"].diffusion_x[0]
        diode = self.place("latch_low", "bias_diode", diode_x)
        c.via(X_VBP, replica.contact_y, 1, 2)
        c.wire(2, [(X_VBP, replica.contact_y), (X_VBP, self.vbp_bottom)])
        be_x = snap((replica.diffusion(1) + diode.diffusion(0)) / 2)
        c.wire(1, [(replica.diffusion(1), replica.contact_y), (diode.diffusion(0), replica.contact_y)], width=PAD)
        c.via(be_x, replica.contact_y, 1, 2)
        ibias_x = diode.diffusion(1)
        self.head_to_stub(diode, 0, 1)
        c.wire(1, [(replica.gate(0), replica.head_y), (replica.gate(0), diode.head_y), (diode.gate(0), diode.head_y)],
               width=HEAD_WIRE)
        c.via(replica.gate(0), diode.head_y, 1, 4)
        c.wire(4, [(replica.gate(0), diode.head_y), (X_IBIAS, diode.head_y)])
        c.pin(snap((replica.gate(0) + diode.gate(0)) / 2), diode.head_y, "IBIAS")

        # trigger sinks, their gates joined across the axis
        sink = self.place("sink", "sink", self.at_diffusion("sink", 0, X_TP), both=True)
        bar = self.bar_y["sink"]
        enable = self.place("sink", "bias_enable", snap(X_VBP - self.strip["bias_enable"].width / 2))
        c.bar(enable.diffusion(1) - STUB_HALF, -sink.diffusion(1) + STUB_HALF, bar)
        c.stub_to(sink, 1, bar, both=True)
        c.stub_to(enable, 1, bar)
        c.via(be_x, bar, 1, 2)
        c.wire(2, [(be_x, replica.contact_y), (be_x, bar)])
        c.via(X_TP, sink.contact_y, 1, 2, both=True)
        c.wire(2, [(X_TP, low.head_y), (X_TP, sink.contact_y)], both=True)
        # the sinks' gates from the bias trunk on Metal4, on GatPoly under the trigger node's trunk
        feed = X_TP - SINK_FEED
        c.poly_bar(feed, -sink.gate(0), sink.head_y)
        c.poly_contact(feed, sink.head_y)
        c.via(feed, sink.head_y, 1, 4)
        c.wire(4, [(feed, sink.head_y), (X_IBIAS, sink.head_y)])
        self.ibias_top = sink.head_y
        reach = enable.span[0] - rules.ACTIV_SPACE - primitives.HEAD_HEIGHT // 2
        c.poly_bar(reach, enable.gate(1), enable.head_y)
        c.poly_contact(reach, enable.head_y)
        c.via(reach, enable.head_y, 1, 2)
        c.wire(2, [(reach, enable.head_y), (-X_VDD, enable.head_y)])

        # inhibit, cross-coupled
        inhibit = self.place("inhibit", "inhibit", self.at_diffusion("inhibit", 0, X_TP), both=True)
        bar = self.bar_y["inhibit"]
        c.supply(X_VSS, bar)
        c.stub_to(inhibit, 1, bar, both=True)
        for index in (0, 2):
            c.stub_to(enable, index, bar)
        c.via(X_TP, inhibit.contact_y, 1, 2, both=True)
        self.cross_couple(inhibit, X_TP, 2)

        # the trigger's reset, its gates joined on the axis under the reset trunk
        reset = self.place("reset_trigger", "reset_trigger", self.at_diffusion("reset_trigger", 0, X_TP), both=True)
        bar = self.bar_y["reset_trigger"]
        c.supply(X_VSS, bar)
        c.stub_to(reset, 1, bar, both=True)
        c.via(X_TP, reset.contact_y, 1, 2, both=True)
        c.poly_bar(reset.gate(0), -reset.gate(0), reset.head_y)
        c.poly_contact(0, reset.head_y)
        c.via(0, reset.head_y, 1, 3)
        self.rstx_bottom = reset.head_y

        # output NMOS
        down = self.place("output_down", "output_down", self.at_diffusion("output_down", 0, X_OUT), both=True)
        bar = self.bar_y["output_down"]
        c.supply(X_VSS, bar)
        c.stub_to(down, 1, bar, both=True)
        c.via(X_OUT, down.contact_y, 1, 2, both=True)
        c.via(X_TP, down.head_y, 1, 2, both=True)
        c.wire(1, [(X_TP, down.head_y), (down.gate(0), down.head_y)], both=True, width=HEAD_WIRE)
        c.wire(2, [(X_TP, self.tp_bottom), (X_TP, down.head_y)], both=True)
        self.out_bottom = down.contact_y

    # region A and the logic

    def region_a(self):
        c = self.canvas

        # output PMOS
        up = self.place("output_up", "output_up", self.at_diffusion("output_up", 0, X_OUT), both=True)
        bar = self.bar_y["output_up"]
        c.supply(X_VDD, bar)
        c.stub_to(up, 1, bar, both=True)
        c.via(X_OUT, up.contact_y, 1, 2, both=True)
        c.wire(2, [(X_OUT, self.out_bottom), (X_OUT, up.contact_y)], both=True)
        c.via(X_TP, up.head_y, 1, 2, both=True)
        c.wire(1, [(X_TP, up.head_y), (up.gate(0), up.head_y)], both=True, width=HEAD_WIRE)
        c.wire(2, [(X_TP, self.out_bottom), (X_TP, up.head_y)], both=True)
        c.pin(X_OUT, up.contact_y, "OUTP")
        c.pin(-X_OUT, up.contact_y, "OUTN")

        # the logic as three gate columns, PMOS heads up and NMOS flipped with their heads down
        columns = {}
        for up, down, anchor in (("enable_up", "enable_down", X_ENABLE_GATE), ("nor_up", "nor_down", X_RESET_GATE),
                                 ("reset_up", "reset_down", X_RESETB_GATE)):
            placed_up = self.place("logic_up", up, anchor - self.strip[up].gate_x[0])
            placed_down = self.place("logic_down", down, anchor - self.strip[down].gate_x[0])
            columns[up] = placed_up
            columns[down] = placed_down
        bar = self.bar_y["logic_up"]
        c.supply(X_VDD, bar)
        # one pSD over the three PMOS, so that no pSD gap forms between them
        left, right = columns["enable_up"].span[0], columns["reset_up"].span[1]
        c.box(rules.PSD, left - rules.PSD_ENCLOSE_PACTIV_NWELL, self.y["logic_up"] - rules.PSD_ENCLOSE_PGATE,
              right + rules.PSD_ENCLOSE_PACTIV_NWELL,
              self.y["logic_up"] + max(self.strip[name].finger_w for name in ("enable_up", "nor_up", "reset_up")) +
              rules.PSD_ENCLOSE_PGATE)
        for name in ("enable_up", "nor_up", "reset_up"):
            for index, net in enumerate(self.strip[name].diffusions):
                if net == "VDD":
                    c.stub_to(columns[name], index, bar)
        self.columns = columns
        self.route_logic()

    def route_logic(self):
        c = self.canvas
        col = self.columns
        low = max(col[name].head_y for name in ("enable_up", "nor_up", "reset_up"))
        high = min(col[name].head_y for name in ("enable_down", "nor_down", "reset_down"))
        tracks = [low + 520 + index * 460 for index in range(4)]
        if tracks[-1] > high - 520:
            raise LayoutError("the logic's gate rows are too close for its tracks")

        # gates straight between the rows, the NOR's enable gate with a jog
        for up, down, index in (("enable_up", "enable_down", 0), ("nor_up", "nor_down", 0),
                                ("reset_up", "reset_down", 0)):
            x = col[up].gate(index)
            c.wire(1, [(x, col[up].head_y), (x, col[down].head_y)])
        up_enb, down_enb = col["nor_up"].gate(1), col["nor_down"].gate(1)
        c.wire(1, [(up_enb, col["nor_up"].head_y), (up_enb, tracks[0]), (down_enb, tracks[0]),
                   (down_enb, col["nor_down"].head_y)])
        c.pin(col["nor_up"].gate(0), tracks[1], "RST")

        # ENB from the enable inverter's drains to the NOR's gates
        enb = col["enable_up"].diffusion(1)
        c.via(enb, col["enable_up"].contact_y, 1, 2)
        c.via(enb, col["enable_down"].contact_y, 1, 2)
        c.wire(2, [(enb, col["enable_up"].contact_y), (enb, col["enable_down"].contact_y)])
        c.wire(2, [(enb, tracks[0]), (up_enb, tracks[0])])
        c.via(up_enb, tracks[0], 1, 2)

        # RSTB from the NOR's drains on Metal3, to the reset inverter's gate on Metal2 and down the axis on Metal4
        up_rstb = col["nor_up"].diffusion(2)
        down_left, down_right = col["nor_down"].diffusion(0), col["nor_down"].diffusion(2)
        c.via(up_rstb, col["nor_up"].contact_y, 1, 3)
        c.via(down_left, col["nor_down"].contact_y, 1, 2)
        c.via(down_right, col["nor_down"].contact_y, 1, 3)
        c.wire(2, [(down_left, col["nor_down"].contact_y), (down_right, col["nor_down"].contact_y)])
        c.wire(3, [(up_rstb, col["nor_up"].contact_y), (up_rstb, tracks[2]), (down_right, tracks[2]),
                   (down_right, col["nor_down"].contact_y)], width=PAD)
        gate = col["reset_up"].gate(0)
        c.via(down_right, tracks[2], 2, 3)
        c.wire(2, [(down_right, tracks[2]), (gate, tracks[2])])
        c.via(gate, tracks[2], 1, 2)
        c.via(up_rstb, tracks[1], 3, 4)
        c.wire(4, [(up_rstb, tracks[1]), (0, tracks[1]), (0, self.rstb_bottom)])

        # RSTX from the reset inverter's drains down the axis on Metal3
        up_rstx, down_rstx = col["reset_up"].diffusion(0), col["reset_down"].diffusion(0)
        c.via(up_rstx, col["reset_up"].contact_y, 1, 3)
        c.via(down_rstx, col["reset_down"].contact_y, 1, 3)
        rstx_y = self.bar_y["logic_up"] - BAR // 2 - 400
        c.wire(3, [(down_rstx, col["reset_down"].contact_y), (down_rstx, tracks[3]), (up_rstx, tracks[3]),
                   (up_rstx, rstx_y), (0, rstx_y), (0, self.rstx_bottom)])

        # VSS of the logic NMOS up to the top tie
        self.top_tie_y = self.top_y + rules.METAL1_SPACE + primitives.TAP_WIDTH // 2
        for name in ("enable_down", "nor_down", "reset_down"):
            for index, net in enumerate(self.strip[name].diffusions):
                if net == "VSS":
                    c.stub_to(col[name], index, self.top_tie_y)

        # the enable trunks meet above the logic and come down to the enable switch at the sides
        en_x = col["enable_up"].gate(0)
        riser = en_x - 500
        en_y = self.top_tie_y + 800
        c.wire(1, [(en_x, tracks[3]), (riser, tracks[3])])
        c.via(riser, tracks[3], 1, 4)
        c.wire(4, [(riser, tracks[3]), (riser, en_y)])
        c.wire(4, [(-X_EN, en_y), (X_EN, en_y)])
        c.via(-X_EN, en_y, 3, 4, both=True)
        c.wire(3, [(-X_EN, en_y), (-X_EN, self.enable_y)], both=True)
        c.pin(en_x, tracks[1], "EN")

    # wells, ties, supply trunks and the bias trunk

    def sides(self):
        c = self.canvas
        tie = primitives.TAP_WIDTH
        well_x = X_NTAP + tie + rules.NWELL_ENCLOSE_NTAP

        # NWells of regions C and A, tied at both sides
        spans = [self.region_c_span,
                 (self.y["output_up"] + activ(self.strip["output_up"])[0],
                  self.y["logic_up"] + max(activ(self.strip[name])[1] for name in ("enable_up", "nor_up", "reset_up")))]
        for low, high in spans:
            low, high = low - rules.NWELL_ENCLOSE_PACTIV, high + rules.NWELL_ENCLOSE_PACTIV
            c.box(rules.NWELL, -well_x, low, well_x, high)
            for sign in (-1, 1):
                x0, x1 = sorted((sign * X_NTAP, sign * (X_NTAP + tie)))
                primitives.tap(c.drawing, c.top, "ntap", x0, low + rules.NWELL_ENCLOSE_NTAP, x1,
                               high - rules.NWELL_ENCLOSE_NTAP)

        # the tongue of region C's NWell round the damping bias's capacitor, with its own stretch of the left tie
        # column, clear of region C's stretch by more than the Activ space
        right, low = self.decap_well
        c.box(rules.NWELL, -well_x, low, right, spans[0][0] - rules.NWELL_ENCLOSE_PACTIV)
        tie_low, tie_high = low + rules.NWELL_ENCLOSE_NTAP, spans[0][0] - rules.NWELL_ENCLOSE_PACTIV + \
            rules.NWELL_ENCLOSE_NTAP - TIE_GAP
        primitives.tap(c.drawing, c.top, "ntap", -(X_NTAP + tie), tie_low, -X_NTAP, tie_high)
        c.via(-X_VDD, snap((tie_low + tie_high) / 2), 1, 2)

        # substrate ties of regions D and B at both sides, and along the top
        region_d = (self.bar_y["enable"] - BAR // 2, spans[0][0] - rules.NWELL_ENCLOSE_PACTIV - rules.NWELL_SPACE_PTAP)
        region_b = (spans[0][1] + rules.NWELL_ENCLOSE_PACTIV + rules.NWELL_SPACE_PTAP,
                    spans[1][0] - rules.NWELL_ENCLOSE_PACTIV - rules.NWELL_SPACE_PTAP)
        for low, high in (region_d, region_b):
            for sign in (-1, 1):
                x0, x1 = sorted((sign * X_PTAP, sign * (X_PTAP + tie)))
                primitives.tap(c.drawing, c.top, "ptap", x0, low, x1, high)
        top_tie = (self.top_tie_y - tie // 2, self.top_tie_y + tie - tie // 2)
        primitives.tap(c.drawing, c.top, "ptap", -(X_PTAP + tie), top_tie[0], X_PTAP + tie, top_tie[1])

        # supply trunks on Metal2 over the ties
        vdd_low = self.input_bias.head_y
        c.wire(2, [(-X_VDD, vdd_low), (-X_VDD, self.bar_y["logic_up"])], both=True)
        c.wire(2, [(-X_VSS, region_d[0]), (-X_VSS, self.top_tie_y)], both=True)
        c.via(-X_VSS, self.top_tie_y, 1, 2, both=True)
        c.pin(-X_VDD, self.bar_y["output_up"], "VDD")
        c.pin(-X_VSS, self.top_tie_y, "VSS")

        # bias trunk from the far ends of the input bias devices up to the bias row
        x, y = self.ibias_bottom
        c.via(X_IBIAS, y, 1, 4)
        c.wire(4, [(X_IBIAS, y), (X_IBIAS, self.ibias_top)])

        # input pins on the input bias drains, latch and trigger node labels on their trunks
        bias = self.input_bias
        c.pin(X_INP, bias.contact_y, "INP")
        c.pin(-X_INP, bias.contact_y, "INN")
        c.label(2, X_LP, self.lp_label_y, "LP")
        c.label(2, -X_LP, self.lp_label_y, "LN")
        c.label(2, X_TP, self.tp_bottom, "TP")
        c.label(2, -X_TP, self.tp_bottom, "TN")

def build(design):
    if design.topology.name not in FLOORPLANNED:
        raise LayoutError(f"no floorplan for the topology {design.topology.name} yet, only for "
                          f"{', '.join(FLOORPLANNED)}")
    return Floorplan(design).draw()


def write(design, path):
    drawing, top = build(design)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False  # the same design gives the same bytes
    drawing.layout.write(str(path), options)
    return top.dbbox()
