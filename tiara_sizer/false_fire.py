"""Figures of the false-fire bench: fires in the idle window, and the latch nodes' noise against their trip falls."""

import math
from pathlib import Path

import numpy as np

from tiara_sizer import measure, trnoise

VECTORS = ("v(outp)", "v(outn)", "v(xdut.lp)", "v(xdut.ln)", "v(noise_diff)", "v(noise_common)")
SCHEDULE = ("supply", "open", "window")
OUTPUTS = ("v(outp)", "v(outn)")

# each latch node with the output that its trigger drives and the deck's file of its trip sweep
SIDES = {"lp": ("v(xdut.lp)", "v(outp)", "trip_lp.txt"), "ln": ("v(xdut.ln)", "v(outn)", "trip_ln.txt")}

# the noise gate's ramp at the window's opening, left out of the rms
GATE_EDGE = 50e-12

# A unit trnoise, linear between samples of 1 V rms, averages 2/3 V^2 over time. A source whose rms
# strays further than this from what its gain sets was not driven as sized.
SOURCE_TOLERANCE = 0.1


def span(time, values, start, stop):
    """The piecewise-linear waveform cut to [start, stop], its ends interpolated."""
    inside = (time > start) & (time < stop)
    cut_time = np.concatenate(([start], time[inside], [stop]))
    cut_values = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return cut_time, cut_values


def window_rms(time, values, start, stop) -> float:
    """rms about the mean over [start, stop], exact for the piecewise-linear waveform that ngspice writes."""
    if time[0] > start or time[-1] < stop or not stop > start:
        raise measure.MeasureError(f"the rms window {start * 1e9:.3f} ns to {stop * 1e9:.3f} ns is not inside the run")
    cut_time, cut_values = span(time, values, start, stop)
    widths = np.diff(cut_time)
    first, last = cut_values[:-1], cut_values[1:]
    mean = float(np.sum((first + last) / 2 * widths) / (stop - start))
    first, last = first - mean, last - mean
    mean_square = float(np.sum((first * first + first * last + last * last) / 3 * widths) / (stop - start))
    return math.sqrt(max(mean_square, 0.0))


def trip_level(path, node, output, supply) -> float:
    """Latch node voltage at which its output passes VDD/2 in the deck's DC sweep of the forced node."""
    sweep = measure.read_waveforms(path, (node, output), scale="v-sweep")
    half = supply / 2
    if sweep[output][0] > half:
        raise measure.MeasureError(f"{sweep.path}: {output} is already high with {node} forced to "
                                   f"{sweep[node][0]:.3f} V")
    passes = measure.crossings(sweep.time, sweep[output], half, sweep.time[0], sweep.time[-1], falling=False)
    if len(passes) != 1:
        raise measure.MeasureError(f"{sweep.path}: {output} passes VDD/2 {len(passes)} times as {node} is swept up, "
                                   f"not once")
    return sweep.at(node, passes[0])


def check_sources(waves, sizing, start, stop):
    """Refuse a run whose noise sources did not carry the rms that their sized densities set."""
    for mode in trnoise.MODES:
        carried = window_rms(waves.time, waves[f"v(noise_{mode})"], start, stop)
        sized = math.sqrt(2 / 3) * sizing[f"density_{mode}"] / math.sqrt(2 * sizing["step"])
        if abs(carried / sized - 1) > SOURCE_TOLERANCE:
            raise measure.MeasureError(f"{waves.path}: the {mode} noise source carried {carried * 1e6:.2f} uV rms, "
                                       f"not the {sized * 1e6:.2f} uV that its density sets")


def read_sizing(folder) -> dict:
    try:
        return trnoise.read_report(folder)
    except trnoise.NoiseError as error:
        raise measure.MeasureError(str(error)) from None


def count_fires(waves, start, stop, supply) -> int:
    """Outputs already low when the window opens, and every fall through VDD/2 inside it."""
    half = supply / 2
    fires = 0
    for output in OUTPUTS:
        if waves.at(output, start) <= half:
            fires += 1
        fires += len(measure.crossings(waves.time, waves[output], half, start, stop, falling=True))
    return fires


def figures(folder):
    folder = Path(folder)
    schedule = measure.read_schedule(folder / "schedule.txt", SCHEDULE)
    waves = measure.read_waveforms(folder / "false_fire.txt", VECTORS)
    sizing = read_sizing(folder)
    supply, start = schedule["supply"], schedule["open"]
    stop = start + schedule["window"]
    if waves.time[0] > start or waves.time[-1] < stop * (1 - 1e-9):
        raise measure.MeasureError(f"{waves.path}: the window ({start * 1e9:.3f} ns to {stop * 1e9:.3f} ns) "
                                   f"is not inside the run")
    stop = min(stop, waves.time[-1])
    samples = np.count_nonzero((waves.time >= start) & (waves.time <= stop))
    if samples < measure.MIN_SAMPLES:
        raise measure.MeasureError(f"{waves.path}: only {samples} samples in the window")

    quiet = start + GATE_EDGE
    check_sources(waves, sizing, quiet, stop)

    lp, ln = waves["v(xdut.lp)"], waves["v(xdut.ln)"]
    reached = {"diff": window_rms(waves.time, lp - ln, quiet, stop),
               "common": window_rms(waves.time, (lp + ln) / 2, quiet, stop)}
    result = {"fires": count_fires(waves, start, stop, supply)}

    # each node's sigma from .noise, its common mode with half its difference
    sigma = math.sqrt(sizing["noise_rms_common"] ** 2 + sizing["noise_rms_diff"] ** 2 / 4)
    margins, trip_falls = [], []
    for side, (node, output, sweep) in SIDES.items():
        idle = waves.at(node, start)
        inside = (waves.time >= start) & (waves.time <= stop)
        fall = idle - float(waves[node][inside].min())
        trip_fall = idle - trip_level(folder / sweep, node, output, supply)
        result[f"fall_{side}_mv"] = fall * 1e3
        result[f"trip_fall_{side}_mv"] = trip_fall * 1e3
        result[f"rms_{side}_uv"] = window_rms(waves.time, waves[node], quiet, stop) * 1e6
        margins.append(trip_fall - fall)
        trip_falls.append(trip_fall)
    result["margin_mv"] = min(margins) * 1e3
    result["margin_sigma"] = min(trip_falls) / sigma

    for mode in trnoise.MODES:
        predicted = sizing[f"noise_rms_{mode}"]
        result[f"density_{mode}_nv"] = sizing[f"density_{mode}"] * 1e9
        result[f"noise_rms_{mode}_uv"] = predicted * 1e6
        result[f"rms_{mode}_uv"] = reached[mode] * 1e6
        result[f"rms_ratio_{mode}"] = reached[mode] / predicted
    result["noise_joint"] = int(sizing["joint"])
    return result
