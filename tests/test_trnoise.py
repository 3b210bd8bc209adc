import math
import re

import numpy as np
import pytest

from support import REPO
from tiara_sizer import cli, trnoise

CASE = REPO / "tests" / "cases" / "false_fire"
STEP = 0.2e-9
FREQUENCY = np.logspace(6, 10, 201)


def write_spectrum(path, frequency, output, referred):
    table = np.column_stack([frequency, output, referred])
    np.savetxt(path, table, fmt="%.12e", header="frequency onoise_spectrum inoise_spectrum", comments="")


def single_pole(folder, level, gain, corner=100e6, cross=1e-4):
    """Spectra of two outputs that each see one source through a single pole, and the other source
    through a gain `cross` times smaller; level[mode] is the output density below the pole."""
    shape = 1 / np.sqrt(1 + (FREQUENCY / corner) ** 2)
    for output in trnoise.MODES:
        out = level[output] * shape
        for source in trnoise.MODES:
            through = gain[output] * shape * (1 if source == output else cross)
            write_spectrum(folder / trnoise.spectrum_file(output, source), FREQUENCY, out, out / through)
    return folder


def hand_integral(frequency, values):
    """Trapezoids in log frequency, a second rule beside the module's trapezoids in frequency."""
    return float(np.trapezoid(values * frequency, np.log(frequency)))


def hand_densities(step, weighted=True):
    """The committed spectra sized by hand: the two variances over a 2 x 2 system, by Cramer's rule."""
    spectra = {(output, source): np.loadtxt(CASE / trnoise.spectrum_file(output, source), skiprows=1)
               for output in trnoise.MODES for source in trnoise.MODES}
    frequency = spectra[("diff", "diff")][:, 0]
    weight = (np.sin(np.pi * frequency * step) / (np.pi * frequency * step)) ** 4 if weighted else 1.0
    variance = [hand_integral(frequency, spectra[(output, "diff")][:, 1] ** 2) for output in trnoise.MODES]
    gain = [[hand_integral(frequency, (spectra[(output, source)][:, 1] / spectra[(output, source)][:, 2]) ** 2
                           * weight) for source in trnoise.MODES] for output in trnoise.MODES]
    determinant = gain[0][0] * gain[1][1] - gain[0][1] * gain[1][0]
    diff = (variance[0] * gain[1][1] - gain[0][1] * variance[1]) / determinant
    common = (gain[0][0] * variance[1] - gain[1][0] * variance[0]) / determinant
    return math.sqrt(diff), math.sqrt(common)


# sizing against hand calculations

def test_single_pole_density_is_the_output_level_over_the_gain(tmp_path):
    # with a step far below the pole the interpolation does not weight, and both integrals share the pole
    single_pole(tmp_path, {"diff": 2e-6, "common": 1e-6}, {"diff": 0.4, "common": 0.25})

    sizing = trnoise.size(trnoise.read_spectra(tmp_path), 1e-15)

    assert sizing.density["diff"] == pytest.approx(2e-6 / 0.4, rel=1e-3)
    assert sizing.density["common"] == pytest.approx(1e-6 / 0.25, rel=1e-3)
    # the pole's noise bandwidth from 1 MHz to 10 GHz
    bandwidth = 100e6 * (math.atan(10e9 / 100e6) - math.atan(1e6 / 100e6))
    assert sizing.noise_rms["diff"] == pytest.approx(2e-6 * math.sqrt(bandwidth), rel=1e-3)


def test_committed_spectra_match_the_hand_integration():
    sizing = trnoise.size(trnoise.read_spectra(CASE), STEP)
    diff, common = hand_densities(STEP)

    assert sizing.density["diff"] == pytest.approx(diff, rel=0.005)
    assert sizing.density["common"] == pytest.approx(common, rel=0.005)


def test_the_hand_integration_tells_a_missing_weight_and_a_wrong_step():
    # the comparison above is tight enough to see each of these mistakes in the sizing
    diff, common = hand_densities(STEP)
    for wrong in (hand_densities(STEP, weighted=False), hand_densities(2 * STEP), hand_densities(STEP / 2)):
        assert abs(wrong[0] / diff - 1) > 0.01 or abs(wrong[1] / common - 1) > 0.01


