"""trnoise sources of the false-fire deck, sized so that the latch nodes see the noise that .noise predicts."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tiara_sizer import measure

MODES = ("diff", "common")
SPECTRUM_VECTORS = ("onoise_spectrum", "inoise_spectrum")

# .noise sweep of the deck, which the spectra must span
LOWEST_HZ = 1e6
HIGHEST_HZ = 10e9

# the deck's gain elements on its unit (1 V rms a sample) trnoise sources
GAINS = {"diff": "ediff", "common": "ecommon"}

SCRIPT = "trnoise.ngs"
REPORT = "trnoise.txt"
REPORT_NAMES = ("density_diff", "density_common", "noise_rms_diff", "noise_rms_common", "step", "joint")


class NoiseError(Exception):
    pass


@dataclass(frozen=True)
class Spectrum:
    """One .noise run: output density and input-referred density, both in V/rtHz, over frequency."""
    path: Path
    frequency: np.ndarray
    output: np.ndarray
    input_referred: np.ndarray

    @property
    def gain_squared(self) -> np.ndarray:
        return (self.output / self.input_referred) ** 2


@dataclass(frozen=True)
class Sizing:
    density: dict  # mode -> one-sided density of the source, V/rtHz
    noise_rms: dict  # mode -> rms that .noise predicts at that latch output, V
    step: float
    joint: bool = True  # both outputs matched together, or each source sized to its own output

    def gain(self, mode) -> float:
        """Gain on a unit trnoise source of this step that gives the source its density."""
        return self.density[mode] / math.sqrt(2 * self.step)


def spectrum_file(output: str, source: str) -> str:
    return f"noise_{output}_by_{source}.txt"


def read_spectrum(path) -> Spectrum:
    try:
        waves = measure.read_waveforms(path, SPECTRUM_VECTORS, scale="frequency")
    except measure.MeasureError as error:
        raise NoiseError(str(error)) from None
    frequency, output, referred = waves.time, waves["onoise_spectrum"], waves["inoise_spectrum"]
    if frequency[0] > LOWEST_HZ * 1.001 or frequency[-1] < HIGHEST_HZ * 0.999:
        raise NoiseError(f"{waves.path}: spans {frequency[0]:.4g} Hz to {frequency[-1]:.4g} Hz, "
                         f"not {LOWEST_HZ:g} Hz to {HIGHEST_HZ:g} Hz")
    if np.any(output <= 0) or np.any(referred <= 0):
        raise NoiseError(f"{waves.path}: holds a density that is not positive")
    return Spectrum(waves.path, frequency, output, referred)


def read_spectra(folder) -> dict:
    """Every (output, source) spectrum that the deck writes into folder."""
    folder = Path(folder)
    spectra = {(output, source): read_spectrum(folder / spectrum_file(output, source))
               for output in MODES for source in MODES}
    for (output, source), spectrum in spectra.items():
        reference = spectra[(output, MODES[0])]
        if not np.array_equal(spectrum.frequency, reference.frequency):
            raise NoiseError(f"{spectrum.path}: its frequencies differ from {reference.path.name}'s")
        # one output has one noise, whichever source it is referred to
        if not np.allclose(spectrum.output, reference.output, rtol=1e-6, atol=0):
            raise NoiseError(f"{spectrum.path}: its output noise differs from {reference.path.name}'s")
    return spectra


def interpolation_weight(frequency, step):
    """trnoise's linear interpolation between samples shapes its white spectrum by sinc^4(f step)."""
    return np.sinc(frequency * step) ** 4


def size(spectra: dict, step: float) -> Sizing:
    """Source densities that make each latch output's transient variance equal its .noise variance.

    Both sources reach both outputs, so the two variances are a 2 x 2 linear system in the two
    squared densities, with the interpolation-weighted squared gains as its coefficients. A latch
    that is far out of balance (a faulted layout) can leave that system without a positive
    solution. Each source is then sized to its own output alone, which puts more noise on the
    latch than .noise predicts, never less.
    """
    if not step > 0:
        raise NoiseError(f"the trnoise step must be positive, got {step:g}")
    frequency = spectra[(MODES[0], MODES[0])].frequency
    weight = interpolation_weight(frequency, step)

    variance = np.array([np.trapezoid(spectra[(output, MODES[0])].output ** 2, frequency) for output in MODES])
    coupling = np.array([[np.trapezoid(spectra[(output, source)].gain_squared * weight, frequency)
                          for source in MODES] for output in MODES])
    rms = {mode: float(math.sqrt(value)) for mode, value in zip(MODES, variance)}
    try:
        squared = np.linalg.solve(coupling, variance)
    except np.linalg.LinAlgError:
        squared = np.full(2, np.nan)
    if np.all(np.isfinite(squared)) and np.all(squared > 0):
        return Sizing({mode: float(math.sqrt(value)) for mode, value in zip(MODES, squared)}, rms, step)

    alone = variance / np.diag(coupling)
    return Sizing({mode: float(math.sqrt(value)) for mode, value in zip(MODES, alone)}, rms, step, joint=False)


def write(sizing: Sizing, folder):
    """The ngspice script that sets the deck's gains, and the sizing report for the bench's figures."""
    folder = Path(folder)
    lines = ["*ng_script"] + [f"alter {GAINS[mode]} gain = {sizing.gain(mode):.9e}" for mode in MODES]
    (folder / SCRIPT).write_text("\n".join(lines) + "\n")
    report = [f"density_{mode} = {sizing.density[mode]:.9e}" for mode in MODES]
    report += [f"noise_rms_{mode} = {sizing.noise_rms[mode]:.9e}" for mode in MODES]
    report.append(f"step = {sizing.step:.9e}")
    report.append(f"joint = {int(sizing.joint)}")
    (folder / REPORT).write_text("\n".join(report) + "\n")


def run(folder, step: float) -> Sizing:
    """Size from the spectra in folder; a stale script is removed first, so a failure leaves none."""
    folder = Path(folder)
    (folder / SCRIPT).unlink(missing_ok=True)
    sizing = size(read_spectra(folder), step)
    write(sizing, folder)
    return sizing


def read_report(folder) -> dict:
    try:
        values = measure.read_schedule(Path(folder) / REPORT, REPORT_NAMES)
    except measure.MeasureError as error:
        raise NoiseError(str(error)) from None
    bad = [name for name in REPORT_NAMES if name != "joint" and not values[name] > 0]
    if values["joint"] not in (0, 1):
        bad.append("joint")
    if bad:
        raise NoiseError(f"{Path(folder) / REPORT}: {', '.join(bad)} out of range")
    return values
