import os
import subprocess
import sys

from support import DESIGN, REPO, design_text, write_design
from tiara_sizer import cli


def run_cli(*arguments, cwd):
    environment = dict(os.environ, PYTHONPATH=str(REPO))
    return subprocess.run(
        [sys.executable, "-m", "tiara_sizer.cli", *arguments],
        cwd=cwd, env=environment, capture_output=True, text=True, timeout=60,
    )


def test_broken_design_exits_2_with_the_message(tmp_path):
    path = write_design(tmp_path, design_text(devices={"link": {"l": '"abc"'}}))

    result = run_cli("schematic", "--design", str(path), "--out", str(tmp_path / "out"), cwd=tmp_path)

    assert result.returncode == 2
    assert result.stderr == f'{path}: devices.link.l: must be a positive number, got "abc"\n'
    assert "Traceback" not in result.stderr
    assert not (tmp_path / "out").exists()


def test_missing_design_exits_2(tmp_path, capsys):
    path = tmp_path / "absent.toml"

    status = cli.main(["schematic", "--design", str(path), "--out", str(tmp_path / "out")])

    assert status == 2
    assert capsys.readouterr().err.startswith(f"{path}: cannot read")


def test_schematic_writes_both_files(tmp_path):
    out = tmp_path / "xschem"

    result = run_cli("schematic", "--design", str(DESIGN), "--out", str(out), cwd=REPO)

    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in out.iterdir()) == ["pulse_detector.sch", "pulse_detector.sym"]
    assert "from designs/pulse_detector.toml;" in (out / "pulse_detector.sch").read_text()
