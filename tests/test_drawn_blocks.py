from pathlib import Path

import klayout.db as kdb
import pytest

from nemprim.blocks import drawn, rows
from nemprim.sizing import drawn as loads
from nemprim.tech import Tech

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def t():
    return Tech.sg13g2()


@pytest.fixture(scope="module")
def detector(t):
    return drawn.detector(t)


@pytest.fixture(scope="module")
def generator(t):
    return drawn.generator(t)


def devices(cell):
    """Gate areas of the drawn MOS, from GatPoly over Activ, and the count of MIM units."""
    def region(purpose):
        index = cell.layout.find_layer(*cell.tech.layer(purpose))
        return kdb.Region(cell.top.begin_shapes_rec(index)).merged() if index is not None else kdb.Region()
    gates = region("gatpoly") & region("activ")
    mim = cell.layout.find_layer(*cell.tech.layer("mim"))
    units = kdb.Region(cell.top.begin_shapes_rec(mim)).merged().count()
    return gates.count(), gates.area() * cell.layout.dbu ** 2, units


# reading the schematic

def test_schematic_devices_are_read():
    schematic = rows.read_schematic(ROOT / "netlist" / "generator.spice")
    assert schematic.ports == ["NEGEN_B", "NVSS", "VDD", "VSS"]
    assert schematic.mos["XCL"] == rows.Mos("XCL", "sg13_lv_nmos", "NVSS", "CLAMP", "VSS", "VSS", 4.0, 0.13)
    assert len(schematic.caps) == 6 and schematic.caps[0].top == "NVSS"


@pytest.mark.parametrize("text, word", [
    (".subckt cell A B\nR1 A B 1k\n.ends\n", "line 2: unread line"),
    (".subckt cell A B\nXM1 A B B B sg13_lv_nmos l=0.13u\n.ends\n", "XM1 is not drawn"),
    ("* nothing\n", "no subcircuit"),
])
def test_unreadable_schematic_fails(tmp_path, text, word):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    with pytest.raises(rows.LayoutError, match=word):
        rows.read_schematic(path)


# folding

@pytest.mark.parametrize("width, count, each", [(4.0, 4, 1.0), (1.5, 2, 0.75), (0.15, 1, 0.15), (3.0, 3, 1.0)])
def test_wide_devices_fold_into_equal_fingers(t, width, count, each):
    pieces = rows.fold(t, rows.Mos("X", "sg13_lv_nmos", "D", "G", "S", "VSS", width, 0.13))
    assert len(pieces) == count and pieces[0].width == pytest.approx(each)


# the drawn cells

def test_detector_draws_every_device_and_unit(detector):
    schematic = rows.read_schematic(ROOT / "netlist" / "detector.spice")
    gates, area, units = devices(detector)
    widths = sum(device.w * device.l for device in schematic.mos.values())
    # two dummies of the pair's finger size flank the pair
    assert area == pytest.approx(widths + 2 * 1.0 * 0.13, abs=1e-6)
    assert units == len(schematic.caps)


def test_generator_draws_every_device_and_unit(generator):
    schematic = rows.read_schematic(ROOT / "netlist" / "generator.spice")
    _gates, area, units = devices(generator)
    assert area == pytest.approx(sum(device.w * device.l for device in schematic.mos.values()), abs=1e-6)
    assert units == len(schematic.caps)


@pytest.mark.parametrize("cell", ["detector", "generator"])
def test_cells_fit_under_four_columns(request, cell):
    assert request.getfixturevalue(cell).width <= 12.48


@pytest.mark.parametrize("cell, ports", [
    ("detector", {"XL", "XR", "ODEN", "SEL", "NEGEN_B", "VDD", "VSS"}),
    ("generator", {"NEGEN_B", "NVSS", "VDD", "VSS"}),
])
def test_every_port_is_labelled_once(request, cell, ports):
    names = [port["name"] for port in request.getfixturevalue(cell).ports]
    assert sorted(names) == sorted(ports)


