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


def test_the_committed_unit_burst_is_the_generated_one():
    assert (REPO / "benches" / "unit_burst.sp").read_text() == burst.include_text()


def test_the_train_repeats_the_unit_burst():
    text = burst.include_text()
    single = re.search(r"^\.subckt unit_burst out .*?^\.ends$", text, re.MULTILINE | re.DOTALL).group(0)
    train = re.search(r"^\.subckt unit_burst_train out .*?^\.ends$", text, re.MULTILINE | re.DOTALL).group(0)

    assert "\n".join(burst.pwl_lines()) in single
    assert "\n".join(burst.pwl_lines()) + "\n+ {period} 0\n+ ) r=0 td={delay}" in train


@pytest.mark.parametrize("deck", ["burst.sp", "enable.sp", "rearm.sp", "jitter.sp", "powerup.sp"])
def test_burst_decks_include_the_unit_burst_and_the_margin_amplitude(deck):
    text = (REPO / "benches" / deck).read_text()

    assert text.count(".include $ROOT/benches/unit_burst.sp\n") == 1
    assert text.count(".include $ROOT/benches/margin_amplitude.sp\n") == 1
    assert ".subckt unit_burst" not in text
    assert not re.search(r"^\.param margin_amplitude", text, re.MULTILINE)


def test_the_margin_amplitude_is_set_once_at_850_mv():
    decks = sorted((REPO / "benches").glob("*.sp"))
    setting = [deck.name for deck in decks if re.search(r"^\.param margin_amplitude=", deck.read_text(), re.MULTILINE)]

    assert setting == ["margin_amplitude.sp"]
    assert re.search(r"^\.param margin_amplitude=850m$", (REPO / "benches" / "margin_amplitude.sp").read_text(),
                     re.MULTILINE)
