"""The unit burst of the testbenches as an ngspice PWL source."""

import math

FREQUENCY = 1.5e9
LENGTH = 1e-9
POINTS_PER_PERIOD = 48
POINTS_PER_LINE = 6


def points(points_per_period=POINTS_PER_PERIOD):
    """(time, value) of a unit sine at FREQUENCY from zero phase, over LENGTH."""
    count = round(LENGTH * FREQUENCY * points_per_period)
    if not math.isclose(count, LENGTH * FREQUENCY * points_per_period):
        raise ValueError(f"{points_per_period} points a period do not end on the burst's end")
    return [(index / (points_per_period * FREQUENCY), math.sin(2 * math.pi * index / points_per_period))
            for index in range(count + 1)]


def pwl_lines():
    """Continuation lines of the PWL list, times in ps."""
    fields = [f"{time * 1e12:.3f}p {value:.6f}" for time, value in points()]
    fields = [field.replace("-0.000000", "0.000000") for field in fields]
    return ["+ " + " ".join(fields[start:start + POINTS_PER_LINE]) for start in range(0, len(fields), POINTS_PER_LINE)]
