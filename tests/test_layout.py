import dataclasses

import klayout.db as db
import pytest

from support import DESIGN, STUDY, design_text, write_design
from tiara_sizer import cli, design, topology
from tiara_sizer.layout import floorplan, primitives, rules


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "pulse_detector.gds"
    floorplan.write(design.load(DESIGN), path)
    loaded = db.Layout()
    loaded.read(str(path))
    return path, loaded


def texts(layout, spec):
    top = layout.top_cell()
    found = {}
    for shape in top.shapes(layout.layer(*spec)).each():
        if shape.is_text():
            found[shape.text.string] = shape.text.trans.disp
    return found


# labels

def test_every_port_has_a_pin_and_a_label_on_metal1(layout):
    _, loaded = layout
    labels = texts(loaded, rules.METAL1_TEXT)
    pins = db.Region(loaded.top_cell().shapes(loaded.layer(*rules.METAL1_PIN)))
    metal = db.Region(loaded.top_cell().begin_shapes_rec(loaded.layer(*rules.METAL1)))
    for port in topology.PORTS:
        point = labels[port]
        spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        assert not (spot & pins).is_empty(), port
        assert not (spot & metal).is_empty(), port


def test_latch_nodes_are_labelled_on_their_own_metal_but_not_pins(layout):
    _, loaded = layout
    top = loaded.top_cell()
    pins = db.Region(top.shapes(loaded.layer(*rules.METAL1_PIN)))
    found = {}
    for level in (2, 3):
        metal = db.Region(top.begin_shapes_rec(loaded.layer(*rules.METALS[level])))
        for net, point in texts(loaded, rules.TEXTS[level]).items():
            spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            assert not (spot & metal).is_empty(), net
            assert (spot & pins).is_empty(), net
            found[net] = level
    assert set(found) == set(topology.PROBED)
    assert set(texts(loaded, rules.METAL1_TEXT)) == set(topology.PORTS)


# devices

def test_gate_count_is_every_finger_plus_the_dummies(layout):
    _, loaded = layout
    loaded_design = design.load(DESIGN)
    activ = db.Region(loaded.top_cell().begin_shapes_rec(loaded.layer(*rules.ACTIV)))
    poly = db.Region(loaded.top_cell().begin_shapes_rec(loaded.layer(*rules.GATPOLY)))
    gates = (activ & poly).merged()
    fingers = sum(device.fingers * device.multiplier for device in loaded_design.devices.values())
    dummies = 2 * 3  # the input pair, the damping pair and the enable switch
    assert gates.count() == fingers + dummies


def test_no_kit_cell_or_pcell(layout):
    _, loaded = layout
    for cell in loaded.each_cell():
        assert not cell.is_proxy() and not cell.is_pcell_variant(), cell.name
        assert not cell.name.lower().startswith("sg13"), cell.name


def test_same_design_gives_the_same_bytes(layout, tmp_path):
    path, _ = layout
    again = tmp_path / "again.gds"
    floorplan.write(design.load(DESIGN), again)
    assert again.read_bytes() == path.read_bytes()


def test_strips_drawn_at_their_finger_width(layout):
    _, loaded = layout
    loaded_design = design.load(DESIGN)
    cell = loaded.cell("input_p_input_n")
    activ = db.Region(cell.shapes(loaded.layer(*rules.ACTIV)))
    assert activ.bbox().height() == round(loaded_design.devices["input_p"].finger_w * 1000)


# strips

def test_interdigitated_pair_is_abba_with_dummies():
    loaded = design.load(DESIGN)
    strip = floorplan.interdigitated(loaded.devices["input_p"], loaded.devices["input_n"])
    assert strip.gates == ["TAIL", "INP", "INP", "INN", "INN", "INN", "INN", "INP", "INP", "TAIL"]
    assert strip.diffusions == ["TAIL", "TAIL", "DP", "TAIL", "DN", "TAIL", "DN", "TAIL", "DP", "TAIL", "TAIL"]


def test_interdigitation_refuses_an_odd_finger_count():
    loaded = design.load(DESIGN)
    first = dataclasses.replace(loaded.devices["input_p"], fingers=3, w=3.0)
    second = dataclasses.replace(loaded.devices["input_n"], fingers=3, w=3.0)
    with pytest.raises(primitives.LayoutError, match="input_p: interdigitation needs an even finger count"):
        floorplan.interdigitated(first, second)


def test_interdigitation_refuses_unequal_devices():
    loaded = design.load(DESIGN)
    second = dataclasses.replace(loaded.devices["input_n"], l=3.0)
    with pytest.raises(primitives.LayoutError, match="differ in l"):
        floorplan.interdigitated(loaded.devices["input_p"], second)


def test_dummies_refuse_a_drain_at_the_end():
    loaded = design.load(DESIGN)
    odd = dataclasses.replace(loaded.devices["enable"], fingers=3, w=3.0)
    with pytest.raises(primitives.LayoutError, match="enable: dummies need a source at both ends"):
        floorplan.single(odd, True)


def test_mos_refuses_bad_arguments():
    drawing = primitives.Drawing()
    with pytest.raises(primitives.LayoutError, match="holds no contact"):
        primitives.mos(drawing, "narrow", "nmos", 250, 130, ["G"], ["S", "D"])
    with pytest.raises(primitives.LayoutError, match="1 gates need 2 diffusions, got 3"):
        primitives.mos(drawing, "count", "nmos", 500, 130, ["G"], ["S", "D", "S"])
    with pytest.raises(primitives.LayoutError, match="unknown device kind"):
        primitives.mos(drawing, "kind", "nokit", 500, 130, ["G"], ["S", "D"])


