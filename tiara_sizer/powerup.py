"""Figures of the power-up benches: the inputs' charging, fires after EN or a reset, and decisions after power-up."""

from pathlib import Path

import numpy as np

from tiara_sizer import false_fire, measure

VECTORS = ("v(en)", "v(rst)", "v(inp)", "v(inn)", "v(outp)", "v(outn)", "v(xdut.lp)", "v(xdut.ln)")
SCHEDULE = ("bias_inp", "bias_inn", "supply", "ramp", "en_rise", "idle_span", "onset_pos", "onset_neg", "window")
RESET_VECTORS = ("v(rst)", "v(inp)", "v(inn)", "v(outp)", "v(outn)")
RESET_SCHEDULE = ("bias_inp", "bias_inn", "supply", "ramp", "idle_span")

# the inputs count as charged once both stay this close to their operating-point bias
INPUT_BAND = 5e-3

# EN's rise through VDD/2 may lie this far from the schedule's, which gives the start of its edge
EN_TOLERANCE = 1e-9


def input_error(waves, schedule):
    """The larger distance of INP and INN from their bias at the settled operating point, at every sample."""
    return np.maximum(np.abs(waves["v(inp)"] - schedule["bias_inp"]), np.abs(waves["v(inn)"] - schedule["bias_inn"]))


def inputs_settled(waves, schedule, stop):
    """Time from the start of the supply ramp (the run's time 0) until both inputs stay within INPUT_BAND of
    their bias through stop, or stop when they are still outside it there."""
    instant = measure._settled_at(waves.time, input_error(waves, schedule) - INPUT_BAND, 0.0, stop)
    return stop if instant is None else instant


def figures(folder):
    """EN held low from power-up: the inputs' charging, fires in the idle span after EN rises, and a burst of
    each sign at the margin amplitude after that span; a wrong or lost decision prints the window."""
    folder = Path(folder)
    schedule = measure.read_schedule(folder / "schedule.txt", SCHEDULE)
    waves = measure.read_waveforms(folder / "powerup.txt", VECTORS)
    supply, window = schedule["supply"], schedule["window"]
    half = supply / 2

    if schedule["en_rise"] <= schedule["ramp"]:
        raise measure.MeasureError(f"{folder / 'schedule.txt'}: EN rises at {schedule['en_rise'] * 1e6:.3f} us, "
                                   f"before the ramp ends")
    en_rise = measure._first(measure.crossings(waves.time, waves["v(en)"], half, 0.0, waves.time[-1], falling=False))
    if en_rise is None or abs(en_rise - schedule["en_rise"]) > EN_TOLERANCE:
        raise measure.MeasureError(f"{waves.path}: EN does not rise at {schedule['en_rise'] * 1e6:.3f} us, "
                                   f"where the schedule puts it")
    if np.any(waves["v(en)"][waves.time < en_rise] > half):
        raise measure.MeasureError(f"{waves.path}: EN is high before the hold ends")
    try:
        settled = inputs_settled(waves, schedule, schedule["en_rise"])
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{waves.path}: the inputs' charging: {error}") from None

    idle_end = en_rise + schedule["idle_span"]
    if waves.time[-1] < idle_end:
        raise measure.MeasureError(f"{waves.path}: the idle span after EN rises ends at {idle_end * 1e6:.3f} us, "
                                   f"after the run")
    if schedule["onset_pos"] < idle_end:
        raise measure.MeasureError(f"{waves.path}: the first burst comes inside the idle span")
    fires = false_fire.count_fires(waves, en_rise, idle_end, supply)

    # each burst's reset, the positive one's whole before the negative burst comes
    decisions = []
    for sign, onset, before in (("pos", schedule["onset_pos"], schedule["onset_neg"]),
                                ("neg", schedule["onset_neg"], waves.time[-1])):
        rise, fall = measure._reset_edges(waves, half, onset, sign, before)
        if sign == "pos" and fall >= before:
            raise measure.MeasureError(f"{waves.path}: the reset after the pos burst has not ended when the "
                                       f"next burst comes")
        decisions.append(measure.decide(waves, sign, onset, window, supply, rise, "reset"))
    timed = [decision.decision_ns if decision.polarity_ok else window * 1e9 for decision in decisions]
    return {
        "inputs_settled_us": settled * 1e6,
        "fires": fires,
        "decision_margin_ns": max(timed),
        "decision_margin_pos_ns": timed[0],
        "decision_margin_neg_ns": timed[1],
        "polarity_margin_ok": int(all(decision.polarity_ok for decision in decisions)),
    }


def reset_figures(folder):
    """A reset given soon after power-up with EN high: the outputs already low when it comes, how far the inputs
    still are from their bias then, the fires in the idle span after it, and the time of the first (the span when
    there is none)."""
    folder = Path(folder)
    schedule = measure.read_schedule(folder / "schedule.txt", RESET_SCHEDULE)
    waves = measure.read_waveforms(folder / "powerup_reset.txt", RESET_VECTORS)
    supply = schedule["supply"]
    half = supply / 2

    rise = measure._first(measure.crossings(waves.time, waves["v(rst)"], half, schedule["ramp"], waves.time[-1],
                                            falling=False))
    if rise is None:
        raise measure.MeasureError(f"{waves.path}: no reset after the ramp")
    fall = measure._first(measure.crossings(waves.time, waves["v(rst)"], half, rise, waves.time[-1], falling=True))
    if fall is None:
        raise measure.MeasureError(f"{waves.path}: the reset after the ramp does not end")
    stop = fall + schedule["idle_span"]
    if waves.time[-1] < stop:
        raise measure.MeasureError(f"{waves.path}: the idle span after the reset ends at {stop * 1e6:.3f} us, "
                                   f"after the run")

    falls = sorted(instant for output in false_fire.OUTPUTS
                   for instant in measure.crossings(waves.time, waves[output], half, fall, stop, falling=True))
    already_low = any(waves.at(output, fall) <= half for output in false_fire.OUTPUTS)
    first = fall if already_low else (falls[0] if falls else stop)
    error = float(np.interp(rise, waves.time, input_error(waves, schedule)))
    return {
        "low_before_reset": sum(int(waves.at(output, rise) <= half) for output in false_fire.OUTPUTS),
        "inputs_from_bias_mv": error * 1e3,
        "fires": false_fire.count_fires(waves, fall, stop, supply),
        "first_fire_us": (first - fall) * 1e6,
    }
