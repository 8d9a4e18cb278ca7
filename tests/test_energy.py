import math
import tomllib
from pathlib import Path

import numpy
import pytest

from nemprim.benches import energy as energy_bench
from nemprim.benches.slice import BenchError, Slice
from nemprim.measure import energy
from nemprim.measure import write as measure

from conftest import corner_header

ROOT = Path(__file__).resolve().parents[1]


def test_charge_of_a_constant_current_by_hand():
    time = numpy.linspace(0, 2e-9, 21)
    assert energy.charge(time, numpy.full(21, 1e-6), 0.5e-9, 1.5e-9) == pytest.approx(1e-15)


def test_charge_of_a_ramp_between_samples():
    # a current rising from 0 to 2 uA over 2 ns carries 0.5 fC in its first half
    time = numpy.array([0.0, 2e-9])
    assert energy.charge(time, numpy.array([0.0, 2e-6]), 0.0, 1e-9) == pytest.approx(0.5e-15)


@pytest.mark.parametrize("time, current, start, stop", [
    ([0.0, 1e-9], [1.0, 1.0], 0.0, 2e-9), ([0.0, 1e-9], [1.0, 1.0], 0.5e-9, 0.5e-9),
    ([0.0, 1e-9], [1.0], 0.0, 1e-9), ([0.0, 1e-9], [1.0, math.nan], 0.0, 1e-9),
    ([1e-9, 0.0], [1.0, 1.0], 0.0, 1e-9), ([0.0], [1.0], 0.0, 1e-9),
])
def test_a_window_outside_the_run_or_a_garbled_current_fails(time, current, start, stop):
    with pytest.raises(energy.EnergyError):
        energy.charge(time, current, start, stop)


def test_a_window_ending_on_the_runs_last_point_as_ngspice_parsed_it():
    # ngspice may end a 9.8 ns run a few ulp short of the double that Python reads for 9.8 ns
    end = 9.8e-9 * (1 - 1e-12)
    time = numpy.linspace(0, end, 99)
    assert end < 9.8e-9
    assert energy.charge(time, numpy.full(99, 1e-6), 0.1e-9, 9.8e-9) == pytest.approx(9.7e-15, rel=1e-9)


def test_a_window_ending_past_the_tolerance_fails():
    time = numpy.linspace(0, 9.8e-9, 99)
    with pytest.raises(energy.EnergyError, match="not inside the run"):
        energy.charge(time, numpy.full(99, 1e-6), 0.1e-9, 9.8e-9 * (1 + 2 * energy.END_TOLERANCE))


def test_ratio_by_hand_and_without_assists():
    assert energy.selective_ratio(90.0, 200.0, 140.0) == pytest.approx((0.86 * 90 + 0.14 * 200) / 140)
    assert energy.selective_ratio(90.0, 200.0, 140.0, rate=0.0) == pytest.approx(90 / 140)


@pytest.mark.parametrize("good, assisted, always, rate", [
    (90.0, 200.0, 0.0, 0.14), (0.0, 200.0, 140.0, 0.14), (90.0, -1.0, 140.0, 0.14), (90.0, 200.0, 140.0, 1.01),
    (90.0, 200.0, 140.0, -0.01),
])
def test_ratio_refuses_energies_that_are_not_positive_and_rates_that_are_not_shares(good, assisted, always, rate):
    with pytest.raises(energy.EnergyError):
        energy.selective_ratio(good, assisted, always, rate)


def test_assist_rate_matches_the_limits():
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "nbl_slice.limits.toml").read_text())["spec"]}
    assert energy.ASSIST_RATE == rows["assist_rate"]["max"]
    assert rows["write_energy"]["figure"] == "energy.write_ratio"


