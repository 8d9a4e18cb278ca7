import functools
from types import SimpleNamespace

import pytest

from nemprim.benches import loads
from nemprim.benches.slice import Layout, Slice
from nemprim.study import run, variants, writes
from nemprim.study.variants import Condition

CONDITION = Condition("tt", "typ", -40)
TILING = """* bitcell_2x2, extracted by Magic
.subckt bitcell_2x2 BL0 BLB0 BL1 BLB1 WL0 WL1 VDD VSS
Cw0 BL0 BLB0 8.0e-17
Cw1 BL1 BLB1 9.0e-17
Cw2 BLB0 BLB1 1.0e-15
.ends bitcell_2x2
"""
COUPLED = loads.Loads(0.0, loads.Coupling(8.0, 0.72, 16, "bitcell_2x2.spice"))
WELL = loads.Loads(40.0)


class Stop(Exception):
    """Stands in for the runs that a test of the wiring leaves out."""


def test_a_kept_result_is_taken_only_for_the_same_loads(tmp_path):
    calls = []

    def job(folder, value, loads=loads.NONE):
        calls.append(loads)
        return len(calls)

    assert run._call((job, tmp_path, (3,))) == 1
    assert run._call((job, tmp_path, (3,), run.loaded(COUPLED))) == 2
    assert run._call((job, tmp_path, (3,), run.loaded(COUPLED))) == 2
    assert run._call((job, tmp_path, (3,), run.loaded(loads.Loads(0.0, COUPLED.coupling.scaled(2))))) == 3
    assert run._call((job, tmp_path, (3,), run.loaded(WELL))) == 4
    assert run._call((job, tmp_path, (3,))) == 5
    assert run._call((job, tmp_path, (3,), run.loaded(loads.NONE))) == 5
    assert calls[1] == COUPLED and calls[3] == WELL and calls[4] == loads.NONE


def test_a_job_without_loads_keeps_its_key():
    key = run.job_key(writes.assist_sample, (CONDITION, run.DRAWN))
    assert run.job_key(writes.assist_sample, (CONDITION, run.DRAWN), keywords=run.loaded(loads.NONE)) == key
    assert key.startswith("nemprim.study.writes.assist_sample(Condition(")
    loaded = run.job_key(writes.assist_sample, (CONDITION, run.DRAWN), keywords=run.loaded(WELL))
    assert loaded != key and "well_ff=40.0" in loaded


def recorder(found):
    def bench(folder, condition, design, cut=True, kind=writes.ShiftedSlice, loads=loads.NONE):
        found.append(loads)
        raise Stop
    return bench


@pytest.mark.parametrize("job, args", [
    (writes.unassisted_yield, (CONDITION, run.DRAWN)),
    (writes.assisted_yield, (CONDITION, run.DRAWN, None)),
    (writes.brute_force, (CONDITION, run.DRAWN, 0.6, 4, 1)),
    (writes.assist_sample, (Condition("tt", "typ", -40, 3), run.DRAWN)),
    (writes.failing_points, (CONDITION, run.DRAWN)),
    (writes.stressed_writes, (CONDITION, run.DRAWN, None)),
    (run.check_level, (CONDITION, run.DRAWN)),
])
def test_every_job_builds_its_slice_with_the_loads(monkeypatch, tmp_path, job, args):
    found = []
    monkeypatch.setattr(writes, "bench", recorder(found))
    with pytest.raises(Stop):
        job(tmp_path, *args, loads=COUPLED)
    with pytest.raises(Stop):
        job(tmp_path, *args)
    assert found == [COUPLED, loads.NONE]


@pytest.mark.parametrize("part, args", [("sweep", ()), ("shmoo", (2.5,)), ("check", ())])
def test_every_part_gives_its_jobs_the_loads(monkeypatch, tmp_path, part, args):
    given = []

    def run_jobs(jobs, workers):
        given.extend(jobs)
        raise Stop

    monkeypatch.setattr(run, "run_jobs", run_jobs)
    with pytest.raises(Stop):
        getattr(run, part)(tmp_path, 1, *args, loads=WELL)
    assert given and all(job[3] == {"loads": WELL} for job in given)
    given.clear()
    with pytest.raises(Stop):
        getattr(run, part)(tmp_path, 1, *args)
    assert given and all(job[3] == {} for job in given)


