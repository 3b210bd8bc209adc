import math

import numpy as np
import pytest

from support import PDK_ROOT, REPO
from tiara_sizer import measure, servo, threshold

LIMITS = REPO / "signoff" / "pulse_detector.limits.toml"
BAND = servo.BAND
SUPPLY = 1.2
STEP = 0.1e-9


def relaxing(start, stop, tau, initial, final=0.0, step=STEP):
    """A first-order relaxation from initial to final that begins at start."""
    time = np.arange(0.0, stop + step / 2, step)
    values = np.where(time < start, final + initial, final + initial * np.exp(-(time - start) / tau))
    return time, values


def tau_for(settle, initial=20e-3):
    # the error falls to the band after tau ln(initial / band)
    return settle / math.log(initial / BAND)


# settling time of a known relaxation

@pytest.mark.parametrize("tau", [3e-9, 40e-9, 250e-9])
@pytest.mark.parametrize("initial", [20e-3, -35e-3])
def test_settling_of_a_relaxation_matches_its_time_constant(tau, initial):
    start, stop = 100e-9, 1.6e-6
    time, values = relaxing(start, stop, tau, initial, final=0.4)
    found = measure.settling_time(time, values, start, stop, BAND, servo.HOLD)
    # settled is read against the value at stop, which a slow relaxation has not quite reached
    remaining = abs(initial) * math.exp(-(stop - start) / tau)
    assert found == pytest.approx(tau * math.log(abs(initial) / (BAND + remaining)), rel=2e-3)


def test_a_waveform_inside_the_band_settles_at_once():
    time, values = relaxing(100e-9, 1.6e-6, 10e-9, 0.5e-3)
    assert measure.settling_time(time, values, 100e-9, 1.6e-6, BAND, servo.HOLD) == 0.0


def test_a_late_excursion_is_not_settled():
    time, values = relaxing(100e-9, 1.6e-6, 10e-9, 20e-3)
    values = values + np.where((time > 1.45e-6) & (time < 1.46e-6), 5e-3, 0.0)
    assert measure.settling_time(time, values, 100e-9, 1.6e-6, BAND, servo.HOLD) is None


@pytest.mark.parametrize("kind", ["enable", "reset"])
@pytest.mark.parametrize("factor, met", [(0.98, True), (1.02, False)])
def test_settling_just_inside_and_just_past_the_limit(kind, factor, met):
    limit = servo.LIMITS[kind]
    start, stop = 100e-9, 1.6e-6
    time, values = relaxing(start, stop, tau_for(limit * factor), 20e-3, step=0.02e-9)
    found = measure.settling_time(time, values, start, stop, BAND, servo.HOLD)
    assert servo.settled(found * 1e9, kind) is met


def test_no_settling_is_not_met():
    assert not servo.settled(None, "enable")
    assert not servo.settled(None, "reset")


@pytest.mark.parametrize("start, stop, band, step, words", [
    (100e-9, 2e-6, BAND, 1e-9, "not inside the run"),
    (100e-9, 1.6e-6, 0.0, 1e-9, "positive band"),
    (100e-9, 300e-9, BAND, 1e-9, "hold shorter"),
    (100e-9, 1.6e-6, BAND, 20e-9, "only"),
])
def test_a_span_that_cannot_be_read_is_refused(start, stop, band, step, words):
    hold = servo.HOLD
    time, values = relaxing(100e-9, 1.6e-6, 10e-9, 20e-3, step=step)
    with pytest.raises(measure.MeasureError, match=words):
        measure.settling_time(time, values, start, stop, band, hold)


# the servo's run folders

def write_table(path, columns, rows, scale="time"):
    lines = [" ".join([scale, *columns])]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def enable_rows(tau, initial, trim=2e-3, low_output=False, step=0.5e-9):
    rise = servo.SETTLE + servo.EDGE / 2
    time, latch = relaxing(rise, rise + servo.WINDOW + 1e-9, tau, initial)
    rows = []
    for instant, difference in zip(time, latch):
        en = SUPPLY if instant >= rise else 0.0
        outp = 0.0 if low_output and instant > rise + 50e-9 else SUPPLY
        rows.append([instant, en, 0.0, outp, SUPPLY, 1.0 + difference, 1.0, 0.2 + trim, 0.2])
    return rows[::int(round(step / STEP))]


