import os
import shutil
import subprocess

import pytest

from support import DESIGN, PDK_ROOT
from tiara_sizer import design, schematic

RCFILE = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"


def run_xschem(folder, *arguments):
    """xschem in batch mode in folder, with the kit's rc file and a fresh HOME."""
    program = shutil.which("xschem")
    assert program, "xschem is not on PATH"
    assert RCFILE.is_file(), f"{RCFILE} not found; set PDK_ROOT"

    # xschem in batch mode stops unless HOME/.xschem exists
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, HOME=str(home), PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    result = subprocess.run(
        [program, "-q", "-x", "--rcfile", str(RCFILE), *arguments],
        cwd=folder, env=environment, stdin=subprocess.DEVNULL,
        capture_output=True, text=True, timeout=120,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return result


def netlist_schematic(folder, path, source):
    """The design file's schematic written under folder/xschem and netlisted there by xschem; returns the netlist."""
    out = folder / "xschem"
    schematic.write(design.load(path), out, source)
    run_xschem(folder, "-n", "-s", "--tcl", "set top_is_subckt 1; set undo_type memory", "-o", str(out),
               str(out / "pulse_detector.sch"))
    return out / "pulse_detector.spice"


@pytest.fixture
def xschem(tmp_path):
    return lambda *arguments: run_xschem(tmp_path, *arguments)


@pytest.fixture(scope="session")
def schematic_netlist():
    """netlist_schematic, for tests and module fixtures that simulate a design's schematic."""
    return netlist_schematic


@pytest.fixture(scope="session")
def design_netlist(tmp_path_factory):
    """The committed design's schematic netlist, written once for every test that simulates it."""
    return netlist_schematic(tmp_path_factory.mktemp("design"), DESIGN, "designs/pulse_detector.toml")
