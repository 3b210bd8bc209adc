"""Floorplan and routing of the pulse detector."""

from dataclasses import dataclass, field

import klayout.db as db

from .. import topology
from . import primitives, rules
from .primitives import LayoutError, Terminal, snap

DEVICE_GAP = 600  # Activ to Activ between strips
RING_GAP = 600  # strips to the inner edge of their tap ring
TRACK_PITCH = 420  # Mn.a + Mn.b, rounded up to the grid
TRACK_WIDTH = rules.METAL_WIDTH
VIA_REACH = rules.VIA_SIZE // 2 + rules.METAL_ENDCAP_VIA  # metal beyond a via centre at a line end
CHANNEL_GAP = 500  # ring to the first track
ROW_GAP = 900  # last track of one row to the first of the next
LINK_PITCH = 700  # M4 links, whose Metal3 pads must keep apart
PIN_PITCH = 700
PIN_PAD = 320
TAP_PITCH = 1500  # between tap contacts in a ring row
SIDE_CLEARANCE = 500  # ring row contacts to the inner edge of the ring's sides
HEAD_CLEARANCE = 150  # gate heads to the ring, beyond Gat.d
TOP_CLEARANCE = rules.METAL_WIDTH + rules.METAL_SPACE  # Metal2 stub centres
TIE_NETS = {"nmos": "VSS", "pmos": "VDD"}

# topologies whose device rows rows_of() knows
FLOORPLANNED = ("first_cut",)

# differential nets whose routes are mirrored and kept off their neighbours
MIRRORED = (("LP", "LN"), ("DP", "DN"))
BOTTOM_CLEARANCE = max(primitives.STUB_METAL1 + rules.METAL1_SPACE, rules.VIA_SIZE + rules.VIA_SPACE)  # Metal1 stub centres


@dataclass
class Strip:
    """One Activ strip of the floorplan, one device or an interdigitated pair."""
    name: str
    kind: str
    finger_w: int
    length: int
    gates: list
    diffusions: list
    slot: int = 0  # width kept free for the strip, which is centred in it


@dataclass
class Row:
    kind: str
    strips: list
    axis: str  # the strip centred on the floorplan's axis, x = 0
    y: int = 0
    terminals: list = field(default_factory=list)
    activ_top: int = 0
    ring_outer: tuple = ()


def nm(value_um):
    return snap(value_um * 1000)


def single(device, dummies, mirrored=False):
    """A strip for one device, with its source on the first diffusion."""
    diffusions = [device.source if index % 2 == 0 else device.drain for index in range(device.fingers * device.multiplier + 1)]
    gates = [device.gate] * (device.fingers * device.multiplier)
    if dummies:
        if diffusions[0] != diffusions[-1]:
            raise LayoutError(f"{device.name}: dummies need a source at both ends, so an even finger count")
        gates = [diffusions[0]] + gates + [diffusions[0]]
        diffusions = [diffusions[0]] + diffusions + [diffusions[-1]]
    if mirrored:
        gates, diffusions = gates[::-1], diffusions[::-1]
    return Strip(device.name, device.kind, nm(device.finger_w), nm(device.l), gates, diffusions)


def interdigitated(first, second):
    """Two devices on one strip with a shared source, in units of two fingers ordered ABBA, with dummies."""
    for attribute in ("kind", "source", "l", "finger_w", "fingers", "multiplier"):
        if getattr(first, attribute) != getattr(second, attribute):
            raise LayoutError(f"{first.name} and {second.name} differ in {attribute}, so they cannot be interdigitated")
    fingers = first.fingers * first.multiplier
    if fingers % 2:
        raise LayoutError(f"{first.name}: interdigitation needs an even finger count, got {fingers}")
    source = first.source
    gates, diffusions = [source], [source, source]
    for index in range(fingers):
        device = first if index % 4 in (0, 3) else second
        gates += [device.gate, device.gate]
        diffusions += [device.drain, source]
    gates.append(source)
    diffusions.append(source)
    return Strip(f"{first.name}_{second.name}", first.kind, nm(first.finger_w), nm(first.l), gates, diffusions)


