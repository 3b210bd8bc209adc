import re

import numpy as np
import pytest

from support import PDK_ROOT, REPO
from tiara_sizer import cli, netlist, design, threshold, trigger

SUPPLY = 1.2
STEP = 10e-12
NODES = ("TP", "TN")
ONSET = threshold.ONSET
STOP = threshold.ONSET + threshold.HOLD
ATTEMPT = REPO / "designs" / "study" / "triggered_latch.toml"
LIMITS = REPO / "signoff" / "pulse_detector.limits.toml"


def ramp(time, start, duration, first, last):
    return first + (last - first) * np.clip((time - start) / duration, 0, 1)


def probe_run(folder, sign="pos", fall_at=0.5e-9, trigger_at=1.2e-9, output_at=1.5e-9, trigger_rises=True):
    """A probe whose latch node, trigger node and output cross their levels at the given times after onset."""
    time = np.arange(0, STOP + 2e-9, STEP)
    # the latch node falls 0.2 V in 1 ns from 1.18 V, so it is 0.1 V down at the middle of its ramp
    latch = ramp(time, ONSET + fall_at - 0.5e-9, 1e-9, 1.18, 0.98)
    trigger_node = ramp(time, ONSET + trigger_at - 0.1e-9, 0.2e-9, 0.0, SUPPLY) if trigger_rises \
        else np.zeros_like(time)
    falling = ramp(time, ONSET + output_at - 0.05e-9, 0.1e-9, SUPPLY, 0.0)
    steady_latch, steady = np.full_like(time, 1.18), np.full_like(time, SUPPLY)
    quiet = np.zeros_like(time)
    if sign == "pos":
        columns = {"v(outp)": falling, "v(outn)": steady, "v(xdut.lp)": latch, "v(xdut.ln)": steady_latch,
                   "v(xdut.tp)": trigger_node, "v(xdut.tn)": quiet}
    else:
        columns = {"v(outp)": steady, "v(outn)": falling, "v(xdut.lp)": steady_latch, "v(xdut.ln)": latch,
                   "v(xdut.tp)": quiet, "v(xdut.tn)": trigger_node}
    rows = np.column_stack([time, *columns.values()])
    np.savetxt(folder / "probe.txt", rows, fmt="%.8e", header=" ".join(["time", *columns]), comments="")
    return folder


# the split of a decision

@pytest.mark.parametrize("sign", ["pos", "neg"])
def test_the_split_adds_up_to_the_decision(tmp_path, sign):
    found = trigger.read_split(probe_run(tmp_path, sign), sign, NODES, SUPPLY)

    assert found.decision.polarity_ok
    assert found.build_up_ns == pytest.approx(0.5, abs=1e-3)
    assert found.trigger_delay_ns == pytest.approx(0.7, abs=1e-3)
    assert found.output_ns == pytest.approx(0.3, abs=1e-3)
    assert found.build_up_ns + found.trigger_delay_ns + found.output_ns == pytest.approx(found.decision.decision_ns)


def test_a_trigger_that_never_fires_has_no_delay(tmp_path):
    found = trigger.read_split(probe_run(tmp_path, trigger_rises=False), "pos", NODES, SUPPLY)
    assert found.build_up_ns == pytest.approx(0.5, abs=1e-3)
    assert found.trigger_delay_ns is None and found.output_ns is None


def test_a_latch_fall_just_short_of_the_level_is_no_fall(tmp_path):
    time = np.arange(0, STOP + 2e-9, STEP)
    folder = probe_run(tmp_path)
    table = np.loadtxt(folder / "probe.txt", skiprows=1)
    table[:, 3] = ramp(time, ONSET, 1e-9, 1.18, 1.18 - trigger.FALL + 1e-3)
    np.savetxt(folder / "probe.txt", table, fmt="%.8e",
               header="time v(outp) v(outn) v(xdut.lp) v(xdut.ln) v(xdut.tp) v(xdut.tn)", comments="")
    assert trigger.read_split(folder, "pos", NODES, SUPPLY).build_up_ns is None


@pytest.mark.parametrize("damage, words", [
    ("missing", "cannot read"),
    ("garbled", "expected 7 numbers"),
    ("short", "before"),
    ("no trigger node", "header is"),
])
def test_a_missing_or_garbled_run_is_refused(tmp_path, damage, words):
    folder = probe_run(tmp_path)
    path = folder / "probe.txt"
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        lines[40] = lines[40].replace(" ", " x", 1)
        path.write_text("\n".join(lines) + "\n")
    elif damage == "short":
        path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    else:
        path.write_text("\n".join([lines[0].replace(" v(xdut.tn)", "")] +
                                  [line.rsplit(" ", 1)[0] for line in lines[1:]]) + "\n")
    with pytest.raises(trigger.TriggerError, match=words):
        trigger.read_split(folder, "pos", NODES, SUPPLY)


def test_a_topology_needs_two_trigger_nodes():
    with pytest.raises(trigger.TriggerError, match="two trigger nodes"):
        trigger.vectors(("TP",))


@pytest.mark.parametrize("design_path, arguments, words", [
    (REPO / "designs" / "study" / "reference_latch.toml", ["--amplitude", "800"], "names no trigger nodes"),
    (ATTEMPT, ["--amplitude", "0"], "must be positive"),
])
def test_the_command_refuses_what_it_cannot_split(tmp_path, capsys, design_path, arguments, words):
    status = cli.main(["trigger", "--design", str(design_path), "--corner", "tt", "--work", str(tmp_path), *arguments])
    assert status == 1
    assert words in capsys.readouterr().err


# the split against ngspice's own measurement of the same run

def test_the_split_matches_ngspice_measures_on_the_attempt(tmp_path, monkeypatch):
    monkeypatch.setenv("HOME", str(tmp_path))
    loaded = design.load(ATTEMPT)
    target = netlist.write(loaded, tmp_path / "xschem", ATTEMPT.as_posix())
    corner = threshold.load_corners(LIMITS)["tt"]
    models = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"

    deck = threshold.deck_text(corner, target, models, "burst", "pos", 0.8, trigger.vectors(NODES))
    measures = "\n".join([
        f"meas tran idle find v(xdut.lp) at={ONSET:g}",
        "let level = idle - 0.1",
        f"meas tran fall when v(xdut.lp)=$&level fall=1 from={ONSET:g}",
        f"meas tran rise when v(xdut.tp)={corner.vdd / 2:g} rise=1 from={ONSET:g}",
        f"meas tran out when v(outp)={corner.vdd / 2:g} fall=1 from={ONSET:g}",
        'echo "check = $&fall $&rise $&out"',
    ])
    deck = deck.replace(".endc", measures + "\n.endc")
    folder = tmp_path / "run"
    threshold.run_deck(folder, deck, "probe", PDK_ROOT)
    fall, rise, out = (float(value) for value in
                       re.search(r"^check = (\S+) (\S+) (\S+)$", (folder / "probe.log").read_text(),
                                 re.MULTILINE).groups())

    found = trigger.read_split(folder, "pos", NODES, corner.vdd)
    assert found.decision.polarity_ok
    assert found.build_up_ns == pytest.approx((fall - ONSET) * 1e9, abs=2e-3)
    assert found.build_up_ns + found.trigger_delay_ns == pytest.approx((rise - ONSET) * 1e9, abs=2e-3)
    assert found.decision.decision_ns == pytest.approx((out - ONSET) * 1e9, abs=2e-3)
