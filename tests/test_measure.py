import numpy as np
import pytest

from tiara_sizer import cli, measure
from waveforms import EDGE, SUPPLY, output, pulses, write_schedule, write_table

STEP = 25e-12

BURST = {"supply": SUPPLY, "onset_pos": 101.1e-9, "onset_neg": 252.2e-9, "onset_margin_pos": 403.3e-9,
         "onset_margin_neg": 554.4e-9, "window": 20e-9}
BURST_END = 605.7e-9
RESETS = (0.0, 151.1e-9, 302.2e-9, 453.3e-9, 604.4e-9)

ENABLE = {"supply": SUPPLY, "en_rise": 101.1e-9, "idle_span": 200e-9, "onset_pos": 406.1e-9,
          "onset_neg": 531.1e-9, "onset_margin_pos": 656.1e-9, "onset_margin_neg": 781.1e-9, "window": 20e-9,
          "clear": 5e-9}
ENABLE_HIGH = ((101.1e-9, 301.1e-9), (401.1e-9, 426.1e-9), (526.1e-9, 551.1e-9), (651.1e-9, 676.1e-9),
               (776.1e-9, 801.1e-9))
ENABLE_END = 811.1e-9

# the enable bench's bursts in order, each with the output that a correct decision pulls low
ENABLE_BURSTS = (("onset_pos", "outp"), ("onset_neg", "outn"), ("onset_margin_pos", "outp"),
                 ("onset_margin_neg", "outn"))


def burst_run(folder, outp=(), outn=(), lp_drop=(0.0, 0.0), resets=RESETS, end=BURST_END):
    """A burst run whose outputs are low over the given spans; lp_drop is the latch dip for each burst."""
    time = np.arange(0, end + STEP / 2, STEP)
    lp = np.full_like(time, 1.16)
    ln = np.full_like(time, 1.16)
    for onset, drop, node in ((BURST["onset_pos"], lp_drop[0], lp), (BURST["onset_neg"], lp_drop[1], ln)):
        node -= drop * np.clip((time - onset) / 1e-9, 0, 1) * (time < onset + 30e-9)
    columns = {
        "v(rst)": pulses(time, [(start, start + 1.05e-9) for start in resets], SUPPLY),
        "v(outp)": output(time, outp),
        "v(outn)": output(time, outn),
        "v(xdut.lp)": lp,
        "v(xdut.ln)": ln,
    }
    write_table(folder / "burst.txt", time, columns)
    write_schedule(folder, BURST)
    return folder


def decided(onset, after, until=None):
    """The low span of an output that falls `after` seconds past onset and rises at the next reset."""
    return (onset + after, until if until is not None else onset + 50e-9 + 0.5e-9)


def figures(folder):
    return measure.burst_figures(folder)[0]


# decisions

def test_both_signs_decided_pick_the_slower(tmp_path):
    folder = burst_run(tmp_path, outp=[decided(BURST["onset_pos"], 1e-9)], outn=[decided(BURST["onset_neg"], 2e-9)])

    result = figures(folder)

    assert result["polarity_ok"] == 1
    assert result["decision_pos_ns"] == pytest.approx(1.0 + EDGE / 2 * 1e9, abs=0.002)
    assert result["decision_neg_ns"] == pytest.approx(2.0 + EDGE / 2 * 1e9, abs=0.002)
    assert result["decision_ns"] == result["decision_neg_ns"]


def test_the_slower_sign_is_picked_in_the_other_order(tmp_path):
    folder = burst_run(tmp_path, outp=[decided(BURST["onset_pos"], 2e-9)], outn=[decided(BURST["onset_neg"], 1e-9)])

    result = figures(folder)

    assert result["decision_ns"] == result["decision_pos_ns"]
    assert result["decision_ns"] > result["decision_neg_ns"]


def test_decision_just_inside_the_window_counts(tmp_path):
    folder = burst_run(tmp_path, outp=[decided(BURST["onset_pos"], 19.9e-9)], outn=[decided(BURST["onset_neg"], 1e-9)])

    result = figures(folder)

    assert result["polarity_ok"] == 1
    assert result["decision_ns"] == pytest.approx(19.925, abs=0.002)


