import math

import numpy as np
import pytest

from tiara_sizer import cli, false_fire, measure, trnoise

SUPPLY = 1.2
OPEN = 101.1e-9
WINDOW = 2e-6
STOP = OPEN + WINDOW
STEP = 0.2e-9
IDLE = 1.185
TRIP = 0.895
EDGE = 50e-12


def write_table(path, scale, values, columns):
    rows = np.column_stack([values, *columns.values()])
    np.savetxt(path, rows, fmt="%.12e", header=" ".join([scale, *columns]), comments="")


def sweep(folder, name, node, output, trip=TRIP):
    # the output rises through VDD/2 over 10 mV, exactly at the trip level
    level = np.arange(0, SUPPLY + 0.5e-3, 1e-3)
    rising = np.clip((level - trip) / 0.01 + 0.5, 0, 1) * SUPPLY
    write_table(folder / name, "v-sweep", level, {node: level, output: rising})


def source(time, density, scale):
    """A triangle with the rms of a unit trnoise scaled to the density, times scale."""
    rms = math.sqrt(2 / 3) * density / math.sqrt(2 * STEP) * scale
    wave = rms * math.sqrt(3) * np.choose(np.arange(time.size) % 4, [0, 1, 0, -1])
    return np.where(time < OPEN, 0.0, wave)


def run(folder, outp_low=(), outn_low=(), dip_lp=0.0, dip_ln=0.0, noise=1e-3, trip=(TRIP, TRIP), end=STOP,
        lp_down=False, report=True, source_scale=1.0):
    """A false-fire run: each output is low over its spans, and the latch nodes carry opposite triangles
    of the given rms from 1 ns into the window, with one sample in the window's middle lower by a dip."""
    time = np.arange(0, end + 1.5 * STEP, STEP)
    # a triangle of amplitude a has an rms of a / sqrt(3); LP's troughs fall on every fourth sample, LN's
    # two samples later, and each dip on a trough
    index = np.arange(time.size)
    triangle = noise * math.sqrt(3) * np.choose(index % 4, [1, 0, -1, 0])
    triangle[time < OPEN + 1e-9] = 0
    middle = int(round((OPEN + WINDOW / 2) / STEP / 4)) * 4
    lp = IDLE - triangle
    ln = IDLE + triangle
    lp[middle] -= dip_lp
    ln[middle + 2] -= dip_ln
    if lp_down:
        lp[time > 40e-9] = 0.01
    outputs = {}
    for name, spans in (("v(outp)", outp_low), ("v(outn)", outn_low)):
        value = np.full_like(time, SUPPLY)
        for start, stop in spans:
            value[(time >= start) & (time <= stop)] = 0.0
        outputs[name] = value
    sources = {"v(noise_diff)": source(time, 2.5e-7, source_scale), "v(noise_common)": source(time, 1.4e-7, 1.0)}
    write_table(folder / "false_fire.txt", "time", time, {**outputs, "v(xdut.lp)": lp, "v(xdut.ln)": ln, **sources})
    (folder / "schedule.txt").write_text(f"supply = {SUPPLY}\nopen = {OPEN}\nwindow = {WINDOW}\n")
    sweep(folder, "trip_lp.txt", "v(xdut.lp)", "v(outp)", trip[0])
    sweep(folder, "trip_ln.txt", "v(xdut.ln)", "v(outn)", trip[1])
    if report:
        (folder / trnoise.REPORT).write_text(
            "density_diff = 2.5e-07\ndensity_common = 1.4e-07\nnoise_rms_diff = 2e-03\nnoise_rms_common = 1e-03\n"
            f"step = {STEP}\njoint = 1\n")
    return folder


# fires

def test_quiet_window_has_no_fire(tmp_path):
    result = false_fire.figures(run(tmp_path))
    assert result["fires"] == 0


def test_output_low_before_the_window_opens_is_a_fire(tmp_path):
    # fell during the settling and stayed low, so no edge lies inside the window
    result = false_fire.figures(run(tmp_path, outp_low=[(40e-9, STOP + 1e-9)]))
    assert result["fires"] == 1


def test_every_fall_inside_the_window_counts(tmp_path):
    result = false_fire.figures(run(tmp_path, outp_low=[(500e-9, 600e-9), (900e-9, 950e-9)],
                                    outn_low=[(1500e-9, STOP + 1e-9)]))
    assert result["fires"] == 3


def test_low_at_the_opening_and_a_later_fall_count_twice(tmp_path):
    result = false_fire.figures(run(tmp_path, outn_low=[(50e-9, 200e-9), (300e-9, 310e-9)]))
    assert result["fires"] == 2


def test_a_fall_just_inside_the_window_counts_and_one_just_past_does_not(tmp_path):
    assert false_fire.figures(run(tmp_path, outp_low=[(STOP - 1e-9, STOP + 5e-9)], end=STOP + 10e-9))["fires"] == 1
    assert false_fire.figures(run(tmp_path, outp_low=[(STOP + 1e-9, STOP + 5e-9)], end=STOP + 10e-9))["fires"] == 0


def test_a_dip_that_does_not_reach_vdd_over_2_is_no_fire(tmp_path):
    result = false_fire.figures(run(tmp_path, dip_lp=0.2))
    assert result["fires"] == 0
    assert result["fall_lp_mv"] == pytest.approx(200 + math.sqrt(3), abs=0.01)


# the margin against the trip fall

