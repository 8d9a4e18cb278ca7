import math
import tomllib
from pathlib import Path

import numpy
import pytest

from nemprim.benches import loads, mc_write, write as write_bench
from nemprim.benches.slice import BenchError, Layout, Slice
from nemprim.measure import waveform, write as measure
from nemprim.sizing import detector

from test_benches import Cell, result

ROOT = Path(__file__).resolve().parents[1]
TILING = ROOT / "tests" / "fixtures" / "signoff_netlists" / "extracted_bitcell_2x2_bitlines.spice"


# coupling read from the tiling's extraction

def test_coupling_is_the_tilings_scaled_from_two_rows_to_sixteen():
    coupling = loads.read_coupling(TILING)
    # 0.99273 fF between BLB0 and BLB1, 0.08817 fF between BL and BLB, over the two rows of the tiling
    assert coupling.facing_ff == pytest.approx(8 * 0.99273, rel=1e-6)
    assert coupling.pair_ff == pytest.approx(8 * 0.08817, rel=1e-6)
    assert coupling.rows == 16


def test_coupling_scales_with_the_rows_asked_for():
    assert loads.read_coupling(TILING, rows=4).facing_ff == pytest.approx(2 * 0.99273, rel=1e-6)


def test_missing_tiling_names_the_command_that_writes_it(tmp_path):
    with pytest.raises(loads.LoadsError, match="signoff extract signoff/nbl_slice.toml bitcell_2x2"):
        loads.read_coupling(tmp_path / "bitcell_2x2.spice")


@pytest.mark.parametrize("change, message", [
    (("Cw18 BLB0 BLB1 9.9273e-16", "Cw18 BLB0 9.9273e-16"), "cannot read the wiring line"),
    (("Cw18 BLB0 BLB1 9.9273e-16", "Cw18 BLB0 BLB1 many"), "has no capacitance"),
    (("Cw18 BLB0 BLB1 9.9273e-16", "Cw18 BLB0 BLB1 0"), "has no capacitance"),
    (("Cw18 BLB0 BLB1 9.9273e-16", "Cw18 BLB0 VSS 9.9273e-16"), "between BLB0 and BLB1"),
    (("Cw0 BL0 BLB0 8.817e-17", "Cw0 BL0 VDD 8.817e-17"), "between BL0 and BLB0"),
    ((" WL0 WL1 ", " W0 W1 "), "no word line port"),
    ((".subckt", "* subckt"), "holds no subcircuit"),
])
def test_garbled_tiling_fails(tmp_path, change, message):
    path = tmp_path / "bitcell_2x2.spice"
    path.write_text(TILING.read_text().replace(*change))
    with pytest.raises(loads.LoadsError, match=message):
        loads.read_coupling(path)


def test_tiling_without_any_wiring_fails(tmp_path):
    path = tmp_path / "bitcell_2x2.spice"
    path.write_text("\n".join(line for line in TILING.read_text().splitlines() if not line.startswith("Cw")))
    with pytest.raises(loads.LoadsError, match="no wiring capacitor"):
        loads.read_coupling(path)


def test_the_larger_pair_coupling_of_the_two_columns_counts_in_both_orders(tmp_path):
    path = tmp_path / "bitcell_2x2.spice"
    for first, second in ((1e-16, 2e-16), (2e-16, 1e-16)):
        text = TILING.read_text().replace("Cw0 BL0 BLB0 8.817e-17", f"Cw0 BL0 BLB0 {first}")
        path.write_text(text.replace("Cw9 BL1 BLB1 8.817e-17", f"Cw9 BL1 BLB1 {second}"))
        assert loads.read_coupling(path).pair_ff == pytest.approx(8 * 0.2)


# which bit lines face which

def test_a_slice_alone_faces_its_own_bl3_across_the_wrap():
    pairs = loads.bitline_pairs(["xs."], wrap=True)
    facing = {(a, b) for a, b, kind in pairs if kind == "facing"}
    assert facing == {("xs.blb0", "xs.blb1"), ("xs.bl1", "xs.bl2"), ("xs.blb2", "xs.blb3"), ("xs.bl3", "xs.bl0")}
    assert sum(kind == "pair" for _, _, kind in pairs) == 4


def test_slices_side_by_side_face_with_bl3_and_bl0_and_the_edges_face_nothing():
    pairs = loads.bitline_pairs(["a.", "b."])
    across = {(a, b) for a, b, kind in pairs if kind == "facing" and a[0] != b[0]}
    assert across == {("a.bl3", "b.bl0")}


