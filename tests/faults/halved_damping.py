# Deliberate test bug for the sign-off's faults check: it halves the damping device damping_p in
# the built layout, and the false-fire row must fail on what is left.
#
# damping_p is drawn as two rows of four fingers. This script removes the diffusion contacts of
# the latch node LP from the upper row, in a copy of the row's cell, so those four fingers float
# off LP and four of the eight fingers are left.

import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from tiara_sizer import design  # noqa: E402
from tiara_sizer.layout import floorplan, rules  # noqa: E402

STRIP = "damping"
HALVED = "damping_halved"
NET = "LP"


def halve(path, design_path):
    plan = floorplan.Floorplan(design.load(design_path))
    plan.strips()
    strip = plan.strip[STRIP]
    drains = [strip.diffusion_x[index] for index, net in enumerate(strip.diffusions) if net == NET]

    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    rows = [instance for instance in top.each_inst() if instance.cell.name == STRIP]
    if len(rows) != 2:
        raise SystemExit(f"{path}: {len(rows)} instances of {STRIP}, expected its two rows")
    upper = max(rows, key=lambda instance: instance.trans.disp.y)

    copy = layout.create_cell(HALVED)
    copy.copy_shapes(upper.cell)
    upper.cell_index = copy.cell_index()

    contacts = copy.shapes(layout.layer(*rules.CONT))
    removed = [shape for shape in contacts.each() if shape.box.center().x in drains]
    if len(removed) < len(drains):
        raise SystemExit(f"{path}: found {len(removed)} contacts on the {len(drains)} {NET} drains of {STRIP}")
    for shape in removed:
        contacts.erase(shape)
    layout.write(str(path))
    print(f"{path}: {len(removed)} contacts removed from {NET}'s drains in the upper row of {STRIP}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: halved_damping.py GDS")
    halve(Path(sys.argv[1]), ROOT / "designs" / "pulse_detector.toml")
