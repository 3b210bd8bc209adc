"""The output stage's trip fall, and the share of it that a burst moves the latch."""

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from tiara_sizer import measure, threshold

# the forced latch node is held at its idle level through the reset and settling, then ramped to 0 V
RAMP = 2e-6
RAMP_STEP = 1e-9
RAMP_VECTORS = ("v(outp)", "v(outn)", "v(xdut.lp)", "v(xdut.ln)")

# the latch node that falls for each sign, and the output that it drives
SIDES = {"pos": ("lp", "v(outp)"), "neg": ("ln", "v(outn)")}


class TripError(Exception):
    pass


def ramp_deck(corner: threshold.Corner, netlist: Path, models: Path, sign: str, idle: float) -> str:
    """The detector enabled and out of reset, with one latch node forced down slowly from its idle level."""
    node, _ = SIDES[sign]
    settle = threshold.SETTLE
    lines = [
        *threshold.preamble(f"trip ramp of {node} at {corner.label}", corner, netlist, models),
        *threshold.IDLE,
        "",
        f"Vforce xdut.{node} 0 pwl(0 {idle:.6g} {settle:g} {idle:.6g} {settle + RAMP:g} 0)",
        ".control",
        *threshold.RUN_SETTINGS,
        f"tran {RAMP_STEP:g} {settle + RAMP:g}",
        f"wrdata trip.txt {' '.join(RAMP_VECTORS)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def trip_level(waves, sign: str, vdd: float) -> float:
    """Latch node voltage where its output first falls through VDD/2 on the ramp."""
    node, output = SIDES[sign]
    start, stop = threshold.SETTLE, threshold.SETTLE + RAMP
    if waves.time[-1] < stop * (1 - 1e-6):
        raise TripError(f"{waves.path}: the run ends at {waves.time[-1] * 1e9:.1f} ns, before the ramp ends "
                        f"at {stop * 1e9:.1f} ns")
    half = vdd / 2
    if waves.at(output, start) <= half:
        raise TripError(f"{waves.path}: {output} is already low when the ramp starts")
    falls = measure.crossings(waves.time, waves[output], half, start, stop, falling=True)
    if not falls:
        raise TripError(f"{waves.path}: {output} never falls through VDD/2 while the latch node goes to 0 V")
    return waves.at(f"v(xdut.{node})", falls[0])


@dataclass(frozen=True)
class Side:
    """One sign's burst, and the trip level of its falling node; no trip level when it fired at idle."""
    sign: str
    idle: float
    trip: float | None
    decision: measure.Decision

    @property
    def fired(self) -> bool:
        return self.trip is None

    @property
    def fall(self) -> float | None:
        return None if self.fired else self.idle - self.trip

    @property
    def ratio(self) -> float:
        # a side that fires at idle has no margin to rank, so it ranks below every other
        return 0.0 if self.fired else self.decision.excursion_mv * 1e-3 / self.fall


def read_burst(folder, sign: str, vdd: float) -> tuple:
    """The burst's decision, and the idle level of the node that falls for its sign."""
    try:
        waves = threshold.read_probe(folder)
        decision = measure.decide(waves, sign, threshold.ONSET, threshold.WINDOW, vdd, waves.time[-1],
                                  "end of the run")
    except (measure.MeasureError, threshold.ThresholdError) as error:
        raise TripError(str(error)) from None
    node, _ = SIDES[sign]
    return decision, waves.at(f"v(xdut.{node})", threshold.ONSET)


def read_ramp(folder, sign: str, idle: float, vdd: float) -> float:
    try:
        waves = measure.read_waveforms(Path(folder) / "trip.txt", RAMP_VECTORS)
    except measure.MeasureError as error:
        raise TripError(str(error)) from None
    trip = trip_level(waves, sign, vdd)
    if trip >= idle:
        raise TripError(f"{folder}: the output trips at {trip:.3f} V, at or above the node's idle level "
                        f"of {idle:.3f} V")
    return trip


@dataclass(frozen=True)
class Row:
    corner: threshold.Corner
    amplitude: float
    sides: tuple

    @property
    def least(self) -> Side:
        return least_side(self.sides)


def least_side(sides) -> Side:
    """The side with the least ratio, the first of equals."""
    if not sides:
        raise TripError("no sides to pick the least from")
    found = sides[0]
    for side in sides[1:]:
        if side.ratio < found.ratio:
            found = side
    return found


def least_row(rows) -> Row:
    if not rows:
        raise TripError("no rows to pick the least from")
    found = rows[0]
    for row in rows[1:]:
        if row.least.ratio < found.least.ratio:
            found = row
    return found


def measure_all(runner: threshold.Runner, corners, amplitude: float, jobs: int) -> list[Row]:
    tasks = [(corner, sign) for corner in corners for sign in threshold.SIGNS]

    def one(task):
        corner, sign = task
        folder = runner.work / corner.label
        burst_folder = folder / f"trip_burst_{sign}_{amplitude * 1e6:.0f}uv"
        runner.run_deck(burst_folder, threshold.deck_text(corner, runner.netlist, runner.models, "burst", sign,
                                                          amplitude))
        decision, idle = read_burst(burst_folder, sign, corner.vdd)
        if decision.reason == threshold.IDLE_FIRE:
            return Side(sign, idle, None, decision)

        ramp_folder = folder / f"trip_ramp_{sign}"
        runner.run_deck(ramp_folder, ramp_deck(corner, runner.netlist, runner.models, sign, idle))
        return Side(sign, idle, read_ramp(ramp_folder, sign, idle, corner.vdd), decision)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        found = list(pool.map(one, tasks))
    return [Row(corner, amplitude, tuple(found[index * 2:index * 2 + 2])) for index, corner in enumerate(corners)]


def table(rows, signal_path=()) -> str:
    columns = ("corner", "sign", "amplitude", "idle V", "trip V", "trip fall mV", "excursion mV", "ratio",
               "decision ns", "result")
    lines = []
    for row in rows:
        for side in row.sides:
            if side.fired:
                trip, fall, ratio = "none", "none", "fires at idle"
            else:
                trip, fall, ratio = f"{side.trip:.3f}", f"{side.fall * 1e3:.1f}", f"{side.ratio:.4f}"
            lines.append([row.corner.label, side.sign, f"{row.amplitude * 1e3:g} mV", f"{side.idle:.3f}",
                          trip, fall, f"{side.decision.excursion_mv:.2f}", ratio,
                          f"{side.decision.decision_ns:.3f}", side.decision.reason])

    worst = least_row(rows)
    text = [measure.text_table(columns, lines), "",
            f"least ratio: {'fires at idle' if worst.least.fired else f'{worst.least.ratio:.4f}'} at "
            f"{worst.corner.label}, {worst.least.sign} sign",
            threshold.model_line(signal_path)]
    return "\n".join(text)
