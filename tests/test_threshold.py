import dataclasses
import os
import re
import shutil
import stat
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from support import FIRST_CUT, PDK_ROOT, REPO
from tiara_sizer import burst, cli, design, netlist, threshold, topology
from tiara_sizer.threshold import Outcome, Threshold

LIMITS = REPO / "signoff" / "pulse_detector.limits.toml"
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
SUPPLY = 1.2
STEP = 25e-12
EDGE = 50e-12


def responder(level, calls=None):
    """A fake detector that decides every amplitude from level up."""
    def probe(amplitude):
        if calls is not None:
            calls.append(amplitude)
        if amplitude >= level:
            return Outcome(True, threshold.PASSED, 1.0)
        return Outcome(False, "no decision in the window", 20.0)
    return probe


# bisection against a fake responder

@pytest.mark.parametrize("level", [1.2e-3, 3.3e-3, 29.9e-3, 130.2e-3, 239.7e-3, 602.3e-3, 959.7e-3])
def test_finds_a_level_inside_the_range(level):
    found = threshold.bisect(responder(level))
    assert found.state == "found"
    assert level <= found.volts <= level + threshold.RESOLUTION


def test_just_past_the_low_end_prints_as_at_most_1_mv():
    found = threshold.bisect(responder(0.8e-3))
    assert found.state == "below"
    assert found.text() == "1 mV or less"


def test_just_past_the_high_end_prints_as_above_960_mv():
    found = threshold.bisect(responder(960.3e-3))
    assert found.state == "above"
    assert found.text() == "above 960 mV"
    assert found.bands == ()


def test_exactly_at_the_ends():
    assert threshold.bisect(responder(1e-3)).state == "below"
    at_top = threshold.bisect(responder(960e-3))
    assert (at_top.state, at_top.volts) == ("found", 960e-3)


def test_probes_stay_inside_the_range():
    calls = []
    threshold.bisect(responder(57.1e-3, calls))
    assert min(calls) == threshold.LOWEST and max(calls) == threshold.HIGHEST
    assert len(calls) <= len(threshold.GRID) + 8


def window_responder(*spans):
    """A fake detector that decides inside the given (from, below) spans only."""
    def probe(amplitude):
        passed = any(start <= amplitude < stop for start, stop in spans)
        return Outcome(passed, threshold.PASSED if passed else "no decision in the window", 1.0)
    return probe


def test_a_band_that_is_not_monotonic_is_recorded_and_the_bisection_goes_on_above_it():
    found = threshold.bisect(window_responder((10e-3, 100e-3), (500e-3, 1.0)))
    assert found.state == "found"
    assert 500e-3 <= found.volts <= 500e-3 + threshold.RESOLUTION
    assert found.bands == ((64e-3, 128e-3),)
    assert found.text().endswith(" mV, decided at 64 but not 128 mV")


def test_a_band_below_a_top_that_fails_is_recorded_with_above():
    # the reference latch's kind of response: a large burst falls and then lets go
    found = threshold.bisect(window_responder((300e-3, 700e-3)))
    assert found.state == "above"
    assert found.bands == ((480e-3, 720e-3),)
    assert found.text() == "above 960 mV, decided at 480 but not 720 mV"


def test_two_bands_are_both_recorded():
    found = threshold.bisect(window_responder((3e-3, 5e-3), (100e-3, 300e-3), (400e-3, 1.0)))
    assert found.bands == ((4e-3, 8e-3), (240e-3, 360e-3))
    assert 400e-3 <= found.volts <= 400e-3 + threshold.RESOLUTION


def test_a_band_that_starts_at_the_low_end_leaves_no_below():
    found = threshold.bisect(window_responder((0, 1.5e-3), (50e-3, 1.0)))
    assert found.state == "found"
    assert found.bands == ((1e-3, 2e-3),)


def test_an_idle_fire_stops_the_bisection():
    calls = []

    def probe(amplitude):
        calls.append(amplitude)
        return Outcome(False, threshold.IDLE_FIRE, 20.0)

    found = threshold.bisect(probe)
    assert found.state == "idle"
    assert found.text() == "fires at idle"
    assert calls == [threshold.HIGHEST]