def test_decision_just_past_the_window_prints_the_window(tmp_path):
    folder = burst_run(tmp_path, outp=[decided(BURST["onset_pos"], 20.1e-9)], outn=[decided(BURST["onset_neg"], 1e-9)])

    result = figures(folder)

    assert result["polarity_ok"] == 0
    assert result["decision_pos_ns"] == 20
    assert result["decision_ns"] == 20


def test_no_decision_prints_the_window(tmp_path):
    result = figures(burst_run(tmp_path))

    assert result["polarity_ok"] == 0
    assert result["decision_ns"] == 20
    assert result["decision_pos_ns"] == result["decision_neg_ns"] == 20


# polarity held until the reset

def test_output_that_recovers_just_before_the_reset_fails(tmp_path):
    onset = BURST["onset_pos"]
    folder = burst_run(tmp_path, outp=[decided(onset, 1e-9, until=onset + 49e-9)],
                       outn=[decided(BURST["onset_neg"], 1e-9)])

    result, decisions = measure.burst_figures(folder)

    assert result["polarity_ok"] == 0
    assert result["decision_pos_ns"] == pytest.approx(1.025, abs=0.002)
    assert "rose again" in decisions[0].reason


def test_output_that_dips_and_recovers_inside_the_window_fails(tmp_path):
    onset = BURST["onset_neg"]
    folder = burst_run(tmp_path, outp=[decided(BURST["onset_pos"], 1e-9)], outn=[decided(onset, 2.5e-9, until=onset + 4e-9)])

    assert figures(folder)["polarity_ok"] == 0


def test_output_that_rises_just_after_the_reset_passes(tmp_path):
    onset = BURST["onset_pos"]
    folder = burst_run(tmp_path, outp=[decided(onset, 1e-9, until=onset + 50.1e-9)],
                       outn=[decided(BURST["onset_neg"], 1e-9)])

    assert figures(folder)["polarity_ok"] == 1


def test_wrong_output_fails_polarity(tmp_path):
    folder = burst_run(tmp_path, outn=[decided(BURST["onset_pos"], 1e-9)], outp=[decided(BURST["onset_neg"], 1e-9)])

    result = figures(folder)

    assert result["polarity_ok"] == 0
    assert result["decision_ns"] == 20


def test_both_outputs_falling_fails_polarity_but_keeps_the_time(tmp_path):
    onset = BURST["onset_pos"]
    folder = burst_run(tmp_path, outp=[decided(onset, 1e-9), decided(BURST["onset_neg"], 1e-9)],
                       outn=[decided(onset, 1.5e-9), decided(BURST["onset_neg"], 1e-9)])

    result = figures(folder)

    assert result["polarity_ok"] == 0
    assert result["decision_pos_ns"] == pytest.approx(1.025, abs=0.002)


def test_other_output_just_below_half_fails_and_just_above_passes(tmp_path):
    for depth, expected in ((SUPPLY / 2 + 0.01, 0), (SUPPLY / 2 - 0.01, 1)):
        folder = tmp_path / f"depth_{expected}"
        folder.mkdir()
        burst_run(folder, outp=[decided(BURST["onset_pos"], 1e-9)], outn=[decided(BURST["onset_neg"], 1e-9)])
        table = folder / "burst.txt"
        waves = measure.read_waveforms(table, measure.BURST_VECTORS)
        outn = waves["v(outn)"].copy()
        dip = (waves.time > BURST["onset_pos"] + 5e-9) & (waves.time < BURST["onset_pos"] + 6e-9)
        outn[dip] = SUPPLY - depth
        write_table(table, waves.time, dict(waves.vectors, **{"v(outn)": outn}))

        assert figures(folder)["polarity_ok"] == expected, depth


def test_output_already_low_at_onset_is_no_decision(tmp_path):
    folder = burst_run(tmp_path, outp=[(50e-9, 151.6e-9)], outn=[decided(BURST["onset_neg"], 1e-9)])

    result, decisions = measure.burst_figures(folder)

    assert result["polarity_ok"] == 0
    assert result["decision_pos_ns"] == 20
    assert "already low" in decisions[0].reason
    assert result["idle_low"] == 1


def test_idle_low_counts_each_output_at_each_onset(tmp_path):
    # OUTN low before the first burst and never cleared, OUTP low from before the second
    folder = burst_run(tmp_path, outp=[(240e-9, None)], outn=[(90e-9, None)])
    assert figures(folder)["idle_low"] == 4 + 3


