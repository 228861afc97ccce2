# Wire current check

import importlib.util
import struct

import klayout.db as db
import pytest

from conftest import ROOT


def load_script():
    spec = importlib.util.spec_from_file_location("wire_current", ROOT / "scripts/wire_current.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


wire = load_script()


def um(*values):
    return [round(v * 1000) for v in values]


# Keep each layout alive, since a cell dies with its layout
LAYOUTS = []


def cell_with(shapes, name="top"):
    """Return a top cell holding boxes given as (layer, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    LAYOUTS.append(layout)
    top = layout.create_cell(name)
    for layer, *corners in shapes:
        top.shapes(layout.layer(*layer)).insert(db.Box(*um(*corners)))
    return top


def worst_after(top, ends, currents):
    """Mesh a cell, drive currents in A into terminals given as (metal, box in um), and return the items by kind."""
    terminals = [wire.Terminal(f"end {k}", metal, [db.Box(*um(*box))], False) for k, (metal, box) in enumerate(ends)]
    features = {}
    for terminal in terminals:
        features.setdefault(terminal.metal, []).extend(terminal.boxes)
    mesh = wire.Mesh(top, features, step=0.25)
    wire.attach(mesh, terminals)
    found, measure = wire.items(mesh, terminals, {})
    wire.judge(found, measure(dict(enumerate(currents))), "case")
    return {kind: max((i for i in found if i.kind == kind), key=lambda i: i.worst) for kind in {i.kind for i in found}}


M1, M2 = wire.METALS["Metal1"].layer, wire.METALS["Metal2"].layer
VIA1 = wire.CUTS["Via1"].layer


@pytest.mark.parametrize("current, fails", [(3e-3, True), (1.5e-3, False), (-3e-3, True)])
def test_straight_metal2_wire(current, fails):
    print(f"driving {current * 1e3:g} mA along a 1 um wide, 10 um long Metal2 wire")
    top = cell_with([(M2, 0, 0, 10, 1)])
    worst = worst_after(top, [("Metal2", (0, 0, 0.5, 1)), ("Metal2", (9.5, 0, 10, 1))], [current, -current])["wire"]
    print(f"worst piece {worst.current * 1e3:.4f} mA against {worst.rating * 1e3:.3f} mA, ratio {worst.worst:.3f}")
    assert worst.current == pytest.approx(abs(current), rel=1e-6)
    assert worst.rating == pytest.approx(2e-3) and worst.size.startswith("1.00 um along x")
    assert (worst.worst > 1) == fails


@pytest.mark.parametrize("current, fails", [(0.34e-3, False), (0.4e-3, True)])
def test_narrow_metal1_wire_takes_the_fixed_current(current, fails):
    print(f"driving {current * 1e3:g} mA along a 0.3 um wide Metal1 wire, rated 0.36 mA")
    top = cell_with([(M1, 0, 0, 6, 0.3)])
    worst = worst_after(top, [("Metal1", (0, 0, 0.3, 0.3)), ("Metal1", (5.7, 0, 6, 0.3))], [current, -current])["wire"]
    print(f"worst piece {worst.current * 1e3:.4f} mA against {worst.rating * 1e3:.3f} mA")
    assert worst.rating == pytest.approx(0.36e-3)
    assert worst.current == pytest.approx(current, rel=1e-6)
    assert (worst.worst > 1) == fails


def test_two_equal_branches_share_the_current():
    print("driving 2 mA through two equal 1 um Metal2 branches between two pads")
    top = cell_with([(M2, 0, 0, 2, 5), (M2, 2, 0, 10, 1), (M2, 2, 4, 10, 5), (M2, 10, 0, 12, 5)])
    worst = worst_after(top, [("Metal2", (0, 0, 2, 5)), ("Metal2", (10, 0, 12, 5))], [2e-3, -2e-3])["wire"]
    print(f"worst branch piece {worst.current * 1e3:.4f} mA, {worst.size}")
    assert worst.current == pytest.approx(1e-3, rel=1e-3)
    assert worst.size.startswith("1.00 um")


def via_array(count_x, count_y):
    shapes = [(M1, 0, 0, 2, 2), (M2, 0, 0, 2, 2)]
    pitch, size = 0.41, 0.19
    for i in range(count_x):
        for j in range(count_y):
            x = 1 + (i - (count_x - 1) / 2) * pitch - size / 2
            y = 1 + (j - (count_y - 1) / 2) * pitch - size / 2
            shapes.append((VIA1, x, y, x + size, y + size))
    return cell_with(shapes)


@pytest.mark.parametrize("current, fails", [(2e-3, True), (1.2e-3, False)])
def test_via_array_of_four(current, fails):
    print(f"driving {current * 1e3:g} mA from Metal1 to Metal2 through 2 by 2 Via1")
    top = via_array(2, 2)
    worst = worst_after(top, [("Metal1", (0, 0, 2, 2)), ("Metal2", (0, 0, 2, 2))], [current, -current])["cut"]
    print(f"most loaded cut {worst.current * 1e3:.4f} mA of {worst.size}, ratio {worst.worst:.3f}")
    assert worst.size == "4 cuts"
    assert worst.current == pytest.approx(current / 4, rel=1e-3)
    assert worst.rating == pytest.approx(0.4e-3)
    assert (worst.worst > 1) == fails


def test_worst_case_kept_in_both_orders():
    print("judging two cases of unequal current in both orders")
    top = cell_with([(M2, 0, 0, 10, 1)])
    for order in ((1e-3, 3e-3), (3e-3, 1e-3)):
        terminals = [wire.Terminal("left", "Metal2", [db.Box(*um(0, 0, 0.5, 1))], False),
                     wire.Terminal("right", "Metal2", [db.Box(*um(9.5, 0, 10, 1))], False)]
        mesh = wire.Mesh(top, {"Metal2": [t.boxes[0] for t in terminals]}, step=0.25)
        wire.attach(mesh, terminals)
        found, measure = wire.items(mesh, terminals, {})
        for number, current in enumerate(order):
            wire.judge(found, measure({0: current, 1: -current}), f"case {number}")
        worst = max(found, key=lambda i: i.worst)
        expected = f"case {order.index(3e-3)}"
        print(f"order {order}: worst {worst.current * 1e3:.3f} mA in {worst.case}")
        assert worst.current == pytest.approx(3e-3, rel=1e-6) and worst.case == expected


def test_worst_item_of_each_net_in_both_orders():
    print("picking the worst item of each net from unequal items in both orders")
    items = [wire.Item("wire", "tail", "Metal1", "", "", 1e-3, worst=0.5, current=0.5e-3),
             wire.Item("cut", "tail", "Via1", "", "", 0.4e-3, worst=1.5, current=0.6e-3),
             wire.Item("wire", "vcc", "Metal1", "", "", 2e-3, worst=0.9, current=1.8e-3),
             wire.Item("wire", "gate", "Metal2", "", "", 0.6e-3, worst=0.0, current=0.0)]
    for order in (items, items[::-1]):
        worst = wire.worst_by_net(order)
        print([(i.net, i.layer, i.worst) for i in worst])
        assert [(i.net, i.layer) for i in worst] == [("tail", "Via1"), ("vcc", "Metal1")]


def test_unbalanced_currents_fail():
    print("driving 1 mA in and 0.5 mA out of one wire, which must not be judged")
    top = cell_with([(M2, 0, 0, 10, 1)])
    with pytest.raises(wire.Unjudged, match="do not balance"):
        worst_after(top, [("Metal2", (0, 0, 0.5, 1)), ("Metal2", (9.5, 0, 10, 1))], [1e-3, -0.5e-3])


def test_terminal_off_the_metal_fails():
    print("placing a terminal where no metal is")
    top = cell_with([(M2, 0, 0, 10, 1)])
    with pytest.raises(wire.Unjudged, match="meets no Metal2"):
        worst_after(top, [("Metal2", (0, 3, 0.5, 4)), ("Metal2", (9.5, 0, 10, 1))], [1e-3, -1e-3])


def test_slanted_metal_fails():
    print("meshing a Metal1 polygon with a 45 degree edge")
    top = cell_with([(M1, 0, 0, 1, 1)])
    top.shapes(top.layout().layer(*M1)).insert(db.Polygon([db.Point(*um(2, 0)), db.Point(*um(4, 0)), db.Point(*um(3, 1))]))
    with pytest.raises(wire.Unjudged, match="not rectilinear"):
        wire.Mesh(top, {})


def test_unknown_layer_fails(tmp_path):
    print("reading a block that draws on a layer the check does not know")
    top = cell_with([(M1, 0, 0, 1, 1), ((99, 0), 0, 0, 1, 1)], "komra_core")
    path = tmp_path / "komra_core.gds"
    top.layout().write(str(path))
    with pytest.raises(wire.Unjudged, match="layer 99/0"):
        wire.Block(path, "komra_core", ["gnd"])


def test_missing_layout_fails(tmp_path):
    print("reading a block whose GDS is missing")
    with pytest.raises(wire.Unjudged, match="no layout"):
        wire.Block(tmp_path / "komra_core.gds", "komra_core", ["gnd"])


def raw_file(path, names, values):
    lines = ["Title: test", "Plotname: Operating Point", "Flags: real", f"No. Variables: {len(names)}", "No. Points: 1",
             "Variables:"] + [f"\t{k}\t{name}\tcurrent" for k, name in enumerate(names)] + ["Binary:", ""]
    path.write_bytes("\n".join(lines).encode() + struct.pack(f"<{len(values)}d", *values))


def test_raw_file_is_read(tmp_path):
    print("reading a one-point binary raw file of two currents")
    path = tmp_path / "op.raw"
    raw_file(path, ["i(v.xdut.xcore.vwas0)", "v(vcc)"], [1.5e-3, 2.5])
    vectors = wire.read_raw(path)
    assert vectors == {"i(v.xdut.xcore.vwas0)": 1.5e-3, "v(vcc)": 2.5}


@pytest.mark.parametrize("damage", ["missing", "truncated", "garbled", "not finite"])
def test_bad_raw_file_fails(tmp_path, damage):
    print(f"reading a raw file that is {damage}")
    path = tmp_path / "op.raw"
    raw_file(path, ["i(v.xdut.xcore.vwas0)", "v(vcc)"], [1.5e-3, float("nan") if damage == "not finite" else 2.5])
    if damage == "missing":
        path.unlink()
    elif damage == "truncated":
        path.write_bytes(path.read_bytes()[:-4])
    elif damage == "garbled":
        path.write_bytes(b"this is not a raw file\n" * 4)
    with pytest.raises(wire.Unjudged):
        wire.read_raw(path)


def test_missing_sense_current_fails():
    print("looking up a sense source that the operating point lacks")

    class Probe:
        sources = [("vwas0", 0), ("vwas1", 1)]

    currents = wire.sense_currents(Probe, {"i(v.xdut.xcore.vwas0)": 1e-3, "v.xdut.xcore.vwas1#branch": -1e-3})
    assert currents == {0: 1e-3, 1: -1e-3}
    with pytest.raises(wire.Unjudged, match="vwas1"):
        wire.sense_currents(Probe, {"i(v.xdut.xcore.vwas0)": 1e-3})


def test_deck_loads_the_corner_and_drops_the_drawn_schematics(monkeypatch, tmp_path):
    print("writing the operating point deck at fast_cold")
    kit = tmp_path / "ihp-sg13g2/libs.tech/ngspice/models"
    kit.mkdir(parents=True)
    (kit / "cornerMOShv.lib").write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    corner = wire.corners()["fast_cold"]
    text = wire.deck(corner, {"komra_core": tmp_path / "core.spice", "komra_bias": tmp_path / "bias.spice"})
    for section in ("mos_ff", "res_bcs", "cap_bcs", "hbt_bcs", "dio_ff"):
        assert f" {section}\n" in text
    assert ".temp -20" in text and ".param vdd=2.625" in text
    assert "circuit/komra_core.sp" not in text and "circuit/komra_bias.sp" not in text
    assert "circuit/komra_output.sp" in text and f".include {tmp_path / 'core.spice'}" in text


def test_deck_without_kit_fails(monkeypatch, tmp_path):
    print("writing a deck with PDK_ROOT on a folder that holds no kit")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(wire.Unjudged, match="no IHP SG13G2 models"):
        wire.deck(wire.corners()["tt"], {})
