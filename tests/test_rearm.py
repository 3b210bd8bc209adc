import re

import numpy as np
import pytest

from tiara_sizer import cli, measure
from waveforms import EDGE, SUPPLY, output, pulses, write_schedule, write_table

STEP = 25e-12
PULSE = 1.05e-9

# the bench's order of bursts on a shorter timeline, each reset 25 ns or 5 ns after its onset
REARM = {"supply": SUPPLY, "onset_idle_margin": 20e-9, "onset_idle_small": 70e-9, "onset_rearm": 120e-9,
         "onset_first_margin": 440e-9, "onset_second_margin": 455e-9, "onset_first_small": 500e-9,
         "onset_second_small": 515e-9, "window": 20e-9, "span": 300e-9}
RESET_AFTER = {"idle_margin": 25e-9, "idle_small": 25e-9, "rearm": 5e-9, "first_margin": 5e-9,
               "second_margin": 25e-9, "first_small": 5e-9, "second_small": 25e-9}
REARM_END = 550e-9
RISE = REARM["onset_rearm"] + RESET_AFTER["rearm"] + EDGE / 2
SPAN_NS = 300.0
LIMIT_NS = 10.0

# the output that a correct decision of each burst pulls low, and its delay after onset
CORRECT = {"idle_margin": "v(outn)", "idle_small": "v(outn)", "rearm": "v(outp)", "first_margin": "v(outp)",
           "second_margin": "v(outn)", "first_small": "v(outp)", "second_small": "v(outn)"}
DECIDED = {"idle_margin": 2e-9, "idle_small": 2e-9, "rearm": 1e-9, "first_margin": 1e-9, "second_margin": 2e-9,
           "first_small": 1e-9, "second_small": 2e-9}

IDLE = {"v(xdut.lp)": 1.16, "v(xdut.ln)": 1.16, "v(xdut.tp)": 0.3, "v(xdut.tn)": 0.3, "v(xdut.vbp)": 0.76}

# each condition's settling after the reset's rise, binding on the bias
SETTLE = {"outputs": 2e-9, "latch": 6e-9, "difference": 5e-9, "trigger": 4e-9, "bias": 8e-9}
SETTLE_NS = {name: value * 1e9 for name, value in SETTLE.items()}
REARM_NS = max(SETTLE_NS.values())

# node offsets in the band tests are held from well after the reset until past the span's end
DRIFT = (RISE + 50e-9, RISE + 305e-9)


def excursion(time, settle, band):
    """Twice the band from the rearm reset on, its falling edge crossing the band `settle` after the rise."""
    return pulses(time, [(RISE - EDGE / 2, RISE + settle - EDGE / 2)], 2 * band)


def rearm_run(folder, decisions=None, settle=None, drift=None, schedule=REARM, without_reset=None):
    """A rearm run: each burst decided after its delay in decisions (None leaves it undecided), each re-arm
    condition met `settle` after the reset's rise, each node in drift moved by its offset over DRIFT, and
    no reset after the burst named without_reset."""
    decisions = dict(DECIDED, **(decisions or {}))
    settle = dict(SETTLE, **(settle or {}))
    time = np.arange(0, REARM_END + STEP / 2, STEP)

    # resets and decisions
    resets = [0.0] + [REARM[f"onset_{name}"] + after for name, after in RESET_AFTER.items() if name != without_reset]
    low = {"v(outp)": [], "v(outn)": []}
    for name, delay in decisions.items():
        if delay is None:
            continue
        onset = REARM[f"onset_{name}"]
        release = onset + RESET_AFTER[name] + 0.5e-9
        if name == "rearm":
            # the output passes 0.9 VDD at 90% of its edge
            release = RISE + settle["outputs"] - 0.9 * EDGE
        low[CORRECT[name]].append((onset + delay, release))

    # latch, trigger and bias disturbed by the rearm reset
    common = excursion(time, settle["latch"], measure.REARM_LATCH_BAND)
    difference = excursion(time, settle["difference"], measure.REARM_DIFFERENCE_BAND)
    trigger = excursion(time, settle["trigger"], measure.REARM_TRIGGER_BAND)
    columns = {
        "v(rst)": pulses(time, [(start, start + PULSE) for start in resets], SUPPLY),
        "v(outp)": output(time, low["v(outp)"]),
        "v(outn)": output(time, low["v(outn)"]),
        "v(xdut.lp)": IDLE["v(xdut.lp)"] - common + difference / 2,
        "v(xdut.ln)": IDLE["v(xdut.ln)"] - common - difference / 2,
        "v(xdut.tp)": IDLE["v(xdut.tp)"] + trigger,
        "v(xdut.tn)": IDLE["v(xdut.tn)"] + trigger,
        "v(xdut.vbp)": IDLE["v(xdut.vbp)"] - excursion(time, settle["bias"], measure.REARM_BIAS_BAND),
    }
    for node, offset in (drift or {}).items():
        columns[node] = columns[node] + pulses(time, [DRIFT], offset)

    write_table(folder / "rearm.txt", time, columns)
    write_schedule(folder, schedule)
    return folder