def reset_rows(tau, initial, decided=True):
    second = threshold.ONSET + 2 * servo.STEP_HALF
    release = second + threshold.PULSE + threshold.EDGE
    time, latch = relaxing(release, release + servo.WINDOW + 1e-9, tau, initial)
    rows = []
    for instant, difference in zip(time, latch):
        rst = SUPPLY if second <= instant < release else 0.0
        outp = 0.0 if decided and threshold.ONSET + 5e-9 < instant < release else SUPPLY
        rows.append([instant, SUPPLY, rst, outp, SUPPLY, 1.0 + difference, 1.0, 0.2, 0.2])
    return rows


def test_enable_figures_from_a_written_run(tmp_path):
    tau = tau_for(60e-9)
    write_table(tmp_path / "enable.txt", servo.VECTORS, enable_rows(tau, 20e-3))
    figures = servo.enable_settling(tmp_path, SUPPLY)
    assert figures["settle_ns"] == pytest.approx(60.0, rel=0.02)
    assert figures["trim_mv"] == pytest.approx(2.0, abs=1e-6)
    assert figures["fires"] == 0


def test_an_output_falling_after_en_rises_counts_as_a_fire(tmp_path):
    write_table(tmp_path / "enable.txt", servo.VECTORS, enable_rows(10e-9, 20e-3, low_output=True))
    assert servo.enable_settling(tmp_path, SUPPLY)["fires"] == 1


@pytest.mark.parametrize("decided", [True, False])
def test_reset_figures_from_a_written_run(tmp_path, decided):
    tau = tau_for(8e-9)
    write_table(tmp_path / "reset.txt", servo.VECTORS, reset_rows(tau, -20e-3, decided))
    figures = servo.reset_settling(tmp_path, SUPPLY)
    assert figures["settle_ns"] == pytest.approx(8.0, rel=0.02)
    assert figures["decided"] is decided


