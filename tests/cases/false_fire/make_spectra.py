"""Write the four .noise spectra of the false-fire deck at tt on the committed design's schematic."""

import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))
sys.path.insert(0, str(HERE.parents[2]))

from support import DESIGN, REPO, bench_run  # noqa: E402
from tiara_sizer import trnoise  # noqa: E402


def main():
    with tempfile.TemporaryDirectory() as work:
        work = Path(work)
        subprocess.run([sys.executable, "-m", "tiara_sizer.cli", "netlist", "--design", str(DESIGN),
                        "--out", str(work / "xschem")], cwd=REPO, check=True)
        bench_run("false_fire.sp", work / "xschem" / "pulse_detector.spice", work / "run")
        for output in trnoise.MODES:
            for source in trnoise.MODES:
                name = trnoise.spectrum_file(output, source)
                shutil.copy(work / "run" / name, HERE / name)
                print(HERE / name)


if __name__ == "__main__":
    main()