def test_a_row_past_the_width_fails(t, tmp_path):
    nodes = ["A"] + [f"N{k}" for k in range(1, 8)] + ["VSS"]
    lines = [".subckt chain A VDD VSS"] + [f"XN{k} {nodes[k]} VDD {nodes[k + 1]} VSS sg13_lv_nmos w=0.3u l=0.13u"
                                           for k in range(8)]
    lines += ["XP A VDD VDD VDD sg13_lv_pmos w=0.3u l=0.13u", ".ends"]
    (tmp_path / "chain.spice").write_text("\n".join(lines) + "\n")
    schematic = rows.read_schematic(tmp_path / "chain.spice")
    drawer = rows.Drawer(t, schematic, "wide", width=5.0)
    with pytest.raises(rows.LayoutError, match="past 5.0 um"):
        drawer.draw([rows.Band(drawer.row("nmos", "VSS", [f"XN{k}" for k in range(8)]),
                               drawer.row("pmos", "VDD", ["XP"]))])


def test_a_device_left_out_fails(t):
    schematic = rows.read_schematic(ROOT / "netlist" / "generator.spice")
    drawer = rows.Drawer(t, schematic, "partial")
    with pytest.raises(rows.LayoutError, match="are not placed"):
        drawer.draw([rows.Band(drawer.row("nmos", "VSS", ["XNIN"]), drawer.row("pmos", "VDD", ["XNIP"]))])


def test_a_device_placed_twice_fails(t):
    schematic = rows.read_schematic(ROOT / "netlist" / "generator.spice")
    drawer = rows.Drawer(t, schematic, "twice")
    drawer.row("nmos", "VSS", ["XNIN"])
    with pytest.raises(rows.LayoutError, match="placed twice"):
        drawer.row("nmos", "VSS", ["XNIN"])


def test_a_device_in_the_wrong_row_fails(t):
    schematic = rows.read_schematic(ROOT / "netlist" / "generator.spice")
    with pytest.raises(rows.LayoutError, match="XNIP is no nmos"):
        rows.Drawer(t, schematic, "wrong").row("nmos", "VSS", ["XNIP"])


def test_a_body_off_the_rows_well_fails(t):
    schematic = rows.read_schematic(ROOT / "netlist" / "detector.spice")
    with pytest.raises(rows.LayoutError, match="body on VDDH"):
        rows.Drawer(t, schematic, "well").row("pmos", "VDD", ["XMC"])


# the drawn VDDH loads

def test_island_well_is_the_drawn_box(detector):
    x0, y0, x1, y1 = detector.island_well
    well = loads.island_well(detector)
    assert well.area_um2 == pytest.approx((x1 - x0) * (y1 - y0), rel=1e-6)
    assert well.perimeter_um == pytest.approx(2 * (x1 - x0 + y1 - y0), rel=1e-6)


def test_well_capacitance_by_hand():
    assert loads.Well(100.0, 40.0).capacitance_ff == pytest.approx(100 * 0.10 + 40 * 0.40)


def test_a_cell_without_an_island_fails(generator):
    with pytest.raises(loads.DrawnError, match="no VDDH island"):
        loads.island_well(generator)


EXTRACTED = """* detector, extracted by Magic
.subckt detector XL XR ODEN SEL NEGEN_B VDD VSS
X0 vddh restore_b VDD vddh sg13_lv_pmos w=1u l=0.13u
C0 vddh VSS 2e-15
C1 boost vddh 3e-15
C2 VSS vddh 0.5e-15
C3 out XL 1e-15
.ends
"""


def test_wiring_sums_couplings_and_keeps_boost_apart(tmp_path):
    path = tmp_path / "detector.spice"
    path.write_text(EXTRACTED)
    wiring = loads.vddh_wiring(path)
    assert wiring.to_ground_ff == pytest.approx(2.5)
    assert wiring.to_boost_ff == pytest.approx(3.0)


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(loads.DrawnError, match="missing"):
        loads.vddh_wiring(tmp_path / "detector.spice")


@pytest.mark.parametrize("line, word", [("C9 vddh VSS", "unread capacitor"), ("C9 vddh VSS 1f", "not a capacitance"),
                                         ("C9 vddh VSS -1e-15", "negative")])
def test_garbled_capacitor_fails(tmp_path, line, word):
    path = tmp_path / "detector.spice"
    path.write_text(EXTRACTED.replace(".ends", line + "\n.ends"))
    with pytest.raises(loads.DrawnError, match=word):
        loads.vddh_wiring(path)


def test_extraction_without_vddh_fails(tmp_path):
    path = tmp_path / "detector.spice"
    path.write_text(".subckt detector A B\nC0 A B 1e-15\n.ends\n")
    with pytest.raises(loads.DrawnError, match="no extracted capacitance"):
        loads.vddh_wiring(path)
