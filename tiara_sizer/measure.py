"""Figures of the detector's testbenches, read from the waveforms that each deck writes."""

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
SCHEDULE_LINE = re.compile(r"(\w+) = (\S+)")

BURST_VECTORS = ("v(rst)", "v(outp)", "v(outn)", "v(xdut.lp)", "v(xdut.ln)")
BURST_SCHEDULE = ("supply", "onset_pos", "onset_neg", "onset_margin_pos", "onset_margin_neg", "window")
ENABLE_VECTORS = ("v(en)", "v(outp)", "v(outn)", "v(xdut.lp)", "v(xdut.ln)")
ENABLE_SCHEDULE = ("supply", "en_rise", "idle_span", "onset_pos", "onset_neg", "onset_margin_pos", "onset_margin_neg",
                   "window", "clear")
REARM_VECTORS = ("v(rst)", "v(outp)", "v(outn)", "v(xdut.lp)", "v(xdut.ln)", "v(xdut.tp)", "v(xdut.tn)",
                 "v(xdut.vbp)")
REARM_SCHEDULE = ("supply", "onset_idle_margin", "onset_idle_small", "onset_rearm", "onset_first_margin",
                  "onset_second_margin", "onset_first_small", "onset_second_small", "window", "span")

# re-armed: both outputs above this fraction of VDD, and each node within its band of its idle level
REARM_OUTPUT_FRACTION = 0.9
REARM_LATCH_BAND = 1e-3
REARM_DIFFERENCE_BAND = 0.5e-3
REARM_TRIGGER_BAND = 20e-3
REARM_BIAS_BAND = 1e-3

# a second burst after the reset counts when decided correctly within this time and this much slower at most
# than the same burst from idle
SECOND_LIMIT_NS = 3.0
SECOND_SLOWDOWN = 0.10

# fewest samples that a decision window may hold before the run counts as garbled
MIN_SAMPLES = 100


class MeasureError(Exception):
    pass


@dataclass(frozen=True)
class Waveforms:
    path: Path
    time: np.ndarray
    vectors: dict

    def __getitem__(self, name):
        return self.vectors[name]

    def at(self, name, instant):
        return _at(self.time, self.vectors[name], instant)


@dataclass(frozen=True)
class Decision:
    sign: str
    polarity_ok: bool
    decision_ns: float
    excursion_mv: float
    reason: str


def read_lines(path, error_type=None):
    """The file's lines, or error_type naming the file when it cannot be read as text."""
    error_type = error_type or MeasureError
    try:
        return path.read_text().splitlines()
    except OSError as error:
        raise error_type(f"{path}: cannot read: {error.strerror}") from None
    except UnicodeDecodeError:
        raise error_type(f"{path}: not a text file") from None


def read_waveforms(path, expected, scale="time") -> Waveforms:
    """Read a table that ngspice's wrdata wrote with wr_singlescale and wr_vecnames."""
    path = Path(path)
    lines = read_lines(path)
    if not lines:
        raise MeasureError(f"{path}: empty")

    names = lines[0].split()
    wanted = [scale, *expected]
    if names != wanted:
        raise MeasureError(f"{path}: header is {' '.join(names) or 'empty'}, expected {' '.join(wanted)}")

    # numpy reads a clean table at once; any doubt falls back to the line-by-line reading, which names the line
    table = None
    if len(lines) > 1 and all(line.strip() for line in lines[1:]):
        try:
            table = np.loadtxt(lines[1:], ndmin=2, comments=None)
        except ValueError:
            table = None
    if table is None or table.shape != (len(lines) - 1, len(wanted)) or not np.all(np.isfinite(table)):
        rows = []
        for number, line in enumerate(lines[1:], start=2):
            fields = line.split()
            if len(fields) != len(wanted) or not all(NUMBER.fullmatch(field) for field in fields):
                raise MeasureError(f"{path}:{number}: expected {len(wanted)} numbers, got {line.strip()!r}")
            rows.append([float(field) for field in fields])
        table = np.array(rows).reshape(-1, len(wanted))
        if not np.all(np.isfinite(table)):
            raise MeasureError(f"{path}: holds a value that is not finite")
    if len(table) < 2:
        raise MeasureError(f"{path}: only {len(table)} rows")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        row = int(np.argmax(np.diff(time) <= 0)) + 3
        raise MeasureError(f"{path}:{row}: {scale} does not increase")
    return Waveforms(path, time, {name: table[:, index + 1] for index, name in enumerate(expected)})