# the worse sign

ORDERED = [
    Threshold("below"),
    Threshold("found", 12e-3),
    Threshold("found", 30.5e-3),
    Threshold("above"),
    Threshold("idle"),
]


@pytest.mark.parametrize("lower, higher", [(ORDERED[i], ORDERED[i + 1]) for i in range(len(ORDERED) - 1)])
def test_worse_sign_in_both_orders(lower, higher):
    assert threshold.worse(lower, higher) == higher
    assert threshold.worse(higher, lower) == higher


# one probe's outcome from its waveforms

def probe_run(folder, outp=None, outn=None, end=None, rows=None):
    """A probe table whose outputs fall at the given times after onset."""
    end = end if end is not None else threshold.ONSET + threshold.HOLD
    time = np.arange(0, end + STEP / 2, STEP)

    def output(fall):
        if fall is None:
            return np.full_like(time, SUPPLY)
        return SUPPLY * (1 - np.clip((time - threshold.ONSET - fall) / EDGE, 0, 1))

    columns = [output(outp), output(outn), np.full_like(time, 1.1), np.full_like(time, 1.1)]
    table = np.column_stack([time, *columns])
    if rows is not None:
        table = table[:rows]
    np.savetxt(folder / "probe.txt", table, fmt="%.8e", header=" ".join(["time", *threshold.VECTORS]), comments="")
    return folder


# the output crosses VDD/2 half an edge after its fall starts
@pytest.mark.parametrize("kind, fall, passed, decision_ns", [
    ("burst", 2.95e-9, True, 2.975),
    ("burst", 3.00e-9, False, 3.025),
    ("step", 19.95e-9, True, 19.975),
    ("step", 20.05e-9, False, 20.0),
])
def test_decision_limit_of_each_kind(tmp_path, kind, fall, passed, decision_ns):
    outcome = threshold.read_outcome(probe_run(tmp_path, outp=fall), kind, "pos", SUPPLY)
    assert outcome.passed is passed
    assert outcome.decision_ns == pytest.approx(decision_ns, abs=0.01)


def test_the_wrong_output_is_no_decision(tmp_path):
    outcome = threshold.read_outcome(probe_run(tmp_path, outn=1e-9), "burst", "pos", SUPPLY)
    assert not outcome.passed
    outcome = threshold.read_outcome(probe_run(tmp_path, outn=1e-9), "burst", "neg", SUPPLY)
    assert outcome.passed


def test_an_output_low_before_onset_is_an_idle_fire(tmp_path):
    outcome = threshold.read_outcome(probe_run(tmp_path, outn=-10e-9), "step", "pos", SUPPLY)
    assert (outcome.passed, outcome.reason) == (False, threshold.IDLE_FIRE)


def test_a_short_run_is_refused(tmp_path):
    with pytest.raises(threshold.ThresholdError, match="before"):
        threshold.read_outcome(probe_run(tmp_path, end=threshold.ONSET + 30e-9), "burst", "pos", SUPPLY)


# decks

def test_burst_deck_carries_the_unit_burst_and_the_sign(tmp_path):
    corner = threshold.load_corners(LIMITS)["ss_hot"]
    deck = threshold.deck_text(corner, tmp_path / "net.spice", tmp_path, "burst", "neg", 30e-3)
    assert ".lib " + str(tmp_path / "models" / "cornerMOSlv.lib") + " mos_ss" in deck
    assert ".temp 125" in deck and ".param vdd=1.08 iref=9e-08" in deck
    assert "\n".join(burst.pwl_lines()) in deck
    assert "Bsp sp 0 V = -0.015 * v(unit)" in deck
    assert f"Xunit unit unit_burst delay={threshold.ONSET:g}" in deck


def test_step_deck_holds_the_step(tmp_path):
    corner = threshold.load_corners(LIMITS)["tt"]
    deck = threshold.deck_text(corner, tmp_path / "net.spice", tmp_path, "step", "pos", 63.5e-3)
    assert f"Vunit unit 0 pwl(0 0 {threshold.ONSET:g} 0 {threshold.ONSET + EDGE:g} 1)" in deck
    assert "Bsp sp 0 V = 0.03175 * v(unit)" in deck


