import dataclasses

import pytest

from support import FIRST_CUT, DESIGN, REPO, STUDY, design_text, write_design
from tiara_sizer import design, topology


def test_reads_the_pulse_detector():
    loaded = design.load(DESIGN)

    assert loaded.cell == "pulse_detector"
    assert loaded.ibias_na == 100.0
    assert loaded.path == DESIGN
    assert loaded.topology is topology.DECOUPLED_TRIGGERED_LATCH
    assert list(loaded.devices) == [connection.name for connection in topology.DECOUPLED_TRIGGERED_LATCH.devices]

    for connection in topology.DECOUPLED_TRIGGERED_LATCH.devices:
        device = loaded.devices[connection.name]
        assert (device.name, device.kind, device.drain, device.gate, device.source, device.bulk) == (
            connection.name, connection.kind, connection.drain, connection.gate, connection.source, connection.bulk
        )
        assert device.fingers >= 1 and device.multiplier >= 1

    pair = design.load(FIRST_CUT).devices["input_p"]
    assert (pair.w, pair.l, pair.fingers, pair.multiplier) == (4.0, 2.0, 4, 1)
    assert pair.finger_w == 1.0


def test_the_detector_is_the_chosen_attempt_with_its_switch_split_and_its_damping_bias_decoupled():
    chosen = design.load(REPO / "designs" / "study" / "triggered_latch.toml").devices
    detector = design.load(DESIGN).devices
    assert detector.keys() - chosen.keys() == {"damping_decap"}
    assert chosen.keys() <= detector.keys()
    changed = {name for name in chosen if detector[name] != chosen[name]}
    assert changed == {"boost_switch"}
    switch = detector["boost_switch"]
    assert (switch.w, switch.fingers, switch.finger_w) == (1.2, 2, detector["boost_p"].finger_w)
    decap = detector["damping_decap"]
    assert (decap.kind, decap.drain, decap.gate, decap.source, decap.bulk) == ("pmos", "VDD", "VBP", "VDD", "VDD")


def test_the_detector_adds_only_the_capacitor_to_the_third_attempts_connections():
    chosen = [(title, connections) for title, connections in topology.TRIGGERED_LATCH.groups]
    detector = [(title, connections) for title, connections in topology.DECOUPLED_TRIGGERED_LATCH.groups]
    assert [title for title, _ in detector] == [title for title, _ in chosen]
    for (_, ours), (_, theirs) in zip(detector, chosen):
        assert [connection for connection in ours if connection.name != "damping_decap"] == list(theirs)
    assert topology.DECOUPLED_TRIGGERED_LATCH.nets() == topology.TRIGGERED_LATCH.nets()


@pytest.mark.parametrize("path", STUDY, ids=[path.stem for path in STUDY])
def test_reads_each_study_design_on_its_topology(path):
    loaded = design.load(path)
    assert loaded.topology.name == path.stem
    assert list(loaded.devices) == [connection.name for connection in loaded.topology.devices]


def test_a_device_of_another_topology_is_refused(tmp_path):
    path = write_design(tmp_path, design_text(extra_devices=["replica"]))
    with pytest.raises(design.DesignError, match="devices.replica: unknown device, not in the topology first_cut"):
        design.load(path)


@pytest.mark.parametrize("chosen", sorted(topology.TOPOLOGIES))
def test_every_topology_connects_the_ports_and_the_probed_nets(chosen):
    connections = topology.get(chosen).devices
    names = [connection.name for connection in connections]
    assert len(names) == len(set(names))
    assert set(topology.PORTS) | set(topology.get(chosen).probed) <= topology.get(chosen).nets()
    assert {connection.kind for connection in connections} == {"nmos", "pmos"}


def test_device_is_frozen():
    device = design.load(DESIGN).devices["link"]
    with pytest.raises(dataclasses.FrozenInstanceError):
        device.w = 1.0


def test_accepts_the_kit_minimums(tmp_path):
    path = write_design(tmp_path, design_text(devices={"link": {"w": "0.3", "l": "0.13", "fingers": "2"}}))
    device = design.load(path).devices["link"]
    assert device.finger_w == pytest.approx(0.15)
    assert device.l == 0.13