def test_idle_low_counts_the_margin_onsets(tmp_path):
    folder = burst_run(tmp_path, outn=[(390e-9, None)])
    assert figures(folder)["idle_low"] == 2


@pytest.mark.parametrize("after, idle_low", [(0.01e-9, 0), (-0.1e-9, 1)])
def test_idle_low_just_after_and_just_before_onset(tmp_path, after, idle_low):
    # an output crosses VDD/2 half an edge after its fall starts
    folder = burst_run(tmp_path, outp=[decided(BURST["onset_pos"], after)])
    assert figures(folder)["idle_low"] == idle_low


# margin amplitude

@pytest.mark.parametrize("positive, negative", [(1e-9, 2.5e-9), (2.5e-9, 1e-9)])
def test_margin_decision_is_the_slower_sign(tmp_path, positive, negative):
    folder = burst_run(tmp_path, outp=[decided(BURST["onset_margin_pos"], positive)],
                       outn=[decided(BURST["onset_margin_neg"], negative)])

    result = figures(folder)

    assert result["polarity_margin_ok"] == 1
    assert result["decision_margin_pos_ns"] == pytest.approx(positive * 1e9 + 0.025, abs=0.002)
    assert result["decision_margin_neg_ns"] == pytest.approx(negative * 1e9 + 0.025, abs=0.002)
    assert result["decision_margin_ns"] == pytest.approx(2.525, abs=0.002)


def test_wrong_margin_decision_prints_the_window(tmp_path):
    folder = burst_run(tmp_path, outp=[decided(BURST["onset_pos"], 1e-9), decided(BURST["onset_margin_neg"], 1e-9)],
                       outn=[decided(BURST["onset_neg"], 1e-9), decided(BURST["onset_margin_pos"], 1e-9)])

    result = figures(folder)

    assert result["polarity_margin_ok"] == 0
    assert result["decision_margin_pos_ns"] == result["decision_margin_neg_ns"] == 20
    assert result["decision_margin_ns"] == 20
    assert result["polarity_ok"] == 1


def test_lost_margin_decision_leaves_the_30mv_figures(tmp_path):
    folder = burst_run(tmp_path, outp=[decided(BURST["onset_pos"], 1e-9), decided(BURST["onset_margin_pos"], 1e-9)],
                       outn=[decided(BURST["onset_neg"], 1e-9)])

    result = figures(folder)

    assert result["decision_margin_pos_ns"] == pytest.approx(1.025, abs=0.002)
    assert result["decision_margin_neg_ns"] == 20
    assert result["decision_margin_ns"] == 20
    assert result["decision_ns"] == pytest.approx(1.025, abs=0.002)


# latch excursion

def test_excursion_is_the_rise_of_the_correct_difference(tmp_path):
    folder = burst_run(tmp_path, lp_drop=(0.003, 0.005))

    result = figures(folder)

    # a positive burst pulls LP down, a negative one LN
    assert result["excursion_pos_mv"] == pytest.approx(3.0, abs=1e-6)
    assert result["excursion_neg_mv"] == pytest.approx(5.0, abs=1e-6)
    assert result["excursion_mv"] == result["excursion_pos_mv"]


def test_smaller_excursion_is_picked_in_the_other_order(tmp_path):
    result = figures(burst_run(tmp_path, lp_drop=(0.005, 0.003)))

    assert result["excursion_mv"] == pytest.approx(3.0, abs=1e-6)
    assert result["excursion_mv"] == result["excursion_neg_mv"]


def test_latch_movement_in_the_wrong_sense_is_no_excursion(tmp_path):
    folder = burst_run(tmp_path)
    table = folder / "burst.txt"
    waves = measure.read_waveforms(table, measure.BURST_VECTORS)
    ln = waves["v(xdut.ln)"] - 0.004 * ((waves.time > BURST["onset_pos"] + 1e-9) & (waves.time < BURST["onset_pos"] + 5e-9))
    write_table(table, waves.time, dict(waves.vectors, **{"v(xdut.ln)": ln}))

    result = figures(folder)

    assert result["excursion_pos_mv"] == pytest.approx(0.0, abs=1e-9)


