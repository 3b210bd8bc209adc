"""Step and burst thresholds of a design, by bisection on ngspice runs of the bench conditions.

A probe runs one stimulus of one sign at one amplitude and reports whether the correct
output fell in time and held. The bisection first probes a coarse grid over the whole
range and records every band where a decided amplitude is followed by one that is not,
then halves the bracket above the largest failing grid point.
"""

import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from tiara_sizer import burst, design, measure, netlist

LOWEST = 1e-3
HIGHEST = 960e-3
RESOLUTION = 0.5e-3
GRID = (1e-3, 2e-3, 4e-3, 8e-3, 16e-3, 32e-3, 64e-3, 128e-3, 240e-3, 360e-3, 480e-3, 720e-3, 960e-3)

KINDS = ("step", "burst")
SIGNS = ("pos", "neg")

# decision limits
LIMITS = {"step": 20e-9, "burst": 3e-9}

# bench timing
SETTLE = 100e-9
PULSE = 1e-9
EDGE = 50e-12
WINDOW = 20e-9
HOLD = 50e-9
ONSET = SETTLE + PULSE + 2 * EDGE

VECTORS = ("v(outp)", "v(outn)", "v(xdut.lp)", "v(xdut.ln)")

# source resistors and coupling from sp and sn, the detector and its output loads
BENCH = (
    "Rsp sp ap 1k",
    "Rsn sn an 1k",
    "Cp ap inp 1p",
    "Cn an inn 1p",
    "",
    "Xdut inp inn outp outn rst en ibias vdd 0 pulse_detector",
    "Cloadp outp 0 5f",
    "Cloadn outn 0 5f",
)

# enabled, one reset at the start and no input: the idle detector in its bench
IDLE = (
    "Ven en 0 {vdd}",
    f"Vrst rst 0 pulse(0 {{vdd}} 0 {EDGE:g} {EDGE:g} {PULSE:g} 1)",
    "Vsp sp 0 0",
    "Vsn sn 0 0",
    *BENCH,
)

# one thread a run, and wrdata with enough digits that the short steps of a tight reltol stay apart
RUN_SETTINGS = ("set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12")

PASSED = "decided"
IDLE_FIRE = "an output was already low at onset"


class ThresholdError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    iref: float
    seed: int | None = None

    @property
    def label(self) -> str:
        return self.name if self.seed is None else f"{self.name}_sample_{self.seed}"


@dataclass(frozen=True)
class Outcome:
    passed: bool
    reason: str
    decision_ns: float


@dataclass(frozen=True)
class Threshold:
    """A bisection's result: volts when found, else the state that stands in for it."""
    state: str  # found, below, above or idle
    volts: float | None = None
    reason: str = ""
    # (decided, not decided) amplitude pairs of the grid where the response is not monotonic
    bands: tuple = ()

    @property
    def rank(self):
        order = {"below": 0, "found": 1, "above": 2, "idle": 3}
        return order[self.state], self.volts or 0.0

    def text(self) -> str:
        if self.state == "found":
            value = f"{self.volts * 1e3:.1f} mV"
        elif self.state == "below":
            value = f"{LOWEST * 1e3:g} mV or less"
        elif self.state == "above":
            value = f"above {HIGHEST * 1e3:g} mV"
        else:
            return "fires at idle"
        for decided, missed in self.bands:
            value += f", decided at {decided * 1e3:g} but not {missed * 1e3:g} mV"
        return value


def worse(first: Threshold, second: Threshold) -> Threshold:
    return second if second.rank > first.rank else first


def bisect(probe, lowest=LOWEST, highest=HIGHEST, resolution=RESOLUTION, grid=GRID) -> Threshold:
    """Smallest amplitude from which probe(amplitude) passes on every grid point above, to within resolution."""
    points = sorted({*grid, lowest, highest})
    if points[0] != lowest or points[-1] != highest:
        raise ThresholdError(f"the grid runs outside {lowest} to {highest}")

    outcomes = {}
    for amplitude in reversed(points):
        outcome = probe(amplitude)
        if outcome.reason == IDLE_FIRE:
            return Threshold("idle", reason=outcome.reason)
        outcomes[amplitude] = outcome
    bands = tuple((lower, higher) for lower, higher in zip(points, points[1:])
                  if outcomes[lower].passed and not outcomes[higher].passed)

    failing = [amplitude for amplitude, outcome in outcomes.items() if not outcome.passed]
    if not failing:
        return Threshold("below", reason=outcomes[lowest].reason)
    if max(failing) == highest:
        return Threshold("above", reason=outcomes[highest].reason, bands=bands)

    failing = max(failing)
    passing = min(amplitude for amplitude in points if amplitude > failing)
    while passing - failing > resolution:
        middle = (failing + passing) / 2
        outcome = probe(middle)
        if outcome.reason == IDLE_FIRE:
            return Threshold("idle", reason=outcome.reason)
        outcomes[middle] = outcome
        if outcome.passed:
            passing = middle
        else:
            failing = middle
    return Threshold("found", passing, outcomes[passing].reason, bands)