def test_a_mismatch_sample_takes_the_mismatch_library_and_its_seed(tmp_path):
    corners = threshold.load_corners(LIMITS)
    sample = threshold.Corner(**{**corners["tt"].__dict__, "seed": 7})
    lines = threshold.header(sample, tmp_path)
    assert lines[:2] == [f".lib {tmp_path}/models/cornerMOSlv.lib mos_tt_mismatch", ".option seed=7"]
    assert sample.label == "tt_sample_7"

    slow = threshold.Corner(**{**corners["ss_hot"].__dict__, "seed": 7})
    with pytest.raises(threshold.ThresholdError, match="tt only"):
        threshold.header(slow, tmp_path)


def test_corners_of_the_limits_file():
    corners = threshold.load_corners(LIMITS)
    assert list(corners) == ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold", "sf_hot", "fs_cold"]
    assert corners["ff_cold"] == threshold.Corner("ff_cold", "ff", 1.32, -40.0, 1.1e-7)


@pytest.mark.parametrize("text, words", [
    ("[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = 1.2\ntemp = 27\n", "params.iref"),
    ("kind = 'analog'\n", "no corners"),
    ("[[corner]\n", "bad TOML"),
])
def test_broken_limits_are_refused(tmp_path, text, words):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(threshold.ThresholdError, match=words):
        threshold.load_corners(path)


# runs through a stand-in for ngspice

def fake_ngspice(folder, body):
    """Put an executable named ngspice first on PATH, running the shell body in the run folder."""
    bin_dir = folder / "bin"
    bin_dir.mkdir()
    program = bin_dir / "ngspice"
    program.write_text("#!/bin/sh\n" + body + "\n")
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    return f"{bin_dir}{os.pathsep}{os.environ['PATH']}"


@pytest.mark.parametrize("body, words", [
    ("exit 1", "ngspice exited with 1"),
    ("exit 0", "cannot read"),
    (": > probe.txt", "empty"),
    ("printf 'time v(outp) v(outn) v(xdut.lp) v(xdut.ln)\\n0 1.2 1.2 1.1\\n' > probe.txt", "expected 5 numbers"),
    ("printf 'time v(outp)\\n0 1.2\\n1e-9 1.2\\n' > probe.txt", "header"),
])
def test_a_failed_or_garbled_run_is_an_error(tmp_path, monkeypatch, body, words):
    netlist = tmp_path / "pulse_detector.spice"
    netlist.write_text(".subckt pulse_detector\n.ends\n")
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, body))
    runner = threshold.Runner(netlist, tmp_path / "work")
    corner = threshold.load_corners(LIMITS)["tt"]

    with pytest.raises(threshold.ThresholdError, match=words):
        runner.probe(corner, "burst", "pos", 30e-3)


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(threshold.ThresholdError, match="not found"):
        threshold.Runner(tmp_path / "absent.spice", tmp_path / "work")


@pytest.mark.parametrize("arguments, words", [
    (["--corner", "nokit_hot"], "unknown corner nokit_hot"),
    (["--corner", "tt,ss_hot,tt"], "given more than once: tt"),
    (["--sample", "3", "--sample", "3"], "given more than once: tt_sample_3"),
    (["--sample", "0"], "numbered from 1"),
    (["--corner", ","], "no corner given"),
])
@pytest.mark.parametrize("command", ["threshold", "servo"])
def test_a_bad_corner_list_is_refused(tmp_path, capsys, arguments, words, command):
    status = cli.main([command, *arguments, "--work", str(tmp_path)])
    assert status == 1
    assert words in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


# the non-quasi-static option

def test_nqs_runs_the_marked_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("HOME", str(tmp_path / "home"))
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "exit 1"))
    study = REPO / "designs" / "study" / "triggered_latch.toml"
    status = cli.main(["threshold", "--nqs", "--design", str(study), "--corner", "tt", "--jobs", "1",
                       "--work", str(tmp_path / "work")])
    assert status == 1
    assert "ngspice exited with 1" in capsys.readouterr().err

    decks = list((tmp_path / "work").rglob("probe.sp"))
    assert decks
    included = {line.split()[1] for deck in decks for line in deck.read_text().splitlines()
                if line.startswith(".include")}
    assert len(included) == 1
    marked = Path(included.pop())
    assert marked.name == "pulse_detector_nqs.spice"
    names = {line.split()[0][2:] for line in marked.read_text().splitlines() if line.endswith(" rfmode=1")}
    assert names == set(design.load(study).topology.signal_path)


