import math
from pathlib import Path

import numpy
import pytest

from nemprim.sizing import detector
from nemprim.sizing.bitcell import VDD, SizingError

ROOT = Path(__file__).resolve().parents[1]

# SG13G2 Process Specification 2.12, targets of CMIMA in fF/um2 and CMIMP in fF/um
MIM_AREA_FF_PER_UM2 = 1.5
MIM_EDGE_FF_PER_UM = 0.040


@pytest.fixture(scope="module")
def row():
    return detector.size_condition("tt", -40)


# threshold search

def test_overdrive_found_between_points():
    overdrives = numpy.linspace(0, 0.5, 51)
    currents = 1e-12 * 10 ** (overdrives / 0.08)
    assert detector.overdrive_at(overdrives, currents, 10e-9) == pytest.approx(0.08 * 4, abs=1e-6)


def test_overdrive_never_reached_fails():
    overdrives = numpy.linspace(0, 0.5, 51)
    with pytest.raises(SizingError, match="never"):
        detector.overdrive_at(overdrives, numpy.full(51, 9.9e-9), 10e-9)


def test_overdrive_reached_at_first_point_fails():
    with pytest.raises(SizingError, match="already"):
        detector.overdrive_at([0.0, 0.1], [10e-9, 20e-9], 10e-9)


@pytest.mark.parametrize("overdrives, currents", [
    ([0.0, 0.1, 0.2], [1e-12, 1e-9]),
    ([0.0, 0.1], [1e-12, float("nan")]),
    ([0.0, 0.0], [1e-12, 1e-6]),
    ([], []),
])
def test_garbled_sweep_fails(overdrives, currents):
    with pytest.raises(SizingError):
        detector.overdrive_at(overdrives, currents, 10e-9)


def test_unreachable_current_in_the_kit_sweep_fails():
    with pytest.raises(SizingError, match="tt -40 C"):
        detector.threshold_gap("tt", -40, current=1.0)


def test_gap_clears_floor_and_matches_table(row):
    gap = row.gap
    assert 0 < gap.sense_mv < gap.hold_mv
    assert gap.gap_mv >= detector.GAP_FLOOR_MV
    assert abs(gap.architecture_difference_mv) <= detector.ARCHITECTURE_TOLERANCE_MV
    assert gap.sense_v == pytest.approx(VDD + gap.sense_mv / 1000)


def test_mc_clamps_under_mh_by_the_floor(row):
    gap = row.gap
    assert 0 < gap.clamp_mv < gap.hold_mv
    assert gap.clamp_v == pytest.approx(VDD + gap.clamp_mv / 1000)
    assert gap.hold_margin_mv == pytest.approx(gap.hold_mv - gap.clamp_mv)
    assert gap.hold_margin_mv >= detector.GAP_FLOOR_MV
    assert row.boost.clamp_v == gap.clamp_v


def sweep(clamp_scale):
    overdrives = numpy.linspace(-0.2, 0.9, 1101)
    sense = 1e-12 * 10 ** (overdrives / 0.08)
    return overdrives, sense, clamp_scale * sense


def test_clamp_share_of_the_bleed():
    gap = detector.Gap("tt", 27, 400.0, 250.0, 260.0, sweep(2.0))
    assert gap.clamp_share(1.2) == pytest.approx(0.5)
    assert detector.Gap("tt", 27, 400.0, 250.0, 260.0, sweep(0.5)).clamp_share(1.2) == pytest.approx(0.2)


@pytest.mark.parametrize("gap, level", [
    (detector.Gap("tt", 27, 400.0, 250.0, 260.0), 1.2),
    (detector.Gap("tt", 27, 400.0, 250.0, 260.0, sweep(1.0)), 1.9),
    (detector.Gap("tt", 27, 400.0, 250.0, 260.0, sweep(0.0)), 1.2),
])
def test_clamp_share_without_a_usable_sweep_fails(gap, level):
    with pytest.raises(SizingError, match="tt 27 C"):
        gap.clamp_share(level)


# capacitances

def test_unit_matches_hand_calculation(row):
    width, length = detector.UNIT_WIDTH, detector.UNIT_LENGTH
    hand = MIM_AREA_FF_PER_UM2 * width * length + MIM_EDGE_FF_PER_UM * 2 * (width + length)
    assert row.loads.unit_ff == pytest.approx(hand, rel=0.01)
    assert row.loads.cc0_ff == pytest.approx(detector.CC0_UNITS * row.loads.unit_ff)