# broken runs

def test_missing_waveforms_fail(tmp_path):
    write_schedule(tmp_path, BURST)

    with pytest.raises(measure.MeasureError, match="burst.txt: cannot read"):
        measure.burst_figures(tmp_path)


def test_missing_schedule_fails(tmp_path):
    burst_run(tmp_path)
    (tmp_path / "schedule.txt").unlink()

    with pytest.raises(measure.MeasureError, match="schedule.txt: cannot read"):
        measure.burst_figures(tmp_path)


@pytest.mark.parametrize("name", ["onset_neg", "onset_margin_pos"])
def test_schedule_without_a_value_fails(tmp_path, name):
    burst_run(tmp_path)
    write_schedule(tmp_path, BURST, drop=(name,))

    with pytest.raises(measure.MeasureError, match=f"missing {name}"):
        measure.burst_figures(tmp_path)


def test_garbled_schedule_line_fails(tmp_path):
    burst_run(tmp_path)
    with (tmp_path / "schedule.txt").open("a") as stream:
        stream.write("window = twenty\n")

    with pytest.raises(measure.MeasureError, match=r"schedule.txt:7: expected 'name = number'"):
        measure.burst_figures(tmp_path)


@pytest.mark.parametrize("damage, message", [
    (lambda lines: [], "empty"),
    (lambda lines: lines[:1], "only 0 rows"),
    (lambda lines: ["time v(outp)"] + lines[1:], "header is time v"),
    (lambda lines: lines[:5] + [lines[5].rsplit(" ", 1)[0]] + lines[6:], r"burst.txt:6: expected 6 numbers"),
    (lambda lines: lines[:7] + [lines[7].replace("e", "x", 1)] + lines[8:], r"burst.txt:8: expected 6 numbers"),
    (lambda lines: lines[:9] + [lines[8]] + lines[10:], r"burst.txt:10: time does not increase"),
    (lambda lines: lines[:int(260e-9 / STEP)], "window .* is not inside the run"),
])
def test_garbled_waveforms_fail(tmp_path, damage, message):
    burst_run(tmp_path)
    table = tmp_path / "burst.txt"
    lines = table.read_text().splitlines()
    table.write_text("\n".join(damage(lines)) + ("\n" if damage(lines) else ""))

    with pytest.raises(measure.MeasureError, match=message):
        measure.burst_figures(tmp_path)


def test_nan_in_the_waveforms_fails(tmp_path):
    burst_run(tmp_path)
    table = tmp_path / "burst.txt"
    lines = table.read_text().splitlines()
    fields = lines[3].split()
    fields[3] = "nan"
    lines[3] = " ".join(fields)
    table.write_text("\n".join(lines) + "\n")

    with pytest.raises(measure.MeasureError, match="burst.txt:4: expected 6 numbers"):
        measure.burst_figures(tmp_path)


def test_sparse_window_fails(tmp_path):
    burst_run(tmp_path)
    table = tmp_path / "burst.txt"
    waves = measure.read_waveforms(table, measure.BURST_VECTORS)
    keep = (waves.time < BURST["onset_pos"]) | (waves.time > BURST["onset_pos"] + 20e-9) | (np.arange(waves.time.size) % 50 == 0)
    write_table(table, waves.time[keep], {name: values[keep] for name, values in waves.vectors.items()})

    with pytest.raises(measure.MeasureError, match=r"only \d+ samples in the pos burst's window"):
        measure.burst_figures(tmp_path)


def test_no_reset_after_a_burst_fails(tmp_path):
    burst_run(tmp_path, resets=RESETS[:-1])

    with pytest.raises(measure.MeasureError, match="no reset after the neg burst"):
        measure.burst_figures(tmp_path)


def test_reset_inside_the_window_fails(tmp_path):
    burst_run(tmp_path, resets=(0.0, 111.1e-9, *RESETS[2:]))

    with pytest.raises(measure.MeasureError, match="inside the decision window"):
        measure.burst_figures(tmp_path)


# command line

def test_measure_prints_name_equals_number(tmp_path, capsys):
    burst_run(tmp_path, outp=[decided(BURST["onset_pos"], 1e-9)], outn=[decided(BURST["onset_neg"], 2e-9)])

    status = cli.main(["measure", "burst", "--dir", str(tmp_path)])

    lines = capsys.readouterr().out.splitlines()
    assert status == 0
    assert lines[:2] == ["polarity_ok = 1", "decision_ns = 2.025"]
    assert all(" = " in line for line in lines)