def test_nqs_without_a_signal_path_is_refused(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(topology.TOPOLOGIES, "first_cut", dataclasses.replace(topology.FIRST_CUT, signal_path=()))
    status = cli.main(["threshold", "--nqs", "--design", str(FIRST_CUT), "--corner", "tt",
                       "--work", str(tmp_path)])
    assert status == 1
    assert "names no signal path" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())



# a netlist other than the design's schematic

def test_netlist_option_runs_the_given_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("HOME", str(tmp_path / "home"))
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "exit 1"))
    given = tmp_path / "extracted.spice"
    given.write_text(".subckt pulse_detector INP INN OUTP OUTN RST EN IBIAS VDD VSS\n.ends\n")
    status = cli.main(["threshold", "--netlist", str(given), "--corner", "tt", "--jobs", "1",
                       "--work", str(tmp_path / "work")])
    assert status == 1
    assert "ngspice exited with 1" in capsys.readouterr().err
    decks = list((tmp_path / "work").rglob("probe.sp"))
    assert decks
    assert {line.split()[1] for deck in decks for line in deck.read_text().splitlines()
            if line.startswith(".include")} == {str(given.resolve())}
    assert not list((tmp_path / "work").rglob("*.sch"))


def test_netlist_option_refuses_a_missing_file_and_nqs(tmp_path, capsys):
    status = cli.main(["threshold", "--netlist", str(tmp_path / "absent.spice"), "--corner", "tt",
                       "--work", str(tmp_path / "work")])
    assert status == 1
    assert "absent.spice not found" in capsys.readouterr().err
    given = tmp_path / "extracted.spice"
    given.write_text(".subckt pulse_detector\n.ends\n")
    status = cli.main(["threshold", "--nqs", "--netlist", str(given), "--corner", "tt",
                       "--work", str(tmp_path / "work")])
    assert status == 1
    assert "--nqs marks devices by their schematic names" in capsys.readouterr().err


# the table

def test_table_prints_the_worse_sign():
    corner = threshold.Corner("tt", "tt", 1.2, 27, 1e-7)
    row = threshold.Row(corner, {
        ("step", "pos"): Threshold("found", 40e-3), ("step", "neg"): Threshold("found", 45.5e-3),
        ("burst", "pos"): Threshold("above"), ("burst", "neg"): Threshold("found", 200e-3),
    })
    lines = threshold.table([row]).splitlines()
    assert lines[0].split("  ")[0] == "corner"
    assert lines[1].split() == ["tt", "40.0", "mV", "45.5", "mV", "45.5", "mV", "above", "960", "mV", "200.0", "mV",
                                "above", "960", "mV"]
    assert lines[-1] == "model: quasi-static on every device"


def threshold_row(name, step, burst):
    corner = threshold.Corner(name, "tt", 1.2, 27, 1e-7)
    return threshold.Row(corner, {("step", "pos"): step, ("step", "neg"): step,
                                  ("burst", "pos"): burst, ("burst", "neg"): burst})


@pytest.mark.parametrize("lower, higher", [(ORDERED[i], ORDERED[i + 1]) for i in range(len(ORDERED) - 1)])
def test_worst_row_in_both_orders(lower, higher):
    first, second = threshold_row("a", lower, lower), threshold_row("b", higher, higher)
    for rows in ([first, second], [second, first]):
        assert threshold.worst(rows, "burst") is second
        assert threshold.worst(rows, "step") is second


def test_worst_row_of_equals_is_the_first():
    first, second = (threshold_row(name, Threshold("above"), Threshold("found", 0.3)) for name in "ab")
    assert threshold.worst([first, second], "burst") is first
    assert threshold.worst([second, first], "burst") is second


def test_worst_of_no_rows_is_refused():
    with pytest.raises(threshold.ThresholdError, match="no rows"):
        threshold.worst([], "burst")


