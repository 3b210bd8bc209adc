import os
import shutil
import subprocess

import pytest

from support import DESIGN, PDK_ROOT
from tiara_sizer import design, schematic, topology

RCFILE = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"


@pytest.fixture
def xschem(tmp_path):
    """Run xschem in batch mode with the kit's rc file and a fresh HOME."""
    program = shutil.which("xschem")
    assert program, "xschem is not on PATH"
    assert RCFILE.is_file(), f"{RCFILE} not found; set PDK_ROOT"

    # xschem in batch mode stops unless HOME/.xschem exists
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    environment = dict(os.environ, HOME=str(home), PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))

    def run(*arguments):
        result = subprocess.run(
            [program, "-q", "-x", "--rcfile", str(RCFILE), *arguments],
            cwd=tmp_path, env=environment, stdin=subprocess.DEVNULL,
            capture_output=True, text=True, timeout=120,
        )
        assert result.returncode == 0, result.stdout + result.stderr
        return result
    return run


def test_xschem_netlists_the_schematic(tmp_path, xschem):
    loaded = design.load(DESIGN)
    out = tmp_path / "xschem"
    schematic.write(loaded, out, "designs/pulse_detector.toml")

    # xschem keeps only the last --tcl, so both settings go in one
    xschem("-n", "-s", "--tcl", "set top_is_subckt 1; set undo_type memory",
           "-o", str(out), str(out / "pulse_detector.sch"))

    netlist = (out / "pulse_detector.spice").read_text()
    lines = netlist.splitlines()
    assert "IS MISSING" not in netlist

    assert f".subckt pulse_detector {' '.join(topology.PORTS)}" in lines
    assert lines[-1] == ".ends"

    expected = sorted(
        f"XM{device.name} {device.drain} {device.gate} {device.source} {device.bulk} sg13_lv_{device.kind} "
        f"w={device.w}u l={device.l}u ng={device.fingers} m={device.multiplier}"
        for device in loaded.devices.values()
    )
    devices = sorted(line for line in lines if line.startswith("XM"))
    assert len(devices) == 27
    assert devices == expected


def test_xschem_saves_the_files_unchanged(tmp_path, xschem):
    out = tmp_path / "xschem"
    schematic.write(design.load(DESIGN), out, "designs/pulse_detector.toml")

    for name, kind in (("pulse_detector.sch", "schematic"), ("pulse_detector.sym", "symbol")):
        resaved = tmp_path / f"resaved_{name}"
        xschem("--tcl", "set undo_type memory", "--command", f"xschem saveas {resaved} {kind}", str(out / name))
        assert resaved.read_text() == (out / name).read_text()