def rows_of(design):
    devices = design.devices
    # matched devices mirrored about the pair, the enable switch and the source
    # link beside it in slots of one width, the bias devices at the ends
    enable = single(devices["enable"], True)
    link = single(devices["link"], False)
    slot = max(primitives.mos_width(strip.length, len(strip.gates)) for strip in (enable, link))
    enable.slot = link.slot = slot
    nmos = [
        single(devices["bias_diode"], False),
        single(devices["bias_mirror"], False),
        single(devices["output_down_p"], False),
        single(devices["trip_load_p"], False),
        single(devices["input_bias_p"], False),
        single(devices["cross_n_p"], False),
        enable,
        interdigitated(devices["input_p"], devices["input_n"]),
        link,
        single(devices["cross_n_n"], False, mirrored=True),
        single(devices["input_bias_n"], False, mirrored=True),
        single(devices["trip_load_n"], False, mirrored=True),
        single(devices["output_down_n"], False, mirrored=True),
        single(devices["reset_inverter_down"], False),
    ]
    pmos = [
        single(devices["damping_diode"], False),
        single(devices["reset_inverter_up"], False),
        single(devices["output_up_p"], False),
        single(devices["trip_p"], False),
        single(devices["reset_p"], False),
        single(devices["cross_p_p"], False),
        interdigitated(devices["damping_p"], devices["damping_n"]),
        single(devices["cross_p_n"], False, mirrored=True),
        single(devices["reset_n"], False, mirrored=True),
        single(devices["trip_n"], False, mirrored=True),
        single(devices["output_up_n"], False, mirrored=True),
    ]
    return [Row("nmos", nmos, "input_p_input_n"), Row("pmos", pmos, "damping_p_damping_n")]


def free_positions(start, stop, taken, clearance, pitch):
    """Tap contact positions in [start, stop], at least clearance from every taken x."""
    chosen = []
    taken = sorted(taken)
    x = start
    while x <= stop:
        if all(abs(x - other) >= clearance for other in taken) and (not chosen or x - chosen[-1] >= pitch):
            chosen.append(x)
        x += rules.GRID * 10
    edges = [start - TAP_PITCH] + chosen + [stop + TAP_PITCH]
    for left, right in zip(edges, edges[1:]):
        if right - left > 2 * rules.TIE_REACH:
            raise LayoutError(f"no room for a tap contact between x = {left} and {right} nm")
    return chosen


def place_row(drawing, top, row):
    """Place a row's strips at y = row.y, with its tap ring; returns the ring's outer box."""
    widths = [max(strip.slot, primitives.mos_width(strip.length, len(strip.gates))) for strip in row.strips]
    names = [strip.name for strip in row.strips]
    if row.axis not in names:
        raise LayoutError(f"the {row.kind} row has no strip {row.axis} to centre")
    centre = names.index(row.axis)
    x = -(sum(widths[:centre]) + DEVICE_GAP * centre + widths[centre] // 2)
    x = snap(x)
    start = x
    heights, finger_widths = [], []
    for strip, slot in zip(row.strips, widths):
        cell, terminals, width = primitives.mos(drawing, strip.name, strip.kind, strip.finger_w, strip.length,
                                                strip.gates, strip.diffusions)
        left = x + snap((slot - width) / 2)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(left, row.y)))
        row.terminals += [Terminal(t.side, t.x + left, t.y + row.y, t.net) for t in terminals]
        heights.append(primitives.mos_height(strip.finger_w))
        finger_widths.append(strip.finger_w)
        x += slot + DEVICE_GAP
    end = x - DEVICE_GAP

    # ring, clear of the gate heads by Gat.d and of the strips by RING_GAP
    inner = (start - RING_GAP, row.y - RING_GAP, end + RING_GAP,
             row.y + max(heights) + rules.POLY_SPACE_ACTIV + HEAD_CLEARANCE)
    kind = "ptap" if row.kind == "nmos" else "ntap"
    net = TIE_NETS[row.kind]
    top_x = [t.x for t in row.terminals if t.side == "top"]
    bottom_x = [t.x for t in row.terminals if t.side == "bottom"]
    top_contacts = free_positions(inner[0] + SIDE_CLEARANCE, inner[2] - SIDE_CLEARANCE, top_x, TOP_CLEARANCE, TAP_PITCH)
    bottom_contacts = free_positions(inner[0] + SIDE_CLEARANCE, inner[2] - SIDE_CLEARANCE, bottom_x, BOTTOM_CLEARANCE,
                                     TAP_PITCH)
    cell, terminals, outer = primitives.guard_ring(drawing, f"ring_{row.kind}", kind, inner, top_contacts,
                                                   bottom_contacts, net)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, 0)))
    row.terminals += terminals
    row.ring_outer = outer

    if row.kind == "pmos":
        well = rules.NWELL_ENCLOSE_NTAP
        drawing.box(top, rules.NWELL, outer[0] - well, outer[1] - well, outer[2] + well, outer[3] + well)
        # one pSD over the strips and the gaps between them, so no pSD notch forms
        margin = rules.PSD_ENCLOSE_PGATE
        drawing.box(top, rules.PSD, start - margin, row.y - margin, end + margin, row.y + max(finger_widths) + margin)
    return outer


