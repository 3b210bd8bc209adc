import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from support import PDK_ROOT, REPO
from tiara_sizer import cli, design, measure, threshold, trip

SUPPLY = 1.2
ATTEMPT_1 = REPO / "designs" / "study" / "reference_latch.toml"
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
LIMITS = REPO / "signoff" / "pulse_detector.limits.toml"
START = threshold.SETTLE
STOP = threshold.SETTLE + trip.RAMP


def ramp_run(folder, sign="pos", idle=1.15, level=0.62, end=STOP, low_at_start=False):
    """A ramp whose forced node goes from idle to 0 V, and whose output falls where the node passes level."""
    time = np.arange(0, end + 0.5e-9, 1e-9)
    node = np.where(time < START, idle, idle * (1 - (time - START) / trip.RAMP))
    output = np.where(node > level, SUPPLY, 0.0)
    if low_at_start:
        output = np.zeros_like(time)
    steady, steady_node = np.full_like(time, SUPPLY), np.full_like(time, idle)
    if sign == "pos":
        columns = [output, steady, node, steady_node]
    else:
        columns = [steady, output, steady_node, node]
    table = np.column_stack([time, *columns])
    np.savetxt(folder / "trip.txt", table, fmt="%.9e", header=" ".join(["time", *trip.RAMP_VECTORS]), comments="")
    return folder


# the trip level on the ramp

@pytest.mark.parametrize("sign", ["pos", "neg"])
def test_trip_level_is_the_node_voltage_where_the_output_falls(tmp_path, sign):
    # the node moves 0.575 mV a nanosecond, and the output falls between two samples
    found = trip.read_ramp(ramp_run(tmp_path, sign, level=0.62), sign, 1.15, SUPPLY)
    assert found == pytest.approx(0.62, abs=1e-3)


def test_the_other_output_does_not_count(tmp_path):
    ramp_run(tmp_path, "pos", level=0.62)
    with pytest.raises(trip.TripError, match="v\\(outn\\) never falls"):
        trip.read_ramp(tmp_path, "neg", 1.15, SUPPLY)


def test_an_output_low_before_the_ramp_is_refused(tmp_path):
    with pytest.raises(trip.TripError, match="already low when the ramp starts"):
        trip.read_ramp(ramp_run(tmp_path, low_at_start=True), "pos", 1.15, SUPPLY)


def test_an_output_that_never_falls_is_refused(tmp_path):
    with pytest.raises(trip.TripError, match="never falls"):
        trip.read_ramp(ramp_run(tmp_path, level=-0.1), "pos", 1.15, SUPPLY)


def test_a_short_ramp_is_refused(tmp_path):
    with pytest.raises(trip.TripError, match="before the ramp ends"):
        trip.read_ramp(ramp_run(tmp_path, end=STOP - 100e-9), "pos", 1.15, SUPPLY)


def test_a_trip_just_below_the_idle_level_passes_and_just_above_is_refused(tmp_path):
    ramp_run(tmp_path, level=0.62)
    assert trip.read_ramp(tmp_path, "pos", 0.625, SUPPLY) == pytest.approx(0.62, abs=1e-3)
    with pytest.raises(trip.TripError, match="at or above the node's idle level"):
        trip.read_ramp(tmp_path, "pos", 0.615, SUPPLY)


def test_a_missing_or_garbled_ramp_is_refused(tmp_path):
    with pytest.raises(trip.TripError, match="cannot read"):
        trip.read_ramp(tmp_path, "pos", 1.15, SUPPLY)
    (tmp_path / "trip.txt").write_text("time v(outp) v(outn) v(xdut.lp) v(xdut.ln)\n0 1.2 1.2 x 1.1\n")
    with pytest.raises(trip.TripError):
        trip.read_ramp(tmp_path, "pos", 1.15, SUPPLY)


# the burst run

def burst_run(folder, end):
    time = np.arange(0, end + 0.5e-9, 25e-12)
    steady = np.full_like(time, SUPPLY)
    table = np.column_stack([time, steady, steady, np.full_like(time, 1.15), np.full_like(time, 1.15)])
    np.savetxt(folder / "probe.txt", table, fmt="%.9e", header=" ".join(["time", *threshold.VECTORS]), comments="")
    return folder


def test_a_burst_run_gives_its_decision_and_idle_level(tmp_path):
    found, idle = trip.read_burst(burst_run(tmp_path, threshold.ONSET + threshold.HOLD), "neg", SUPPLY)
    assert (found.polarity_ok, found.reason) == (False, "no decision in the window")
    assert idle == pytest.approx(1.15)


def test_a_short_or_missing_burst_run_is_refused(tmp_path):
    with pytest.raises(trip.TripError, match="cannot read"):
        trip.read_burst(tmp_path, "pos", SUPPLY)
    with pytest.raises(trip.TripError, match="before"):
        trip.read_burst(burst_run(tmp_path, threshold.ONSET + 30e-9), "pos", SUPPLY)


