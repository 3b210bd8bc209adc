import dataclasses
import os
import re
import shutil
import stat
import subprocess

import pytest

from support import FIRST_CUT, PDK_ROOT, REPO
from tiara_sizer import channel, cli, design, threshold, topology
from tiara_sizer.design import Device

LIMITS = REPO / "signoff" / "pulse_detector.limits.toml"
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"

@pytest.fixture(scope="module")
def ss_hot():
    return threshold.load_corners(LIMITS)["ss_hot"]


def probe(kind, l, w=4.0):
    return Device("probe", kind, "D", "G", "S", "B", w=w, l=l, fingers=1, multiplier=1)


def bias_at(corner, kind, gate):
    # NMOS source and bulk on VSS, PMOS on VDD, both drains near half the supply
    if kind == "nmos":
        return channel.Bias(drain=0.6, gate=gate, source=0.0, bulk=0.0)
    return channel.Bias(drain=0.5, gate=gate, source=corner.vdd, bulk=corner.vdd)


# single devices at ss_hot, each gate set for about 0.55 uA

@pytest.mark.parametrize("kind, l, gate, passed", [
    ("nmos", 0.35, 0.165, True),
    ("nmos", 0.5, 0.155, True),
    ("nmos", 0.7, 0.15, False),
    ("pmos", 0.18, 0.78, True),
    ("pmos", 0.35, 0.77, False),
])
def test_a_short_channel_passes_and_a_longer_one_fails(tmp_path, ss_hot, kind, l, gate, passed):
    simulator = channel.Simulator(PDK_ROOT)
    row = channel.compare(simulator, ss_hot, probe(kind, l), bias_at(ss_hot, kind, gate), tmp_path)

    assert 0.45 <= row.current_ua <= 0.65
    assert row.passed is passed
    if passed:
        assert abs(row.ratio - 1) <= channel.LIMIT - 0.03
    else:
        assert row.ratio <= 1 - channel.LIMIT - 0.1


OPERATING_POINT = """\
* operating point of one device, apart from the channel rule's decks
.lib {models}/models/cornerMOSlv.lib mos_ss
.temp 125
Vd d 0 {drain}
Vg g 0 {gate}
Vs s 0 {source}
Vb b 0 {bulk}
XM d g s b sg13_lv_{kind} w=4u l={l}u ng=1 m=1
.control
set num_threads=1
save @n.xm.nsg13_lv_{kind}[gm]
op
let gm_us = @n.xm.nsg13_lv_{kind}[gm] * 1e6
echo "check_gm_us = $&gm_us"
.endc
.end
"""


@pytest.mark.parametrize("kind, l, gate", [("nmos", 0.35, 0.165), ("pmos", 0.18, 0.78)])
def test_quasi_static_y21_against_the_gm_of_an_operating_point(tmp_path, ss_hot, kind, l, gate):
    bias = bias_at(ss_hot, kind, gate)
    simulator = channel.Simulator(PDK_ROOT)
    found = channel.response(simulator, ss_hot, probe(kind, l), bias, 0, tmp_path / "channel")

    folder = tmp_path / "check"
    folder.mkdir()
    shutil.copy(MODELS / ".spiceinit", folder / ".spiceinit")
    deck = OPERATING_POINT.format(models=MODELS, kind=kind, l=l, **dataclasses.asdict(bias))
    (folder / "check.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder,
                            env=dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT)),
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    gm_us = float(re.search(r"^check_gm_us = (\S+)$", result.stdout, re.MULTILINE).group(1))

    assert gm_us > 5
    assert found.y21_us == pytest.approx(gm_us, rel=0.03)


# run outputs that cannot be read

@pytest.mark.parametrize("text, words", [
    (None, "cannot read"),
    ("current_ua = 0.53\ny21_us = 12.1 uS\n", "expected 'name = number'"),
    ("current_ua = 0.53\ny21_us = $&y21_us\n", "expected 'name = number'"),
    ("current_ua = 0.53\ny21_us =\n", "expected 'name = number'"),
    ("current_ua = 0.53\n", "missing y21_us"),
    ("current_ua = 0.53\ny21_us = 12.1\ny21_us = 11.0\n", "given twice"),
])
def test_a_missing_or_garbled_figure_is_refused(tmp_path, text, words):
    if text is not None:
        (tmp_path / "figures.txt").write_text(text)
    with pytest.raises(channel.ChannelError, match=re.escape(words)):
        channel.read_figures(tmp_path / "figures.txt")


@pytest.mark.parametrize("current_ua", [0.0, 0.9e-3, -0.9e-3])
def test_a_device_off_at_idle_is_refused(current_ua):
    response = channel.Response(current_ua, 0.005)
    with pytest.raises(channel.ChannelError, match="is off"):
        channel.judge(probe("pmos", 0.13), response, response)


def test_a_device_just_above_the_off_current_is_judged():
    row = channel.judge(probe("nmos", 0.35), channel.Response(1.1e-3, 0.04), channel.Response(1.1e-3, 0.039))
    assert row.passed


