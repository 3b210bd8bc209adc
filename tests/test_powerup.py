import re

import numpy as np
import pytest

from tiara_sizer import cli, measure, powerup
from waveforms import EDGE, SUPPLY, output, pulses, write_schedule, write_table

# every event sits on this grid, where each 50 ps edge's crossing interpolates exactly
STEP = 50e-12
PULSE = 1.05e-9
RAMP = 100e-9
BIAS = {"v(inp)": 0.62, "v(inn)": 0.58}

# each input's crossing into the band, and the start of the offsets that the band tests hold to the end
CHARGED = {"v(inp)": 150e-9, "v(inn)": 120e-9}
DRIFT_FROM = 200e-9

# the power-up bench on a shorter timeline, each burst reset 25 ns after its onset
POWERUP = {"bias_inp": BIAS["v(inp)"], "bias_inn": BIAS["v(inn)"], "supply": SUPPLY, "ramp": RAMP,
           "en_rise": 300e-9, "idle_span": 200e-9, "onset_pos": 520e-9, "onset_neg": 580e-9, "window": 20e-9}
EN_RISE = POWERUP["en_rise"]
IDLE_END = 500e-9
RESET_AFTER = 25e-9
POWERUP_END = 620e-9
WINDOW_NS = 20.0

# the output that falls after each burst, and its delay after onset
DECIDED = {"pos": ("v(outp)", 1.0e-9), "neg": ("v(outn)", 1.2e-9)}

# the early reset, its fall through VDD/2 halfway down its edge
RESET = {"bias_inp": BIAS["v(inp)"], "bias_inn": BIAS["v(inn)"], "supply": SUPPLY, "ramp": RAMP,
         "idle_span": 200e-9}
RESET_START = 250e-9
RESET_FALL = RESET_START + PULSE + EDGE / 2
RESET_STOP = RESET_FALL + RESET["idle_span"]
RESET_END = RESET_STOP + 20e-9


def inputs(time, charged=None, offsets=None):
    """INP and INN on the supply ramp, 10 mV short of their bias until each steps through the band's edge at its
    time in charged, and moved by their offsets from DRIFT_FROM on."""
    charged = dict(CHARGED, **(charged or {}))
    offsets = offsets or {}
    short = 2 * powerup.INPUT_BAND
    ramp = np.clip(time / RAMP, 0, 1)
    return {node: bias * ramp - short + pulses(time, [(charged[node] - EDGE / 2, None)], short)
            + pulses(time, [(DRIFT_FROM, None)], offsets.get(node, 0.0))
            for node, bias in BIAS.items()}


def fall_at(instant, length=5e-9):
    """A low span whose falling edge passes VDD/2 at instant."""
    return (instant - EDGE / 2, instant + length)


def powerup_run(folder, decisions=None, low=None, charged=None, offsets=None, schedule=POWERUP, resets=("pos", "neg"),
                end=POWERUP_END, en=None):
    """A power-up run: each burst's output in decisions falls after its delay (None for no fall) until 0.5 ns
    into its reset, each output is also low over its spans in low, a reset follows each burst in resets, and EN
    is high over its spans in en (from the schedule's en_rise on by default)."""
    decisions = dict(DECIDED, **(decisions or {}))
    low = low or {}
    time = np.arange(0, end + STEP / 2, STEP)

    # decisions and resets
    spans = {node: list(low.get(node, ())) for node in ("v(outp)", "v(outn)")}
    for sign, decision in decisions.items():
        if decision is None:
            continue
        node, delay = decision
        onset = schedule[f"onset_{sign}"]
        spans[node].append((onset + delay, onset + RESET_AFTER + 0.5e-9))
    starts = [schedule[f"onset_{sign}"] + RESET_AFTER for sign in resets]

    columns = {
        "v(en)": pulses(time, en or [(schedule["en_rise"], None)], SUPPLY),
        "v(rst)": pulses(time, [(start, start + PULSE) for start in starts], SUPPLY),
        **inputs(time, charged, offsets),
        "v(outp)": output(time, spans["v(outp)"]),
        "v(outn)": output(time, spans["v(outn)"]),
        "v(xdut.lp)": np.full_like(time, 1.16),
        "v(xdut.ln)": np.full_like(time, 1.16),
    }
    write_table(folder / "powerup.txt", time, columns)
    write_schedule(folder, schedule)
    return folder