def read_schedule(path, expected) -> dict:
    """Read the 'name = number' lines that a deck echoes about its own timing."""
    path = Path(path)
    lines = read_lines(path)

    values = {}
    for number, line in enumerate(lines, start=1):
        match = SCHEDULE_LINE.fullmatch(line.strip())
        if not match or not NUMBER.fullmatch(match.group(2)):
            raise MeasureError(f"{path}:{number}: expected 'name = number', got {line.strip()!r}")
        values[match.group(1)] = float(match.group(2))
    missing = [name for name in expected if name not in values]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return values


def crossings(time, values, level, start, stop, falling):
    """Interpolated times in [start, stop] where values pass level in the given sense."""
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    if inside.size == 0:
        return []
    first, last = inside[0], inside[-1]
    # take the sample before the window too, so an edge at its start is seen
    first = max(first - 1, 0)
    segment_time = time[first:last + 1]
    above = values[first:last + 1] > level
    if falling:
        edges = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        edges = np.nonzero(~above[:-1] & above[1:])[0]
    found = []
    for index in edges:
        t0, t1 = segment_time[index], segment_time[index + 1]
        v0, v1 = values[first + index], values[first + index + 1]
        instant = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if start <= instant <= stop:
            found.append(float(instant))
    return found


def decide(waves, sign, onset, window, supply, release, release_name) -> Decision:
    """One burst: its decision time, whether its polarity held until the release, and the latch excursion."""
    half = supply / 2
    correct, other = ("v(outp)", "v(outn)") if sign == "pos" else ("v(outn)", "v(outp)")
    time = waves.time

    if time[0] > onset or time[-1] < onset + window:
        raise MeasureError(f"{waves.path}: the {sign} burst's window ({onset * 1e9:.3f} ns + "
                           f"{window * 1e9:.3f} ns) is not inside the run")
    samples = np.count_nonzero((time >= onset) & (time <= onset + window))
    if samples < MIN_SAMPLES:
        raise MeasureError(f"{waves.path}: only {samples} samples in the {sign} burst's window")
    if release is None:
        raise MeasureError(f"{waves.path}: no {release_name} after the {sign} burst")
    if release < onset + window:
        raise MeasureError(f"{waves.path}: the {release_name} after the {sign} burst comes "
                           f"{(release - onset) * 1e9:.3f} ns after onset, inside the decision window")

    # the latch difference that a correct decision drives up, LN - LP for the positive sign
    difference = waves["v(xdut.ln)"] - waves["v(xdut.lp)"]
    if sign == "neg":
        difference = -difference
    span = (time >= onset) & (time <= onset + window)
    excursion_mv = (float(difference[span].max()) - _at(time, difference, onset)) * 1e3

    missed = window * 1e9
    if waves.at(correct, onset) <= half or waves.at(other, onset) <= half:
        return Decision(sign, False, missed, excursion_mv, "an output was already low at onset")

    falls = crossings(time, waves[correct], half, onset, onset + window, falling=True)
    if not falls:
        return Decision(sign, False, missed, excursion_mv, "no decision in the window")
    decided = falls[0]
    decision_ns = (decided - onset) * 1e9

    held = (time > decided) & (time <= release)
    if np.any(waves[correct][held] > half):
        return Decision(sign, False, decision_ns, excursion_mv, f"the correct output rose again before the {release_name}")
    kept = (time >= onset) & (time <= release)
    if np.any(waves[other][kept] <= half):
        return Decision(sign, False, decision_ns, excursion_mv, "the other output fell")
    return Decision(sign, True, decision_ns, excursion_mv, "decided")


def settling_time(time, values, start, stop, band, hold):
    """Time from start until values stay within band of their value at stop.

    None when they leave the band later than hold before stop, because then the
    final value itself is not yet known to within the band.
    """
    if band <= 0 or hold <= 0 or stop - start <= hold:
        raise MeasureError(f"settling needs a positive band and a hold shorter than the span, "
                           f"got band {band:g}, hold {hold:g}, span {stop - start:g}")
    final = _at(time, values, stop)
    # the error is zero at stop, so the waveform always settles within the span
    instant = _settled_at(time, np.abs(values - final) - band, start, stop)
    if stop - instant < hold:
        return None
    return float(instant - start)


def _at(time, values, instant):
    return float(np.interp(instant, time, values))


def _clear_time(waves, output, half, start, stop):
    """Time from start until the output is above half for good, or the whole span if it never is."""
    if waves.at(output, stop) <= half:
        return stop - start
    rises = crossings(waves.time, waves[output], half, start, stop, falling=False)
    return rises[-1] - start if rises else 0.0