# corners

def load_corners(path) -> dict:
    path = Path(path)
    data = design.read_toml(path, ThresholdError)

    corners = {}
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            float(entry["params"]["iref"]))
        except (KeyError, TypeError, ValueError) as error:
            raise ThresholdError(f"{path}: a corner lacks name, process, vdd, temp or params.iref ({error})") from None
        corners[corner.name] = corner
    if not corners:
        raise ThresholdError(f"{path}: no corners")
    return corners


def header(corner: Corner, models: Path) -> list[str]:
    library = models / "models" / "cornerMOSlv.lib"
    if corner.seed is None:
        lines = [f".lib {library} mos_{corner.process}"]
    else:
        if corner.process != "tt":
            raise ThresholdError(f"mismatch samples run at tt only, not at {corner.name}")
        lines = [f".lib {library} mos_tt_mismatch", f".option seed={corner.seed}"]
    return lines + [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g} iref={corner.iref:g}"]


# decks

def preamble(title, corner: Corner, netlist: Path, models: Path) -> list[str]:
    """Title, models, the detector's netlist and its supply and reference current."""
    return [f"* {title}", *header(corner, models), f".include {netlist}", "",
            "Vdd vdd 0 {vdd}", "Iref vdd ibias {iref}"]


def deck_text(corner: Corner, netlist: Path, models: Path, kind: str, sign: str, amplitude: float,
              vectors=VECTORS) -> str:
    if kind not in KINDS or sign not in SIGNS:
        raise ThresholdError(f"unknown stimulus {kind} {sign}")
    signed = amplitude if sign == "pos" else -amplitude
    stop = ONSET + HOLD

    if kind == "burst":
        unit = [
            ".subckt unit_burst out delay=0",
            "Vburst out 0 pwl(",
            *burst.pwl_lines(),
            "+ ) td={delay}",
            ".ends",
            f"Xunit unit unit_burst delay={ONSET:g}",
        ]
    else:
        unit = [f"Vunit unit 0 pwl(0 0 {ONSET:g} 0 {ONSET + EDGE:g} 1)"]

    lines = [
        *preamble(f"{kind} threshold probe, {sign} sign, {amplitude * 1e3:g} mV at {corner.label}",
                  corner, netlist, models),
        "Ven en 0 {vdd}",
        f"Vrst rst 0 pulse(0 {{vdd}} 0 {EDGE:g} {EDGE:g} {PULSE:g} 1)",
        "",
        *unit,
        f"Bsp sp 0 V = {signed / 2:.6g} * v(unit)",
        "Esn sn 0 sp 0 -1",
        *BENCH,
        "",
        ".control",
        *RUN_SETTINGS,
        f"tran 100p {stop:g}",
        f"wrdata probe.txt {' '.join(vectors)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_probe(folder, vectors=VECTORS) -> measure.Waveforms:
    """A probe's waveforms, refused when the run stops before the end of its hold."""
    waves = measure.read_waveforms(Path(folder) / "probe.txt", vectors)
    stop = ONSET + HOLD
    if waves.time[-1] < stop * (1 - 1e-6):
        raise ThresholdError(f"{folder}: the run ends at {waves.time[-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    return waves


def read_outcome(folder, kind: str, sign: str, vdd: float) -> Outcome:
    waves = read_probe(folder)
    decision = measure.decide(waves, sign, ONSET, WINDOW, vdd, waves.time[-1], "end of the run")
    if decision.reason == IDLE_FIRE:
        return Outcome(False, IDLE_FIRE, decision.decision_ns)
    if not decision.polarity_ok:
        return Outcome(False, decision.reason, decision.decision_ns)
    if decision.decision_ns > LIMITS[kind] * 1e9:
        return Outcome(False, f"decided in {decision.decision_ns:.3f} ns", decision.decision_ns)
    return Outcome(True, PASSED, decision.decision_ns)


class Simulator:
    """ngspice with the kit's models, one run folder, process and thread a deck."""

    def __init__(self, pdk_root=None):
        self.pdk_root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
        self.models = self.pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice"
        if not (self.models / ".spiceinit").is_file():
            raise ThresholdError(f"{self.models / '.spiceinit'} not found, set PDK_ROOT")
        if not shutil.which("ngspice"):
            raise ThresholdError("ngspice is not on PATH")

    def run_deck(self, folder: Path, text: str, name: str = "probe"):
        run_deck(folder, text, name, self.pdk_root)


class Runner(Simulator):
    """Runs probes of one design in numbered folders."""

    def __init__(self, netlist, work, pdk_root=None):
        super().__init__(pdk_root)
        self.netlist = Path(netlist).resolve()
        self.work = Path(work)
        if not self.netlist.is_file():
            raise ThresholdError(f"{self.netlist} not found")

    def probe(self, corner: Corner, kind: str, sign: str, amplitude: float) -> Outcome:
        folder = self.work / corner.label / f"{kind}_{sign}_{amplitude * 1e6:.0f}uv"
        self.run_deck(folder, deck_text(corner, self.netlist, self.models, kind, sign, amplitude))
        try:
            return read_outcome(folder, kind, sign, corner.vdd)
        except measure.MeasureError as error:
            raise ThresholdError(f"{folder}: {error}") from None


def run_deck(folder: Path, text: str, name: str, pdk_root: Path):
    """Run one deck in a fresh folder, one ngspice process on one thread."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / f"{name}.sp").write_text(text)
    shutil.copy(Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")

    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(pdk_root), OMP_NUM_THREADS="1")
    with (folder / f"{name}.log").open("w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                                stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ThresholdError(f"{folder}: ngspice exited with {result.returncode}, see {name}.log")


@dataclass(frozen=True)
class Row:
    corner: Corner
    thresholds: dict  # (kind, sign) -> Threshold

    def worst(self, kind: str) -> Threshold:
        return worse(self.thresholds[(kind, "pos")], self.thresholds[(kind, "neg")])


def measure_all(runner: Runner, corners, jobs: int) -> list[Row]:
    """Every bisection of every corner, spread over jobs workers."""
    tasks = [(corner, kind, sign) for corner in corners for kind in KINDS for sign in SIGNS]

    def one(task):
        corner, kind, sign = task
        return bisect(lambda amplitude: runner.probe(corner, kind, sign, amplitude))

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = list(pool.map(one, tasks))

    rows = []
    for corner in corners:
        found = {(kind, sign): result for (task_corner, kind, sign), result in zip(tasks, results)
                 if task_corner == corner}
        rows.append(Row(corner, found))
    return rows


def worst(rows, kind: str) -> Row:
    """The row whose worse sign is the worst of all, the first of equals."""
    if not rows:
        raise ThresholdError("no rows to pick the worst from")
    found = rows[0]
    for row in rows[1:]:
        if row.worst(kind).rank > found.worst(kind).rank:
            found = row
    return found


def table(rows, signal_path=()) -> str:
    columns = ("corner", "step pos", "step neg", "step worse", "burst pos", "burst neg", "burst worse")
    lines = []
    for row in rows:
        cells = [row.corner.label]
        for kind in KINDS:
            cells += [row.thresholds[(kind, "pos")].text(), row.thresholds[(kind, "neg")].text(),
                      row.worst(kind).text()]
        lines.append(cells)

    text = [measure.text_table(columns, lines), ""]
    for kind in KINDS:
        row = worst(rows, kind)
        text.append(f"worst {kind}: {row.worst(kind).text()} at {row.corner.label}")
    text.append(model_line(signal_path))
    return "\n".join(text)


def model_line(signal_path) -> str:
    if signal_path:
        options = " ".join(line for line in netlist.NQS_OPTIONS if line.startswith(".option"))
        return f"model: non-quasi-static (rfmode=1) on {', '.join(signal_path)}, quasi-static elsewhere ({options})"
    return "model: quasi-static on every device"


def default_jobs() -> int:
    return max(1, (os.cpu_count() or 2) - 1)