def figures(folder):
    return measure.rearm_figures(folder)[0]


def condition_times(result):
    return {name: result[f"{name}_ns"] for name in SETTLE}


# re-arm time

def test_rearm_time_is_the_last_condition_to_settle(tmp_path):
    result = figures(rearm_run(tmp_path))

    assert result["first_ok"] == 1
    assert condition_times(result) == pytest.approx(SETTLE_NS, abs=0.002)
    assert result["rearm_ns"] == pytest.approx(REARM_NS, abs=0.002)


@pytest.mark.parametrize("settle, within", [(9.9e-9, True), (10.1e-9, False)])
def test_rearm_time_just_inside_and_just_past_10ns(tmp_path, settle, within):
    result = figures(rearm_run(tmp_path, settle={"bias": settle}))

    assert result["rearm_ns"] == pytest.approx(settle * 1e9, abs=0.002)
    assert (result["rearm_ns"] <= LIMIT_NS) == within


def test_rearm_time_is_never_shorter_than_the_reset_pulse(tmp_path):
    # every condition holds while RST is still high
    result = figures(rearm_run(tmp_path, settle={name: 0.5e-9 for name in SETTLE}))

    assert result["rearm_ns"] == pytest.approx(PULSE * 1e9, abs=0.002)
    assert condition_times(result) == pytest.approx({name: PULSE * 1e9 for name in SETTLE}, abs=0.002)


def test_undecided_first_burst_prints_the_span(tmp_path):
    result = figures(rearm_run(tmp_path, decisions={"rearm": None}))

    assert result["first_ok"] == 0
    assert result["rearm_ns"] == SPAN_NS


# tolerance bands, one condition at a time

# Both latch nodes move together in the latch case and apart in the difference case, so that each
# case leaves the other condition alone.
BANDS = [
    ("outputs", {"v(outp)": -0.09 * SUPPLY}, {"v(outp)": -0.11 * SUPPLY}),
    ("latch", {"v(xdut.lp)": 0.9e-3, "v(xdut.ln)": 0.9e-3}, {"v(xdut.lp)": 1.1e-3, "v(xdut.ln)": 1.1e-3}),
    ("difference", {"v(xdut.lp)": 0.2e-3, "v(xdut.ln)": -0.2e-3}, {"v(xdut.lp)": 0.3e-3, "v(xdut.ln)": -0.3e-3}),
    ("trigger", {"v(xdut.tp)": 19e-3}, {"v(xdut.tp)": 21e-3}),
    ("bias", {"v(xdut.vbp)": -0.9e-3}, {"v(xdut.vbp)": -1.1e-3}),
]


@pytest.mark.parametrize("condition, inside, outside", BANDS, ids=[band[0] for band in BANDS])
def test_node_just_inside_its_band_keeps_the_rearm_time(tmp_path, condition, inside, outside):
    result = figures(rearm_run(tmp_path, drift=inside))

    assert condition_times(result) == pytest.approx(SETTLE_NS, abs=0.002)
    assert result["rearm_ns"] == pytest.approx(REARM_NS, abs=0.002)


@pytest.mark.parametrize("condition, inside, outside", BANDS, ids=[band[0] for band in BANDS])
def test_node_just_past_its_band_at_the_span_end_prints_the_span(tmp_path, condition, inside, outside):
    result = figures(rearm_run(tmp_path, drift=outside))

    assert condition_times(result) == pytest.approx(dict(SETTLE_NS, **{condition: SPAN_NS}), abs=0.002)
    assert result["rearm_ns"] == SPAN_NS


