import math
import re

import pytest

from support import REPO
from tiara_sizer import burst


def test_unit_burst_has_three_lobes_from_zero_phase():
    points = burst.points()

    assert len(points) == 73
    assert points[0] == (0.0, 0.0)
    assert points[-1][0] == pytest.approx(1e-9)
    assert points[-1][1] == pytest.approx(0.0, abs=1e-12)
    peaks = [max(points[0:25], key=lambda point: point[1]), min(points[24:49], key=lambda point: point[1]),
             max(points[48:], key=lambda point: point[1])]
    assert [round(value, 9) for _, value in peaks] == [1.0, -1.0, 1.0]
    assert [round(time * 1e12, 3) for time, _ in peaks] == [166.667, 500.0, 833.333]


def test_unit_burst_chords_stay_within_a_quarter_of_a_percent():
    # the largest gap between a chord and the sine is at the middle of a step
    step = 2 * math.pi / burst.POINTS_PER_PERIOD
    assert 1 - math.cos(step / 2) < 0.0025


def test_points_that_miss_the_burst_end_are_refused():
    with pytest.raises(ValueError, match="do not end"):
        burst.points(points_per_period=49)


@pytest.mark.parametrize("deck", ["burst.sp", "enable.sp"])
def test_decks_carry_the_generated_burst(deck):
    text = (REPO / "benches" / deck).read_text()
    block = re.search(r"^Vburst out 0 pwl\(\n(.*?)\n\+ \) td=\{delay\}$", text, re.MULTILINE | re.DOTALL)

    assert block, f"{deck} has no unit burst source"
    assert block.group(1).splitlines() == burst.pwl_lines()