def reset_run(folder, low=None, offsets=None, reset=(RESET_START, RESET_START + PULSE), schedule=RESET,
              end=RESET_END):
    """A run with EN high from the ramp and one reset pulse over the span reset (None for none), each output
    low over its spans in low."""
    low = low or {}
    time = np.arange(0, end + STEP / 2, STEP)
    columns = {
        "v(rst)": pulses(time, [reset] if reset else [], SUPPLY),
        **inputs(time, offsets=offsets),
        "v(outp)": output(time, low.get("v(outp)", [])),
        "v(outn)": output(time, low.get("v(outn)", [])),
    }
    write_table(folder / "powerup_reset.txt", time, columns)
    write_schedule(folder, schedule)
    return folder


def garble(path):
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


# each bench's builder, measure, table and columns, and a run that ends inside its idle span
BENCHES = {
    "powerup": (powerup_run, powerup.figures, "powerup.txt", 9, POWERUP, IDLE_END - 50e-9),
    "powerup_reset": (reset_run, powerup.reset_figures, "powerup_reset.txt", 6, RESET, RESET_STOP - 10e-9),
}


# power-up with EN held low

def test_quiet_power_up_figures(tmp_path):
    result = powerup.figures(powerup_run(tmp_path))

    assert result["inputs_settled_us"] == pytest.approx(0.15, abs=1e-6)
    assert result["fires"] == 0
    assert result["decision_margin_pos_ns"] == pytest.approx(1.025, abs=0.002)
    assert result["decision_margin_neg_ns"] == pytest.approx(1.225, abs=0.002)
    assert result["decision_margin_ns"] == pytest.approx(1.225, abs=0.002)
    assert result["polarity_margin_ok"] == 1


# inputs' charging

@pytest.mark.parametrize("charged", [{"v(inp)": 150e-9, "v(inn)": 120e-9}, {"v(inp)": 120e-9, "v(inn)": 150e-9}],
                         ids=["inp_late", "inn_late"])
def test_inputs_settle_when_the_later_one_enters_the_band(tmp_path, charged):
    result = powerup.figures(powerup_run(tmp_path, charged=charged))

    assert result["inputs_settled_us"] == pytest.approx(0.15, abs=1e-6)


@pytest.mark.parametrize("node, offset, settled_us", [("v(inp)", 4.9e-3, 0.15), ("v(inp)", 5.1e-3, 0.3),
                                                      ("v(inn)", -4.9e-3, 0.15), ("v(inn)", -5.1e-3, 0.3)])
def test_input_just_inside_the_band_settles_and_one_just_past_prints_the_span(tmp_path, node, offset, settled_us):
    result = powerup.figures(powerup_run(tmp_path, offsets={node: offset}))

    assert result["inputs_settled_us"] == pytest.approx(settled_us, abs=1e-6)


# fires after EN rises

def test_output_low_when_en_rises_is_a_fire(tmp_path):
    result = powerup.figures(powerup_run(tmp_path, low={"v(outp)": [(250e-9, EN_RISE + 20e-9)]}))

    assert result["fires"] == 1


@pytest.mark.parametrize("span, fires", [((200e-9, EN_RISE - 0.5e-9), 0), (fall_at(EN_RISE + 0.5e-9, 0.2e-9), 1)],
                         ids=["high_again_before", "fall_just_after"])
def test_fall_just_after_en_rises_counts_and_one_high_again_before_does_not(tmp_path, span, fires):
    result = powerup.figures(powerup_run(tmp_path, low={"v(outn)": [span]}))

    assert result["fires"] == fires


