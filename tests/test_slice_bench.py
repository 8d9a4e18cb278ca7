from pathlib import Path

import pytest

from nemprim import blocks
from nemprim.benches import slice as bench
from nemprim.benches import slice as bench_module
from nemprim.benches.slice import BenchError, Layout, Slice

from conftest import corner_header


@pytest.fixture(scope="module")
def composed(composed_slice):
    return composed_slice


@pytest.fixture(scope="module")
def typical(tmp_path_factory, composed):
    folder = tmp_path_factory.mktemp("typical")
    return Slice(corner_header(folder), composed, folder, 0.9)


def test_layout_finds_probes_cells_and_stressed_gates(composed):
    layout = Layout(composed)
    assert layout.probes["vddh"] == "xs.xdet.vddh" and layout.probes["negen"] == "xs.negen_b"
    assert layout.cells[0, 0] == ("xs.xcell0_0.q", "xs.xcell0_0.qb")
    assert layout.cells[15, 3] == ("xs.xcell15_3.q", "xs.xcell15_3.qb")
    assert layout.pass_gates[0].device.path == "xs.xcell0_0.xpgl"
    assert layout.pass_gates[1].device.path == "xs.xcell0_0.xpgr"


def test_layout_without_a_probed_net_fails(composed, tmp_path):
    cut = tmp_path / "cut.spice"
    cut.write_text(composed.read_text().replace("NEGEN_B", "ASSIST_B"))
    with pytest.raises(BenchError, match="no net negen_b"):
        Layout(cut)


def test_deck_starts_on_the_operating_point_of_the_idle_slice(composed, tmp_path):
    deck = Slice(tmp_path / "header.spice", composed, tmp_path, 0.9)
    deck.layout = Layout(composed)
    text = deck.deck()
    assert " uic" not in text and ".ic " in text
    assert text.count("\nsforce_q") == 32 and text.count("\nsforce_qb") == 16


@pytest.mark.parametrize("data", [0, 1])
def test_write_starts_from_the_forced_old_state_and_flips(typical, data):
    write = typical.transient(data, typical.vwl, "detector")
    q = typical.session.vector(typical.layout.cells[0, 0][0])
    assert q[0] == pytest.approx(0.9 * (1 - data), abs=0.01)
    assert write.flipped and 0.1 < write.flip_ns < 1.0 and not write.fired


def test_a_repeated_write_is_not_simulated_again(typical):
    runs = typical.runs
    typical.transient(0, typical.vwl, "detector")
    assert typical.runs == runs


def test_unknown_mode_and_end_fail(typical):
    with pytest.raises(BenchError, match="mode"):
        typical.transient(0, 0.84, "assisted")
    with pytest.raises(BenchError, match="until"):
        typical.transient(0, 0.84, until="never")


def test_time_axis_starts_before_the_precharge_release(typical):
    assert typical.at(typical.timing.precharge_off) == pytest.approx(bench.LEAD_NS)
    assert typical.window().wordline_on == pytest.approx(bench.LEAD_NS + typical.timing.wordline_delay)


FIXTURES = Path(__file__).resolve().parent / "fixtures" / "signoff_netlists"


@pytest.mark.parametrize("name, kind", [("schematic_slice.spice", "schematic"), ("extracted_bitcell.spice", "extracted")])
def test_netlist_kind_from_the_lines_signoff_heads_it_with(name, kind):
    assert bench.netlist_kind(FIXTURES / name) == kind


@pytest.mark.parametrize("text", ["", "* The cells of bench energy\n", "* nbl_slice\n.subckt nbl_slice\n",
                                  "* The cells of bench energy\n* nbl_slice, drawn by hand\n",
                                  "* The cells of bench energy\n.subckt precharge BL BLB PCH_B VDD\n"])
