import math
import re

import pytest

from nemprim import netlist
from nemprim.sizing import detector
from nemprim.study import variants, writes
from nemprim.study.variants import Condition, VariantError

DETECTOR_UNITS = re.compile(r"^(XCC0|XCS)[A-Z]+ VDDH (BOOST|VSS) cap_cmim", re.MULTILINE)


def counts(text):
    found = DETECTOR_UNITS.findall(text)
    return sum(prefix == "XCC0" for prefix, _ in found), sum(prefix == "XCS" for prefix, _ in found)


@pytest.mark.parametrize("cc0, cs", [(8, 3), (6, 2), (10, 4), (1, 1)])
def test_variant_holds_the_units_asked_for(composed_slice, cc0, cs):
    text = variants.units(composed_slice.read_text(), cc0, cs)
    assert counts(text) == (cc0, cs)
    assert {prefix: plate for prefix, plate in DETECTOR_UNITS.findall(text)} == {"XCC0": "BOOST", "XCS": "VSS"}


def test_variant_leaves_every_other_line_alone(composed_slice):
    original = composed_slice.read_text()
    text = variants.units(original, 9, 2)
    strip = lambda lines: [line for line in lines.splitlines() if not DETECTOR_UNITS.match(line)]
    assert strip(text) == strip(original)
    assert variants.units(original, detector.CC0_UNITS, detector.CS_UNITS) == original


def test_variant_of_the_drawn_units_flattens_like_the_slice(composed_slice):
    devices = netlist.flatten(netlist.parse(variants.units(composed_slice.read_text(), 7, 2)), "nbl_slice")
    caps = [device for device in devices if device.model == "cap_cmim" and ".xdet." in device.path]
    assert len(caps) == 9


@pytest.mark.parametrize("cc0, cs", [(0, 3), (8, 0), (27, 3), (8, 2.5), (True, 3), ("8", 3)])
def test_unit_counts_out_of_range_raise(composed_slice, cc0, cs):
    with pytest.raises(VariantError, match="units"):
        variants.units(composed_slice.read_text(), cc0, cs)


def test_netlist_without_the_detector_raises():
    with pytest.raises(VariantError, match="no subcircuit detector"):
        variants.units(".subckt bitcell BL BLB WL VDD VSS\n.ends bitcell\n", 8, 3)


def test_detector_without_its_units_raises(composed_slice):
    text = "\n".join(line for line in composed_slice.read_text().splitlines() if not line.startswith("XCS"))
    with pytest.raises(VariantError, match="no XCS unit"):
        variants.units(text, 8, 3)


def test_unit_on_the_wrong_plate_raises(composed_slice):
    text = composed_slice.read_text().replace("XCSB VDDH VSS", "XCSB VDDH BOOST")
    with pytest.raises(VariantError, match="bottom plate"):
        variants.units(text, 8, 3)


def test_missing_source_netlist_raises(tmp_path):
    with pytest.raises(VariantError, match="missing"):
        variants.write_netlist(tmp_path, 8, 3, source=tmp_path / "nbl_slice.sim.spice")


def test_corner_header_matches_signoffs_form():
    lines = Condition("ss", "bcs", -40).header().splitlines()
    assert lines[1].endswith("cornerMOSlv.lib mos_ss")
    assert lines[4].endswith("cornerCAP.lib cap_bcs")
    assert lines[6].endswith("cornerDIO.lib dio_ss")
    assert ".temp -40" in lines and not any("seed" in line for line in lines)


def test_sample_header_draws_mismatch_with_its_seed():
    text = Condition("tt", "typ", 85, seed=17).header()
    assert "mos_tt_mismatch" in text and "cap_typ_mismatch" in text and ".option seed=17" in text
    assert "dio_tt_mismatch" not in text


@pytest.mark.parametrize("fields", [("nokit", "typ", 27), ("tt", "nominal", 27), ("tt", "typ", 27, -1),
                                    ("tt", "typ", 27, 1.5), ("tt", "typ", 27, True)])
def test_unknown_corner_or_seed_raises(fields):
    with pytest.raises(VariantError):
        Condition(*fields)


def test_condition_names():
    assert Condition("ss", "bcs", -40).name == "ss_bcs -40 C"
    assert Condition("ss", "wcs", 85).name == "ss 85 C"
    assert Condition("tt", "wcs", 85).name == "tt_wcs 85 C"
    assert Condition("tt", "typ", 85, seed=3).slug == "tt_typ_85_sample_3"


def test_kit_threshold_sigmas_by_hand(composed_slice):
    per_area = writes.delvto_sigmas()
    # the kit's delvto mismatch of 3.9 mV um over sqrt(0.15 x 0.13 um2) for the pass gate
    cell = writes.cell_devices(netlist.flatten(netlist.read(composed_slice), "nbl_slice", instance="xs"))
    assert writes.device_sigma(cell["pass_gate_left"], per_area) == pytest.approx(0.0039 / math.sqrt(0.0195), rel=1e-6)
    assert writes.device_sigma(cell["pull_down_right"], per_area) == pytest.approx(0.0039 / math.sqrt(0.039), rel=1e-6)
    assert writes.device_sigma(cell["pull_up_left"], per_area) == pytest.approx(0.0022 / math.sqrt(0.0375), rel=1e-6)


def test_cell_devices_by_role(composed_slice):
    cell = writes.cell_devices(netlist.flatten(netlist.read(composed_slice), "nbl_slice", instance="xs"))
    assert [cell[name].path.split(".")[-1] for name in writes.DEVICES] == ["xpgl", "xpdl", "xpul", "xpgr", "xpdr", "xpur"]
    assert all(".xcell0_0." in device.path for device in cell.values())


def test_cell_off_the_slice_raises(composed_slice):
    devices = netlist.flatten(netlist.read(composed_slice), "nbl_slice", instance="xs")
    with pytest.raises(writes.StudyError, match="not one"):
        writes.cell_devices(devices, wordline="wl16")


def test_missing_or_garbled_mismatch_file_raises(tmp_path):
    with pytest.raises(writes.StudyError, match="missing"):
        writes.delvto_sigmas(tmp_path)
    path = tmp_path / writes.MISMATCH
    path.parent.mkdir(parents=True)
    path.write_text(".param sg13g2_lv_nmos_delvto_mm = 0.0039\n")
    with pytest.raises(writes.StudyError, match="both"):
        writes.delvto_sigmas(tmp_path)


def test_window_that_outlasts_the_word_line_raises():
    assert writes.Design(8, 3, 3.0).timing.select_off == pytest.approx(4.4)
    with pytest.raises(writes.StudyError, match="after the word line falls"):
        writes.Design(8, 3, 4.6).timing


class Timed:
    def __init__(self, flipped, flip_ns, run_ns=5.15):
        self.flipped, self.flip_ns, self.run_ns = flipped, flip_ns, run_ns


def test_gradient_points_where_the_flip_slows():
    # the flip slows by 0.1 ns per sigma of the first device and speeds by 0.05 ns of the fourth
    def write(shift):
        return Timed(True, 1.0 + 0.1 * shift[0] - 0.05 * shift[3])
    assert writes.gradient(write) == pytest.approx([0.1, 0, 0, -0.05, 0, 0])


def test_gradient_counts_a_write_that_does_not_flip_with_its_run():
    def write(shift):
        return Timed(shift[1] == 0, 1.0, run_ns=5.15)
    assert writes.gradient(write)[1] == pytest.approx(4.15)


def test_gradient_of_a_flat_write_raises():
    with pytest.raises(writes.StudyError, match="moves"):
        writes.gradient(lambda shift: Timed(True, 1.0))