def test_coupling_lines_carry_the_scaled_values():
    found = loads.Loads(0.0, loads.read_coupling(TILING).scaled(0.5)).coupling_lines(["xs."], wrap=True)
    assert "cload_facing4 xs.blb0 xs.blb1 3.97092f" in found
    assert "cload_pair0 xs.bl0 xs.blb0 0.35268f" in found and len(found) == 8


# settings from signoff's parameters

@pytest.mark.parametrize("text, scale", [(None, 1.0), ("", 1.0), ("0", 0.0), ("1.0", 1.0), ("0.5", 0.5)])
def test_setting_reads_a_scale(text, scale):
    environ = {} if text is None else {"SIGNOFF_COUPLING": text}
    assert loads.setting("coupling", environ) == scale


@pytest.mark.parametrize("text", ["many", "-0.001", "nan", "inf"])
def test_setting_that_is_no_scale_fails(text):
    with pytest.raises(loads.LoadsError, match="SIGNOFF_WELL"):
        loads.setting("well", {"SIGNOFF_WELL": text})


def test_well_is_the_first_plans_estimate():
    found = loads.from_environment("schematic", {"SIGNOFF_WELL": "1", "SIGNOFF_COUPLING": "0"}, TILING)
    assert found.well_ff == pytest.approx(7.90 + 1.36)
    assert found.wiring_ff == 0 and found.boost_ff == 0
    assert found.coupling is None and "9.260 fF" in found.notes()[0]


def test_half_a_well_scales_the_estimate():
    found = loads.from_environment("schematic", {"SIGNOFF_WELL": "0.5", "SIGNOFF_COUPLING": "0"}, TILING)
    assert found.vddh_ff == pytest.approx(0.5 * loads.estimate_ff())


def test_well_lines_put_the_coupling_on_boost():
    lines = loads.Loads(20.0, None, "schematic", 10.0, 5.0).well_lines("xs.xdet.vddh")
    assert lines == ["cload_well xs.xdet.vddh 0 20f", "cload_wire xs.xdet.vddh 0 10f",
                     "cload_boost xs.xdet.vddh xs.xdet.boost 5f"]
    assert "to BOOST in every run" in loads.Loads(20.0, None, "schematic", 10.0, 5.0).notes()[0]


def test_well_lines_on_a_node_that_is_no_vddh_fail():
    with pytest.raises(loads.LoadsError, match="not a VDDH node"):
        loads.Loads(20.0).well_lines("xs.xdet.out")


def test_an_extracted_netlist_gets_no_coupling_added():
    found = loads.from_environment("extracted", {"SIGNOFF_COUPLING": "1", "SIGNOFF_WELL": "1"}, TILING)
    assert found.coupling is None and found.well_ff > 0
    assert "carries its own" in found.notes()[1]


def test_coupling_on_the_schematic_is_read_at_run_time():
    found = loads.from_environment("schematic", {"SIGNOFF_COUPLING": "1", "SIGNOFF_WELL": "0"}, TILING)
    assert found.coupling.facing_ff == pytest.approx(8 * 0.99273, rel=1e-6) and not found.well_ff


def test_an_unknown_netlist_kind_fails():
    with pytest.raises(loads.LoadsError, match="kind"):
        loads.from_environment("layout", {}, TILING)


# the slice's deck and its runs

class Recorder:
    """A stand-in for the ngspice session that keeps the commands it is given."""

    def __init__(self):
        self.commands = []
        self.analyses = 0

    def command(self, text):
        self.commands.append(text)


@pytest.fixture
def loaded(composed_slice, tmp_path):
    bench = Slice(tmp_path / "header.spice", composed_slice, tmp_path, 0.9,
                  loads=loads.Loads(9.26, loads.read_coupling(TILING)))
    bench.layout = Layout(composed_slice)
    return bench


def test_deck_holds_the_well_on_vddh_and_the_coupling(loaded):
    text = loaded.deck()
    assert "\ncload_well xs.xdet.vddh 0 9.26f" in text
    assert "\ncload_facing7 xs.bl3 xs.bl0 " in text and text.count("\ncload_") == 9