def _first(found):
    return found[0] if found else None


def burst_figures(folder):
    """The 30 mV bursts' figures, and beside them the bursts at the margin amplitude.

    The margin figures have no polarity row, so a wrong or lost decision there prints the window.
    """
    folder = Path(folder)
    schedule = read_schedule(folder / "schedule.txt", BURST_SCHEDULE)
    waves = read_waveforms(folder / "burst.txt", BURST_VECTORS)
    half = schedule["supply"] / 2

    decisions = []
    idle_low = 0
    for onset_name, sign in (("onset_pos", "pos"), ("onset_neg", "neg"),
                             ("onset_margin_pos", "pos"), ("onset_margin_neg", "neg")):
        onset = schedule[onset_name]
        reset = _first(crossings(waves.time, waves["v(rst)"], half, onset, waves.time[-1], falling=False))
        decisions.append(decide(waves, sign, onset, schedule["window"], schedule["supply"], reset, "reset"))
        idle_low += sum(waves.at(output, onset) <= half for output in ("v(outp)", "v(outn)"))
    positive, negative, margin_positive, margin_negative = decisions
    margin_timed = [decision.decision_ns if decision.polarity_ok else schedule["window"] * 1e9
                    for decision in (margin_positive, margin_negative)]
    return {
        "polarity_ok": int(positive.polarity_ok and negative.polarity_ok),
        "decision_ns": max(positive.decision_ns, negative.decision_ns),
        "decision_pos_ns": positive.decision_ns,
        "decision_neg_ns": negative.decision_ns,
        "excursion_mv": min(positive.excursion_mv, negative.excursion_mv),
        "excursion_pos_mv": positive.excursion_mv,
        "excursion_neg_mv": negative.excursion_mv,
        "idle_low": int(idle_low),
        "decision_margin_ns": max(margin_timed),
        "decision_margin_pos_ns": margin_timed[0],
        "decision_margin_neg_ns": margin_timed[1],
        "polarity_margin_ok": int(margin_positive.polarity_ok and margin_negative.polarity_ok),
    }, decisions


def enable_figures(folder):
    folder = Path(folder)
    schedule = read_schedule(folder / "schedule.txt", ENABLE_SCHEDULE)
    waves = read_waveforms(folder / "enable.txt", ENABLE_VECTORS)
    time = waves.time
    half = schedule["supply"] / 2

    # fires after the first EN rise: outputs already low, then every falling edge
    start = schedule["en_rise"]
    stop = start + schedule["idle_span"]
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"{waves.path}: the idle span ({start * 1e9:.3f} ns to {stop * 1e9:.3f} ns) "
                           f"is not inside the run")
    fires = 0
    for output in ("v(outp)", "v(outn)"):
        if waves.at(output, start) <= half:
            fires += 1
        fires += len(crossings(time, waves[output], half, start, stop, falling=True))

    # a burst of each sign after EN rises, at 30 mV and at the margin amplitude; EN falling must clear
    # every output, and at the margin amplitude it must clear a decision that exists
    decisions, clear_times, cleared = [], [], []
    for onset_name, sign in (("onset_pos", "pos"), ("onset_neg", "neg"),
                             ("onset_margin_pos", "pos"), ("onset_margin_neg", "neg")):
        onset = schedule[onset_name]
        fall = _first(crossings(time, waves["v(en)"], half, onset, time[-1], falling=True))
        decision = decide(waves, sign, onset, schedule["window"], schedule["supply"], fall, "EN fall")
        decisions.append(decision)

        until = _first(crossings(time, waves["v(en)"], half, fall, time[-1], falling=False)) or time[-1]
        if until - fall < schedule["clear"]:
            raise MeasureError(f"{waves.path}: EN is low for only {(until - fall) * 1e9:.3f} ns after the "
                               f"{onset_name[len('onset_'):]} burst, shorter than the clearing limit")
        clear_ns = max(_clear_time(waves, output, half, fall, until) for output in ("v(outp)", "v(outn)")) * 1e9
        clear_times.append(clear_ns)
        needs_decision = onset_name.startswith("onset_margin")
        cleared.append((decision.polarity_ok or not needs_decision) and clear_ns <= schedule["clear"] * 1e9)

    # this bench has no polarity row, so a wrong or lost decision counts as none
    timed = [decision.decision_ns if decision.polarity_ok else schedule["window"] * 1e9 for decision in decisions]
    return {
        "fires": fires,
        "decision_ns": max(timed[:2]),
        "decision_margin_ns": max(timed[2:]),
        "clear_ok": int(all(cleared)),
        "clear_ns": max(clear_times),
        "decision_pos_ns": timed[0],
        "decision_neg_ns": timed[1],
        "decision_margin_pos_ns": timed[2],
        "decision_margin_neg_ns": timed[3],
    }, decisions


