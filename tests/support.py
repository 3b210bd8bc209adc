import os
import re
from pathlib import Path

from tiara_sizer import threshold, topology

REPO = Path(__file__).resolve().parents[1]
DESIGN = REPO / "designs" / "pulse_detector.toml"
FIRST_CUT = REPO / "tests" / "cases" / "first_cut.toml"
STUDY = sorted((REPO / "designs" / "study").glob("*.toml"))
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

VALID_DEVICE = {"w": "1.0", "l": "0.5", "fingers": "1", "multiplier": "1"}


def design_text(detector=None, devices=None, extra_devices=()):
    """TOML for a valid design; an override value of None drops that key or device."""
    detector_values = {"cell": '"pulse_detector"', "topology": '"first_cut"', "ibias_na": "100"}
    detector_values.update(detector or {})
    devices = devices or {}

    lines = ["[detector]"]
    lines += [f"{key} = {value}" for key, value in detector_values.items() if value is not None]

    for name in [connection.name for connection in topology.FIRST_CUT.devices] + list(extra_devices):
        overrides = devices.get(name, {})
        if overrides is None:
            continue
        fields = dict(VALID_DEVICE)
        fields.update(overrides)
        lines.append("")
        lines.append(f"[devices.{name}]")
        lines += [f"{key} = {value}" for key, value in fields.items() if value is not None]
    return "\n".join(lines) + "\n"


def write_design(folder: Path, text: str) -> Path:
    path = folder / "design.toml"
    path.write_text(text)
    return path


def bench_run(deck_name, netlist: Path, folder: Path, corner="tt", edit=lambda text: text):
    """One of the project's bench decks at a corner of the limits file, on the given netlist, in plain ngspice.

    The models, temperature and parameters that sign-off would add go under the title line, and
    $ROOT is the repository, as sign-off gives it.
    """
    found = threshold.load_corners(REPO / "signoff" / "pulse_detector.limits.toml")[corner]
    simulator = threshold.Simulator(PDK_ROOT)
    title, body = edit((REPO / "benches" / deck_name).read_text()).split("\n", 1)
    lines = [title, *threshold.header(found, simulator.models), f".include {netlist}", body.replace("$ROOT", str(REPO))]
    simulator.run_deck(folder, "\n".join(lines), "run")
    return found


def bench_checks(deck_name, netlist: Path, folder: Path, replacements, count, corner="tt"):
    """bench_run with each (old, new) pair of replacements made in the deck, where old must stand exactly once,
    and the count 'check_NAME = number' lines that the added measures print, as numbers by name."""
    def edit(text):
        for old, new in replacements:
            assert text.count(old) == 1, old
            text = text.replace(old, new)
        return text

    bench_run(deck_name, netlist, folder, corner, edit)
    log = (folder / "run.log").read_text()
    checks = {name: float(value) for name, value in re.findall(r"^(check_\w+) = (\S+)$", log, re.MULTILINE)}
    assert len(checks) == count, log
    return checks
