import dataclasses

import klayout.db as db
import pytest

from support import DESIGN, FIRST_CUT, STUDY, write_design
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


def region(layout, spec):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*spec))).merged()


# labels

def test_every_port_has_a_pin_and_a_label_on_metal1(layout):
    _, loaded = layout
    labels = texts(loaded, rules.METAL1_TEXT)
    pins = db.Region(loaded.top_cell().shapes(loaded.layer(*rules.METAL1_PIN)))
    metal = region(loaded, rules.METAL1)
    for port in topology.PORTS:
        point = labels[port]
        spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        assert not (spot & pins).is_empty(), port
        assert not (spot & metal).is_empty(), port


def test_latch_and_trigger_nodes_are_labelled_on_their_own_metal_but_not_pins(layout):
    _, loaded = layout
    pins = db.Region(loaded.top_cell().shapes(loaded.layer(*rules.METAL1_PIN)))
    found = {}
    for level in (2, 3):
        metal = region(loaded, rules.METALS[level])
        for net, point in texts(loaded, rules.TEXTS[level]).items():
            spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            assert not (spot & metal).is_empty(), net
            assert (spot & pins).is_empty(), net
            found[net] = point
    assert set(found) == set(design.load(DESIGN).topology.probed) == {"LP", "LN", "TP", "TN"}
    assert set(texts(loaded, rules.METAL1_TEXT)) == set(topology.PORTS)
    for positive, negative in (("LP", "LN"), ("TP", "TN")):
        assert found[positive].x == -found[negative].x < 0 and found[positive].y == found[negative].y


# devices

def test_gate_count_is_every_finger_plus_the_dummies(layout):
    _, loaded = layout
    loaded_design = design.load(DESIGN)
    gates = region(loaded, rules.ACTIV) & region(loaded, rules.GATPOLY)
    fingers = sum(device.fingers * device.multiplier for device in loaded_design.devices.values())
    dummies = 2 + 2 * 2  # the input pair's strip and both damping rows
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
    activ = db.Region(loaded.cell("input_pair").shapes(loaded.layer(*rules.ACTIV)))
    assert activ.bbox().height() == round(loaded_design.devices["input_p"].finger_w * 1000)


def test_the_latch_halves_are_mirror_images(layout):
    # from the damping rows up to the boosters, between the trigger nodes' trunks
    _, loaded = layout
    plan = floorplan.Floorplan(design.load(DESIGN))
    plan.draw()
    low = plan.y["damping_low"]
    high = plan.y["latch_low"] + plan.strip["latch_low"].finger_w
    window = db.Region(db.Box(floorplan.X_TP + 300, low, -floorplan.X_TP - 300, high))
    for spec in (rules.ACTIV, rules.GATPOLY, rules.CONT, rules.METAL1, rules.VIA1, rules.METAL2, rules.METAL4):
        shapes = region(loaded, spec) & window
        assert not shapes.is_empty(), spec
        assert (shapes ^ shapes.transformed(db.Trans(db.Trans.M90, 0, 0))).is_empty(), spec


def test_the_reset_trunk_runs_on_the_axis(layout):
    _, loaded = layout
    plan = floorplan.Floorplan(design.load(DESIGN))
    plan.draw()
    trunk = region(loaded, rules.METAL4) & db.Region(db.Box(-2000, plan.rstb_bottom, 2000, plan.y["sink"]))
    assert trunk.count() == 1
    box = trunk.bbox()
    assert box.left == -box.right and box.width() <= floorplan.PAD


def test_outputs_leave_on_the_side_away_from_the_inputs(layout):
    _, loaded = layout
    labels = texts(loaded, rules.METAL1_TEXT)
    inputs = max(labels[port].y for port in ("INP", "INN"))
    for port in ("OUTP", "OUTN"):
        assert labels[port].y > inputs + 25_000


# strips