# ratio and the least of them

def decision(excursion_mv, reason="no decision in the window"):
    return measure.Decision("pos", False, 20.0, excursion_mv, reason)


def test_ratio_is_the_excursion_over_the_fall():
    side = trip.Side("pos", 1.15, 0.65, decision(10.0))
    assert side.fall == pytest.approx(0.5)
    assert side.ratio == pytest.approx(0.02)


def test_a_side_that_fires_at_idle_ranks_below_any_ratio():
    fired = trip.Side("neg", 0.42, None, decision(12.0, threshold.IDLE_FIRE))
    assert fired.fired and fired.fall is None
    small = trip.Side("pos", 1.15, 0.65, decision(0.01))
    assert trip.least_side((small, fired)) is fired
    assert trip.least_side((fired, small)) is fired


def test_least_side_in_both_orders():
    lower = trip.Side("pos", 1.15, 0.65, decision(5.0))
    higher = trip.Side("neg", 1.15, 0.65, decision(5.5))
    assert trip.least_side((lower, higher)) is lower
    assert trip.least_side((higher, lower)) is lower


def test_least_row_in_both_orders_and_the_first_of_equals():
    corner = threshold.Corner("tt", "tt", 1.2, 27, 1e-7)

    def row(excursion_mv):
        sides = tuple(trip.Side(sign, 1.15, 0.65, decision(excursion_mv)) for sign in threshold.SIGNS)
        return trip.Row(corner, 30e-3, sides)

    lower, higher = row(2.0), row(2.5)
    assert trip.least_row([lower, higher]) is lower
    assert trip.least_row([higher, lower]) is lower
    same = row(2.0)
    assert trip.least_row([lower, same]) is lower


def test_least_of_nothing_is_refused():
    with pytest.raises(trip.TripError, match="no sides"):
        trip.least_side(())
    with pytest.raises(trip.TripError, match="no rows"):
        trip.least_row([])


def test_the_amplitude_must_be_positive(tmp_path, capsys):
    status = cli.main(["trip", "--amplitude", "0", "--design", str(ATTEMPT_1), "--work", str(tmp_path)])
    assert status == 1
    assert "must be positive" in capsys.readouterr().err


# attempt 1 at tt, and a second simulation of its output stage alone

INVERTERS = """\
* output stage of the reference latch alone, a DC sweep of its input
.lib {models}/models/cornerMOSlv.lib mos_tt
.temp 27
Vdd vdd 0 1.2
Vin in 0 1.2
Xup x in vdd vdd sg13_lv_pmos w={up.w}u l={up.l}u ng={up.fingers} m={up.multiplier}
Xdown x in 0 0 sg13_lv_nmos w={down.w}u l={down.l}u ng={down.fingers} m={down.multiplier}
Xbuffer_up out x vdd vdd sg13_lv_pmos w={buffer_up.w}u l={buffer_up.l}u ng={buffer_up.fingers} m={buffer_up.multiplier}
Xbuffer_down out x 0 0 sg13_lv_nmos w={buffer_down.w}u l={buffer_down.l}u ng={buffer_down.fingers} m={buffer_down.multiplier}
Cload out 0 5f
.control
dc Vin 0 1.2 0.5m
meas dc trip when v(out)=0.6 rise=1
echo "check_trip = $&trip"
.endc
.end
"""


def test_trip_of_attempt_1_at_tt_against_its_output_stage_alone(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("HOME", str(tmp_path / "home"))
    status = cli.main(["trip", "--amplitude", "30", "--design", str(ATTEMPT_1), "--corner", "tt", "--jobs", "2",
                       "--work", str(tmp_path / "work")])
    table = capsys.readouterr().out
    print(table)
    assert status == 0
    rows = [re.split(r"\s{2,}", line) for line in table.splitlines()[1:3]]
    assert [row[1] for row in rows] == ["pos", "neg"]

    devices = design.load(ATTEMPT_1).devices
    folder = tmp_path / "alone"
    folder.mkdir()
    shutil.copy(MODELS / ".spiceinit", folder / ".spiceinit")
    deck = INVERTERS.format(models=MODELS, up=devices["output_up_p"], down=devices["output_down_p"],
                            buffer_up=devices["buffer_up_p"], buffer_down=devices["buffer_down_p"])
    (folder / "alone.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "alone.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT)))
    assert result.returncode == 0, result.stdout + result.stderr
    alone = float(re.search(r"^check_trip = (\S+)$", result.stdout, re.MULTILINE).group(1))

    # both sides trip where the stage alone does, and the latch sits well above it at idle
    for row in rows:
        idle, level, fall = float(row[3]), float(row[4]), float(row[5])
        assert level == pytest.approx(alone, abs=5e-3)
        assert fall == pytest.approx((idle - level) * 1e3, abs=1.0)
        assert 0.3 < idle - level < 0.8