def _settled_at(time, excess, start, stop):
    """Instant from which excess stays at or below zero through stop, or None if it is above zero at stop.

    excess is a condition's distance past its limit, sampled at time; the instant is interpolated
    where the last excursion meets the limit, and is start if there is none in [start, stop].
    """
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"the span {start * 1e9:.3f} ns to {stop * 1e9:.3f} ns is not inside the run")
    inside = np.nonzero((time > start) & (time < stop))[0]
    if inside.size < MIN_SAMPLES:
        raise MeasureError(f"only {inside.size} samples between {start * 1e9:.3f} ns and {stop * 1e9:.3f} ns")
    span_time = np.concatenate(([start], time[inside], [stop]))
    span_excess = np.concatenate(([_at(time, excess, start)], excess[inside], [_at(time, excess, stop)]))
    out = np.nonzero(span_excess > 0)[0]
    if out.size == 0:
        return float(start)
    last = out[-1]
    if last == span_excess.size - 1:
        return None
    t0, t1 = span_time[last], span_time[last + 1]
    e0, e1 = span_excess[last], span_excess[last + 1]
    return float(t0 + e0 * (t1 - t0) / (e0 - e1))


def _decided_before_reset(waves, sign, onset, reset, half):
    """Whether the correct output fell through half between onset and the reset's rising edge and is low there,
    with both outputs high at onset and the other never low."""
    correct, other = ("v(outp)", "v(outn)") if sign == "pos" else ("v(outn)", "v(outp)")
    if waves.at(correct, onset) <= half or waves.at(other, onset) <= half:
        return False
    span = (waves.time >= onset) & (waves.time <= reset)
    return (bool(crossings(waves.time, waves[correct], half, onset, reset, falling=True))
            and waves.at(correct, reset) <= half and not np.any(waves[other][span] <= half))


def _reset_edges(waves, half, after, name, before):
    """The rising and falling crossings of the first RST pulse that rises between after and before."""
    rise = _first(crossings(waves.time, waves["v(rst)"], half, after, min(before, waves.time[-1]), falling=False))
    if rise is None:
        raise MeasureError(f"{waves.path}: no reset after the {name} burst")
    fall = _first(crossings(waves.time, waves["v(rst)"], half, rise, waves.time[-1], falling=True))
    if fall is None:
        raise MeasureError(f"{waves.path}: no whole reset pulse after the {name} burst")
    return rise, fall


def rearm_conditions(waves, supply, idle, fall, stop):
    """Instant at which each re-arm condition holds for good within [fall, stop], or None where it never does."""
    time = waves.time

    def within(values, level, band):
        return np.abs(values - level) - band

    difference = waves["v(xdut.lp)"] - waves["v(xdut.ln)"]
    idle_difference = waves.at("v(xdut.lp)", idle) - waves.at("v(xdut.ln)", idle)
    high = REARM_OUTPUT_FRACTION * supply
    excess = {
        "outputs": np.maximum(high - waves["v(outp)"], high - waves["v(outn)"]),
        "latch": np.maximum(within(waves["v(xdut.lp)"], waves.at("v(xdut.lp)", idle), REARM_LATCH_BAND),
                            within(waves["v(xdut.ln)"], waves.at("v(xdut.ln)", idle), REARM_LATCH_BAND)),
        "difference": within(difference, idle_difference, REARM_DIFFERENCE_BAND),
        "trigger": np.maximum(within(waves["v(xdut.tp)"], waves.at("v(xdut.tp)", idle), REARM_TRIGGER_BAND),
                              within(waves["v(xdut.tn)"], waves.at("v(xdut.tn)", idle), REARM_TRIGGER_BAND)),
        "bias": within(waves["v(xdut.vbp)"], waves.at("v(xdut.vbp)", idle), REARM_BIAS_BAND),
    }
    return {name: _settled_at(time, values, fall, stop) for name, values in excess.items()}