def test_device_loads_are_positive_and_named(row):
    loads = row.loads
    for value in (loads.pair_ff, loads.hold_ff, loads.hold_gate_ff, loads.feedback_ff, loads.restore_ff,
                  loads.clamp_ff):
        assert value > 0
    # junctions and overlaps of a 4 um device, not a gate's worth of oxide
    assert 1.0 < loads.clamp_ff < 8.0
    assert loads.vddh_ff == pytest.approx(loads.devices_ff + loads.well_ff + loads.wiring_ff)


def test_loads_are_the_drawn_well_and_wiring():
    well = detector.drawn_well()
    assert detector.well_ff() == pytest.approx(well.area_um2 * 0.10 + well.perimeter_um * 0.40)
    wiring = detector.drawn_wiring()
    assert detector.wiring_ff() + detector.coupling_ff() == pytest.approx(sum(wiring.couplings.values()))


def test_charge_swamped_by_leakage_fails():
    values = {"pair_fc": 1.0, "pair_start_na": 1000.0, "pair_end_na": 1000.0}
    with pytest.raises(SizingError, match="DC current"):
        detector.charge_capacitance(values, "pair", 0.3)


# boost

def test_divider_level():
    assert detector.divider_level(2.0, 1.0, 1.0) == pytest.approx(1.5 * VDD)


def test_transient_stays_under_the_divider_and_above_the_clamp(row):
    assert row.drawn.peak_v < row.boost.drawn_divider_v
    assert row.estimated.peak_v < row.boost.divider_v
    assert row.drawn.settle_v > row.boost.clamp_v
    assert row.drawn.peak_v > row.estimated.peak_v


@pytest.mark.xfail(strict=True, reason="listed miss: with the drawn VDDH well (29.3 fF) and wiring (23.7 fF) "
                   "the divider of CC0 of 12 units lies 76 mV under MC's clamp at ss -40 C; 22 units restore "
                   "a 49 mV headroom but fire the detector on nominal writes at every 85 C condition of the "
                   "write bench, so CC0 stays at 12 (doc/sizing.rst, Drawn VDDH)")
def test_divider_over_the_clamp_at_ss_minus_40():
    assert detector.size_condition("ss", -40).boost.headroom_mv > 0


def test_transient_peak_within_50_mv_of_the_divider(row):
    assert abs(row.drawn.peak_v - row.boost.drawn_divider_v) < 0.05
    assert abs(row.estimated.peak_v - row.boost.divider_v) < 0.05


def test_detector_text_adds_coupling_to_boost_inside_subcircuit():
    lines = detector.detector_text(coupling=6.4).splitlines()
    added = lines.index("CCOUPLING VDDH BOOST 6.4000f")
    assert lines[added + 1].lower().startswith(".ends")


def test_detector_text_adds_estimate_inside_subcircuit():
    lines = detector.detector_text(extra_ff=9.26).splitlines()
    added = lines.index("CESTIMATE VDDH VSS 9.2600f")
    assert lines[added + 1].lower().startswith(".ends")


def test_detector_text_of_missing_schematic_fails(tmp_path):
    with pytest.raises(SizingError, match="missing"):
        detector.detector_text(tmp_path / "detector.spice")


# schematic and limits

def test_schematic_matches_constants():
    assert detector.schematic_mismatches() == []


def test_schematic_with_a_unit_less_is_caught(tmp_path):
    text = detector.SCHEMATIC.read_text()
    cut = tmp_path / "detector.spice"
    cut.write_text("\n".join(line for line in text.splitlines() if not line.startswith("XCC0A")))
    assert any("CC0 is" in found for found in detector.schematic_mismatches(cut))


def test_schematic_with_a_unit_more_is_caught(tmp_path):
    text = detector.SCHEMATIC.read_text().replace(
        "XCSA VDDH VSS", "XCC0Z VDDH BOOST cap_cmim w=1.14u l=1.15u\nXCSA VDDH VSS")
    extra = tmp_path / "detector.spice"
    extra.write_text(text)
    assert f"CC0 is {detector.CC0_UNITS + 1} units in the schematic and {detector.CC0_UNITS} here" in \
        detector.schematic_mismatches(extra)


