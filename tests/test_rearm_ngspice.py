import pytest

from support import bench_checks
from tiara_sizer import measure

# ngspice's own measures of the rearm run, beside the deck's control script: the reset's edges, the
# damping bias's last fall through 1 mV above its idle level, and the decisions from idle and after the reset
CHECKS = """\
meas tran check_rise when v(rst)=$&half rise=1 from=$&onset_rearm
meas tran check_vbp_idle find v(xdut.vbp) at=$&onset_rearm
let band = check_vbp_idle + 1m
meas tran check_vbp_in when v(xdut.vbp)=$&band fall=last from=$&onset_rearm to=$&span_end
meas tran check_idle when v(outn)=$&half fall=1 from=$&onset_idle_margin
meas tran check_second when v(outn)=$&half fall=1 from=$&onset_second_margin
echo "check_rise = $&check_rise"
echo "check_vbp_in = $&check_vbp_in"
echo "check_idle = $&check_idle"
echo "check_second = $&check_second"
"""
PARAMETERS = """\
.csparam half={vdd/2}
.csparam span_end={reset_rearm + span}
"""


@pytest.fixture(scope="module")
def tt_run(tmp_path_factory, design_netlist):
    """The rearm bench at tt on the committed design's schematic, with ngspice's measures beside it."""
    work = tmp_path_factory.mktemp("rearm")

    checks = bench_checks("rearm.sp", design_netlist, work / "run",
                          ((".csparam stop={stop}\n", ".csparam stop={stop}\n" + PARAMETERS),
                           ("echo \"supply = ", CHECKS + "echo \"supply = ")), 4)
    schedule = measure.read_schedule(work / "run" / "schedule.txt", measure.REARM_SCHEDULE)
    return checks, schedule, measure.rearm_figures(work / "run")[0]


def test_the_damping_bias_sets_the_rearm_time_as_ngspice_measures_it(tt_run):
    # on the schematic at tt the damping bias comes back within 1 mV about 35 ns after the reset's rise
    checks, _, figures = tt_run
    expected = (checks["check_vbp_in"] - checks["check_rise"]) * 1e9

    assert 10 < expected < 100
    assert figures["bias_ns"] == pytest.approx(expected, abs=0.02)
    assert figures["rearm_ns"] == figures["bias_ns"]
    assert figures["first_ok"] == 1


def test_the_second_burst_and_the_one_from_idle_match_ngspice(tt_run):
    checks, schedule, figures = tt_run
    second = (checks["check_second"] - schedule["onset_second_margin"]) * 1e9
    idle = (checks["check_idle"] - schedule["onset_idle_margin"]) * 1e9

    assert 0.1 < second < 3
    assert figures["second_ns"] == pytest.approx(second, abs=0.005)
    assert figures["idle_ns"] == pytest.approx(idle, abs=0.005)
    assert figures["second_ok"] == int(second <= 1.1 * idle)


def test_a_30mv_second_burst_is_not_decided(tt_run):
    *_, figures = tt_run
    assert figures["second_ok_30mv"] == 0
    assert figures["second_30mv_ns"] == figures["idle_30mv_ns"] == 20