def test_falls_and_trip_falls_of_each_node(tmp_path):
    result = false_fire.figures(run(tmp_path, dip_lp=0.05, dip_ln=0.02, trip=(0.9, 0.88)))

    # the triangle's own peak adds sqrt(3) mV to each dip
    assert result["fall_lp_mv"] == pytest.approx(50 + math.sqrt(3), abs=0.01)
    assert result["fall_ln_mv"] == pytest.approx(20 + math.sqrt(3), abs=0.01)
    assert result["trip_fall_lp_mv"] == pytest.approx((IDLE - 0.9) * 1e3, abs=0.01)
    assert result["trip_fall_ln_mv"] == pytest.approx((IDLE - 0.88) * 1e3, abs=0.01)


@pytest.mark.parametrize("worse", ["lp", "ln"])
def test_margin_is_the_worse_node(tmp_path, worse):
    dips = {"lp": 0.0, "ln": 0.0}
    dips[worse] = 0.1
    result = false_fire.figures(run(tmp_path, dip_lp=dips["lp"], dip_ln=dips["ln"]))
    assert result["margin_mv"] == pytest.approx((IDLE - TRIP - 0.1) * 1e3 - math.sqrt(3), abs=0.02)


@pytest.mark.parametrize("lower", ["lp", "ln"])
def test_margin_in_sigma_is_the_lower_trip_fall_over_the_node_sigma(tmp_path, lower):
    trips = {"lp": TRIP, "ln": TRIP}
    trips[lower] = TRIP + 0.1
    result = false_fire.figures(run(tmp_path, trip=(trips["lp"], trips["ln"])))
    # sigma of each node from the report: 1 mV of common mode and half of 2 mV of difference
    assert result["margin_sigma"] == pytest.approx((IDLE - TRIP - 0.1) / math.sqrt(2e-6), rel=1e-6)


def test_a_fired_node_prints_a_negative_margin(tmp_path):
    # a node already down at the opening is measured from where it sits
    result = false_fire.figures(run(tmp_path, outp_low=[(40e-9, STOP + 1e-9)], lp_down=True))
    assert result["trip_fall_lp_mv"] < 0
    assert result["margin_mv"] < 0


# noise reached against .noise

def test_rms_reached_against_the_report(tmp_path):
    result = false_fire.figures(run(tmp_path, noise=1e-3))

    # LP and LN carry opposite triangles: 2 mV rms apart, no common mode at all
    assert result["rms_diff_uv"] == pytest.approx(2000, rel=1e-3)
    assert result["rms_ratio_diff"] == pytest.approx(1.0, rel=1e-3)
    assert result["rms_common_uv"] == pytest.approx(0, abs=1e-3)
    assert result["rms_lp_uv"] == pytest.approx(1000, rel=1e-3)
    assert result["density_diff_nv"] == pytest.approx(250)
    assert result["noise_rms_common_uv"] == pytest.approx(1000)


def test_window_rms_is_exact_for_straight_segments():
    # a ramp from -1 to 1 has an rms of 1 / sqrt(3) about its mean, whatever its sampling
    time = np.array([0.0, 0.3, 1.0])
    values = np.array([-1.0, -0.4, 1.0])
    assert false_fire.window_rms(time, values, 0.0, 1.0) == pytest.approx(1 / math.sqrt(3), rel=1e-9)
    assert false_fire.window_rms(time, values + 5, 0.0, 1.0) == pytest.approx(1 / math.sqrt(3), rel=1e-9)
    # half the ramp, cut between samples
    assert false_fire.window_rms(time, values, 0.5, 1.0) == pytest.approx(0.5 / math.sqrt(3), rel=1e-9)


# refused runs

def test_missing_report_is_refused(tmp_path):
    with pytest.raises(measure.MeasureError, match="trnoise.txt: cannot read"):
        false_fire.figures(run(tmp_path, report=False))


def test_missing_trip_sweep_is_refused(tmp_path):
    (run(tmp_path) / "trip_ln.txt").unlink()
    with pytest.raises(measure.MeasureError, match="trip_ln.txt: cannot read"):
        false_fire.figures(tmp_path)


def test_trip_sweep_where_the_output_never_rises_is_refused(tmp_path):
    with pytest.raises(measure.MeasureError, match="passes VDD/2 0 times"):
        false_fire.figures(run(tmp_path, trip=(TRIP, 1.5)))


def test_trip_sweep_with_the_output_high_from_the_start_is_refused(tmp_path):
    with pytest.raises(measure.MeasureError, match="already high"):
        false_fire.figures(run(tmp_path, trip=(-0.1, TRIP)))


def test_garbled_waveforms_are_refused(tmp_path):
    path = run(tmp_path) / "false_fire.txt"
    lines = path.read_text().splitlines()
    lines[2000] = lines[2000][:20]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="false_fire.txt:2001: expected 7 numbers"):
        false_fire.figures(tmp_path)


def test_run_that_stops_inside_the_window_is_refused(tmp_path):
    with pytest.raises(measure.MeasureError, match="is not inside the run"):
        false_fire.figures(run(tmp_path, end=STOP - 100e-9))


@pytest.mark.parametrize("scale", [0.85, 1.15])
def test_a_source_off_its_density_is_refused(tmp_path, scale):
    with pytest.raises(measure.MeasureError, match="the diff noise source carried"):
        false_fire.figures(run(tmp_path, source_scale=scale))


@pytest.mark.parametrize("scale", [0.95, 1.05])
def test_a_source_near_its_density_is_taken(tmp_path, scale):
    assert false_fire.figures(run(tmp_path, source_scale=scale))["fires"] == 0


def test_measure_command_prints_the_figures(tmp_path, capsys):
    status = cli.main(["measure", "false_fire", "--dir", str(run(tmp_path, outp_low=[(500e-9, 600e-9)]))])
    assert status == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "fires = 1"
    assert any(line.startswith("margin_sigma = ") for line in lines)
