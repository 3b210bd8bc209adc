"""SPICE netlist of a design, from its schematic through xschem in batch mode."""

import os
import shutil
import subprocess
from pathlib import Path

from tiara_sizer import schematic
from tiara_sizer.design import Design


class NetlistError(Exception):
    pass


def xschemrc(pdk_root) -> Path:
    return Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"


def write(design: Design, out_dir, source: str, pdk_root=None) -> Path:
    """Write the schematic into out_dir and netlist it there as CELL.spice."""
    pdk_root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    rcfile = xschemrc(pdk_root)
    program = shutil.which("xschem")
    if not program:
        raise NetlistError("xschem is not on PATH")
    if not rcfile.is_file():
        raise NetlistError(f"{rcfile} not found, set PDK_ROOT")

    out_dir = Path(out_dir)
    schematic.write(design, out_dir, source)
    target = out_dir / f"{design.cell}.spice"
    target.unlink(missing_ok=True)

    # xschem in batch mode stops unless $HOME/.xschem exists, and it keeps
    # only the last --tcl, so both settings share one
    home = Path(os.environ.get("HOME", "~")).expanduser()
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(pdk_root))
    result = subprocess.run(
        [program, "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
         "--tcl", "set top_is_subckt 1; set undo_type memory",
         "-o", str(out_dir), str(out_dir / f"{design.cell}.sch")],
        env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True,
    )
    if result.returncode != 0:
        raise NetlistError(f"xschem exited with {result.returncode}: {(result.stdout + result.stderr).strip()[-2000:]}")

    # xschem exits 0 even when a symbol is missing
    if not target.is_file():
        raise NetlistError(f"xschem wrote no {target}")
    text = target.read_text()
    if "IS MISSING" in text:
        raise NetlistError(f"{target}: a symbol is missing")
    if not any(line.startswith(f".subckt {design.cell} ") for line in text.splitlines()):
        raise NetlistError(f"{target}: no .subckt {design.cell} line")
    return target


NQS_OPTIONS = ("* copy with the kit's non-quasi-static model on the signal path", ".option reltol=1e-4")


def with_rfmode(source, names, target) -> Path:
    """Copy a netlist with rfmode=1 (the kit's non-quasi-static model) on the named devices."""
    names = list(names)
    if not names:
        raise NetlistError("no devices named for the non-quasi-static model")
    source, target = Path(source), Path(target)
    try:
        lines = source.read_text().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read {source}: {error.strerror}") from None

    for name in names:
        found = [index for index, line in enumerate(lines) if line.split(maxsplit=1)[:1] == [f"XM{name}"]]
        if len(found) != 1:
            raise NetlistError(f"{source}: expected one instance XM{name}, found {len(found)}")
        line = lines[found[0]]
        if "rfmode=" in line.lower():
            raise NetlistError(f"{source}: XM{name} already sets rfmode")
        if found[0] + 1 < len(lines) and lines[found[0] + 1].startswith("+"):
            raise NetlistError(f"{source}: XM{name} runs on to a continuation line")
        lines[found[0]] = f"{line} rfmode=1"

    # The non-quasi-static model stopped a triggered latch at its regeneration with "timestep
    # too small" at the default reltol of 1e-3, so these runs take a tighter one.
    lines = [*NQS_OPTIONS, *lines]
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines) + "\n")
    return target