def test_table_names_the_worst_corner_and_the_model():
    rows = [threshold_row("tt", Threshold("found", 60e-3), Threshold("found", 450e-3)),
            threshold_row("ss_hot", Threshold("found", 50e-3), Threshold("found", 602.3e-3))]
    lines = threshold.table(rows, ("input_p", "input_n")).splitlines()
    assert lines[-3:] == ["worst step: 60.0 mV at tt", "worst burst: 602.3 mV at ss_hot",
                          "model: non-quasi-static (rfmode=1) on input_p, input_n, quasi-static elsewhere "
                          "(.option reltol=1e-4)"]


# the first cut at tt, and a second simulation of its step threshold

STEP_CHECK = """\
* step check, independent of the threshold probe deck
.lib {models}/models/cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2 iref=100n
.include {netlist}
Vdd vdd 0 {{vdd}}
Iref vdd ibias {{iref}}
Ven en 0 {{vdd}}
Vrst rst 0 pulse(0 {{vdd}} 0 50p 50p 1n 1)
Vsp sp 0 pwl(0 0 101.1n 0 101.15n {half})
Vsn sn 0 pwl(0 0 101.1n 0 101.15n {minus_half})
Rsp sp ap 1k
Rsn sn an 1k
Cp ap inp 1p
Cn an inn 1p
Xdut inp inn outp outn rst en ibias vdd 0 pulse_detector
Cloadp outp 0 5f
Cloadn outn 0 5f
.control
set num_threads=1
tran 100p 151.1n
meas tran low_before find v(outp) at=101.1n
meas tran outn_least min v(outn) from=101.1n to=151.1n
meas tran fall when v(outp)=0.6 fall=1 from=101.1n
let decision_ns = (fall - 101.1e-9) * 1e9
echo "check_before = $&low_before"
echo "check_outn = $&outn_least"
echo "check_decision_ns = $&decision_ns"
.endc
.end
"""


@pytest.fixture(scope="module")
def first_cut_at_tt(tmp_path_factory):
    folder = tmp_path_factory.mktemp("first_cut")
    result = subprocess.run(
        [sys.executable, "-m", "tiara_sizer.cli", "threshold", "--design", str(FIRST_CUT), "--corner", "tt",
         "--work", str(folder / "work")],
        cwd=REPO, env=dict(os.environ, PYTHONPATH=str(REPO), HOME=str(folder)),
        capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stderr
    print(result.stdout)
    return result.stdout, folder / "work" / "first_cut" / "xschem" / "pulse_detector.spice"


def test_first_cut_thresholds_at_tt(first_cut_at_tt):
    table, _ = first_cut_at_tt
    header, row = table.splitlines()[:2]
    assert header.split("  ")[0] == "corner"
    assert row.startswith("tt ")

    # held steps decide at 40 to 93 mV over the corners, and a 1 ns burst of 480 mV takes 6.6 ns at tt
    cells = re.split(r"\s{2,}", row)[1:]
    steps = [float(cell.split()[0]) for cell in cells[:3]]
    assert all(40 <= step <= 93 for step in steps)
    bursts = [float(cell.split()[0]) for cell in cells[3:]]
    assert all(480 < burst < 960 for burst in bursts)


def run_step_check(folder, netlist, amplitude):
    folder.mkdir()
    shutil.copy(MODELS / ".spiceinit", folder / ".spiceinit")
    deck = STEP_CHECK.format(models=MODELS, netlist=netlist, half=amplitude / 2, minus_half=-amplitude / 2)
    (folder / "check.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder,
                            env=dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT)),
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return dict(re.findall(r"^(check_\w+) = (\S+)$", result.stdout, re.MULTILINE))


def test_step_threshold_against_a_second_simulation(first_cut_at_tt, tmp_path):
    table, netlist = first_cut_at_tt
    cells = re.split(r"\s{2,}", table.splitlines()[1])
    level = float(cells[1].split()[0]) * 1e-3

    above = run_step_check(tmp_path / "above", netlist, level + 1e-3)
    assert float(above["check_before"]) > 0.6
    assert float(above["check_outn"]) > 0.6
    assert 0 < float(above["check_decision_ns"]) <= 20

    # one millivolt below, the output never falls, so ngspice's meas finds no crossing
    below = run_step_check(tmp_path / "below", netlist, level - 1e-3)
    assert float(below["check_before"]) > 0.6
    assert "check_decision_ns" not in below or float(below["check_decision_ns"]) > 20


