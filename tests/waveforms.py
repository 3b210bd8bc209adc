"""Synthetic bench runs, written as the decks' wrdata and echo lines write them."""

import numpy as np

SUPPLY = 1.2
EDGE = 50e-12


def pulses(time, spans, high, low=0.0):
    """A waveform at low, with a pulse to high over each (start, stop) span and 50 ps edges; a stop of None
    holds the pulse to the end."""
    values = np.full_like(time, low)
    for start, stop in spans:
        stop = time[-1] + 1 if stop is None else stop
        rise = np.clip((time - start) / EDGE, 0, 1)
        fall = np.clip((time - stop) / EDGE, 0, 1)
        values += (high - low) * (rise - fall)
    return values


def output(time, low_spans):
    """An output that idles high and is low over each span."""
    return SUPPLY - pulses(time, low_spans, SUPPLY)


def write_schedule(folder, values, drop=()):
    lines = [f"{name} = {value:.6E}" for name, value in values.items() if name not in drop]
    (folder / "schedule.txt").write_text("\n".join(lines) + "\n")


def write_table(path, time, columns):
    rows = np.column_stack([time, *columns.values()])
    np.savetxt(path, rows, fmt="%.8e", header=" ".join(["time", *columns]), comments="")