def track_positions(nets):
    """Track index of each net; the mirrored nets sit alone, with a free track on each side."""
    probed = [net for pair in MIRRORED for net in pair if net in nets]
    positions = {net: 2 * index + 1 for index, net in enumerate(probed)}
    first = 2 * len(probed) + 1 if probed else 0
    for index, net in enumerate(sorted(net for net in nets if net not in positions)):
        positions[net] = first + index
    return positions


@dataclass
class Channel:
    metal: int  # track metal: 2 under a row (Metal1 stubs), 3 over it (Metal2 stubs)
    tracks: dict  # net -> y
    points: dict  # net -> x of every via on the track


def channel(row, side, first_y, step):
    positions = track_positions({t.net for t in row.terminals if t.side == side})
    tracks = {net: first_y + step * position * TRACK_PITCH for net, position in positions.items()}
    return Channel(3 if side == "top" else 2, tracks, {net: [] for net in positions})


def draw_stubs(drawing, top, row, channels):
    under, over = channels
    for terminal in row.terminals:
        if terminal.side == "top":
            y = over.tracks[terminal.net]
            drawing.box(top, rules.METAL2, terminal.x - TRACK_WIDTH // 2, terminal.y, terminal.x + TRACK_WIDTH // 2,
                        y + VIA_REACH)
            drawing.centred(top, rules.VIA2, terminal.x, y, rules.VIA_SIZE, rules.VIA_SIZE)
            over.points[terminal.net].append(terminal.x)
        else:
            y = under.tracks[terminal.net]
            half = primitives.STUB_METAL1 // 2
            drawing.box(top, rules.METAL1, terminal.x - half, y - VIA_REACH, terminal.x + primitives.STUB_METAL1 - half,
                        terminal.y)
            drawing.centred(top, rules.VIA1, terminal.x, y, rules.VIA_SIZE, rules.VIA_SIZE)
            under.points[terminal.net].append(terminal.x)


def link_columns(nets, wanted, low, high, mirrored=()):
    """An x for each net's Metal4 link, near the wanted x and LINK_PITCH from the others.

    The nets of a mirrored pair get columns at x and -x, taken first.
    """
    chosen = {}

    def clear(x):
        return low <= x <= high and all(abs(x - other) >= LINK_PITCH for other in chosen.values())

    for left, right in mirrored:
        if left in nets and right in nets:
            start = snap(min(-LINK_PITCH / 2, (wanted[left] - wanted[right]) / 2))
            for x in range(start, low - 1, -rules.GRID * 10):
                if clear(x) and clear(-x):
                    chosen[left], chosen[right] = x, -x
                    break
            else:
                raise LayoutError(f"no room for the mirrored links of {left} and {right}")
    for net in sorted(set(nets) - set(chosen), key=lambda name: (wanted[name], name)):
        x = snap(wanted[net])
        offsets = sorted(range(-(high - low), high - low + 1, rules.GRID * 10), key=abs)
        for offset in offsets:
            candidate = x + offset
            if clear(candidate):
                chosen[net] = candidate
                break
        else:
            raise LayoutError(f"no room for the link of {net}")
    return chosen


