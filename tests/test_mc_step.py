from pathlib import Path

import pytest

from nemprim.benches import slice as slice_bench

from conftest import MODELS

CASE = Path(__file__).resolve().parent / "cases" / "mc_step"
STRESS = 0.24


@pytest.fixture
def sample(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text((CASE / "header.spice").read_text().replace("{models}", str(MODELS)))
    return header, CASE / "cells.spice", tmp_path


def test_the_sample_keeps_its_failing_write_at_the_benchs_settings(sample):
    header, cells, folder = sample
    write = slice_bench.Slice(header, cells, folder, 0.9).transient(0, 0.84, stress=STRESS)
    assert not write.flipped


def test_a_100_ps_step_flips_it(sample, monkeypatch):
    header, cells, folder = sample
    monkeypatch.setattr(slice_bench, "MAXIMUM_STEP_PS", 100)
    write = slice_bench.Slice(header, cells, folder, 0.9).transient(0, 0.84, stress=STRESS)
    assert write.flipped