def test_a_band_cut_at_1_ghz_is_seen():
    spectra = trnoise.read_spectra(CASE)
    full = trnoise.size(spectra, STEP)
    cut = {key: trnoise.Spectrum(spectrum.path, spectrum.frequency[spectrum.frequency <= 1e9],
                                 spectrum.output[spectrum.frequency <= 1e9],
                                 spectrum.input_referred[spectrum.frequency <= 1e9])
           for key, spectrum in spectra.items()}
    partial = trnoise.size(cut, STEP)

    assert abs(partial.density["diff"] / full.density["diff"] - 1) > 0.03


def test_gain_gives_the_density_on_a_unit_source():
    # unit samples of 1 V rms every step, linear between them, have a one-sided density of 2 step V^2/Hz
    sizing = trnoise.Sizing({"diff": 3e-7, "common": 1e-7}, {"diff": 1e-3, "common": 1e-3}, STEP)
    assert sizing.gain("diff") ** 2 * 2 * STEP == pytest.approx((3e-7) ** 2)


def test_crossed_sources_are_solved_together(tmp_path):
    # each source reaches the other output at half its own gain, so the densities are no longer a ratio each
    single_pole(tmp_path, {"diff": 2e-6, "common": 2e-6}, {"diff": 0.4, "common": 0.4}, cross=0.5)

    sizing = trnoise.size(trnoise.read_spectra(tmp_path), 1e-15)

    assert sizing.joint
    # d^2 + c^2 / 4 = c^2 + d^2 / 4 = (2e-6 / 0.4)^2, so d = c = 5e-6 / sqrt(1.25)
    assert sizing.density["diff"] == pytest.approx(5e-6 / math.sqrt(1.25), rel=1e-3)
    assert sizing.density["common"] == pytest.approx(5e-6 / math.sqrt(1.25), rel=1e-3)


def test_without_a_positive_joint_solution_each_source_is_sized_alone(tmp_path):
    # the common-mode output sees the differential source as strongly as its own, but carries less noise
    single_pole(tmp_path, {"diff": 2e-6, "common": 1e-7}, {"diff": 0.4, "common": 0.4}, cross=1.0)

    sizing = trnoise.size(trnoise.read_spectra(tmp_path), 1e-15)

    assert not sizing.joint
    assert sizing.density["diff"] == pytest.approx(2e-6 / 0.4, rel=1e-3)
    assert sizing.density["common"] == pytest.approx(1e-7 / 0.4, rel=1e-3)


# refused inputs

@pytest.fixture
def spectra_folder(tmp_path):
    return single_pole(tmp_path, {"diff": 2e-6, "common": 1e-6}, {"diff": 0.4, "common": 0.25})


def test_missing_spectrum_is_refused(spectra_folder):
    (spectra_folder / trnoise.spectrum_file("common", "diff")).unlink()
    with pytest.raises(trnoise.NoiseError, match="noise_common_by_diff.txt: cannot read"):
        trnoise.read_spectra(spectra_folder)


def test_empty_spectrum_is_refused(spectra_folder):
    (spectra_folder / trnoise.spectrum_file("diff", "diff")).write_text("")
    with pytest.raises(trnoise.NoiseError, match="empty"):
        trnoise.read_spectra(spectra_folder)


def test_garbled_line_is_refused(spectra_folder):
    path = spectra_folder / trnoise.spectrum_file("diff", "common")
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(trnoise.NoiseError, match=":41: expected 3 numbers"):
        trnoise.read_spectra(spectra_folder)


def test_wrong_vectors_are_refused(spectra_folder):
    path = spectra_folder / trnoise.spectrum_file("diff", "diff")
    path.write_text(path.read_text().replace("inoise_spectrum", "onoise_total", 1))
    with pytest.raises(trnoise.NoiseError, match="header is frequency onoise_spectrum onoise_total"):
        trnoise.read_spectra(spectra_folder)


