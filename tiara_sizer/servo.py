"""Settling, idle trim and reach of an offset servo on the input pair's gate bias."""

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from tiara_sizer import measure, threshold
from tiara_sizer.threshold import EDGE, ONSET, PULSE, SETTLE, Corner, ThresholdError

# settled means within BAND of the final latch difference, and still there HOLD before the end
BAND = 1e-3
HOLD = 300e-9
WINDOW = 1.5e-6

# every bench settles for 100 ns before it measures, and the latch must re-arm in 10 ns
LIMITS = {"enable": SETTLE, "reset": 10e-9}

# a step up, then down by as much for as long, so the input coupling is left with no charge
STEP = 240e-3
STEP_HALF = 15e-9

# the DC current into INP that the servo must follow
SWEEP = 100e-9
SWEEP_STEP = 2e-9

VECTORS = ("v(en)", "v(rst)", "v(outp)", "v(outn)", "v(xdut.lp)", "v(xdut.ln)", "v(inp)", "v(inn)")
RANGE_VECTORS = ("v(inp)", "v(inn)", "v(xdut.vbn)")
RANGE_SCALE = "i-sweep"


@dataclass(frozen=True)
class Settling:
    enable_ns: float | None
    reset_ns: float | None
    decided: bool
    trim_mv: float
    latch_mv: float
    fires: int


@dataclass(frozen=True)
class Reach:
    up_mv: float
    down_mv: float


@dataclass(frozen=True)
class Row:
    corner: Corner
    settling: Settling
    reach: Reach


def _transient(stop, table):
    return [
        ".control",
        *threshold.RUN_SETTINGS,
        f"tran 0.5n {stop:g}",
        f"wrdata {table} {' '.join(VECTORS)}",
        ".endc",
        ".end",
    ]


def enable_deck(corner: Corner, netlist: Path, models: Path) -> str:
    stop = SETTLE + EDGE + WINDOW
    lines = [
        *threshold.preamble(f"servo settling after EN rises at {corner.label}", corner, netlist, models),
        f"Ven en 0 pulse(0 {{vdd}} {SETTLE:g} {EDGE:g} {EDGE:g} 1 2)",
        f"Vrst rst 0 pulse(0 {{vdd}} 0 {EDGE:g} {EDGE:g} {PULSE:g} 1)",
        "",
        "Vsp sp 0 0",
        "Vsn sn 0 0",
        *threshold.BENCH,
        "",
        *_transient(stop, "enable.txt"),
    ]
    return "\n".join(lines) + "\n"


def reset_deck(corner: Corner, netlist: Path, models: Path) -> str:
    # the step's second half comes while the decision is held, and decided tells whether it held
    middle = ONSET + STEP_HALF
    second = middle + STEP_HALF
    release = second + PULSE + 2 * EDGE
    stop = release + WINDOW
    reset = (f"0 0 {EDGE:g} {{vdd}} {PULSE + EDGE:g} {{vdd}} {PULSE + 2 * EDGE:g} 0 "
             f"{second:g} 0 {second + EDGE:g} {{vdd}} {second + PULSE + EDGE:g} {{vdd}} {release:g} 0")
    lines = [
        *threshold.preamble(f"servo settling after a reset that follows a decision at {corner.label}",
                            corner, netlist, models),
        "Ven en 0 {vdd}",
        f"Vrst rst 0 pwl({reset})",
        f"Vunit unit 0 pwl(0 0 {ONSET:g} 0 {ONSET + EDGE:g} 1 {middle:g} 1 {middle + 2 * EDGE:g} -1 "
        f"{second:g} -1 {second + EDGE:g} 0)",
        "",
        f"Bsp sp 0 V = {STEP / 2:g} * v(unit)",
        "Esn sn 0 sp 0 -1",
        *threshold.BENCH,
        "",
        *_transient(stop, "reset.txt"),
    ]
    return "\n".join(lines) + "\n"