def test_mos_at_the_smallest_contacted_finger():
    drawing = primitives.Drawing()
    cell, terminals, width = primitives.mos(drawing, "smallest", "pmos", 300, 130, ["G"], ["S", "D"])
    assert width == primitives.mos_width(130, 1)
    assert [(terminal.side, terminal.net) for terminal in terminals] == [("top", "G"), ("bottom", "S"), ("bottom", "D")]
    assert not db.Region(cell.shapes(drawing.layer(rules.PSD))).is_empty()


def test_off_grid_and_bent_shapes_are_refused():
    drawing = primitives.Drawing()
    cell = drawing.layout.create_cell("scratch")
    with pytest.raises(primitives.LayoutError, match="off the 5 nm grid"):
        drawing.box(cell, rules.METAL1, 0, 0, 302, 300)
    with pytest.raises(primitives.LayoutError, match="not Manhattan"):
        primitives.route(drawing, cell, 2, [(0, 0), (1000, 1000)], 200)
    with pytest.raises(primitives.LayoutError, match="no via stack from Metal4 to Metal1"):
        primitives.via_stack(drawing, cell, 0, 0, 4, 1)


def test_tap_contacts_keep_clear_of_routes_and_fill_long_rows():
    chosen = floorplan.free_positions(0, 10_000, [5_000], 410, 1_500)
    assert all(abs(x - 5_000) >= 410 for x in chosen)
    assert chosen[0] == 0 and max(b - a for a, b in zip(chosen, chosen[1:])) <= 2 * rules.TIE_REACH


def test_tap_row_with_no_room_is_refused():
    taken = list(range(0, 20_000, 300))
    with pytest.raises(primitives.LayoutError, match="no room for a tap contact"):
        floorplan.free_positions(0, 20_000, taken, 410, 1_500)


# command line

def test_layout_command_refuses_a_broken_design(tmp_path, capsys):
    path = write_design(tmp_path, design_text(devices={"enable": {"fingers": '"two"'}}))
    status = cli.main(["layout", "--design", str(path), "--out", str(tmp_path / "out.gds")])
    assert status == 2
    assert capsys.readouterr().err.startswith(f"{path}: devices.enable.fingers:")
    assert not (tmp_path / "out.gds").exists()


def test_layout_command_refuses_a_missing_design(tmp_path, capsys):
    path = tmp_path / "absent.toml"
    status = cli.main(["layout", "--design", str(path), "--out", str(tmp_path / "out.gds")])
    assert status == 2
    assert capsys.readouterr().err.startswith(f"{path}: cannot read")


def test_layout_command_names_a_device_it_cannot_draw(tmp_path, capsys):
    text = DESIGN.read_text().replace("[devices.link]\nw = 0.3", "[devices.link]\nw = 0.2")
    path = write_design(tmp_path, text)
    status = cli.main(["layout", "--design", str(path), "--out", str(tmp_path / "out.gds")])
    assert status == 1
    assert "link: finger width 200 nm holds no contact" in capsys.readouterr().err


# routing

def test_mirrored_nets_get_lone_tracks():
    positions = floorplan.track_positions({"VSS", "LN", "DP", "LP", "ABC", "DN"})
    assert positions == {"LP": 1, "LN": 3, "DP": 5, "DN": 7, "ABC": 9, "VSS": 10}


def test_mirrored_links_sit_at_opposite_x():
    wanted = {"LP": -3_000, "LN": 3_400, "VDD": -2_900}
    columns = floorplan.link_columns(set(wanted), wanted, -20_000, 20_000, [("LP", "LN")])
    assert columns["LP"] == -columns["LN"] == -3_200
    assert all(abs(columns["VDD"] - columns[net]) >= floorplan.LINK_PITCH for net in ("LP", "LN"))


def test_links_with_no_room_are_refused():
    wanted = {"A": 0, "B": 100}
    with pytest.raises(primitives.LayoutError, match="no room for the link of B"):
        floorplan.link_columns(set(wanted), wanted, 0, 500)


def test_latch_node_wiring_is_mirrored(layout):
    _, loaded = layout
    top = loaded.top_cell()
    labels = {}
    for level in (2, 3):
        labels.update({net: (level, point) for net, point in texts(loaded, rules.TEXTS[level]).items()})
    lengths = {}
    for net in ("LP", "LN"):
        level, point = labels[net]
        metal = db.Region(top.begin_shapes_rec(loaded.layer(*rules.METALS[level]))).merged()
        piece = metal.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
        lengths[net] = piece.area()
    assert lengths["LP"] == lengths["LN"]


def test_two_mirrored_pairs_keep_their_links_apart():
    wanted = {"LP": -3_000, "LN": 3_000, "DP": -3_100, "DN": 3_100}
    columns = floorplan.link_columns(set(wanted), wanted, -20_000, 20_000, [("LP", "LN"), ("DP", "DN")])
    assert columns["LP"] == -columns["LN"] and columns["DP"] == -columns["DN"]
    xs = sorted(columns.values())
    assert min(b - a for a, b in zip(xs, xs[1:])) >= floorplan.LINK_PITCH


@pytest.mark.parametrize("path", STUDY, ids=[path.stem for path in STUDY])
def test_a_topology_without_a_floorplan_is_refused(tmp_path, path):
    with pytest.raises(primitives.LayoutError, match=f"no floorplan for the topology {path.stem}"):
        floorplan.write(design.load(path), tmp_path / "study.gds")
