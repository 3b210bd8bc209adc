"""Figures of the jitter bench: the spread of decision times of repeated positive bursts under the false-fire noise."""

import math
from pathlib import Path

import numpy as np

from tiara_sizer import false_fire, measure

VECTORS = ("v(rst)", "v(outp)", "v(outn)", "v(xdut.lp)", "v(xdut.ln)", "v(noise_diff)", "v(noise_common)")
SCHEDULE = ("supply", "open", "onset", "period", "count", "window")

# the deck's amplitudes in the order of its bursts, count of each
AMPLITUDES = ("30mv", "margin")


def rms_spread(times) -> float:
    """rms of the values about their mean (the population's standard deviation)."""
    values = np.asarray(times, dtype=float)
    if values.size < 2:
        raise measure.MeasureError(f"a spread needs two decision times or more, got {values.size}")
    return float(math.sqrt(np.mean((values - values.mean()) ** 2)))


def spread_figures(decisions, window_ns):
    """rms spread in ps and mean in ns of a group of bursts; the window in ps and ns unless every one is decided."""
    if all(decision.polarity_ok for decision in decisions):
        times = [decision.decision_ns for decision in decisions]
        return rms_spread(times) * 1e3, float(np.mean(times))
    return window_ns * 1e3, window_ns


def figures(folder):
    folder = Path(folder)
    schedule = measure.read_schedule(folder / "schedule.txt", SCHEDULE)
    waves = measure.read_waveforms(folder / "jitter.txt", VECTORS)
    sizing = false_fire.read_sizing(folder)
    supply, window, period = schedule["supply"], schedule["window"], schedule["period"]
    count = schedule["count"]
    if count != int(count) or count < 2:
        raise measure.MeasureError(f"{folder / 'schedule.txt'}: count must be a whole number of 2 or more, "
                                   f"got {count:g}")
    count = int(count)
    half = supply / 2

    last_onset = schedule["onset"] + (len(AMPLITUDES) * count - 1) * period
    if waves.time[0] > schedule["open"] or waves.time[-1] < last_onset + window:
        raise measure.MeasureError(f"{waves.path}: the bursts ({schedule['open'] * 1e9:.3f} ns to "
                                   f"{(last_onset + window) * 1e9:.3f} ns) are not inside the run")
    false_fire.check_sources(waves, sizing, schedule["open"] + false_fire.GATE_EDGE, last_onset + window)

    result = {}
    for group, name in enumerate(AMPLITUDES):
        decisions = []
        for index in range(count):
            onset = schedule["onset"] + (group * count + index) * period
            resets = measure.crossings(waves.time, waves["v(rst)"], half, onset, onset + period, falling=False)
            decisions.append(measure.decide(waves, "pos", onset, window, supply, resets[0] if resets else None,
                                            "reset"))
        rms_ps, mean_ns = spread_figures(decisions, window * 1e9)
        suffix = "" if name == "30mv" else f"_{name}"
        result[f"rms{suffix}_ps"] = rms_ps
        result[f"mean{suffix}_ns"] = mean_ns
        result[f"decided{suffix}"] = sum(decision.polarity_ok for decision in decisions)
    return result