# (design text, field the message names, words the message holds)
BROKEN = {
    "bad toml": ("[detector\ncell = 1\n", None, "bad TOML"),
    "no detector table": (design_text().replace("[detector]", "[detect]"), "detector", "missing"),
    "no cell": (design_text(detector={"cell": None}), "detector.cell", "missing"),
    "no bias": (design_text(detector={"ibias_na": None}), "detector.ibias_na", "missing"),
    "no topology": (design_text(detector={"topology": None}), "detector.topology", "missing"),
    "topology unknown": (design_text(detector={"topology": '"ring_latch"'}), "detector.topology",
                         "unknown topology 'ring_latch'"),
    "topology a number": (design_text(detector={"topology": "3"}), "detector.topology", "got 3"),
    "cell not a string": (design_text(detector={"cell": "3"}), "detector.cell", "got 3"),
    "cell with a space": (design_text(detector={"cell": '"pulse detector"'}), "detector.cell", "cell name"),
    "bias a string": (design_text(detector={"ibias_na": '"100"'}), "detector.ibias_na", 'got "100"'),
    "bias zero": (design_text(detector={"ibias_na": "0"}), "detector.ibias_na", "got 0"),
    "bias infinite": (design_text(detector={"ibias_na": "inf"}), "detector.ibias_na", "finite"),
    "no devices table": (design_text().split("\n[devices.")[0], "devices", "missing"),
    "device missing": (design_text(devices={"link": None}), "devices.link", "missing"),
    "device unknown": (design_text(extra_devices=["nokit_switch"]), "devices.nokit_switch", "unknown device"),
    "field unknown": (design_text(devices={"link": {"width": "1.0"}}), "devices.link.width", "unknown field"),
    "no w": (design_text(devices={"link": {"w": None}}), "devices.link.w", "missing"),
    "no l": (design_text(devices={"link": {"l": None}}), "devices.link.l", "missing"),
    "no fingers": (design_text(devices={"link": {"fingers": None}}), "devices.link.fingers", "missing"),
    "no multiplier": (design_text(devices={"link": {"multiplier": None}}), "devices.link.multiplier", "missing"),
    "l a string": (design_text(devices={"link": {"l": '"abc"'}}), "devices.link.l",
                   'must be a positive number, got "abc"'),
    "w a boolean": (design_text(devices={"link": {"w": "true"}}), "devices.link.w", "got true"),
    "w an array": (design_text(devices={"link": {"w": "[1.0]"}}), "devices.link.w", "got an array"),
    "w zero": (design_text(devices={"link": {"w": "0.0"}}), "devices.link.w", "got 0.0"),
    "l negative": (design_text(devices={"link": {"l": "-0.5"}}), "devices.link.l", "got -0.5"),
    "w infinite": (design_text(devices={"link": {"w": "inf"}}), "devices.link.w", "finite"),
    "l not a number": (design_text(devices={"link": {"l": "nan"}}), "devices.link.l", "got nan"),
    "fingers zero": (design_text(devices={"link": {"fingers": "0"}}), "devices.link.fingers", "integer >= 1"),
    "fingers a float": (design_text(devices={"link": {"fingers": "2.0"}}), "devices.link.fingers", "integer >= 1"),
    "fingers a string": (design_text(devices={"link": {"fingers": '"2"'}}), "devices.link.fingers", "integer >= 1"),
    "multiplier negative": (design_text(devices={"link": {"multiplier": "-1"}}), "devices.link.multiplier",
                            "integer >= 1"),
    "multiplier a boolean": (design_text(devices={"link": {"multiplier": "true"}}), "devices.link.multiplier",
                             "got true"),
    "finger too narrow": (design_text(devices={"link": {"w": "0.28", "fingers": "2"}}), "devices.link.w",
                          "0.15 um minimum"),
    "w too narrow": (design_text(devices={"link": {"w": "0.1"}}), "devices.link.w", "0.15 um minimum"),
    "l too short": (design_text(devices={"link": {"l": "0.12"}}), "devices.link.l", "0.13 um minimum"),
    "finger off grid": (design_text(devices={"link": {"w": "1.0", "fingers": "3"}}), "devices.link.w", "5 nm grid"),
    "w off grid": (design_text(devices={"link": {"w": "0.302"}}), "devices.link.w", "5 nm grid"),
    "l off grid": (design_text(devices={"link": {"l": "0.132"}}), "devices.link.l", "5 nm grid"),
}


@pytest.mark.parametrize("case", BROKEN, ids=list(BROKEN))
def test_broken_design_names_file_and_field(tmp_path, case):
    text, field, words = BROKEN[case]
    path = write_design(tmp_path, text)

    with pytest.raises(design.DesignError) as caught:
        design.load(path)

    message = str(caught.value)
    prefix = f"{path}: {field}: " if field else f"{path}: "
    assert message.startswith(prefix), message
    assert words in message


def test_the_documented_message(tmp_path):
    path = write_design(tmp_path, design_text(devices={"link": {"l": '"abc"'}}))
    with pytest.raises(design.DesignError) as caught:
        design.load(path)
    assert str(caught.value) == f'{path}: devices.link.l: must be a positive number, got "abc"'


def test_missing_file(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(design.DesignError) as caught:
        design.load(path)
    assert str(caught.value).startswith(f"{path}: cannot read")