def range_deck(corner: Corner, netlist: Path, models: Path) -> str:
    # the reach is read across INN's bias device, so the topology must bias INN from VBN
    lines = [
        *threshold.preamble(f"servo reach, a DC current into INP that INN must follow, at {corner.label}",
                            corner, netlist, models),
        "Ven en 0 {vdd}",
        "Vrst rst 0 0",
        "Itest 0 inp 0",
        "",
        "Vsp sp 0 0",
        "Vsn sn 0 0",
        *threshold.BENCH,
        "",
        ".control",
        *threshold.RUN_SETTINGS,
        f"dc Itest {-SWEEP:g} {SWEEP:g} {SWEEP_STEP:g}",
        f"wrdata range.txt {' '.join(RANGE_VECTORS)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# figures

def _event(waves, vector, level, rising, after):
    found = measure.crossings(waves.time, waves[vector], level, after, waves.time[-1], falling=not rising)
    if not found:
        sense = "rise" if rising else "fall"
        raise measure.MeasureError(f"{waves.path}: {vector} does not {sense} through {level:g} V after "
                                   f"{after * 1e9:.3f} ns")
    return found[0]


def _latch(waves):
    return waves["v(xdut.lp)"] - waves["v(xdut.ln)"]


def _nanoseconds(seconds):
    return None if seconds is None else seconds * 1e9


def _window_end(waves, event, what):
    stop = waves.time[-1]
    if stop - event < WINDOW * (1 - 1e-6):
        raise measure.MeasureError(f"{waves.path}: the run ends {(stop - event) * 1e9:.1f} ns after {what}, "
                                   f"short of {WINDOW * 1e9:.0f} ns")
    return stop


def enable_settling(folder, supply) -> dict:
    """Settling of the latch difference after EN rises, with the idle trim and fires that follow."""
    half = supply / 2
    waves = measure.read_waveforms(Path(folder) / "enable.txt", VECTORS)
    rise = _event(waves, "v(en)", half, rising=True, after=0.0)
    stop = _window_end(waves, rise, "EN rises")

    fires = 0
    for output in ("v(outp)", "v(outn)"):
        fires += int(waves.at(output, rise) <= half)
        fires += len(measure.crossings(waves.time, waves[output], half, rise, stop, falling=True))
    return {
        "settle_ns": _nanoseconds(measure.settling_time(waves.time, _latch(waves), rise, stop, BAND, HOLD)),
        "trim_mv": (waves.at("v(inp)", stop) - waves.at("v(inn)", stop)) * 1e3,
        "latch_mv": float(_latch(waves)[-1]) * 1e3,
        "fires": fires,
    }


def reset_settling(folder, supply) -> dict:
    """Settling of the latch difference after the reset that follows the step's decision."""
    half = supply / 2
    waves = measure.read_waveforms(Path(folder) / "reset.txt", VECTORS)
    second = _event(waves, "v(rst)", half, rising=True, after=ONSET)
    release = _event(waves, "v(rst)", half, rising=False, after=second)
    stop = _window_end(waves, release, "the reset")
    return {
        "settle_ns": _nanoseconds(measure.settling_time(waves.time, _latch(waves), release, stop, BAND, HOLD)),
        "decided": bool(waves.at("v(outp)", second) < half < waves.at("v(outn)", second)),
    }


def settling_figures(enable_folder, reset_folder, supply) -> Settling:
    enable = enable_settling(enable_folder, supply)
    reset = reset_settling(reset_folder, supply)
    return Settling(enable["settle_ns"], reset["settle_ns"], reset["decided"], float(enable["trim_mv"]),
                    enable["latch_mv"], enable["fires"])


def reach_figures(range_folder) -> Reach:
    sweep = measure.read_waveforms(Path(range_folder) / "range.txt", RANGE_VECTORS, scale=RANGE_SCALE)
    if sweep.time[0] > -SWEEP * 0.999 or sweep.time[-1] < SWEEP * 0.999:
        raise measure.MeasureError(f"{sweep.path}: the sweep covers {sweep.time[0]:g} A to {sweep.time[-1]:g} A, "
                                   f"not {-SWEEP:g} A to {SWEEP:g} A")
    # the servo's part of the trim is the drop it holds across INN's bias device
    held = sweep["v(inn)"] - sweep["v(xdut.vbn)"]
    return Reach(float(held.max()) * 1e3, float(held.min()) * 1e3)


def settled(value_ns, kind) -> bool:
    return value_ns is not None and value_ns <= LIMITS[kind] * 1e9


def worst_trim(rows):
    """The row whose idle trim is largest in magnitude."""
    if not rows:
        raise ThresholdError("no rows to pick the worst trim from")
    return max(rows, key=lambda row: abs(row.settling.trim_mv))


def headroom(row) -> float:
    """Idle trim over the servo's reach in the same sense."""
    trim = row.settling.trim_mv
    # INN is what the servo moves, so a positive trim (INP above INN) is reached by pulling INN down
    reach = -row.reach.down_mv if trim >= 0 else row.reach.up_mv
    if reach <= 0:
        return float("inf")
    return abs(trim) / reach


# runs

def measure_row(runner: threshold.Runner, corner: Corner) -> Row:
    base = runner.work / corner.label
    decks = (("enable", enable_deck), ("reset", reset_deck), ("range", range_deck))
    for name, maker in decks:
        runner.run_deck(base / name, maker(corner, runner.netlist, runner.models), name)
    try:
        settling = settling_figures(base / "enable", base / "reset", corner.vdd)
        reach = reach_figures(base / "range")
    except measure.MeasureError as error:
        raise ThresholdError(f"{base}: {error}") from None
    return Row(corner, settling, reach)


def measure_all(runner, corners, jobs) -> list[Row]:
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return list(pool.map(lambda corner: measure_row(runner, corner), corners))


def _time_text(value_ns, kind):
    if value_ns is None:
        return f"not within {WINDOW * 1e9:.0f} ns"
    verdict = "met" if settled(value_ns, kind) else "missed"
    return f"{value_ns:.1f} ns ({verdict})"


def table(rows) -> str:
    columns = ("corner", "after EN rises", "after a reset", "decided", "idle trim", "idle LP-LN", "fires",
               "reach up", "reach down")
    lines = []
    for row in rows:
        figures = row.settling
        lines.append([
            row.corner.label,
            _time_text(figures.enable_ns, "enable"),
            _time_text(figures.reset_ns, "reset"),
            "yes" if figures.decided else "no",
            f"{figures.trim_mv:.2f} mV",
            f"{figures.latch_mv:.2f} mV",
            str(figures.fires),
            f"{row.reach.up_mv:.2f} mV",
            f"{row.reach.down_mv:.2f} mV",
        ])
    text = [measure.text_table(columns, lines)]

    samples = [row for row in rows if row.corner.seed is not None]
    if samples:
        worst = worst_trim(samples)
        text.append(f"worst sample {worst.corner.label}: idle trim {worst.settling.trim_mv:.2f} mV, "
                    f"{headroom(worst) * 100:.0f}% of the servo's reach in that sense")
    return "\n".join(text)

