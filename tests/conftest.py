import os
import shutil
import subprocess

import pytest

from support import PDK_ROOT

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
