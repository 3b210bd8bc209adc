import re

import pytest

from support import REPO, bench_run
from tiara_sizer import false_fire, threshold, trip

# ngspice's own integral of each output's noise, and its measures of the transient, beside the deck's script
NOISE_CHECKS = {
    "noise v(xdut.lp, xdut.ln) vdiff dec 50 1meg 10g\n": 'echo "check_noise_diff = $&onoise_total"\n',
    "noise v(latch_common) vcommon dec 50 1meg 10g\n": 'echo "check_noise_common = $&onoise_total"\n',
}
CHECKS = """\
let latch_diff = v(xdut.lp) - v(xdut.ln)
meas tran check_lp_open find v(xdut.lp) at=$&open
meas tran check_lp_low min v(xdut.lp) from=$&open to=$&stop
meas tran check_ln_open find v(xdut.ln) at=$&open
meas tran check_ln_low min v(xdut.ln) from=$&open to=$&stop
meas tran check_diff_rms rms latch_diff from=101.15n to=$&stop
meas tran check_diff_mean avg latch_diff from=101.15n to=$&stop
"""


@pytest.fixture(scope="module")
def tt_run(tmp_path_factory, design_netlist):
    """The false-fire bench at tt on the committed design's schematic, with ngspice's measures beside it."""
    work = tmp_path_factory.mktemp("false_fire")

    # the noise runs with ngspice's integrals, in a copy of the deck's sizing script
    sizing = (REPO / "benches" / "noise_sizing.ngs").read_text()
    for line, check in NOISE_CHECKS.items():
        assert sizing.count(line) == 1, line
        sizing = sizing.replace(line, line + check)
    (work / "noise_sizing.ngs").write_text(sizing)

    def edit(text):
        # 4 us instead of 2 us halves the spread of the rms that trnoise reaches
        edits = {".param settle=100n window=2u ": ".param settle=100n window=4u ",
                 "wrdata false_fire.txt": CHECKS + "wrdata false_fire.txt",
                 "source $ROOT/benches/noise_sizing.ngs": f"source {work / 'noise_sizing.ngs'}"}
        for old, new in edits.items():
            assert text.count(old) == 1, old
            text = text.replace(old, new)
        return text

    corner = bench_run("false_fire.sp", design_netlist, work / "run", edit=edit)
    log = (work / "run" / "run.log").read_text()
    checks = {name: float(value) for name, value in re.findall(r"^(check_\w+)\s*=\s*(\S+)", log, re.MULTILINE)}
    assert len(checks) == 8, log
    return work, design_netlist, corner, checks, false_fire.figures(work / "run")


def test_idle_detector_does_not_fire(tt_run):
    *_, result = tt_run
    assert result["fires"] == 0


def test_latch_noise_matches_noise_analysis_within_10_percent(tt_run):
    # trnoise draws afresh on every run, so this holds a random figure to the plan's 10%
    *_, result = tt_run
    assert 0.9 < result["rms_ratio_diff"] < 1.1, result
    assert 0.9 < result["rms_ratio_common"] < 1.1, result


def test_noise_rms_matches_ngspice_integral(tt_run):
    *_, checks, result = tt_run
    for mode in ("diff", "common"):
        assert result[f"noise_rms_{mode}_uv"] == pytest.approx(checks[f"check_noise_{mode}"] * 1e6, rel=0.005)


def test_falls_and_rms_match_ngspice_measures(tt_run):
    *_, checks, result = tt_run
    for side in ("lp", "ln"):
        fall = (checks[f"check_{side}_open"] - checks[f"check_{side}_low"]) * 1e3
        assert 0.5 < fall < 50
        assert result[f"fall_{side}_mv"] == pytest.approx(fall, abs=0.01)
    # ngspice's rms is about zero and by trapezoids of the square, so take its mean out and allow 1%
    reached = (checks["check_diff_rms"] ** 2 - checks["check_diff_mean"] ** 2) ** 0.5 * 1e6
    assert result["rms_diff_uv"] == pytest.approx(reached, rel=0.01)


def test_trip_fall_matches_the_trip_ramp(tt_run):
    # A second simulation: the trip command's 2 us ramp of the forced node, against the deck's DC sweep.
    # Near its trip the trigger node charges on the small excess of the trigger's current over the
    # sink's, so the ramp's output falls a little later, and lower, than the static trip level.
    work, netlist, corner, checks, result = tt_run
    runner = threshold.Runner(netlist, work / "ramp")
    for sign, side in (("pos", "lp"), ("neg", "ln")):
        idle = checks[f"check_{side}_open"]
        folder = runner.work / sign
        runner.run_deck(folder, trip.ramp_deck(corner, runner.netlist, runner.models, sign, idle))
        ramp_fall = (idle - trip.read_ramp(folder, sign, idle, corner.vdd)) * 1e3
        assert 200 < ramp_fall < 400
        assert 0 < ramp_fall - result[f"trip_fall_{side}_mv"] < 30