def second_ok(lead, second, from_idle):
    """A second burst counts when its lead burst was decided, and it is decided correctly within
    SECOND_LIMIT_NS and no more than SECOND_SLOWDOWN slower than the same burst from idle."""
    return int(lead and second.polarity_ok and from_idle.polarity_ok and second.decision_ns <= SECOND_LIMIT_NS
               and second.decision_ns <= (1 + SECOND_SLOWDOWN) * from_idle.decision_ns)


def rearm_figures(folder):
    """The re-arm time after a reset 5 ns into a decided burst, and the second bursts after such a reset.

    rearm_ns runs from the reset's rising edge until, after it has fallen, every condition of
    rearm_conditions holds to the end of the span; a first burst that is not decided, or a condition
    that still fails at the end of the span, prints the span.
    """
    folder = Path(folder)
    schedule = read_schedule(folder / "schedule.txt", REARM_SCHEDULE)
    waves = read_waveforms(folder / "rearm.txt", REARM_VECTORS)
    supply, window, span = schedule["supply"], schedule["window"], schedule["span"]
    half = supply / 2
    window_ns, span_ns = window * 1e9, span * 1e9

    # each burst's onset and the next one's, in the deck's order
    order = ("onset_idle_margin", "onset_idle_small", "onset_rearm", "onset_first_margin", "onset_second_margin",
             "onset_first_small", "onset_second_small")
    following = dict(zip(order, [*(schedule[name] for name in order[1:]), waves.time[-1]]))

    def from_idle(name):
        onset = schedule[f"onset_idle_{name}"]
        rise, _ = _reset_edges(waves, half, onset, f"idle {name}", following[f"onset_idle_{name}"])
        return decide(waves, "neg", onset, window, supply, rise, "reset")

    def second(name):
        onset, onset_second = schedule[f"onset_first_{name}"], schedule[f"onset_second_{name}"]
        rise, fall = _reset_edges(waves, half, onset, f"first {name}", onset_second)
        if fall >= onset_second:
            raise MeasureError(f"{waves.path}: the reset after the first {name} burst has not fallen when "
                               f"the second comes")
        lead = _decided_before_reset(waves, "pos", onset, rise, half)
        after, _ = _reset_edges(waves, half, onset_second, f"second {name}", following[f"onset_second_{name}"])
        return lead, decide(waves, "neg", onset_second, window, supply, after, "reset")

    idle_margin, idle_small = from_idle("margin"), from_idle("small")

    onset = schedule["onset_rearm"]
    rise, fall = _reset_edges(waves, half, onset, "rearm", schedule["onset_first_margin"])
    if fall > rise + span:
        raise MeasureError(f"{waves.path}: the reset after the rearm burst is longer than the span")
    if schedule["onset_first_margin"] < rise + span:
        raise MeasureError(f"{waves.path}: the next burst comes inside the rearm span")
    first_ok = _decided_before_reset(waves, "pos", onset, rise, half)
    settled = rearm_conditions(waves, supply, onset, fall, rise + span)
    times = {name: span_ns if instant is None else (instant - rise) * 1e9 for name, instant in settled.items()}
    rearm_ns = max(times.values()) if first_ok else span_ns

    lead_margin, second_margin = second("margin")
    lead_small, second_small = second("small")

    def timed(decision):
        return decision.decision_ns if decision.polarity_ok else window_ns

    figures = {
        "rearm_ns": rearm_ns,
        "second_ok": second_ok(lead_margin, second_margin, idle_margin),
        "first_ok": int(first_ok),
        "second_ns": timed(second_margin),
        "idle_ns": timed(idle_margin),
        "second_ok_30mv": second_ok(lead_small, second_small, idle_small),
        "second_30mv_ns": timed(second_small),
        "idle_30mv_ns": timed(idle_small),
    }
    figures.update({f"{name}_ns": value for name, value in times.items()})
    return figures, {"idle_margin": idle_margin, "idle_small": idle_small, "second_margin": second_margin,
                     "second_small": second_small}


def run_folder(given):
    folder = given or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder: give --dir or set SIGNOFF_DIR")
    return Path(folder)


def format_figure(name, value) -> str:
    if isinstance(value, int):
        return f"{name} = {value}"
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return f"{name} = {value:.6g}"


def text_table(columns, lines) -> str:
    """Columns padded to their widest cell, one line a row."""
    widths = [max(len(column), *(len(line[index]) for line in lines)) for index, column in enumerate(columns)]
    text = ["  ".join(column.ljust(width) for column, width in zip(columns, widths)).rstrip()]
    text += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    return "\n".join(text)
