import pytest

from support import bench_checks
from tiara_sizer import measure, powerup

# ngspice's own measures beside each deck's control script. The inputs' bias comes from the operating
# point before the transient, so it is kept in a variable that outlives that plot.
BAND = """\
let check_band_inp = v(inp) - 5m
let check_band_inn = v(inn) - 5m
set check_band_inp = "$&check_band_inp"
set check_band_inn = "$&check_band_inn"
"""
CHECKS = """\
meas tran check_inp when v(inp)=$check_band_inp cross=last from=0 to=$&en_rise
meas tran check_inn when v(inn)=$check_band_inn cross=last from=0 to=$&en_rise
meas tran check_pos when v(outp)=$&half fall=1 from=$&onset_pos
meas tran check_neg when v(outn)=$&half fall=1 from=$&onset_neg
echo "check_inp = $&check_inp"
echo "check_inn = $&check_inn"
let check_pos_ns = (check_pos - onset_pos) * 1e9
let check_neg_ns = (check_neg - onset_neg) * 1e9
echo "check_pos_ns = $&check_pos_ns"
echo "check_neg_ns = $&check_neg_ns"
"""
RESET_CHECKS = """\
meas tran check_reset when v(rst)=$&half fall=1
meas tran check_outp when v(outp)=$&half fall=1 from=$&check_reset
meas tran check_outn when v(outn)=$&half fall=1 from=$&check_reset
echo "check_reset = $&check_reset"
echo "check_outp = $&check_outp"
echo "check_outn = $&check_outn"
"""
HALF = ".csparam half={vdd/2}\n"


@pytest.fixture(scope="module")
def tt_runs(tmp_path_factory, design_netlist):
    """Both power-up benches at tt on the committed design's schematic, with ngspice's measures beside them."""
    work = tmp_path_factory.mktemp("powerup")

    held = bench_checks("powerup.sp", design_netlist, work / "held",
                        ((".csparam stop={stop}\n", ".csparam stop={stop}\n" + HALF),
                         ("\n* long quiet spans", "\n" + BAND + "\n* long quiet spans"),
                         ("print supply", CHECKS + "print supply")), 4)
    early = bench_checks("powerup_reset.sp", design_netlist, work / "early",
                         ((".csparam stop={stop}\n", ".csparam stop={stop}\n" + HALF),
                          ("print supply", RESET_CHECKS + "print supply")), 3)
    schedule = measure.read_schedule(work / "held" / "schedule.txt", powerup.SCHEDULE)
    return held, powerup.figures(work / "held"), schedule, early, powerup.reset_figures(work / "early")


def test_the_inputs_settle_when_ngspice_sees_them_cross_into_the_band(tt_runs):
    held, figures, *_ = tt_runs
    assert figures["inputs_settled_us"] == pytest.approx(max(held["check_inp"], held["check_inn"]) * 1e6, abs=0.01)


def test_the_inputs_settle_about_when_the_reference_has_charged_both_capacitors(tt_runs):
    # IBIAS charges 1 pF a side to the inputs' bias; it ramps with the supply, so it has delivered
    # I (t - ramp / 2) at t. The diode takes a growing share near the end, so the settling comes later.
    _, figures, schedule, *_ = tt_runs
    charged = 2 * 1e-12 * (schedule["bias_inp"] + schedule["bias_inn"]) / 2 / 100e-9 + schedule["ramp"] / 2
    assert 1.0 < figures["inputs_settled_us"] * 1e-6 / charged < 1.4


def test_the_decisions_after_power_up_match_ngspice(tt_runs):
    held, figures, *_ = tt_runs
    assert figures["decision_margin_pos_ns"] == pytest.approx(held["check_pos_ns"], abs=0.005)
    assert figures["decision_margin_neg_ns"] == pytest.approx(held["check_neg_ns"], abs=0.005)
    assert figures["fires"] == 0
    assert figures["polarity_margin_ok"] == 1


def test_an_early_reset_is_followed_by_the_fire_that_ngspice_sees(tt_runs):
    # on the schematic at tt both outputs fall about 0.4 us after a reset 200 ns after the ramp
    *_, early, reset_figures = tt_runs
    first = min(early["check_outp"], early["check_outn"]) - early["check_reset"]

    assert 0.1e-6 < first < 2e-6
    assert reset_figures["first_fire_us"] == pytest.approx(first * 1e6, abs=1e-3)
    assert reset_figures["fires"] >= 1
