import klayout.db as kdb
import pytest

import nemprim.tiles
from nemprim import prims
from nemprim.prims.caps import MOST_WIDTH

GRID = 0.005

DETECTOR = {"groups": {"CC0": 12, "CS": 2}, "nets": {"CC0": ("VDDH", "BOOST"), "CS": ("VDDH", "VSS")}}
GENERATOR = {"nets": {"C": ("NVSS", "DRIVE")}}

CASES = {
    "eight": dict(units=8),
    "detector": dict(units=14, **DETECTOR),
    "generator": dict(units=6, **GENERATOR),
    "generator_halved": dict(units=3, **GENERATOR),
}


def drawn_units(gds, top):
    """MIM boxes of the written GDS, keyed by the net of the Metal5 plate under each."""
    layout = kdb.Layout()
    layout.read(str(gds))
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, layout.cell(top), []))
    layers = {name: l2n.make_layer(layout.layer(*number), name) for name, number in
              {"metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0),
               "topmetal1": (126, 0)}.items()}
    labels = l2n.make_text_layer(layout.layer(50, 25), "metal4_text")
    for lower, via, upper in (("metal4", "via4", "metal5"), ("metal5", "topvia1", "topmetal1")):
        l2n.connect(layers[lower])
        l2n.connect(layers[via])
        l2n.connect(layers[lower], layers[via])
        l2n.connect(layers[via], layers[upper])
    l2n.connect(layers["topmetal1"])
    l2n.connect(layers["metal4"], labels)
    l2n.extract_netlist()

    units = {}
    mim = layout.layer(36, 0)
    for shape in layout.cell(top).begin_shapes_rec(mim).each():
        box = shape.shape().dbbox().transformed(shape.dtrans())
        net = l2n.probe_net(layers["metal5"], box.center())
        units.setdefault(net.expanded_name() if net else None, []).append(box)
    return units


@pytest.fixture(scope="module", params=sorted(CASES))
def written(request, tech, tmp_path_factory):
    arguments = CASES[request.param]
    cell = prims.cap_array(tech, "cap_cmim", name=f"cap_{request.param}", **arguments)
    folder = tmp_path_factory.mktemp(request.param)
    cell.write(folder)
    return cell, drawn_units(folder / f"{cell.name}.gds", cell.name)


def test_groups_sit_on_the_centre(written):
    cell, units = written
    every = [box for boxes in units.values() for box in boxes]
    centre_x = (min(b.left for b in every) + max(b.right for b in every)) / 2
    centre_y = (min(b.bottom for b in every) + max(b.top for b in every)) / 2
    assert len(every) == cell.grid[0] * cell.grid[1]
    for group, (top, bottom) in cell.nets.items():
        boxes = units[bottom]
        assert len(boxes) == len(cell.groups[group])
        x = sum(box.center().x for box in boxes) / len(boxes)
        y = sum(box.center().y for box in boxes) / len(boxes)
        assert x == pytest.approx(centre_x, abs=GRID)
        assert y == pytest.approx(centre_y, abs=GRID)
    top = next(iter(cell.nets.values()))[0]
    assert len(units.get(top, [])) == len(cell.dummies)
    assert None not in units


def test_counts_follow_the_request(written):
    cell, _units = written
    case = next(case for name, case in CASES.items() if cell.name == f"cap_{name}")
    expected = case.get("groups", {"C": case["units"]})
    assert {group: len(spots) for group, spots in cell.groups.items()} == expected


def test_pins_on_metal4_at_the_bottom_edge(written):
    cell, _units = written
    nets = {net for pair in cell.nets.values() for net in pair}
    assert set(cell.plate_pins) == nets
    assert {port["name"] for port in cell.ports if port["layer"] == "metal4"} == nets
    boxes = sorted(cell.plate_pins.values())
    assert all(box[1] == 0 for box in boxes)
    assert all(right[0] - left[2] >= 0.41 - 1e-9 for left, right in zip(boxes, boxes[1:]))


def test_width_limit(tech, written):
    cell, _units = written
    assert cell.width <= MOST_WIDTH
    assert prims.cap_array(tech, "cap_cmim", units=41).width <= MOST_WIDTH


@pytest.mark.parametrize("arguments, named", [
    (dict(device="cap_rfcmim", units=8), "device"),
    (dict(device="cap_cmim", units=0), "units"),
    (dict(device="cap_cmim", units=2.5), "units"),
    (dict(device="cap_cmim", units=True), "units"),
    (dict(device="cap_cmim", units=8, groups={"A": 4, "B": 2}, nets={"A": ("P", "M"), "B": ("P", "N")}), "groups"),
    (dict(device="cap_cmim", units=8, groups={"A": 3, "B": 5}, nets={"A": ("P", "M"), "B": ("P", "N")}), "groups"),
])
def test_refusals_name_the_argument_and_write_nothing(tech, tmp_path, monkeypatch, arguments, named):
    monkeypatch.setattr(nemprim.tiles, "CACHE", tmp_path / "tiles")
    with pytest.raises(ValueError, match=f"^{named}:"):
        prims.cap_array(tech, **arguments)
    assert not (tmp_path / "tiles").exists()