def test_input_pair_meets_on_a_shared_source_with_dummies():
    loaded = design.load(DESIGN)
    strip = floorplan.mirrored_pair(floorplan.Canvas("scratch"), "pair", loaded.devices["input_p"],
                                    loaded.devices["input_n"], dummies=True)
    assert strip.gates == ["TAIL", "INP", "INP", "INN", "INN", "TAIL"]
    assert strip.diffusions == ["TAIL", "TAIL", "DP", "TAIL", "DN", "TAIL", "TAIL"]
    middle = strip.width / 2
    assert [round(middle - x) for x in strip.gate_x] == [round(x - middle) for x in strip.gate_x[::-1]]


def test_mirrored_pair_refusals():
    loaded = design.load(DESIGN)
    canvas = floorplan.Canvas("scratch")
    first, second = loaded.devices["input_p"], loaded.devices["input_n"]
    with pytest.raises(primitives.LayoutError, match="differ in l"):
        floorplan.mirrored_pair(canvas, "a", first, dataclasses.replace(second, l=0.5))
    with pytest.raises(primitives.LayoutError, match="are not mirror images"):
        floorplan.mirrored_pair(canvas, "b", first, dataclasses.replace(second, source="VSS"))
    odd = dataclasses.replace(first, fingers=3, w=3.0), dataclasses.replace(second, fingers=3, w=3.0)
    with pytest.raises(primitives.LayoutError, match="input_p: dummies need a source at both ends"):
        floorplan.mirrored_pair(canvas, "c", *odd, dummies=True)


def test_chain_takes_each_gate_length_from_its_own_device():
    loaded = design.load(DESIGN)
    canvas = floorplan.Canvas("scratch")
    devices = [loaded.devices[name] for name in ("reset_nor_up_reset", "reset_nor_up_enable")]
    strip = floorplan.chain(canvas, "nor", devices, ["RST", "ENB"], ["VDD", "RSTM", "RSTB"])
    assert strip.diffusions == ["VDD", "RSTM", "RSTB"]
    with pytest.raises(primitives.LayoutError, match="wrong: no single device between RSTM and VDD with its gate on ENB"):
        floorplan.chain(canvas, "wrong", devices, ["ENB", "RST"], ["VDD", "RSTM", "RSTB"])
    with pytest.raises(primitives.LayoutError, match="differ in finger width"):
        floorplan.chain(canvas, "mixed", [devices[0], loaded.devices["enable_inverter_up"]], ["RST"],
                        ["VDD", "RSTM"])