def test_a_netlist_of_untold_kind_fails(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(bench.BenchError, match="schematic or an extracted"):
        bench.netlist_kind(path)


class LosingSession:
    """A stand-in session whose analyses lose their timestep at the first point under the methods in losing."""

    def __init__(self, losing, names):
        self.losing = set(losing)
        self.names = names
        self.method = "trap"
        self.commands = []
        self.lost = False

    def command(self, text, tolerated=()):
        self.commands.append(text)
        if text.startswith("option method="):
            self.method = text.split("=")[1]
        return []

    def analysis(self, text, tolerated=()):
        self.lost = self.method in self.losing
        return ["doAnalyses: TRAN:  Timestep too small; initial timepoint"] if self.lost else []

    def vector(self, name):
        import numpy
        if self.lost:
            return numpy.array([0.0])
        return numpy.linspace(0.0, 1e-9, 11) if name == "time" else numpy.zeros(11)


@pytest.fixture
def bench_with(composed, tmp_path):
    def make(losing):
        bench = Slice(tmp_path / "header.spice", composed, tmp_path, 0.9)
        bench.layout = Layout(composed)
        bench.session = LosingSession(losing, bench._signals())
        return bench
    return make


def test_a_write_that_loses_its_first_step_runs_again_with_gear(bench_with):
    bench = bench_with({"trap"})
    waves = bench._write_run("write 1", "tran 25p 5n 0 50p", "stop when time > 1n when q > 0.81")
    assert len(waves.time) == 11
    commands = bench.session.commands
    assert commands.count("stop when time > 1n when q > 0.81") == 2 and commands[-1] == "option method=trap"


def test_a_write_that_every_method_loses_is_a_named_error(bench_with):
    with pytest.raises(BenchError, match="lost its timestep with each integration method, trap, gear"):
        bench_with({"trap", "gear"})._write_run("write 1", "tran 25p 5n 0 50p", None)


def test_a_write_that_keeps_its_step_runs_once(bench_with):
    bench = bench_with(set())
    bench._write_run("write 1", "tran 25p 5n 0 50p", None)
    assert not any(command.startswith("option method") for command in bench.session.commands)


class Ramps:
    """Stand-in ramps that fail with the given errors in turn and then give a ramp whose low node is low."""

    def __init__(self, errors):
        self.errors = list(errors)
        self.calls = 0

    def __call__(self, title, start, stop, low_node, departed):
        self.calls += 1
        if self.errors:
            raise BenchError(self.errors.pop(0))
        return {low_node: [0.0, 0.1], "wlsup": [0.45, 0.9]}


OP_FAILED = "static write trip of 1: ngspice failed on 'tran': Error: The operating point could not be simulated successfully."


@pytest.mark.parametrize("errors, calls", [([], 1), ([OP_FAILED], 2)])
def test_a_ramp_without_an_operating_point_runs_again_with_a_stronger_shunt(bench_with, monkeypatch, errors, calls):
    bench = bench_with(set())
    ramps = Ramps(errors)
    monkeypatch.setattr(bench, "_apply", lambda *args, **kwargs: None)
    monkeypatch.setattr(bench, "_ramp", ramps)
    monkeypatch.setattr(bench_module.measure, "static_trip", lambda *args: 0.7)
    assert bench._static_trip(1, 0.0) == 0.7 and ramps.calls == calls
    shunts = [command for command in bench.session.commands if "rshunt" in command]
    assert shunts == ([] if calls == 1 else ["option rshunt=1e9", "option rshunt=1e12"])


@pytest.mark.parametrize("errors", [[OP_FAILED, OP_FAILED], ["static write trip of 1: every integration lost"]])
def test_a_ramp_that_still_fails_is_an_error(bench_with, monkeypatch, errors):
    bench = bench_with(set())
    monkeypatch.setattr(bench, "_apply", lambda *args, **kwargs: None)
    monkeypatch.setattr(bench, "_ramp", Ramps(errors))
    with pytest.raises(BenchError, match="static write trip of 1"):
        bench._static_trip(1, 0.0)
    assert bench.session.commands[-1:] in (["option rshunt=1e12"], [])


@pytest.mark.parametrize("until, message, calls", [
    ("flip", "write 1: the run has fewer than two time points", ["flip", "cycle"]),
    ("cycle", "write 1: the run has fewer than two time points", ["cycle"]),
    ("flip", "write 1: ngspice lost its timestep with each integration method", ["flip"]),
])
def test_only_a_write_stopped_at_its_first_point_runs_again(bench_with, monkeypatch, until, message, calls):
    bench = bench_with(set())
    seen = []

    def transient(data, wordline, mode="unassisted", stress=0.0, until="flip", neighbours=None, well=True):
        seen.append(until)
        if len(seen) == 1:
            raise BenchError(message)
        return "write"

    monkeypatch.setattr(bench, "_transient", transient)
    if calls == ["flip", "cycle"]:
        assert bench.transient(1, 0.84, until=until) == "write" and bench.restarted == 1
    else:
        with pytest.raises(BenchError, match="write 1"):
            bench.transient(1, 0.84, until=until)
    assert seen == calls