@pytest.mark.parametrize("new, word", [
    ("", "XMC is missing"),
    ("XMC VDD VDD VDDH VDDH sg13_lv_pmos w=3.9u l=0.13u", "XMC is"),
    ("XMC VDD VSS VDDH VDDH sg13_lv_pmos w=4u l=0.13u", "XMC runs between"),
])
def test_schematic_with_another_clamp_is_caught(tmp_path, new, word):
    lines = detector.SCHEMATIC.read_text().splitlines()
    clamps = [index for index, line in enumerate(lines) if line.startswith("XMC ")]
    assert len(clamps) == 1
    lines[clamps[0]] = new
    changed = tmp_path / "detector.spice"
    changed.write_text("\n".join(lines))
    assert any(found.startswith(word) for found in detector.schematic_mismatches(changed))


def test_schematic_with_a_wider_hold_switch_is_caught(tmp_path):
    text = detector.SCHEMATIC.read_text().replace("XMH2 H2 ODEN H1 VDDH sg13_lv_pmos w=0.15u",
                                                  "XMH2 H2 ODEN H1 VDDH sg13_lv_pmos w=0.3u")
    wide = tmp_path / "detector.spice"
    wide.write_text(text)
    assert any(found.startswith("XMH2") for found in detector.schematic_mismatches(wide))


def test_garbled_schematic_fails(tmp_path):
    garbled = tmp_path / "detector.spice"
    garbled.write_text(".subckt detector A B\nXMH1 H1 ODEN sg13_lv_pmos\n.ends detector\n")
    with pytest.raises(SizingError, match="cannot read"):
        detector.read_schematic(garbled)


def test_peak_limit_comes_from_the_locked_file():
    assert detector.vddh_peak_limit() == 1.5


@pytest.mark.parametrize("text", ["[[spec]\nname = 1", '[[spec]]\nname = "read_snm"\nmax = 1.5\n'])
def test_limit_file_without_the_row_fails(tmp_path, text):
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    with pytest.raises(SizingError):
        detector.vddh_peak_limit(limits)


def test_missing_limit_file_fails(tmp_path):
    with pytest.raises(SizingError, match="missing"):
        detector.vddh_peak_limit(tmp_path / "limits.toml")


def findings(row, gap=None, boost=None):
    return detector.Row(gap or row.gap, row.loads, boost or row.boost, row.drawn, row.estimated).findings(1.5)


def test_sound_row_has_no_finding(row):
    assert findings(row) == []


def test_findings_name_a_gap_under_the_floor(row):
    sense = row.gap.sense_mv
    narrow = detector.Gap("tt", -40, sense + detector.GAP_FLOOR_MV - 1, sense, sense - 10)
    assert f"threshold gap under {detector.GAP_FLOOR_MV} mV" in findings(row, narrow)
    assert math.isclose(narrow.gap_mv, detector.GAP_FLOOR_MV - 1)


@pytest.mark.parametrize("scale", [2.0, 0.5, -1.0])
def test_findings_name_a_gap_off_the_table(row, scale):
    sense = row.gap.sense_mv
    off = detector.Gap("tt", -40, sense + scale * row.gap.gap_mv, sense, row.gap.clamp_mv)
    assert "gap off the architecture's table" in findings(row, off)


@pytest.mark.parametrize("below, found", [(1.0, True), (0.0, False)])
def test_findings_name_mh_near_mcs_clamp(row, below, found):
    gap = row.gap
    near = detector.Gap("tt", -40, gap.hold_mv, gap.sense_mv, gap.hold_mv - detector.GAP_FLOOR_MV + below)
    assert (f"MH within {detector.GAP_FLOOR_MV} mV of MC's clamp" in findings(row, near)) == found


@pytest.mark.parametrize("over, found", [(-0.001, True), (0.001, False)])
def test_findings_name_a_divider_under_mcs_clamp(row, over, found):
    boost = detector.Boost(row.gap.clamp_v + over, row.boost.drawn_divider_v, row.gap.clamp_v)
    assert ("divider under MC's clamp" in findings(row, boost=boost)) == found
