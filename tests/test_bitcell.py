import klayout.db as kdb
import pytest

from nemprim import prims
from nemprim.prims.bitcell import Plan, Sizes


def shapes(cell, tech, purpose):
    region = kdb.Region(cell.top.begin_shapes_rec(cell.layer_index(purpose)))
    return region.merged()


def texts(cell, purpose):
    found = {}
    for shape in cell.top.shapes(cell.layer_index(purpose)).each():
        if shape.is_text():
            found[shape.text_string] = shape
    return found


def test_ports_on_their_metals(tech):
    cell = prims.bitcell(tech)
    layers = {port["name"]: port["layer"] for port in cell.ports}
    assert layers == {"BL": "metal2", "BLB": "metal2", "WL": "metal3", "VSS": "metal1", "VDD": "metal1"}
    assert set(texts(cell, "metal2")) == {"BL", "BLB"}
    assert set(texts(cell, "metal3")) == {"WL"}
    assert set(texts(cell, "metal1")) == {"VDD", "VSS"}


def test_bit_lines_mirror_each_other(tech):
    cell = prims.bitcell(tech)
    boxes = {port["name"]: port["box"] for port in cell.ports}
    left = (boxes["BL"][0] + boxes["BL"][2]) / 2
    right = (boxes["BLB"][0] + boxes["BLB"][2]) / 2
    assert left + right == pytest.approx(cell.width)


def test_ties_lie_on_the_boundary(tech):
    cell = prims.bitcell(tech)
    activ = shapes(cell, tech, "activ")
    dbu = tech.dbu
    bottom_tie = activ & kdb.Region(kdb.Box(0, 0, round(cell.width / dbu), 1))
    top = round(cell.height / dbu)
    top_tie = activ & kdb.Region(kdb.Box(0, top - 1, round(cell.width / dbu), top))
    assert bottom_tie.area() == round(cell.width / dbu)
    assert top_tie.area() == round(cell.width / dbu)


def test_cell_on_grid(tech):
    plan = Plan(tech)
    for value in (plan.width, plan.height):
        assert round(value / tech.grid, 6) == round(value / tech.grid)


def test_write_gives_gds_spice_and_pins(tech, tmp_path):
    cell = prims.bitcell(tech)
    cell.write(tmp_path)
    assert (tmp_path / "bitcell.gds").stat().st_size > 0
    assert ".subckt bitcell BL BLB WL VDD VSS" in (tmp_path / "bitcell.spice").read_text()
    pins = (tmp_path / "bitcell.pins").read_text().split("\n")
    assert any(line.startswith("WL input metal3") for line in pins)
    layout = kdb.Layout()
    layout.read(str(tmp_path / "bitcell.gds"))
    assert layout.top_cell().name == "bitcell"


def test_tiling_has_mirrored_instances(tech):
    array = prims.bitcell_array(tech, rows=2, columns=2, name="bitcell_2x2")
    placements = sorted((inst.trans.disp.x, inst.trans.disp.y, inst.trans.is_mirror())
                        for inst in array.top.each_inst())
    assert len(placements) == 4
    assert array.width == pytest.approx(2 * Plan(tech).width)
    assert {port["name"] for port in array.ports} == {"BL0", "BLB0", "BL1", "BLB1", "WL0", "WL1", "VDD", "VSS"}


@pytest.mark.parametrize("sizes, word", [
    (Sizes(pass_gate=(0.10, 0.13)), "pass_gate"),
    (Sizes(pull_up=(0.15, 0.12)), "pull_up"),
    (Sizes(pull_down=(0.25, 0.13)), "pull_down"),
    (Sizes(pass_gate=(0.152, 0.13)), "grid"),
])
def test_bad_sizes_are_refused(tech, tmp_path, sizes, word):
    with pytest.raises(ValueError, match=word):
        prims.bitcell(tech, sizes=sizes).write(tmp_path)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("rows, columns, word", [(0, 2, "rows"), (2, -1, "columns"), (2.5, 2, "rows")])
def test_bad_tiling_is_refused(tech, rows, columns, word):
    with pytest.raises(ValueError, match=word):
        prims.bitcell_array(tech, rows=rows, columns=columns)


def test_nothing_written_for_an_unknown_kit(tmp_path, monkeypatch):
    from nemprim import build
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(build, "Tech", type("Nokit", (), {"sg13g2": staticmethod(lambda: __import__("nemprim").Tech("nokit"))}))
    assert build.main(["build", "--out", str(tmp_path / "out")]) == 2
    assert not (tmp_path / "out").exists()