def test_a_missing_waveform_is_refused(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot read"):
        servo.enable_settling(tmp_path, SUPPLY)
    with pytest.raises(measure.MeasureError, match="cannot read"):
        servo.reset_settling(tmp_path, SUPPLY)


def test_a_garbled_waveform_is_refused(tmp_path):
    write_table(tmp_path / "enable.txt", servo.VECTORS, enable_rows(10e-9, 20e-3))
    lines = (tmp_path / "enable.txt").read_text().splitlines()
    lines[40] = lines[40].replace(lines[40].split()[3], "nan?", 1)
    (tmp_path / "enable.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="expected 9 numbers"):
        servo.enable_settling(tmp_path, SUPPLY)


def test_a_run_without_an_en_rise_is_refused(tmp_path):
    rows = enable_rows(10e-9, 20e-3)
    for row in rows:
        row[1] = 0.0
    write_table(tmp_path / "enable.txt", servo.VECTORS, rows)
    with pytest.raises(measure.MeasureError, match="does not rise"):
        servo.enable_settling(tmp_path, SUPPLY)


def test_a_short_run_is_refused(tmp_path):
    write_table(tmp_path / "enable.txt", servo.VECTORS, enable_rows(10e-9, 20e-3)[:-200])
    with pytest.raises(measure.MeasureError, match="short of"):
        servo.enable_settling(tmp_path, SUPPLY)


# reach and the worst sample

def test_reach_is_the_drop_held_across_the_bias_device(tmp_path):
    current = np.linspace(-servo.SWEEP, servo.SWEEP, 101)
    held = np.clip(current * 1e5, -4e-3, 7e-3)
    rows = [[value, 0.2 + value * 1e6, 0.3 + drop, 0.3] for value, drop in zip(current, held)]
    write_table(tmp_path / "range.txt", servo.RANGE_VECTORS, rows, scale=servo.RANGE_SCALE)
    reach = servo.reach_figures(tmp_path)
    assert (reach.up_mv, reach.down_mv) == (pytest.approx(7.0), pytest.approx(-4.0))


def test_a_sweep_short_of_its_span_is_refused(tmp_path):
    current = np.linspace(-servo.SWEEP / 2, servo.SWEEP, 101)
    rows = [[value, 0.2, 0.3, 0.3] for value in current]
    write_table(tmp_path / "range.txt", servo.RANGE_VECTORS, rows, scale=servo.RANGE_SCALE)
    with pytest.raises(measure.MeasureError, match="sweep covers"):
        servo.reach_figures(tmp_path)


def row(seed, trim_mv, up_mv=5.0, down_mv=-3.0):
    corner = threshold.Corner("tt", "tt", 1.2, 27.0, 100e-9, seed)
    settling = servo.Settling(10.0, 5.0, True, trim_mv, 0.0, 0)
    return servo.Row(corner, settling, servo.Reach(up_mv, down_mv))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_trim_is_the_largest_in_magnitude_in_either_order(order):
    rows = [row(1, 1.5), row(2, -2.5)]
    picked = servo.worst_trim([rows[index] for index in order])
    assert picked.corner.seed == 2


def test_worst_trim_of_nothing_is_refused():
    with pytest.raises(threshold.ThresholdError, match="no rows"):
        servo.worst_trim([])


def test_headroom_reads_the_reach_in_the_trims_own_sense():
    # a positive trim is reached by pulling INN down, a negative one by pushing it up
    assert servo.headroom(row(1, 1.5)) == pytest.approx(0.5)
    assert servo.headroom(row(1, -2.5)) == pytest.approx(0.5)
    assert servo.headroom(row(1, 1.0, up_mv=5.0, down_mv=0.5)) == float("inf")


# the enable deck through ngspice on a stand-in of known time constant

STAND_IN = """* stand-in detector: LP relaxes to VDD through R and C once EN is high and RST low,
* INP sits 2 mV above INN, and INN follows INP through a transconductance
.subckt pulse_detector INP INN OUTP OUTN RST EN IBIAS VDD VSS
Rop outp vdd 1k
Ron outn vdd 1k
Vtrim trim vbn 2m
Rbp inp trim 100k
Rbn inn vbn 100k
Gfollow vbn inn inp vbn 1u
Vvbn vbn vss 0.3
Riref ibias vss 1meg
Rln ln vdd 1
Vlow low vss {vlow}
Rlp lp vdd {resistance}
Clp lp vss 100f
Sen lp low vdd en sw_open
Srst lp low rst vss sw_open
.model sw_open sw vt={vhalf} vh=0 ron=10 roff=1e12
.ends
"""


def stand_in(tmp_path, corner, tau):
    text = (STAND_IN.replace("{vlow}", f"{corner.vdd - 20e-3:g}").replace("{vhalf}", f"{corner.vdd / 2:g}")
            .replace("{resistance}", f"{tau / 100e-15:g}"))
    netlist = tmp_path / "stand_in.spice"
    netlist.write_text(text)
    return threshold.Runner(netlist, tmp_path / "work", PDK_ROOT)


@pytest.mark.parametrize("factor, met", [(0.97, True), (1.03, False)])
def test_enable_deck_on_a_stand_in_matches_its_time_constant(tmp_path, factor, met):
    corner = threshold.load_corners(LIMITS)["tt"]
    tau = tau_for(servo.LIMITS["enable"] * factor)
    runner = stand_in(tmp_path, corner, tau)

    folder = tmp_path / "work" / "enable"
    runner.run_deck(folder, servo.enable_deck(corner, runner.netlist, runner.models), "enable")
    figures = servo.enable_settling(folder, corner.vdd)
    assert figures["settle_ns"] == pytest.approx(tau * math.log(20e-3 / BAND) * 1e9, rel=0.01)
    assert servo.settled(figures["settle_ns"], "enable") is met
    # INN follows a tenth of INP's 2 mV
    assert figures["trim_mv"] == pytest.approx(2.0 * 0.9, rel=1e-3)


def test_range_deck_on_a_stand_in_matches_a_hand_calculation(tmp_path):
    corner = threshold.load_corners(LIMITS)["tt"]
    runner = stand_in(tmp_path, corner, 10e-9)

    folder = tmp_path / "work" / "range"
    runner.run_deck(folder, servo.range_deck(corner, runner.netlist, runner.models), "range")
    reach = servo.reach_figures(folder)
    # 100 nA into INP moves it 10 mV over 100 kOhm, and 1 uS of it into 100 kOhm holds a tenth of that on INN
    assert reach.up_mv == pytest.approx(0.1 * (servo.SWEEP * 100e3 + 2e-3) * 1e3, rel=1e-3)
    assert reach.down_mv == pytest.approx(0.1 * (-servo.SWEEP * 100e3 + 2e-3) * 1e3, rel=1e-3)
