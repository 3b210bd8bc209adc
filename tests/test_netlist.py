import pytest

from support import DESIGN, STUDY
from tiara_sizer import design, netlist, schematic, topology

STUDY_BY_NAME = {path.stem: path for path in STUDY}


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
    assert len(devices) == len(loaded.topology.devices) == 40
    assert devices == expected


def test_xschem_saves_the_files_unchanged(tmp_path, xschem):
    out = tmp_path / "xschem"
    schematic.write(design.load(DESIGN), out, "designs/pulse_detector.toml")

    for name, kind in (("pulse_detector.sch", "schematic"), ("pulse_detector.sym", "symbol")):
        resaved = tmp_path / f"resaved_{name}"
        xschem("--tcl", "set undo_type memory", "--command", f"xschem saveas {resaved} {kind}", str(out / name))
        assert resaved.read_text() == (out / name).read_text()


def test_netlist_command_writes_the_subcircuit(tmp_path, monkeypatch):
    monkeypatch.setenv("HOME", str(tmp_path / "home"))
    loaded = design.load(DESIGN)

    target = netlist.write(loaded, tmp_path / "out", "designs/pulse_detector.toml")

    lines = target.read_text().splitlines()
    assert f".subckt pulse_detector {' '.join(topology.PORTS)}" in lines
    assert len([line for line in lines if line.startswith("XM")]) == len(loaded.devices)


def test_netlist_without_the_kit_is_refused(tmp_path):
    with pytest.raises(netlist.NetlistError, match="xschemrc not found"):
        netlist.write(design.load(DESIGN), tmp_path / "out", "designs/pulse_detector.toml", pdk_root=tmp_path / "nokit")


@pytest.mark.parametrize("path", STUDY, ids=[path.stem for path in STUDY])
def test_study_design_netlists_with_its_own_devices(tmp_path, monkeypatch, path):
    monkeypatch.setenv("HOME", str(tmp_path / "home"))
    loaded = design.load(path)

    lines = netlist.write(loaded, tmp_path / "out", path.name).read_text().splitlines()

    expected = sorted(
        f"XM{device.name} {device.drain} {device.gate} {device.source} {device.bulk} sg13_lv_{device.kind} "
        f"w={device.w}u l={device.l}u ng={device.fingers} m={device.multiplier}"
        for device in loaded.devices.values()
    )
    assert sorted(line for line in lines if line.startswith("XM")) == expected


# the non-quasi-static model on named devices

def test_rfmode_marks_the_named_devices_and_leaves_the_rest(tmp_path, monkeypatch):
    monkeypatch.setenv("HOME", str(tmp_path / "home"))
    loaded = design.load(STUDY_BY_NAME["triggered_latch"])
    source = netlist.write(loaded, tmp_path / "out", "designs/study/triggered_latch.toml")
    names = loaded.topology.signal_path

    target = netlist.with_rfmode(source, names, tmp_path / "out" / "marked.spice")

    before, after = source.read_text().splitlines(), target.read_text().splitlines()
    options = len(netlist.NQS_OPTIONS)
    assert after[:options] == list(netlist.NQS_OPTIONS)
    after = after[options:]
    assert len(before) == len(after)
    marked = [line for line in after if line.endswith(" rfmode=1")]
    assert sorted(line.split()[0] for line in marked) == sorted(f"XM{name}" for name in names)
    for old, new in zip(before, after):
        assert new in (old, f"{old} rfmode=1")


@pytest.mark.parametrize("text, names, words", [
    ("XMa d g s b sg13_lv_nmos w=1u l=1u\n", (), "no devices named"),
    ("XMa d g s b sg13_lv_nmos w=1u l=1u\n", ("b",), "expected one instance XMb, found 0"),
    ("XMa d g s b sg13_lv_nmos w=1u\nXMa d g s b sg13_lv_nmos w=1u\n", ("a",), "found 2"),
    ("XMa d g s b sg13_lv_nmos w=1u rfmode=0\n", ("a",), "already sets rfmode"),
    ("XMa d g s b sg13_lv_nmos\n+ w=1u l=1u\n", ("a",), "continuation line"),
])
def test_rfmode_refuses_what_it_cannot_mark(tmp_path, text, names, words):
    source = tmp_path / "in.spice"
    source.write_text(text)
    with pytest.raises(netlist.NetlistError, match=words):
        netlist.with_rfmode(source, names, tmp_path / "out.spice")
    assert not (tmp_path / "out.spice").exists()


def test_rfmode_on_a_missing_netlist_is_refused(tmp_path):
    with pytest.raises(netlist.NetlistError, match="cannot read"):
        netlist.with_rfmode(tmp_path / "absent.spice", ("a",), tmp_path / "out.spice")
