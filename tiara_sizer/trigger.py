"""Where a triggered latch's decision time goes: the latch's own fall, the trigger and the output stage."""

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from tiara_sizer import measure, threshold

# fall of the deciding latch node below its idle level that ends the build-up
FALL = 0.1


class TriggerError(Exception):
    pass


@dataclass(frozen=True)
class Split:
    """Times from burst onset in ns; None where the waveform never gets there."""
    sign: str
    decision: measure.Decision
    fall_ns: float | None
    trigger_ns: float | None

    @property
    def build_up_ns(self):
        return self.fall_ns

    @property
    def trigger_delay_ns(self):
        if self.fall_ns is None or self.trigger_ns is None:
            return None
        return self.trigger_ns - self.fall_ns

    @property
    def output_ns(self):
        if self.trigger_ns is None or not self.decision.polarity_ok:
            return None
        return self.decision.decision_ns - self.trigger_ns


def vectors(trigger_nodes) -> tuple:
    if len(trigger_nodes) != 2:
        raise TriggerError(f"a triggered latch names two trigger nodes, got {len(trigger_nodes)}")
    return (*threshold.VECTORS, *(f"v(xdut.{node.lower()})" for node in trigger_nodes))


def split(waves, sign: str, trigger_nodes, onset: float, window: float, supply: float, release: float) -> Split:
    """The decision of one burst and the instants that divide its time."""
    if sign not in threshold.SIGNS:
        raise TriggerError(f"unknown sign {sign}")
    latch, node = ("v(xdut.lp)", trigger_nodes[0]) if sign == "pos" else ("v(xdut.ln)", trigger_nodes[1])
    trigger = f"v(xdut.{node.lower()})"
    for name in (latch, trigger):
        if name not in waves.vectors:
            raise TriggerError(f"{waves.path}: no {name}")

    decision = measure.decide(waves, sign, onset, window, supply, release, "end of the run")
    idle = waves.at(latch, onset)
    falls = measure.crossings(waves.time, waves[latch], idle - FALL, onset, onset + window, falling=True)
    rises = measure.crossings(waves.time, waves[trigger], supply / 2, onset, onset + window, falling=False)
    fall_ns = (falls[0] - onset) * 1e9 if falls else None
    trigger_ns = (rises[0] - onset) * 1e9 if rises else None
    return Split(sign, decision, fall_ns, trigger_ns)


def read_split(folder, sign: str, trigger_nodes, vdd: float) -> Split:
    try:
        waves = threshold.read_probe(folder, vectors(trigger_nodes))
    except (measure.MeasureError, threshold.ThresholdError) as error:
        raise TriggerError(str(error)) from None
    try:
        return split(waves, sign, trigger_nodes, threshold.ONSET, threshold.WINDOW, vdd, waves.time[-1])
    except measure.MeasureError as error:
        raise TriggerError(str(error)) from None


@dataclass(frozen=True)
class Row:
    corner: threshold.Corner
    amplitude: float
    splits: tuple


def measure_all(runner: threshold.Runner, trigger_nodes, corners, amplitude: float, jobs: int) -> list[Row]:
    names = vectors(trigger_nodes)
    tasks = [(corner, sign) for corner in corners for sign in threshold.SIGNS]

    def one(task):
        corner, sign = task
        folder = runner.work / corner.label / f"trigger_{sign}_{amplitude * 1e6:.0f}uv"
        runner.run_deck(folder, threshold.deck_text(corner, runner.netlist, runner.models, "burst", sign,
                                                    amplitude, names))
        return read_split(folder, sign, trigger_nodes, corner.vdd)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        found = list(pool.map(one, tasks))
    return [Row(corner, amplitude, tuple(found[index * 2:index * 2 + 2])) for index, corner in enumerate(corners)]


def _ns(value) -> str:
    return "none" if value is None else f"{value:.3f}"


def table(rows) -> str:
    columns = ("corner", "sign", "amplitude", "decision ns", "latch fall ns", "trigger ns", "output ns", "result")
    lines = []
    for row in rows:
        for found in row.splits:
            lines.append([row.corner.label, found.sign, f"{row.amplitude * 1e3:g} mV",
                          f"{found.decision.decision_ns:.3f}", _ns(found.build_up_ns), _ns(found.trigger_delay_ns),
                          _ns(found.output_ns), found.decision.reason])
    return measure.text_table(columns, lines)