@pytest.mark.parametrize("instant, fires", [(IDLE_END - 0.5e-9, 1), (IDLE_END + 0.5e-9, 0)], ids=["inside", "past"])
def test_fall_just_inside_the_idle_span_counts_and_one_just_past_does_not(tmp_path, instant, fires):
    result = powerup.figures(powerup_run(tmp_path, low={"v(outn)": [fall_at(instant)]}))

    assert result["fires"] == fires
    assert result["polarity_margin_ok"] == 1


# decisions after power-up

@pytest.mark.parametrize("pos, neg", [(1.5e-9, 1.0e-9), (1.0e-9, 1.5e-9)], ids=["pos_slower", "neg_slower"])
def test_decision_margin_is_the_slower_sign(tmp_path, pos, neg):
    result = powerup.figures(powerup_run(tmp_path, decisions={"pos": ("v(outp)", pos), "neg": ("v(outn)", neg)}))

    assert result["decision_margin_ns"] == pytest.approx(1.525, abs=0.002)
    assert result["decision_margin_pos_ns"] == pytest.approx(pos * 1e9 + 0.025, abs=0.002)
    assert result["decision_margin_neg_ns"] == pytest.approx(neg * 1e9 + 0.025, abs=0.002)
    assert result["polarity_margin_ok"] == 1


@pytest.mark.parametrize("sign, decision", [("pos", ("v(outn)", 1.0e-9)), ("pos", None), ("neg", ("v(outp)", 1.2e-9)),
                                            ("neg", None)], ids=["pos_wrong", "pos_lost", "neg_wrong", "neg_lost"])
def test_wrong_or_lost_decision_prints_the_window(tmp_path, sign, decision):
    other = "neg" if sign == "pos" else "pos"
    result = powerup.figures(powerup_run(tmp_path, decisions={sign: decision}))

    assert result[f"decision_margin_{sign}_ns"] == WINDOW_NS
    assert result["decision_margin_ns"] == WINDOW_NS
    assert result[f"decision_margin_{other}_ns"] < 2
    assert result["polarity_margin_ok"] == 0


# reset soon after power-up

def test_quiet_reset_prints_the_span_as_first_fire(tmp_path):
    result = powerup.reset_figures(reset_run(tmp_path))

    assert result["low_before_reset"] == 0
    assert result["fires"] == 0
    assert result["first_fire_us"] == pytest.approx(0.2, abs=1e-6)
    assert result["inputs_from_bias_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("nodes, until, low_before", [(["v(outp)"], -0.5e-9, 0), (["v(outp)"], 0.5e-9, 1),
                                                      (["v(outp)", "v(outn)"], 0.5e-9, 2)],
                         ids=["high_just_before", "low_at_the_rise", "both_low"])
def test_outputs_low_when_the_reset_rises(tmp_path, nodes, until, low_before):
    # each output is high again well before the reset falls
    low = {node: [(RESET_START - 20e-9, RESET_START + until)] for node in nodes}
    result = powerup.reset_figures(reset_run(tmp_path, low=low))

    assert result["low_before_reset"] == low_before
    assert result["fires"] == 0
    assert result["first_fire_us"] == pytest.approx(0.2, abs=1e-6)


@pytest.mark.parametrize("offsets", [{"v(inp)": 12e-3, "v(inn)": -7e-3}, {"v(inp)": 7e-3, "v(inn)": -12e-3}],
                         ids=["inp_further", "inn_further"])
def test_inputs_from_bias_is_the_further_input_at_the_reset(tmp_path, offsets):
    result = powerup.reset_figures(reset_run(tmp_path, offsets=offsets))

    assert result["inputs_from_bias_mv"] == pytest.approx(12, abs=1e-6)


@pytest.mark.parametrize("outp, outn", [(50e-9, 80e-9), (80e-9, 50e-9)], ids=["outp_first", "outn_first"])
def test_first_fire_is_the_earlier_output(tmp_path, outp, outn):
    low = {"v(outp)": [fall_at(RESET_FALL + outp)], "v(outn)": [fall_at(RESET_FALL + outn)]}
    result = powerup.reset_figures(reset_run(tmp_path, low=low))

    assert result["fires"] == 2
    assert result["first_fire_us"] == pytest.approx(0.05, abs=1e-6)