def test_deck_without_loads_holds_none(composed_slice, tmp_path):
    bench = Slice(tmp_path / "header.spice", composed_slice, tmp_path, 0.9)
    bench.layout = Layout(composed_slice)
    assert "cload_" not in bench.deck()


@pytest.mark.parametrize("well, farads", [(True, "9.26e-15"), (False, "1e-24")])
def test_a_run_attaches_or_detaches_the_well(loaded, well, farads):
    loaded.session = Recorder()
    loaded.base_delvto = {0: 0.0, 1: 0.0}
    loaded._apply(0, loaded.vwl, "detector", 0.0, well=well)
    assert f"alter cload_well = {farads}" in loaded.session.commands


def test_the_always_on_variant_cannot_take_a_well(composed_slice, tmp_path):
    with pytest.raises(BenchError, match="no VDDH"):
        Slice(tmp_path / "header.spice", composed_slice, tmp_path, 0.9, always=True, loads=loads.Loads(9.26))


# the half-selected cells of word line 0

def test_the_half_selected_cells_are_forced_and_left_out_of_the_background(loaded):
    text = loaded.deck()
    assert text.count("\nshalf_q") == 6
    ic = next(line for line in text.splitlines() if line.startswith(".ic "))
    assert "xs.xcell0_1.q" not in ic and "xs.xcell1_1.q" in ic


@pytest.mark.parametrize("data, neighbours, level", [
    (0, "discharging", 0.9), (1, "discharging", 0.0), (0, "holding", 0.0), (1, "holding", 0.9),
])
def test_neighbours_hold_the_same_value_on_every_half_selected_cell(loaded, data, neighbours, level):
    settings = loaded._sources(data, loaded.vwl, "detector", neighbours=neighbours)
    assert {settings[f"vhalf_q{col}"] for col in (1, 2, 3)} == {f"dc = {level}"}


def test_without_a_choice_the_half_selected_cells_keep_the_checkerboard(loaded):
    settings = loaded._sources(0, loaded.vwl, "detector")
    assert [settings[f"vhalf_q{col}"] for col in (1, 2, 3)] == ["dc = 0.9", "dc = 0.0", "dc = 0.9"]


def test_an_unknown_neighbour_state_fails(loaded):
    with pytest.raises(BenchError, match="neighbours"):
        loaded.transient(0, loaded.vwl, "detector", neighbours="sideways")


# the write benches with loads

class Loaded(Cell):
    """A cell whose VDDH peaks higher without the well, and whose nominal writes fire with their
    neighbours discharging when fires_discharging."""

    def __init__(self, fires_discharging=False, ends=None, **settings):
        super().__init__(**settings)
        self.loads = loads.Loads(9.26)
        self.fires_discharging = fires_discharging
        self.ends = ends or {}

    def transient(self, data, wordline, mode="unassisted", stress=0.0, until="flip", neighbours=None, well=True):
        write = super().transient(data, wordline, mode, stress, until, neighbours, well)
        fired = write.fired or (self.fires_discharging and neighbours == "discharging" and mode == "detector")
        end = self.ends.get(neighbours, write.floating_end_mv)
        return measure.Write(write.data, write.flipped, write.flip_ns, fired, write.assist_delay_ns,
                             write.driven_min_mv, write.nvss_min_mv, 1.30 if well else 1.45,
                             write.floating_start_mv, end, write.run_ns, 1.1 if fired else 0.0)


def test_the_well_is_on_in_every_write_but_the_peak_runs():
    cell = Loaded()
    figures, _ = write_bench.run(cell)
    without = [call for call in cell.calls if not call[-1]]
    assert figures["vddh_peak_v"] == pytest.approx(1.45)
    assert len(without) == 2 and {call[0] for call in without} == {0, 1}
    assert all(call[2] == "detector" and call[4] == "cycle" for call in without)


def test_without_a_well_the_peak_comes_from_every_write():
    cell = Cell()
    figures, _ = write_bench.run(cell)
    assert all(call[-1] for call in cell.calls) and figures["vddh_peak_v"] == pytest.approx(1.3)


def test_mc_write_keeps_the_well_on_in_every_run():
    cell = Loaded(threshold=0.86, trip=0.85)
    mc_write.run(cell)
    assert cell.calls and all(call[-1] for call in cell.calls)


def test_false_assist_counts_every_nominal_write_in_both_neighbour_states():
    figures, _ = write_bench.run(Loaded(fires_discharging=True))
    assert figures["false_assist"] == 2
    assert write_bench.run(Loaded())[0]["false_assist"] == 0