# second burst after a reset

@pytest.mark.parametrize("pair, figure, other", [("margin", "second_ok", "second_ok_30mv"),
                                                 ("small", "second_ok_30mv", "second_ok")])
@pytest.mark.parametrize("slowdown, expected", [(1.09, 1), (1.11, 0)])
def test_second_decision_against_the_one_from_idle(tmp_path, pair, figure, other, slowdown, expected):
    idle_ns = 2.025
    delay = (idle_ns * slowdown - EDGE / 2 * 1e9) * 1e-9
    result = figures(rearm_run(tmp_path, decisions={f"second_{pair}": delay}))

    assert result[figure] == expected
    assert result[other] == 1


def test_second_decision_slower_than_3ns_fails(tmp_path):
    # only 5% slower than from idle
    result = figures(rearm_run(tmp_path, decisions={"idle_margin": 2.9e-9, "second_margin": 3.05e-9}))

    assert result["idle_ns"] == pytest.approx(2.925, abs=0.002)
    assert result["second_ns"] == pytest.approx(3.075, abs=0.002)
    assert result["second_ok"] == 0


def test_second_decision_figures(tmp_path):
    result = figures(rearm_run(tmp_path, decisions={"second_margin": 2.1e-9, "second_small": 2.2e-9}))

    assert result["second_ok"] == result["second_ok_30mv"] == 1
    assert result["second_ns"] == pytest.approx(2.125, abs=0.002)
    assert result["second_30mv_ns"] == pytest.approx(2.225, abs=0.002)
    assert result["idle_ns"] == pytest.approx(2.025, abs=0.002)
    assert result["idle_30mv_ns"] == pytest.approx(2.025, abs=0.002)


def test_undecided_lead_burst_fails_the_second(tmp_path):
    result = figures(rearm_run(tmp_path, decisions={"first_margin": None}))

    assert result["second_ok"] == 0
    assert result["second_ns"] == pytest.approx(2.025, abs=0.002)
    assert result["second_ok_30mv"] == 1


# refused runs

def test_missing_waveforms_are_refused(tmp_path):
    write_schedule(tmp_path, REARM)

    with pytest.raises(measure.MeasureError, match="rearm.txt: cannot read"):
        measure.rearm_figures(tmp_path)


def test_schedule_without_the_span_is_refused(tmp_path):
    rearm_run(tmp_path)
    write_schedule(tmp_path, REARM, drop=("span",))

    with pytest.raises(measure.MeasureError, match="missing span"):
        measure.rearm_figures(tmp_path)


def test_garbled_line_is_refused(tmp_path):
    table = rearm_run(tmp_path) / "rearm.txt"
    lines = table.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    table.write_text("\n".join(lines) + "\n")

    with pytest.raises(measure.MeasureError, match="rearm.txt:101: expected 9 numbers"):
        measure.rearm_figures(tmp_path)


def test_next_burst_inside_the_span_is_refused(tmp_path):
    rearm_run(tmp_path, schedule=dict(REARM, onset_first_margin=RISE + 290e-9))

    with pytest.raises(measure.MeasureError, match="next burst comes inside the rearm span"):
        measure.rearm_figures(tmp_path)


@pytest.mark.parametrize("burst", ["rearm", "idle_margin", "first_margin"])
def test_a_missing_reset_is_named(tmp_path, burst):
    rearm_run(tmp_path, without_reset=burst)

    with pytest.raises(measure.MeasureError, match=f"no reset after the {burst.replace('_', ' ')} burst"):
        measure.rearm_figures(tmp_path)


# command line

def test_measure_rearm_prints_name_equals_number(tmp_path, capsys):
    status = cli.main(["measure", "rearm", "--dir", str(rearm_run(tmp_path))])

    lines = capsys.readouterr().out.splitlines()
    assert status == 0
    assert lines[0] == "rearm_ns = 8"
    assert all(re.fullmatch(r"\w+ = " + measure.NUMBER.pattern, line) for line in lines)
    assert "second_ok = 1" in lines