def test_a_device_split_over_rows_keeps_its_finger_width():
    damping = design.load(DESIGN).devices["damping_p"]
    row = floorplan.half_of(damping, 2)
    assert (row.fingers, row.finger_w) == (damping.fingers // 2, damping.finger_w)
    with pytest.raises(primitives.LayoutError, match="damping_p: 8 fingers do not split into 3 rows"):
        floorplan.half_of(damping, 3)


def test_mos_refuses_bad_arguments():
    drawing = primitives.Drawing()
    with pytest.raises(primitives.LayoutError, match="finger width 140 nm is under the 150 nm minimum"):
        primitives.mos(drawing, "narrow", "nmos", 140, 130, ["G"], ["S", "D"])
    with pytest.raises(primitives.LayoutError, match="1 gates need 2 diffusions, got 3"):
        primitives.mos(drawing, "count", "nmos", 500, 130, ["G"], ["S", "D", "S"])
    with pytest.raises(primitives.LayoutError, match="2 gates need 2 lengths, got 1"):
        primitives.mos(drawing, "lengths", "nmos", 500, [130], ["G", "G"], ["S", "D", "S"])
    with pytest.raises(primitives.LayoutError, match="unknown device kind"):
        primitives.mos(drawing, "kind", "nokit", 500, 130, ["G"], ["S", "D"])
    with pytest.raises(primitives.LayoutError, match="gate length 120 nm is under the minimum"):
        primitives.mos(drawing, "short", "nmos", 500, [130, 120], ["G", "G"], ["S", "D", "S"])


def test_mos_at_the_smallest_contacted_finger():
    drawing = primitives.Drawing()
    strip = primitives.mos(drawing, "smallest", "pmos", 300, 130, ["G"], ["S", "D"])
    assert strip.width == primitives.mos_width(300, [130])
    assert db.Region(strip.cell.shapes(drawing.layer(rules.ACTIV))).count() == 1
    assert not db.Region(strip.cell.shapes(drawing.layer(rules.PSD))).is_empty()


def test_a_narrow_finger_gets_contact_pads_clear_of_its_gate():
    drawing = primitives.Drawing()
    strip = primitives.mos(drawing, "narrow", "nmos", 150, [500, 130], ["G", "H"], ["S", "D", "S"])
    activ = db.Region(strip.cell.shapes(drawing.layer(rules.ACTIV))).merged()
    poly = db.Region(strip.cell.shapes(drawing.layer(rules.GATPOLY)))
    gates = (activ & poly).merged()
    assert [polygon.bbox().height() for polygon in gates.each()] == [150, 150]
    assert sorted(polygon.bbox().width() for polygon in gates.each()) == [130, 500]
    # each pad is Cnt.c around its contact, and Gat.d from the gate
    contacts = db.Region(strip.cell.shapes(drawing.layer(rules.CONT)))
    contacts &= db.Region(db.Box(0, -1_000, strip.width, strip.finger_w + 100))
    assert contacts.count() == 3 and (contacts - activ).is_empty()
    assert (contacts.sized(rules.ACTIV_ENCLOSE_CONT) - activ).is_empty()
    pads = activ - db.Region(db.Box(0, 0, strip.width, 150))
    assert poly.separation_check(pads, rules.POLY_SPACE_ACTIV).is_empty()
    assert not poly.separation_check(pads, rules.POLY_SPACE_ACTIV + 5).is_empty()
    assert strip.diffusion_x[1] - strip.gate_x[0] == 250 + primitives.contact_gap(150) + rules.CONT_SIZE // 2
    assert primitives.contact_gap(150) == rules.POLY_SPACE_ACTIV + rules.ACTIV_ENCLOSE_CONT


def test_bare_heads_have_no_contact():
    drawing = primitives.Drawing()
    strip = primitives.mos(drawing, "bare", "nmos", 500, 130, ["G", "G"], ["S", "D", "S"], contacts=[False, True])
    contacts = db.Region(strip.cell.shapes(drawing.layer(rules.CONT)))
    heads = contacts & db.Region(db.Box(0, strip.head_y - 100, strip.width, strip.head_y + 100))
    assert [polygon.bbox().center().x for polygon in heads.each()] == [strip.gate_x[1]]


def test_tie_contacts_fill_its_length():
    drawing = primitives.Drawing()
    cell = drawing.layout.create_cell("tie")
    primitives.tap(drawing, cell, "ptap", 0, 0, 2_000, primitives.TAP_WIDTH)
    contacts = db.Region(cell.shapes(drawing.layer(rules.CONT)))
    assert contacts.count() == 1 + (2_000 - 2 * 80 - rules.CONT_SIZE) // primitives.TAP_PITCH
    with pytest.raises(primitives.LayoutError, match="holds no contact"):
        primitives.tap(drawing, cell, "ntap", 0, 0, 250, primitives.TAP_WIDTH)
    with pytest.raises(primitives.LayoutError, match="unknown tap kind"):
        primitives.tap(drawing, cell, "nokit", 0, 0, 2_000, primitives.TAP_WIDTH)


def test_off_grid_and_bent_shapes_are_refused():
    drawing = primitives.Drawing()
    cell = drawing.layout.create_cell("scratch")
    with pytest.raises(primitives.LayoutError, match="off the 5 nm grid"):
        drawing.box(cell, rules.METAL1, 0, 0, 302, 300)
    canvas = floorplan.Canvas("scratch")
    with pytest.raises(primitives.LayoutError, match="not Manhattan"):
        canvas.wire(2, [(0, 0), (1000, 1000)])
    with pytest.raises(primitives.LayoutError, match="no via stack from Metal4 to Metal1"):
        canvas.via(0, 0, 4, 1)


def test_a_via_on_a_stub_leaves_the_stub_to_enclose_it():
    canvas = floorplan.Canvas("scratch")
    canvas.via(0, 0, 1, 2, on_stub=True)
    metal1 = db.Region(canvas.top.shapes(canvas.drawing.layer(rules.METAL1)))
    metal2 = db.Region(canvas.top.shapes(canvas.drawing.layer(rules.METAL2)))
    assert metal1.is_empty() and metal2.bbox().width() == floorplan.PAD


def test_the_damping_bias_capacitor_sits_in_a_tongue_of_region_c_well(layout):
    _, loaded = layout
    plan = floorplan.Floorplan(design.load(DESIGN))
    plan.draw()
    wells = region(loaded, rules.NWELL)
    damping = plan.y["damping_low"]
    gates = (region(loaded, rules.ACTIV) & region(loaded, rules.GATPOLY)).each()
    decap = [gate for gate in gates if gate.bbox().width() == 2000]
    assert len(decap) == 1
    gate = decap[0].bbox()
    assert gate.height() == 4000 and gate.right < 0 and gate.top < damping
    # one NWell holds the capacitor and the damping rows, so the tongue is tied with region C
    holding = [well for well in wells.each() if well.bbox().contains(gate.center())]
    assert len(holding) == 1 and holding[0].bbox().contains(db.Point(0, damping))


def test_the_capacitor_corner_holds_one_finger_and_keeps_clear_of_region_d(tmp_path):
    fingered = DESIGN.read_text().replace("[devices.damping_decap]\nw = 4.0\nl = 2.0\nfingers = 1",
                                          "[devices.damping_decap]\nw = 4.0\nl = 2.0\nfingers = 2")
    with pytest.raises(primitives.LayoutError, match="the corner beside region D holds a single finger"):
        floorplan.write(design.load(write_design(tmp_path, fingered)), tmp_path / "fingered.gds")
    longer = DESIGN.read_text().replace("[devices.damping_decap]\nw = 4.0\nl = 2.0",
                                        "[devices.damping_decap]\nw = 4.0\nl = 2.5")
    with pytest.raises(primitives.LayoutError, match="damping_decap: its NWell comes within 310 nm of the pair"):
        floorplan.write(design.load(write_design(tmp_path, longer)), tmp_path / "longer.gds")


# command line

def test_layout_command_refuses_a_missing_design(tmp_path, capsys):
    path = tmp_path / "absent.toml"
    status = cli.main(["layout", "--design", str(path), "--out", str(tmp_path / "out.gds")])
    assert status == 2
    assert capsys.readouterr().err.startswith(f"{path}: cannot read")


def test_layout_command_names_what_it_cannot_draw(tmp_path, capsys):
    text = DESIGN.read_text().replace("[devices.boost_switch]\nw = 1.2", "[devices.boost_switch]\nw = 1.0")
    path = write_design(tmp_path, text)
    status = cli.main(["layout", "--design", str(path), "--out", str(tmp_path / "out.gds")])
    assert status == 1
    assert "boost_p and boost_switch differ in finger width" in capsys.readouterr().err
    assert not (tmp_path / "out.gds").exists()


UNPLANNED = [path for path in [FIRST_CUT] + STUDY if design.load(path).topology.name not in floorplan.FLOORPLANNED]


@pytest.mark.parametrize("path", UNPLANNED, ids=[path.stem for path in UNPLANNED])
def test_a_topology_without_a_floorplan_is_refused(tmp_path, path):
    loaded = design.load(path)
    with pytest.raises(primitives.LayoutError, match=f"no floorplan for the topology {loaded.topology.name}"):
        floorplan.write(loaded, tmp_path / "study.gds")