@pytest.mark.parametrize("ends", [{"discharging": 600.0, "holding": 900.0}, {"discharging": 900.0, "holding": 600.0}])
def test_separation_takes_the_lower_good_write_in_both_orders(ends):
    # the rescues run with the neighbours holding; the stub gives every rescue the same end
    figures, _ = write_bench.run(Loaded(ends={**ends, "holding": ends["holding"]}))
    rescue_end = ends["holding"]
    assert figures["separation_mv"] == pytest.approx(min(ends.values()) - rescue_end)


def test_searches_and_rescues_run_with_the_neighbours_holding_and_nominal_writes_in_both():
    cell = Cell()
    write_bench.run(cell)
    nominal = {(call[0], call[5]) for call in cell.calls if call[1] == cell.vwl and call[3] == 0.0 and call[2] == "detector"}
    assert nominal == {(0, "discharging"), (0, "holding"), (1, "discharging"), (1, "holding")}
    others = [call for call in cell.calls if not (call[1] == cell.vwl and call[3] == 0.0 and call[2] == "detector")]
    assert others and all(call[5] == "holding" for call in others)


def test_write_bench_notes_each_assisted_write():
    figures, notes = write_bench.run(Cell(detects=False))
    assert len(notes) == 4 and all("stayed quiet" in note for note in notes)
    assert figures["assist_width_ns"] == 0.0
    figures, notes = write_bench.run(Loaded())
    assert len(notes) == 4 and all("under ground for 1.100 ns" in note for note in notes)
    assert figures["assist_width_ns"] == pytest.approx(1.1)


# the assist's width

def waves(nvss, negen):
    time = numpy.linspace(0.0, 6e-9, 601)
    return waveform.Waveforms.checked(time, {"nvss": nvss(time), "negen": negen(time)})


def assist(time, depth=-0.2, bounce=-0.007, end=3.1e-9):
    """NVSS that dips at 2.2 ns, comes back to bounce at 2.4 ns, falls to depth at 2.6 ns and returns at end."""
    return numpy.interp(time, [0, 2.15e-9, 2.2e-9, 2.4e-9, 2.6e-9, end - 0.1e-9, end, 6e-9],
                        [0, 0, -0.03, bounce, depth, -0.1, 0, 0])


def falls_at(moment):
    return lambda time: numpy.where(time < moment, 0.9, 0.0)


def test_assist_width_runs_from_negen_to_nvss_last_return():
    found = measure.assist_width(waves(assist, falls_at(2.0e-9)), 2.0e-9, 5.9e-9)
    # NVSS passes -10 mV on its way back 0.01 of the way from -0.1 V at 3.0 ns to 0 at 3.1 ns
    assert found == pytest.approx(3.1e-9 - 0.1e-9 * 0.1 - 2.0e-9, rel=1e-3)


def test_assist_still_running_at_the_end_is_timed_to_the_end():
    found = measure.assist_width(waves(lambda t: assist(t, end=7e-9), falls_at(2.0e-9)), 2.0e-9, 5.9e-9)
    assert found == pytest.approx(3.9e-9)


@pytest.mark.parametrize("depth, counted", [(-0.0099, False), (-0.0101, True)])
def test_nvss_just_above_and_just_below_the_level(depth, counted):
    shallow = lambda time: numpy.interp(time, [0, 2.5e-9, 2.6e-9, 3.0e-9, 6e-9], [0, 0, depth, 0, 0])
    found = measure.assist_width(waves(shallow, falls_at(2.0e-9)), 2.0e-9, 5.9e-9)
    assert (found > 0) == counted


def test_a_quiet_detector_has_no_assist():
    assert measure.assist_width(waves(assist, lambda t: 0.9 + 0 * t), None, 5.9e-9) == 0.0


def test_false_assist_is_bounded_at_zero_at_every_condition():
    config = tomllib.loads((ROOT / "signoff" / "nbl_slice.toml").read_text())
    row = next(row for row in config["spec"] if row["name"] == "false_assist")
    assert row["figure"] == "write.false_assist" and row["max"] == 0
    assert "corners" not in row and row["at"] == {"temp": [-40, 85]}
    goal = next(goal for goal in config["goal"] if goal["figure"] == "spec.false_assist.schematic")
    assert goal["max"] == 0 and "min" not in goal
