import math
import re

import numpy as np
import pytest

from tiara_sizer import cli, jitter, measure, trnoise
from waveforms import SUPPLY, output, pulses, write_schedule, write_table

STEP = 25e-12
PULSE = 1.05e-9

JITTER = {"supply": SUPPLY, "open": 20e-9, "onset": 40e-9, "period": 71.1e-9, "count": 3, "window": 20e-9}
JITTER_END = 420e-9
SIZING = trnoise.Sizing({"diff": 2.5e-7, "common": 1.4e-7}, {"diff": 2e-3, "common": 1e-3}, 0.2e-9)

# decision delays after onset, the 30 mV group and then the margin group
TIMES_30MV = (1.0e-9, 1.2e-9, 1.4e-9)
TIMES_MARGIN = (0.5e-9, 0.55e-9, 0.6e-9)


def source(time, mode, scale):
    """A triangle on the trnoise step with the rms of the sized source, times scale, from the opening on."""
    corners = np.arange(0, time[-1] + SIZING.step, SIZING.step)
    shape = np.choose(np.arange(corners.size) % 4, [0, 1, 0, -1])
    rms = math.sqrt(2 / 3) * SIZING.gain(mode) * scale
    wave = rms * math.sqrt(3) * np.interp(time, corners, shape)
    return np.where(time < JITTER["open"], 0.0, wave)


def jitter_run(folder, times=TIMES_30MV + TIMES_MARGIN, schedule=JITTER, scale=None, report=True, without_reset=None):
    """A jitter run of positive bursts, each decided after its delay in times (None leaves it undecided), with
    no reset after the burst whose index is without_reset."""
    scale = dict({"diff": 1.0, "common": 1.0}, **(scale or {}))
    time = np.arange(0, JITTER_END + STEP / 2, STEP)
    onsets = [JITTER["onset"] + index * JITTER["period"] for index in range(len(times))]
    resets = [0.0] + [onset + JITTER["window"] for index, onset in enumerate(onsets) if index != without_reset]
    low = [(onset + delay, onset + JITTER["window"] + 0.5e-9)
           for onset, delay in zip(onsets, times) if delay is not None]
    columns = {
        "v(rst)": pulses(time, [(start, start + PULSE) for start in resets], SUPPLY),
        "v(outp)": output(time, low),
        "v(outn)": output(time, []),
        "v(xdut.lp)": np.full_like(time, 1.16),
        "v(xdut.ln)": np.full_like(time, 1.16),
        "v(noise_diff)": source(time, "diff", scale["diff"]),
        "v(noise_common)": source(time, "common", scale["common"]),
    }
    write_table(folder / "jitter.txt", time, columns)
    write_schedule(folder, schedule)
    if report:
        trnoise.write(SIZING, folder)
    return folder


# spread

def test_rms_spread_is_the_population_deviation():
    assert jitter.rms_spread([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(1.25), rel=1e-12)


def test_rms_spread_of_one_time_is_refused():
    with pytest.raises(measure.MeasureError, match="two decision times or more"):
        jitter.rms_spread([1.0])


def test_figures_of_known_decision_times(tmp_path):
    result = jitter.figures(jitter_run(tmp_path))

    # 200 ps and 50 ps either side of the middle time
    assert result["rms_ps"] == pytest.approx(200 * math.sqrt(2 / 3), abs=1)
    assert result["rms_margin_ps"] == pytest.approx(50 * math.sqrt(2 / 3), abs=1)
    assert result["mean_ns"] == pytest.approx(1.225, abs=0.002)
    assert result["mean_margin_ns"] == pytest.approx(0.575, abs=0.002)
    assert result["decided"] == result["decided_margin"] == 3


def test_group_with_an_undecided_burst_prints_the_window(tmp_path):
    result = jitter.figures(jitter_run(tmp_path, times=(1.0e-9, None, 1.4e-9) + TIMES_MARGIN))

    assert result["rms_ps"] == 20000
    assert result["mean_ns"] == 20
    assert result["decided"] == 2
    assert result["rms_margin_ps"] == pytest.approx(50 * math.sqrt(2 / 3), abs=1)


# refused runs

@pytest.mark.parametrize("mode", trnoise.MODES)
def test_source_with_too_little_rms_is_refused(tmp_path, mode):
    with pytest.raises(measure.MeasureError, match=f"the {mode} noise source carried"):
        jitter.figures(jitter_run(tmp_path, scale={mode: 0.8}))


def test_count_that_is_not_whole_is_refused(tmp_path):
    jitter_run(tmp_path, schedule=dict(JITTER, count=2.5))

    with pytest.raises(measure.MeasureError, match="count must be a whole number"):
        jitter.figures(tmp_path)


def test_missing_report_is_refused(tmp_path):
    with pytest.raises(measure.MeasureError, match="trnoise.txt: cannot read"):
        jitter.figures(jitter_run(tmp_path, report=False))


# command line

def test_measure_jitter_prints_name_equals_number(tmp_path, capsys):
    status = cli.main(["measure", "jitter", "--dir", str(jitter_run(tmp_path))])

    lines = capsys.readouterr().out.splitlines()
    assert status == 0
    assert lines[0].startswith("rms_ps = 163.")
    assert all(re.fullmatch(r"\w+ = " + measure.NUMBER.pattern, line) for line in lines)
    assert "decided_margin = 3" in lines


def test_a_missing_reset_is_refused(tmp_path):
    # the next burst's reset must not stand in for it
    jitter_run(tmp_path, without_reset=1)

    with pytest.raises(measure.MeasureError, match="no reset after the pos burst"):
        jitter.figures(tmp_path)