def build(design):
    if design.topology.name not in FLOORPLANNED:
        raise LayoutError(f"no floorplan for the topology {design.topology.name} yet, only for "
                          f"{', '.join(FLOORPLANNED)}")
    drawing = primitives.Drawing()
    top = drawing.layout.create_cell(design.cell)
    rows = rows_of(design)
    channels = []

    # rows bottom up, each between two channels
    y_floor = 0
    for row in rows:
        # the channel under the row holds every diffusion net and the ring's tie net
        under_nets = {net for strip in row.strips for net in strip.diffusions} | {TIE_NETS[row.kind]}
        under_count = max(track_positions(under_nets).values()) + 1
        ring_bottom = RING_GAP + primitives.TAP_WIDTH
        row.y = y_floor + (under_count - 1) * TRACK_PITCH + CHANNEL_GAP + ring_bottom
        outer = place_row(drawing, top, row)
        if outer[1] != row.y - ring_bottom:
            raise LayoutError(f"the {row.kind} ring's bottom is not where its channel was planned")
        under = channel(row, "bottom", outer[1] - CHANNEL_GAP, -1)
        over = channel(row, "top", outer[3] + CHANNEL_GAP, 1)
        channels.append((under, over))
        y_floor = max(over.tracks.values()) + ROW_GAP
        draw_stubs(drawing, top, row, (under, over))

    x_low = min(row.ring_outer[0] for row in rows)
    x_high = max(row.ring_outer[2] for row in rows)

    # Metal4 links join a net's tracks in different channels
    flat = [ch for pair in channels for ch in pair]
    spans = {}
    for ch in flat:
        for net, y in ch.tracks.items():
            spans.setdefault(net, []).append((ch, y))
    linked = {net for net, places in spans.items() if len(places) > 1}
    wanted = {net: sum(x for ch, _ in spans[net] for x in ch.points[net]) / sum(len(ch.points[net]) for ch, _ in spans[net])
              for net in linked}
    columns = link_columns(linked, wanted, x_low, x_high, MIRRORED)
    for net, x in columns.items():
        ys = []
        for ch, y in spans[net]:
            primitives.via_stack(drawing, top, x, y, ch.metal, 4)
            ch.points[net].append(x)
            ys.append(y)
        drawing.box(top, rules.METAL4, x - TRACK_WIDTH // 2, min(ys) - VIA_REACH, x + TRACK_WIDTH // 2, max(ys) + VIA_REACH)

    # ports on Metal1 pads on the left; the latch nodes get a bare label on a track
    # they already have, because a pad out at the edge would load them
    left = x_low - 1000
    for number, net in enumerate(topology.PORTS):
        if net not in spans:
            raise LayoutError(f"the port {net} has no track, so it cannot be labelled")
        ch, y = min(spans[net], key=lambda place: place[0].metal)
        x = left - number * PIN_PITCH
        primitives.via_stack(drawing, top, x, y, 1, ch.metal)
        drawing.centred(top, rules.METAL1, x, y, PIN_PAD, PIN_PAD)
        drawing.centred(top, rules.METAL1_PIN, x, y, PIN_PAD, PIN_PAD)
        drawing.text(top, rules.METAL1_TEXT, x, y, net)
        ch.points[net].append(x)
    for net in topology.PROBED:
        if net not in spans:
            raise LayoutError(f"the latch node {net} has no track, so it cannot be labelled")
        ch, y = min(spans[net], key=lambda place: place[0].metal)
        drawing.text(top, rules.TEXTS[ch.metal], min(ch.points[net]), y, net)

    # tracks, long enough for the metal's minimum area
    for ch in flat:
        spec = rules.METALS[ch.metal]
        for net, y in ch.tracks.items():
            low, high = min(ch.points[net]), max(ch.points[net])
            if high - low < 500:
                middle = snap((low + high) / 2)
                low, high = middle - 250, middle + 250
            drawing.box(top, spec, low - VIA_REACH, y - TRACK_WIDTH // 2, high + VIA_REACH, y + TRACK_WIDTH // 2)
    return drawing, top


def write(design, path):
    drawing, top = build(design)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False  # the same design gives the same bytes
    drawing.layout.write(str(path), options)
    return top.dbbox()