def test_output_still_low_when_the_reset_ends_fires_at_once(tmp_path):
    low = {"v(outp)": [(RESET_START - 20e-9, RESET_FALL + 30e-9)], "v(outn)": [fall_at(RESET_FALL + 80e-9)]}
    result = powerup.reset_figures(reset_run(tmp_path, low=low))

    assert result["low_before_reset"] == 1
    assert result["fires"] == 2
    assert result["first_fire_us"] == 0


def test_falls_before_the_reset_ends_are_not_fires(tmp_path):
    # one in the ramp and one inside the reset pulse, both high again before it falls
    low = {"v(outp)": [(50e-9, 60e-9)], "v(outn)": [(RESET_START + 0.2e-9, RESET_START + 0.6e-9)]}
    result = powerup.reset_figures(reset_run(tmp_path, low=low))

    assert result["low_before_reset"] == 0
    assert result["fires"] == 0
    assert result["first_fire_us"] == pytest.approx(0.2, abs=1e-6)


@pytest.mark.parametrize("after, fires, first_us", [(199.5e-9, 1, 0.1995), (200.5e-9, 0, 0.2)], ids=["inside", "past"])
def test_fall_just_inside_the_span_after_the_reset_counts_and_one_just_past_does_not(tmp_path, after, fires, first_us):
    result = powerup.reset_figures(reset_run(tmp_path, low={"v(outp)": [fall_at(RESET_FALL + after)]}))

    assert result["fires"] == fires
    assert result["first_fire_us"] == pytest.approx(first_us, abs=1e-6)


# refused runs

@pytest.mark.parametrize("bench", BENCHES)
def test_missing_waveforms_are_refused(tmp_path, bench):
    _, figures, table, _, schedule, _ = BENCHES[bench]
    write_schedule(tmp_path, schedule)

    with pytest.raises(measure.MeasureError, match=f"{table}: cannot read"):
        figures(tmp_path)


@pytest.mark.parametrize("bench, name", [("powerup", "en_rise"), ("powerup_reset", "bias_inn")])
def test_schedule_without_a_name_is_refused(tmp_path, bench, name):
    run, figures, _, _, schedule, _ = BENCHES[bench]
    run(tmp_path)
    write_schedule(tmp_path, schedule, drop=(name,))

    with pytest.raises(measure.MeasureError, match=f"missing {name}"):
        figures(tmp_path)


@pytest.mark.parametrize("bench", BENCHES)
def test_garbled_line_is_refused(tmp_path, bench):
    run, figures, table, columns, _, _ = BENCHES[bench]
    garble(run(tmp_path) / table)

    with pytest.raises(measure.MeasureError, match=rf"{table}:101: expected {columns} numbers"):
        figures(tmp_path)


@pytest.mark.parametrize("bench", BENCHES)
def test_run_that_ends_inside_the_idle_span_is_refused(tmp_path, bench):
    run, figures, _, _, _, short = BENCHES[bench]

    with pytest.raises(measure.MeasureError, match="after the run"):
        figures(run(tmp_path, end=short))


def test_en_rising_before_the_ramp_ends_is_refused(tmp_path):
    powerup_run(tmp_path, schedule=dict(POWERUP, en_rise=RAMP - 10e-9))

    with pytest.raises(measure.MeasureError, match="before the ramp ends"):
        powerup.figures(tmp_path)


def test_first_burst_inside_the_idle_span_is_refused(tmp_path):
    powerup_run(tmp_path, schedule=dict(POWERUP, onset_pos=IDLE_END - 1e-9))

    with pytest.raises(measure.MeasureError, match="first burst comes inside the idle span"):
        powerup.figures(tmp_path)