def test_truncated_sweep_is_refused(tmp_path):
    path = tmp_path / "spectrum.txt"
    short = FREQUENCY[FREQUENCY <= 2e9]
    write_spectrum(path, short, np.full_like(short, 1e-6), np.full_like(short, 1e-5))
    with pytest.raises(trnoise.NoiseError, match="not 1e\\+06 Hz to 1e\\+10 Hz"):
        trnoise.read_spectrum(path)


def test_zero_density_is_refused(tmp_path):
    path = tmp_path / "spectrum.txt"
    write_spectrum(path, FREQUENCY, np.zeros_like(FREQUENCY), np.full_like(FREQUENCY, 1e-5))
    with pytest.raises(trnoise.NoiseError, match="not positive"):
        trnoise.read_spectrum(path)


def test_spectra_on_other_frequencies_are_refused(spectra_folder):
    path = spectra_folder / trnoise.spectrum_file("common", "common")
    table = np.loadtxt(path, skiprows=1)
    table[1:-1, 0] *= 1.01
    write_spectrum(path, table[:, 0], table[:, 1], table[:, 2])
    with pytest.raises(trnoise.NoiseError, match="frequencies differ"):
        trnoise.read_spectra(spectra_folder)


def test_one_output_with_two_noises_is_refused(spectra_folder):
    path = spectra_folder / trnoise.spectrum_file("diff", "common")
    table = np.loadtxt(path, skiprows=1)
    write_spectrum(path, table[:, 0], table[:, 1] * 1.01, table[:, 2])
    with pytest.raises(trnoise.NoiseError, match="output noise differs"):
        trnoise.read_spectra(spectra_folder)


# the command that the deck calls

def test_command_writes_the_script_and_the_report(spectra_folder, capsys):
    status = cli.main(["trnoise", "--step", "2e-10", "--dir", str(spectra_folder)])

    assert status == 0, capsys.readouterr().err
    script = (spectra_folder / trnoise.SCRIPT).read_text().splitlines()
    assert script[0] == "*ng_script"
    gains = {name: float(value) for name, value in (re.fullmatch(r"alter (\w+) gain = (\S+)", line).groups()
                                                     for line in script[1:])}
    report = trnoise.read_report(spectra_folder)
    assert report["step"] == pytest.approx(2e-10)
    for mode, name in trnoise.GAINS.items():
        assert gains[name] == pytest.approx(report[f"density_{mode}"] / math.sqrt(4e-10), rel=1e-6)
    # the pole's tail above 1 GHz is weighted down a little, so the densities sit a little above the ratios
    assert 1 < report["density_diff"] / 5e-6 < 1.03
    assert 1 < report["density_common"] / 4e-6 < 1.03


def test_command_failure_leaves_no_script(spectra_folder, capsys):
    (spectra_folder / trnoise.SCRIPT).write_text("*ng_script\nalter ediff gain = 1\n")
    (spectra_folder / trnoise.spectrum_file("diff", "diff")).write_text("frequency onoise_spectrum\n")

    status = cli.main(["trnoise", "--step", "2e-10", "--dir", str(spectra_folder)])

    assert status == 1
    assert "noise_diff_by_diff.txt: header is" in capsys.readouterr().err
    assert not (spectra_folder / trnoise.SCRIPT).exists()


def test_report_with_a_missing_figure_is_refused(tmp_path):
    (tmp_path / trnoise.REPORT).write_text("density_diff = 1e-7\ndensity_common = 1e-7\nstep = 2e-10\njoint = 1\n")
    with pytest.raises(trnoise.NoiseError, match="missing noise_rms_diff, noise_rms_common"):
        trnoise.read_report(tmp_path)


def test_report_with_joint_out_of_range_is_refused(tmp_path):
    (tmp_path / trnoise.REPORT).write_text("density_diff = 1e-7\ndensity_common = 1e-7\nnoise_rms_diff = 1e-3\n"
                                           "noise_rms_common = 1e-3\nstep = 2e-10\njoint = 2\n")
    with pytest.raises(trnoise.NoiseError, match="joint out of range"):
        trnoise.read_report(tmp_path)