@pytest.fixture
def slice_source(monkeypatch, composed_slice):
    monkeypatch.setattr(writes.variants, "write_netlist",
                        functools.partial(variants.write_netlist, source=composed_slice))


def test_bench_passes_the_loads_to_the_slice(tmp_path, slice_source):
    both = loads.Loads(40.0, COUPLED.coupling)
    whole = writes.bench(tmp_path / "whole", CONDITION, run.DRAWN, cut=False, kind=Slice, loads=both)
    assert type(whole) is Slice and whole.loads == both
    whole.layout = Layout(whole.netlist, whole.cell, whole.probes)
    deck = whole.deck()
    assert deck.count("cload_well ") == 1 and "cload_facing" in deck and "cload_pair" in deck

    reduced = writes.bench(tmp_path / "reduced", CONDITION, run.DRAWN, loads=COUPLED)
    assert isinstance(reduced, writes.ShiftedSlice) and reduced.loads == COUPLED
    assert writes.bench(tmp_path / "none", CONDITION, run.DRAWN, cut=False, kind=Slice).loads == loads.NONE


class Written(SimpleNamespace):
    def __init__(self, peak):
        super().__init__(fired=True, flipped=True, flip_ns=1.0, driven_min_mv=-150.0, vddh_peak_v=peak,
                         assist_delay_ns=0.5, run_ns=6.0)


class Loaded:
    """A slice whose writes peak at 1.3 V on VDDH with the well and 1.4 V without it."""

    def __init__(self, loads):
        self.loads, self.vwl, self.wells = loads, 0.65, []

    def transient(self, data, wordline, mode="unassisted", stress=0.0, until="flip", neighbours=None, well=True):
        self.wells.append(well)
        return Written(1.3 if well and self.loads.well_ff else 1.4)


@pytest.mark.parametrize("chosen, peak, runs", [(loads.NONE, 1.4, 6), (COUPLED, 1.4, 6), (WELL, 1.4, 8)])
def test_the_vddh_peak_is_taken_without_the_well(monkeypatch, tmp_path, chosen, peak, runs):
    made = []

    def bench(folder, condition, design, cut=True, kind=None, loads=loads.NONE):
        made.append(Loaded(loads))
        return made[-1]

    monkeypatch.setattr(writes, "bench", bench)
    points = writes.Stress(CONDITION.name, {0: 0.6, 1: 0.6}, {0: 0.1, 1: 0.1})
    figures = writes.stressed_writes(tmp_path, CONDITION, run.DRAWN, points, loads=chosen)
    assert figures["vddh_peak_v"] == peak
    assert len(made[0].wells) == runs and made[0].wells.count(False) == runs - 6


def test_study_loads_from_the_scales(tmp_path):
    path = tmp_path / "bitcell_2x2.spice"
    assert run.study_loads(0.0, 0.0, path) == loads.NONE
    path.write_text(TILING)
    found = run.study_loads(0.5, 2.0, path)
    assert found.vddh_ff == pytest.approx(0.5 * loads.estimate_ff())
    assert found.coupling.facing_ff == pytest.approx(16.0) and found.kind == "schematic"
    path.write_text(TILING.replace("Cw2 BLB0 BLB1", "Cw2 BLB0 VSS"))
    with pytest.raises(loads.LoadsError, match="BLB0 and BLB1"):
        run.study_loads(0.0, 1.0, path)


def test_the_study_fails_on_a_missing_extraction(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(loads, "TILING", tmp_path / "bitcell_2x2.spice")
    assert run.main(["check", "--out", str(tmp_path), "--coupling", "1"]) == 1
    assert capsys.readouterr().err.startswith("study: ")
    assert not (tmp_path / "check.stamp").exists()


@pytest.mark.parametrize("option", [["--well", "-1"], ["--coupling", "many"], ["--well", "inf"],
                                    ["--coupling", "nan"]])
def test_a_scale_that_is_not_one_is_refused(tmp_path, option):
    with pytest.raises(SystemExit):
        run.main(["check", "--out", str(tmp_path), *option])