class Variant:
    """A stand-in for Slice.cycle_energy: a write that flips above a word line threshold and fires the
    assist below it (or always), with energies chosen by the case."""

    def __init__(self, good, assisted, threshold=0.62, always=False, rescues=True, fires=True, flips=True):
        self.vdd, self.vwl = 0.9, 0.84
        self.good, self.assisted, self.threshold = good, assisted, threshold
        self.always, self.rescues, self.fires, self.flips = always, rescues, fires, flips
        self.runs = 0

    def static_trip(self, data, stress=0.0):
        return self.threshold - 0.005

    def transient(self, data, wordline, mode="unassisted", stress=0.0, until="flip", neighbours=None, well=True):
        self.runs += 1
        fired = mode == "detector" and self.fires and (self.always or wordline <= self.threshold)
        flips = self.flips and (wordline > self.threshold or (fired and self.rescues))
        return measure.Write(data, flips, 1.0 if flips else 5.15, fired, 1.0, -150.0, -150.0, 1.3, 900.0, 900.0)

    def cycle_energy(self, data, wordline, mode="detector", stress=0.0):
        write = self.transient(data, wordline, mode, stress)
        return write, self.assisted[data] if write.fired else self.good[data]


def selective(**case):
    return Variant((90.0, 94.0), (200.0, 210.0), **case)


def always(**case):
    return Variant((140.0, 138.0), (140.0, 138.0), always=True, **case)


def test_energy_bench_takes_the_mean_of_both_data_values():
    figures, causes = energy_bench.run(selective(), always())
    assert figures["write_good_fj"] == pytest.approx(92.0) and figures["write_assisted_fj"] == pytest.approx(205.0)
    assert figures["write_always_fj"] == pytest.approx(139.0)
    assert figures["write_ratio"] == pytest.approx((0.86 * 92 + 0.14 * 205) / 139)
    assert figures["write_ratio_quiet"] == pytest.approx(92 / 139) and not causes


@pytest.mark.parametrize("selected, constant, cause", [
    (dict(rescues=False), {}, ("the stressed write of 0 at", "was not rescued")),
    (dict(fires=False), {}, ("the stressed write of 0 at", "left the detector quiet")),
    (dict(threshold=0.86), {}, ("the nominal write of 0 fired the detector", "")),
    (dict(threshold=0.86, rescues=False), {}, ("the nominal write of 0 did not flip", "")),
    ({}, dict(fires=False), ("the always-on write of 0 did not fire", "")),
    ({}, dict(flips=False), ("the always-on write of 0 did not flip", "")),
])
def test_energy_bench_withholds_its_ratios_on_a_failed_premise(selected, constant, cause):
    figures, causes = energy_bench.run(selective(**selected), always(**constant))
    start, end = cause
    assert any(found.startswith(start) and found.endswith(end) for found in causes), causes
    assert "write_ratio" not in figures and "write_ratio_quiet" not in figures


def test_energy_bench_fails_naming_the_cause(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench energy\n* nbl_slice\n")
    header = corner_header(tmp_path)
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_DIR", tmp_path),
                        ("SIGNOFF_VDD", "0.9")):
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr(energy_bench, "ALWAYS_NETLIST", netlist)
    stand_ins = iter((selective(fires=False), always()))
    monkeypatch.setattr(energy_bench, "Slice", lambda *args, **kwargs: next(stand_ins))
    assert energy_bench.main() == 1
    printed = capsys.readouterr()
    assert "left the detector quiet" in printed.err and "write_ratio" not in printed.out
    assert "note: netlist schematic" in printed.out


@pytest.fixture(scope="module")
def idle(tmp_path_factory, composed_slice):
    folder = tmp_path_factory.mktemp("idle")
    return corner_header(folder), composed_slice, folder


def test_idle_current_of_the_settled_slice(idle):
    header, netlist, folder = idle
    current = Slice(header, netlist, folder / "settled", 0.9, forced=False).idle_current_na()
    assert 0.5 < current < 20


def test_idle_current_refuses_a_slice_that_has_not_settled(idle, monkeypatch):
    # without its start state the sense amplifier's output latch sits at its metastable point and
    # falls out of it inside the run
    header, netlist, folder = idle
    monkeypatch.setattr(Slice, "latch_state", lambda self: "")
    with pytest.raises(BenchError, match="has not settled"):
        Slice(header, netlist, folder / "metastable", 0.9, forced=False).idle_current_na()


def test_idle_current_needs_the_unforced_slice(idle):
    header, netlist, folder = idle
    with pytest.raises(BenchError, match="forced=False"):
        Slice(header, netlist, folder / "forced", 0.9).idle_current_na()