def test_measure_reads_the_signoff_folder(tmp_path, capsys, monkeypatch):
    burst_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    assert cli.main(["measure", "burst"]) == 0
    assert "decision_ns = 20" in capsys.readouterr().out


def test_measure_fails_on_a_broken_run(tmp_path, capsys):
    status = cli.main(["measure", "burst", "--dir", str(tmp_path)])

    captured = capsys.readouterr()
    assert status == 1
    assert captured.out == ""
    assert captured.err.startswith("tiara-sizer measure burst: ")


def test_measure_without_a_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)

    assert cli.main(["measure", "burst"]) == 1
    assert "no run folder" in capsys.readouterr().err


# enable bench

def enable_run(folder, outp=(), outn=(), en_high=ENABLE_HIGH):
    time = np.arange(0, ENABLE_END + STEP / 2, STEP)
    columns = {
        "v(en)": pulses(time, en_high, SUPPLY),
        "v(outp)": output(time, outp),
        "v(outn)": output(time, outn),
        "v(xdut.lp)": np.full_like(time, 1.16),
        "v(xdut.ln)": np.full_like(time, 1.16),
    }
    write_table(folder / "enable.txt", time, columns)
    write_schedule(folder, ENABLE)
    return folder


def cleared(onset, after, clear_after):
    """Low from `after` past onset until `clear_after` past the EN fall 20 ns after onset."""
    return (onset + after, onset + 20e-9 + clear_after)


def enable_decided(after=(1e-9,) * 4, clear_after=(1e-9,) * 4, skip=()):
    """Output spans for a correct decision of each enable burst, `after` past its onset, cleared
    `clear_after` past its EN fall; the bursts named in skip are left undecided."""
    spans = {"outp": [], "outn": []}
    for (name, output_name), delay, clear in zip(ENABLE_BURSTS, after, clear_after):
        if name not in skip:
            spans[output_name].append(cleared(ENABLE[name], delay, clear))
    return spans


def enable_figures(folder):
    return measure.enable_figures(folder)[0]


def test_enable_decisions_cleared_in_time(tmp_path):
    folder = enable_run(tmp_path, **enable_decided(after=(1e-9, 2e-9, 1e-9, 1e-9),
                                                   clear_after=(2e-9, 1e-9, 1e-9, 1e-9)))

    result = enable_figures(folder)

    assert result["fires"] == 0
    assert result["clear_ok"] == 1
    assert result["decision_ns"] == pytest.approx(2.025, abs=0.002)
    assert result["decision_margin_ns"] == pytest.approx(1.025, abs=0.002)
    assert result["clear_ns"] == pytest.approx(2.0, abs=0.002)


@pytest.mark.parametrize("cycle", [1, 3])
@pytest.mark.parametrize("clear_after, expected", [(4.9e-9, 1), (5.1e-9, 0)])
def test_enable_clear_just_inside_and_just_past_the_limit(tmp_path, cycle, clear_after, expected):
    late = [1e-9] * 4
    late[cycle] = clear_after
    folder = enable_run(tmp_path, **enable_decided(clear_after=late))

    result = enable_figures(folder)

    assert result["clear_ok"] == expected
    assert result["clear_ns"] == pytest.approx(clear_after * 1e9, abs=0.002)


@pytest.mark.parametrize("name", ["onset_margin_pos", "onset_margin_neg"])
def test_enable_clear_needs_a_margin_decision(tmp_path, name):
    folder = enable_run(tmp_path, **enable_decided(skip=(name,)))

    result = enable_figures(folder)

    assert result["clear_ok"] == 0
    assert result["decision_margin_ns"] == 20
    assert result["decision_ns"] == pytest.approx(1.025, abs=0.002)


@pytest.mark.parametrize("name", ["onset_pos", "onset_neg"])
def test_enable_30mv_cycle_without_a_decision_still_clears(tmp_path, name):
    folder = enable_run(tmp_path, **enable_decided(skip=(name,)))

    result = enable_figures(folder)

    assert result["clear_ok"] == 1
    assert result["decision_ns"] == 20
    assert result["decision_margin_ns"] == pytest.approx(1.025, abs=0.002)


