import re

import pytest

from support import FIRST_CUT, bench_run
from tiara_sizer import measure

# ngspice's own measures of the same run, beside the deck's control script
CHECKS = """\
let latch = v(xdut.ln) - v(xdut.lp)
meas tran fall_pos when v(outp)=0.6 fall=1 from=101.1n
meas tran fall_neg when v(outn)=0.6 fall=1 from=252.2n
meas tran fall_margin_pos when v(outp)=0.6 fall=1 from=403.3n
meas tran fall_margin_neg when v(outn)=0.6 fall=1 from=554.4n
meas tran latch_start find latch at=101.1n
meas tran latch_high max latch from=101.1n to=121.1n
echo "check_decision_pos_ns = $&fall_pos"
echo "check_decision_neg_ns = $&fall_neg"
echo "check_decision_margin_pos_ns = $&fall_margin_pos"
echo "check_decision_margin_neg_ns = $&fall_margin_neg"
echo "check_start = $&latch_start"
echo "check_high = $&latch_high"
"""


def test_burst_figures_match_ngspice_measures(tmp_path, schematic_netlist):
    # the first cut decides a 480 mV burst at tt well inside the 20 ns window
    netlist = schematic_netlist(tmp_path, FIRST_CUT, "tests/cases/first_cut.toml")

    def edit(text):
        return text.replace(".param amplitude=30m", ".param amplitude=480m").replace(".endc", CHECKS + ".endc")

    run = tmp_path / "run"
    bench_run("burst.sp", netlist, run, edit=edit)
    log = (run / "run.log").read_text()
    checks = dict(re.findall(r"^(check_\w+) = (\S+)$", log, re.MULTILINE))
    assert len(checks) == 6, log

    figures, decisions = measure.burst_figures(run)

    assert figures["polarity_ok"] == 1, decisions
    onset = {"pos": 101.1e-9, "neg": 252.2e-9, "margin_pos": 403.3e-9, "margin_neg": 554.4e-9}
    for sign in ("pos", "neg"):
        expected = (float(checks[f"check_decision_{sign}_ns"]) - onset[sign]) * 1e9
        assert 3 < expected < 20
        assert figures[f"decision_{sign}_ns"] == pytest.approx(expected, abs=0.005)
    # the first cut at the margin amplitude of 850 mV
    for sign in ("margin_pos", "margin_neg"):
        expected = (float(checks[f"check_decision_{sign}_ns"]) - onset[sign]) * 1e9
        assert 0.1 < expected < 20
        assert figures[f"decision_{sign}_ns"] == pytest.approx(expected, abs=0.005)
    assert figures["decision_margin_ns"] == max(figures["decision_margin_pos_ns"], figures["decision_margin_neg_ns"])
    excursion = (float(checks["check_high"]) - float(checks["check_start"])) * 1e3
    assert excursion > 100
    assert figures["excursion_pos_mv"] == pytest.approx(excursion, abs=0.05)