@pytest.mark.parametrize("sign", ["pos", "neg"])
def test_missing_reset_after_a_burst_is_refused(tmp_path, sign):
    powerup_run(tmp_path, resets=[other for other in ("pos", "neg") if other != sign])

    with pytest.raises(measure.MeasureError, match=f"no reset after the {sign} burst"):
        powerup.figures(tmp_path)


def test_reset_still_high_when_the_next_burst_comes_is_refused(tmp_path):
    powerup_run(tmp_path, schedule=dict(POWERUP, onset_neg=POWERUP["onset_pos"] + RESET_AFTER + 0.5e-9))

    with pytest.raises(measure.MeasureError, match="has not ended when the next burst comes"):
        powerup.figures(tmp_path)


@pytest.mark.parametrize("shift", [-1.5e-9, 1.5e-9], ids=["early", "late"])
def test_en_rising_away_from_the_schedule_is_refused(tmp_path, shift):
    powerup_run(tmp_path, en=[(EN_RISE + shift, None)])

    with pytest.raises(measure.MeasureError, match="EN does not rise at 0.300 us"):
        powerup.figures(tmp_path)


def test_en_rising_just_within_its_tolerance_is_taken(tmp_path):
    powerup_run(tmp_path, en=[(EN_RISE + 0.9e-9, None)])

    assert powerup.figures(tmp_path)["fires"] == 0


@pytest.mark.parametrize("en, message", [([(150e-9, 160e-9), (EN_RISE, None)], "EN does not rise at 0.300 us"),
                                         ([(-1.0, 200e-9), (EN_RISE, None)], "EN is high before the hold ends")],
                         ids=["pulse_inside", "high_from_the_start"])
def test_en_high_during_the_hold_is_refused(tmp_path, en, message):
    powerup_run(tmp_path, en=en)

    with pytest.raises(measure.MeasureError, match=message):
        powerup.figures(tmp_path)


@pytest.mark.parametrize("reset", [None, (50e-9, 50e-9 + PULSE)], ids=["none", "inside_ramp"])
def test_no_reset_after_the_ramp_is_refused(tmp_path, reset):
    with pytest.raises(measure.MeasureError, match="no reset after the ramp"):
        powerup.reset_figures(reset_run(tmp_path, reset=reset))


def test_reset_that_does_not_end_is_refused(tmp_path):
    with pytest.raises(measure.MeasureError, match="reset after the ramp does not end"):
        powerup.reset_figures(reset_run(tmp_path, reset=(RESET_START, None)))


# command line

def test_measure_powerup_prints_name_equals_number(tmp_path, capsys):
    status = cli.main(["measure", "powerup", "--dir", str(powerup_run(tmp_path))])

    lines = capsys.readouterr().out.splitlines()
    assert status == 0
    assert lines[0] == "inputs_settled_us = 0.15"
    assert all(re.fullmatch(r"\w+ = " + measure.NUMBER.pattern, line) for line in lines)
    assert "polarity_margin_ok = 1" in lines


def test_measure_powerup_reset_prints_name_equals_number(tmp_path, capsys):
    folder = reset_run(tmp_path, offsets={"v(inp)": 12e-3}, low={"v(outn)": [fall_at(RESET_FALL + 50e-9)]})
    status = cli.main(["measure", "powerup_reset", "--dir", str(folder)])

    lines = capsys.readouterr().out.splitlines()
    assert status == 0
    assert lines == ["low_before_reset = 0", "inputs_from_bias_mv = 12", "fires = 1", "first_fire_us = 0.05"]


@pytest.mark.parametrize("bench", BENCHES)
def test_measure_of_a_garbled_run_exits_non_zero(tmp_path, capsys, bench):
    run, _, table, _, _, _ = BENCHES[bench]
    garble(run(tmp_path) / table)

    status = cli.main(["measure", bench, "--dir", str(tmp_path)])

    captured = capsys.readouterr()
    assert status != 0
    assert captured.out == ""
    assert captured.err.startswith(f"tiara-sizer measure {bench}: ")
