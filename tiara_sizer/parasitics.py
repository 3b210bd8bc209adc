"""Wiring capacitance of the extracted detector, by net and by pair, held to the layout's budgets."""

import re
from collections import defaultdict
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from tiara_sizer import measure, topology

DEFAULT_NETLIST = "build/signoff/pulse_detector/netlists/pulse_detector.spice"

ZERO = Decimal(0)

# a SPICE number with an optional scale factor, and an optional F after it (1.2f, 1.2fF, 5.9e-15)
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?f?", re.IGNORECASE)
SCALE = {"t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}

# ngspice's inline comments, which Magic uses for its **FLOATING and **nodeattr notes
INLINE_COMMENT = re.compile(r"(^|\s)[$;].*")

# dot lines that may follow the cell's .ends
CLOSING_CARDS = (".end",)


class ParasiticsError(Exception):
    pass


@dataclass(frozen=True)
class Wiring:
    path: Path
    nets: frozenset
    # net -> fF, and (net, net) in name order -> fF
    totals: dict
    couplings: dict

    def total(self, net: str) -> Decimal:
        return self.totals.get(net.upper(), ZERO)

    def coupling(self, first: str, second: str) -> Decimal:
        return self.couplings.get(pair(first.upper(), second.upper()), ZERO)


@dataclass(frozen=True)
class Budget:
    name: str
    rule: str
    nets: tuple
    limit: Decimal
    # second nets of a coupling or balance row
    against: tuple = ()
    # a mirrored row holds its totals to limit and its couplings, less those to skip, to coupling_limit
    skip: tuple = ()
    coupling_limit: Decimal = None


@dataclass(frozen=True)
class Item:
    budget: str
    what: str
    value: Decimal
    limit: Decimal
    # the two figures whose difference is the value, for a comparison
    sides: tuple = ()

    @property
    def held(self) -> bool:
        return self.value <= self.limit


# Wiring budgets of the architecture, section "Layout", for the triggered latch. TP and TN
# take the place of the first cut's SP and SN, and ENB, RSTM, RSTX, FS, TAIL and BE come
# with this topology. Limits in fF, and a figure exactly at its limit is held.
BUDGETS = (
    Budget("latch_wiring", "total", nets=("LP", "LN"), limit=Decimal("3.0")),
    Budget("mirrored", "mirrored",
           nets=(("INP", "INN"), ("LP", "LN"), ("DP", "DN"), ("OUTP", "OUTN"), ("TP", "TN")),
           skip=("VDD", "VSS"), limit=Decimal("0.3"), coupling_limit=Decimal("0.2")),
    Budget("switching", "coupling",
           nets=("OUTP", "OUTN", "TP", "TN", "RST", "RSTB", "EN", "ENB", "RSTM", "RSTX", "FS"),
           against=("INP", "INN", "IBIAS", "VBP", "LP", "LN", "DP", "DN", "TAIL", "BE"), limit=Decimal("0.5")),
    Budget("latch_pair", "coupling", nets=("LP",), against=("LN",), limit=Decimal("0.5")),
    Budget("free_switching", "balance", nets=("RST", "RSTB", "EN", "ENB", "RSTM", "RSTX", "FS"),
           against=("LP", "LN"), limit=Decimal("0.02")),
)


def pair(first: str, second: str) -> tuple:
    return tuple(sorted((first, second)))


def capacitance(text: str):
    """A SPICE capacitance in fF, exactly, or None if the text is not one."""
    match = VALUE.fullmatch(text)
    if not match:
        return None
    number, scale = match.groups()
    return Decimal(number).scaleb(SCALE[scale.lower()] + 15 if scale else 15)


def _statements(path: Path, lines: list) -> list:
    """[first line number, text] of every line that is not a comment, continuations joined."""
    statements = []
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if text.startswith("*"):
            continue
        text = INLINE_COMMENT.sub("", text).strip()
        if not text:
            continue
        if text.startswith("+"):
            if not statements:
                raise ParasiticsError(f"{path}:{number}: continuation with no line to continue")
            statements[-1][1] += " " + text[1:]
            continue
        statements.append([number, text])
    return statements


def _device_nets(where: str, fields: list) -> list:
    positional = []
    for index, field in enumerate(fields):
        if "=" in field:
            if not all("=" in parameter for parameter in fields[index:]):
                raise ParasiticsError(f"{where}: cannot read device line {' '.join(fields)!r}")
            break
        positional.append(field)
    nets = positional[1:-1]
    wanted = 4 if fields[0][0] in "mM" else None
    if len(nets) < 2 or (wanted and len(nets) != wanted):
        raise ParasiticsError(f"{where}: cannot read device line {' '.join(fields)!r}")
    return nets


def read(path, cell: str = topology.CELL) -> Wiring:
    """Wiring capacitors of one flat subcircuit, as Magic's extraction writes it."""
    path = Path(path)
    lines = measure.read_lines(path, ParasiticsError)

    nets = set()
    totals = defaultdict(Decimal)
    couplings = defaultdict(Decimal)
    capacitors = {}
    opened = None
    closed = False

    for number, text in _statements(path, lines):
        where = f"{path}:{number}"
        fields = text.split()
        card = fields[0].lower()

        if card == ".subckt":
            if opened or closed:
                raise ParasiticsError(f"{where}: a second .subckt, expected only the flat cell {cell}")
            if len(fields) < 2 or fields[1].lower() != cell.lower():
                raise ParasiticsError(f"{where}: .subckt {' '.join(fields[1:2])}, expected {cell}")
            nets.update(field.upper() for field in fields[2:])
            opened = number
            continue

        if card == ".ends":
            if not opened:
                raise ParasiticsError(f"{where}: .ends with no .subckt before it")
            if len(fields) > 2 or (len(fields) == 2 and fields[1].lower() != cell.lower()):
                raise ParasiticsError(f"{where}: {text!r}, expected .ends {cell}")
            opened = None
            closed = True
            continue

        if closed and card in CLOSING_CARDS and len(fields) == 1:
            continue

        if not opened:
            raise ParasiticsError(f"{where}: {text!r} outside the subcircuit {cell}")

        if card[0] in "xm":
            nets.update(net.upper() for net in _device_nets(where, fields))
            continue

        if card[0] == "c":
            if len(fields) != 4:
                raise ParasiticsError(f"{where}: expected a capacitor as NAME NET NET VALUE, got {text!r}")
            name, first, second, value = fields[0], fields[1].upper(), fields[2].upper(), fields[3]
            femtofarads = capacitance(value)
            if femtofarads is None:
                raise ParasiticsError(f"{where}: {name}: cannot read the value {value!r}")
            if femtofarads < 0:
                raise ParasiticsError(f"{where}: {name}: negative capacitance {value}")
            if first == second:
                raise ParasiticsError(f"{where}: {name}: both ends on {first}")
            if name.upper() in capacitors:
                raise ParasiticsError(f"{where}: {name} is given again (first on line {capacitors[name.upper()]})")
            capacitors[name.upper()] = number

            nets.update((first, second))
            totals[first] += femtofarads
            totals[second] += femtofarads
            couplings[pair(first, second)] += femtofarads
            continue

        raise ParasiticsError(f"{where}: cannot read {text!r}")

    if opened:
        raise ParasiticsError(f"{path}:{len(lines)}: the file ends inside .subckt {cell} of line {opened}, "
                              f"with no .ends (truncated?)")
    if not closed:
        raise ParasiticsError(f"{path}: no .subckt {cell}")

    return Wiring(path, frozenset(nets), {net: totals[net] for net in nets}, dict(couplings))


# budget rules

def _total_items(wiring: Wiring, budget: Budget):
    for net in budget.nets:
        yield Item(budget.name, f"{net} total", wiring.total(net), budget.limit)


def _coupling_items(wiring: Wiring, budget: Budget):
    for net in budget.nets:
        for other in budget.against:
            yield Item(budget.name, f"{net} to {other}", wiring.coupling(net, other), budget.limit)


def _difference(budget: str, what: str, first: Decimal, second: Decimal, limit: Decimal) -> Item:
    return Item(budget, what, abs(first - second), limit, (first, second))


def _mirrored_items(wiring: Wiring, budget: Budget):
    mirror = {}
    for first, second in budget.nets:
        mirror.update({first: second, second: first})

    for first, second in budget.nets:
        yield _difference(budget.name, f"{first} total against {second} total",
                          wiring.total(first), wiring.total(second), budget.limit)
        others = sorted(wiring.nets - {first, second} - set(budget.skip))
        for other in others:
            image = mirror.get(other, other)
            yield _difference(budget.name, f"{first} to {other} against {second} to {image}",
                              wiring.coupling(first, other), wiring.coupling(second, image), budget.coupling_limit)


def _balance_items(wiring: Wiring, budget: Budget):
    first, second = budget.against
    for net in budget.nets:
        yield _difference(budget.name, f"{net} to {first} against {net} to {second}",
                          wiring.coupling(net, first), wiring.coupling(net, second), budget.limit)


RULES = {"total": _total_items, "coupling": _coupling_items, "mirrored": _mirrored_items,
         "balance": _balance_items}


def named_nets(budgets=BUDGETS) -> set:
    named = set()
    for budget in budgets:
        for entry in budget.nets + budget.against:
            named.update(entry if isinstance(entry, tuple) else (entry,))
    return named


def check(wiring: Wiring, budgets=BUDGETS) -> list:
    """Every item of every budget, in table order."""
    missing = sorted(named_nets(budgets) - wiring.nets)
    if missing:
        raise ParasiticsError(f"{wiring.path}: the wiring budgets name {', '.join(missing)}, "
                              f"which the netlist lacks")
    return [item for budget in budgets for item in RULES[budget.rule](wiring, budget)]


# printing

def shown(value: Decimal) -> str:
    """Three decimals, or every digit when three would hide how far past its limit a figure is."""
    if value == value.quantize(Decimal("0.001")):
        return f"{value:.3f}"
    return format(value.normalize(), "f")


def tables(wiring: Wiring) -> str:
    nets = sorted(wiring.totals.items(), key=lambda entry: (-entry[1], entry[0]))
    pairs = sorted(wiring.couplings.items(), key=lambda entry: (-entry[1], entry[0]))
    return "\n".join([
        measure.text_table(("net", "wiring fF"), [[net, f"{value:.3f}"] for net, value in nets]),
        "",
        measure.text_table(("net", "net", "coupling fF"),
                           [[first, second, f"{value:.3f}"] for (first, second), value in pairs]),
    ])


def describe(item: Item) -> str:
    if item.sides:
        first, second = item.sides
        figure = f"differ by {shown(item.value)} fF ({shown(first)} and {shown(second)})"
    else:
        figure = f"{shown(item.value)} fF"
    return f"miss {item.budget}: {item.what} {figure}, budget {shown(item.limit)} fF"


def summary(items: list) -> str:
    misses = [describe(item) for item in items if not item.held]
    if misses:
        return "\n".join(misses + [f"{len(misses)} of {len(items)} budget items missed"])
    return f"{len(items)} budget items held"