def test_enable_output_never_cleared_counts_the_whole_span(tmp_path):
    spans = enable_decided(skip=("onset_pos",))
    spans["outp"].append((ENABLE["onset_pos"] + 1e-9, 530e-9))
    folder = enable_run(tmp_path, **spans)

    result = enable_figures(folder)

    assert result["clear_ok"] == 0
    assert result["clear_ns"] == pytest.approx(100.0, abs=0.002)


@pytest.mark.parametrize("name, clear_ok", [("onset_pos", 1), ("onset_margin_pos", 0)])
def test_enable_wrong_output_falling_too_is_no_decision(tmp_path, name, clear_ok):
    # the wrong output falls half a nanosecond after the correct one and clears with it
    spans = enable_decided()
    spans["outn"].append(cleared(ENABLE[name], 1.5e-9, 1e-9))
    folder = enable_run(tmp_path, **spans)

    result = enable_figures(folder)

    assert result[f"decision_{name[len('onset_'):]}_ns"] == 20
    assert result["clear_ok"] == clear_ok


@pytest.mark.parametrize("positive, negative", [(1e-9, 2.5e-9), (2.5e-9, 1e-9)])
def test_enable_slower_sign_picked_in_both_orders(tmp_path, positive, negative):
    folder = enable_run(tmp_path, **enable_decided(after=(positive, negative, 1e-9, 1e-9)))

    result = enable_figures(folder)

    assert result["decision_ns"] == pytest.approx(2.525, abs=0.002)
    assert result["decision_margin_ns"] == pytest.approx(1.025, abs=0.002)


@pytest.mark.parametrize("positive, negative", [(1e-9, 2.5e-9), (2.5e-9, 1e-9)])
def test_enable_slower_margin_sign_picked_in_both_orders(tmp_path, positive, negative):
    folder = enable_run(tmp_path, **enable_decided(after=(1e-9, 1e-9, positive, negative)))

    result = enable_figures(folder)

    assert result["decision_margin_pos_ns"] == pytest.approx(positive * 1e9 + 0.025, abs=0.002)
    assert result["decision_margin_neg_ns"] == pytest.approx(negative * 1e9 + 0.025, abs=0.002)
    assert result["decision_margin_ns"] == pytest.approx(2.525, abs=0.002)
    assert result["decision_ns"] == pytest.approx(1.025, abs=0.002)


def test_enable_counts_an_output_low_when_en_rises_and_every_fall(tmp_path):
    rise = ENABLE["en_rise"]
    folder = enable_run(tmp_path, outp=[(50e-9, rise + 10e-9), (rise + 20e-9, rise + 30e-9)],
                        outn=[(rise + 100e-9, rise + 150e-9)])

    assert enable_figures(folder)["fires"] == 3


def test_enable_fire_just_past_the_idle_span_is_not_counted(tmp_path):
    stop = ENABLE["en_rise"] + ENABLE["idle_span"]
    folder = enable_run(tmp_path, outp=[(stop - 0.1e-9, stop + 5e-9)], outn=[(stop + 0.1e-9, stop + 5e-9)])

    assert enable_figures(folder)["fires"] == 1


def test_enable_without_an_en_fall_after_a_burst_fails(tmp_path):
    enable_run(tmp_path, en_high=ENABLE_HIGH[:-1] + ((776.1e-9, None),))

    with pytest.raises(measure.MeasureError, match="no EN fall after the neg burst"):
        measure.enable_figures(tmp_path)


def test_enable_garbled_header_fails(tmp_path):
    enable_run(tmp_path)
    table = tmp_path / "enable.txt"
    lines = table.read_text().splitlines()
    table.write_text("\n".join([lines[0].replace("v(en)", "v(rst)")] + lines[1:]) + "\n")

    with pytest.raises(measure.MeasureError, match="header is"):
        measure.enable_figures(tmp_path)


def test_binary_waveforms_fail(tmp_path):
    burst_run(tmp_path)
    (tmp_path / "burst.txt").write_bytes(b"\xff\xfe\x00garbage")

    with pytest.raises(measure.MeasureError, match="not a text file"):
        measure.burst_figures(tmp_path)