# the burst threshold against the burst bench itself

BURST_CHECKS = """\
meas tran fall_pos when v(outp)={half} fall=1 from=101.1n
meas tran outp_after max v(outp) from=104.1n to=151.1n
meas tran outn_least min v(outn) from=101.1n to=151.1n
let decision_ns = (fall_pos - 101.1e-9) * 1e9
echo "check_decision_ns = $&decision_ns"
echo "check_outp_after = $&outp_after"
echo "check_outn_least = $&outn_least"
"""


REBOUND_CHECK = """\
meas tran rise_pos when v(outp)={half} rise=1 from=101.1n
let rebound_ns = (rise_pos - 101.1e-9) * 1e9
echo "check_rebound_ns = $&rebound_ns"
"""


def run_burst_bench(folder, netlist, corner, amplitude, checks=BURST_CHECKS):
    folder.mkdir()
    shutil.copy(MODELS / ".spiceinit", folder / ".spiceinit")
    deck = (REPO / "benches" / "burst.sp").read_text()
    deck = deck.replace(".param amplitude=30m", f".param amplitude={amplitude * 1e3:.3f}m")
    deck = deck.replace(".endc", checks.format(half=corner.vdd / 2) + ".endc").replace("$ROOT", str(REPO))
    title, body = deck.split("\n", 1)
    header = [title, *threshold.header(corner, MODELS), f".include {netlist}"]
    (folder / "run.sp").write_text("\n".join(header) + "\n" + body)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                            env=dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT)),
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return {name: float(value) for name, value in re.findall(r"^(check_\w+) = (\S+)$", result.stdout, re.MULTILINE)}


def test_burst_threshold_and_band_against_the_burst_bench(tmp_path, monkeypatch):
    # The reference latch at ff_cold decides a positive burst of 600 mV in about 1 ns, and
    # one of 720 mV falls but lets go, so a range up to 720 mV holds a band that is not
    # monotonic above the threshold.
    monkeypatch.setenv("HOME", str(tmp_path))
    study = REPO / "designs" / "study" / "reference_latch.toml"
    netlist_path = netlist.write(design.load(study), tmp_path / "xschem", "designs/study/reference_latch.toml")
    corner = threshold.load_corners(LIMITS)["ff_cold"]
    runner = threshold.Runner(netlist_path, tmp_path / "work")

    found = threshold.bisect(lambda amplitude: runner.probe(corner, "burst", "pos", amplitude),
                             lowest=240e-3, highest=720e-3, grid=(240e-3, 360e-3, 480e-3, 600e-3, 720e-3))
    assert found.state == "above"
    assert found.bands == ((600e-3, 720e-3),)

    # the threshold below the band, bisected inside it
    found = threshold.bisect(lambda amplitude: runner.probe(corner, "burst", "pos", amplitude),
                             lowest=240e-3, highest=600e-3, grid=(240e-3, 360e-3, 480e-3, 600e-3))
    assert found.state == "found" and found.bands == ()

    above = run_burst_bench(tmp_path / "above", netlist_path, corner, found.volts + 1e-3)
    assert above["check_decision_ns"] <= 3
    assert above["check_outp_after"] < corner.vdd / 2
    assert above["check_outn_least"] > corner.vdd / 2

    below = run_burst_bench(tmp_path / "below", netlist_path, corner, found.volts - 1e-3)
    assert below["check_decision_ns"] > 3 or below["check_outp_after"] > corner.vdd / 2

    # at the band's top the output falls in time and then rises again before the reset
    band_top = run_burst_bench(tmp_path / "band_top", netlist_path, corner, 720e-3, BURST_CHECKS + REBOUND_CHECK)
    assert band_top["check_decision_ns"] <= 3
    assert band_top["check_decision_ns"] < band_top["check_rebound_ns"] < 50