def test_a_short_bias_run_is_refused(tmp_path):
    rows = [f"{index * 1e-9:.6e} 0.15 0.15" for index in range(60)]
    (tmp_path / "bias.txt").write_text("time v(inn) v(inp)\n" + "\n".join(rows) + "\n")
    with pytest.raises(channel.ChannelError, match="before 100 ns"):
        channel.read_bias(tmp_path, ["INP", "INN", "VSS"], 1.08)


def test_an_ngspice_that_writes_nothing_is_refused(tmp_path, monkeypatch, ss_hot):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    program = bin_dir / "ngspice"
    program.write_text("#!/bin/sh\necho 'current_ua = 0.5' > figures.txt\n")
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")

    simulator = channel.Simulator(PDK_ROOT)
    with pytest.raises(channel.ChannelError, match="missing y21_us"):
        channel.response(simulator, ss_hot, probe("nmos", 0.35), bias_at(ss_hot, "nmos", 0.165), 1, tmp_path / "run")


# signal paths that cannot be checked

def with_signal_path(loaded, names):
    return dataclasses.replace(loaded, topology=dataclasses.replace(loaded.topology, signal_path=names))


@pytest.mark.parametrize("names, words", [
    ((), "names no signal path"),
    (("input_p", "input_q"), "names input_q, not a device of it"),
    (("input_p", "input_p"), "names input_p twice"),
])
def test_a_bad_signal_path_is_refused(tmp_path, ss_hot, names, words):
    loaded = with_signal_path(design.load(FIRST_CUT), names)
    with pytest.raises(channel.ChannelError, match=words):
        channel.check(loaded, ss_hot, tmp_path / "work")
    assert not (tmp_path / "work").exists()


@pytest.mark.parametrize("names, words", [((), "names no signal path"), (("inputs",), "names inputs")])
def test_the_command_refuses_a_bad_signal_path(tmp_path, monkeypatch, capsys, names, words):
    monkeypatch.setitem(topology.TOPOLOGIES, "first_cut", dataclasses.replace(topology.FIRST_CUT, signal_path=names))
    status = cli.main(["channel", "--design", str(FIRST_CUT), "--work", str(tmp_path / "work")])
    assert status == 1
    assert words in capsys.readouterr().err


# the command's table and status

def fake_row(name, ratio):
    return channel.Row(Device(name, "nmos", "D", "G", "S", "B", 4.0, 0.35, 1, 1), 0.55, 12.0, 12.0 * ratio)


@pytest.mark.parametrize("ratios, status, last", [
    ((0.99, 0.95), 0, "2 of 2 signal-path devices"),
    ((0.99, 0.85), 1, "1 of 2 signal-path devices"),
])
def test_the_command_exits_0_only_when_every_device_passes(tmp_path, monkeypatch, capsys, ratios, status, last):
    rows = [fake_row(f"device_{index}", ratio) for index, ratio in enumerate(ratios)]
    monkeypatch.setattr(channel, "check", lambda *arguments, **options: rows)

    assert cli.main(["channel", "--design", str(FIRST_CUT), "--work", str(tmp_path)]) == status
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].split()[0] == "device" and len(lines) == 4
    assert lines[2].split()[-1] == ("pass" if ratios[1] > 0.9 else "FAIL")
    assert lines[-1].startswith(last)


def test_the_command_refuses_an_unknown_corner_and_a_bad_design(tmp_path, capsys):
    assert cli.main(["channel", "--design", str(FIRST_CUT), "--corner", "nokit_hot", "--work", str(tmp_path)]) == 1
    assert "unknown corner nokit_hot" in capsys.readouterr().err
    assert cli.main(["channel", "--design", str(tmp_path / "absent.toml"), "--work", str(tmp_path)]) == 2


# the committed designs: the 2 um input pairs of the first cut and attempts 1 and 2 miss the rule

DESIGNS = [
    pytest.param(FIRST_CUT, marks=pytest.mark.xfail(
        strict=True, raises=AssertionError,
        reason="listed miss: the first cut's 2 um input pair keeps about half of its Re(Y21), and its "
               "0.5 um cross NMOS about 86%")),
    pytest.param(REPO / "designs" / "study" / "reference_latch.toml", marks=pytest.mark.xfail(
        strict=True, raises=AssertionError,
        reason="listed miss: attempt 1 keeps the 2 um input pair, which loses about half of its Re(Y21)")),
    pytest.param(REPO / "designs" / "study" / "offset_servo.toml", marks=pytest.mark.xfail(
        strict=True, raises=AssertionError,
        reason="listed miss: attempt 2 keeps the 2 um input pair, which loses about half of its Re(Y21)")),
    REPO / "designs" / "study" / "triggered_latch.toml",
]


@pytest.mark.parametrize("path", DESIGNS, ids=lambda path: path.stem)
def test_the_signal_path_meets_the_rule_at_ss_hot(tmp_path, monkeypatch, ss_hot, path):
    monkeypatch.setenv("HOME", str(tmp_path))
    loaded = design.load(path)

    rows = channel.check(loaded, ss_hot, tmp_path / "work", threshold.default_jobs(), PDK_ROOT)
    print(channel.table(rows))
    assert {row.device.name for row in rows} == set(loaded.topology.signal_path)
    assert all(row.passed for row in rows), channel.table(rows)
