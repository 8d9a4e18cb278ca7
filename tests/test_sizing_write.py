import math
import tomllib
from pathlib import Path

import pytest

from nemprim.measure import waveform
from nemprim.sizing import assist, write
from nemprim.sizing.timing import EDGE, TIMING

ROOT = Path(__file__).resolve().parents[1]


def waves_with_flip(at_ns, data=1):
    """A write whose storage node crosses half VDD at at_ns, with every signal that judge reads."""
    times = [0.0, TIMING.wordline_on, at_ns - 0.01, at_ns + 0.01, TIMING.controls_off, TIMING.precharge_on + 0.2]
    start, end = (0.0, 0.9) if data == 1 else (0.9, 0.0)
    rows = ["time q qb bl blb xl xr nvss negen vddh dl dlb"]
    for time in times:
        q = start if time < at_ns else end
        rows.append(f"{time * 1e-9} {q} {0.9 - q} 0.9 0 0.9 0.9 0 0.9 0.9 0.9 0")
    return waveform.read("\n".join(rows))


@pytest.mark.parametrize("data", [0, 1])
def test_flip_just_before_the_end_of_the_pulse_counts(data):
    waves = waves_with_flip(TIMING.wordline_off - 0.05, data)
    result = write.judge(waves, "tt", 27, data, 0.84, "unassisted")
    assert result.flipped
    assert result.flip_ns == pytest.approx(TIMING.wordline_pulse - 0.05, abs=0.02)


@pytest.mark.parametrize("data", [0, 1])
def test_flip_just_after_the_end_of_the_pulse_fails(data):
    waves = waves_with_flip(TIMING.wordline_off + 0.05, data)
    assert not write.judge(waves, "tt", 27, data, 0.84, "unassisted").flipped


def waves_with_window(open_ns, close_ns, xl_end=0.7):
    """A good write of 1 whose window opens and closes at the given times and whose XL falls linearly
    from VDD at SEL's rise to xl_end at SEL's fall; None leaves WIN out or keeps it on that side."""
    times = sorted({0.0, TIMING.wordline_on, TIMING.select_on, TIMING.select_off, TIMING.controls_off,
                    TIMING.precharge_on + 0.2} | {time for time in (open_ns, close_ns) if time is not None}
                   | {time + 0.01 for time in (open_ns, close_ns) if time is not None})
    rows = ["time q qb bl blb xl xr nvss negen vddh dl dlb" + (" win" if open_ns is not None else "")]
    for time in times:
        q = 0.9 if time > TIMING.wordline_on + 0.2 else 0.0
        share = min(max((time - TIMING.select_on) / (TIMING.select_off - TIMING.select_on), 0.0), 1.0)
        xl = 0.9 - share * (0.9 - xl_end)
        row = f"{time * 1e-9} {q} {0.9 - q} 0.9 0 {xl} 0.9 0 0.9 1.2 0.9 0"
        if open_ns is not None:
            opened = open_ns < time and (close_ns is None or time <= close_ns)
            row += f" {0.9 if opened else 0.0}"
        rows.append(row)
    return waveform.read("\n".join(rows))


def test_detector_write_reads_the_sense_node_when_the_window_closes():
    middle = (TIMING.select_on + TIMING.select_off) / 2
    result = write.judge(waves_with_window(TIMING.select_on + 0.1, middle), "tt", 27, 1, 0.84, "detector")
    assert result.window_ns == pytest.approx(middle - TIMING.select_on - 0.1, abs=0.02)
    assert result.floating_end_mv == pytest.approx(800, abs=5)
    assert math.isnan(write.judge(waves_with_window(None, None), "tt", 27, 1, 0.84, "unassisted").window_ns)


@pytest.mark.parametrize("open_ns, close_ns, word", [
    (None, None, "no WIN"),
    (TIMING.select_off + 0.2, None, "did not rise"),
    (TIMING.select_on + 0.1, None, "did not fall"),
])
def test_detector_write_without_a_window_fails(open_ns, close_ns, word):
    with pytest.raises(write.WriteError, match=word):
        write.judge(waves_with_window(open_ns, close_ns), "tt", 27, 1, 0.84, "detector")


def test_sel_follows_the_timing():
    text = write.deck("tt", 27, 1, mode="detector")
    t = TIMING
    assert (f"VSEL SEL 0 pwl(0 0 {t.select_on}n 0 {t.select_on + EDGE}n 0.9 {t.select_off}n 0.9 "
            f"{t.select_off + EDGE}n 0)") in text
    assert "VSEL SEL 0 0" in write.deck("tt", 27, 1)


@pytest.mark.parametrize("arguments, word", [
    ({"corner": "xx"}, "corner"), ({"data": 2}, "data"), ({"mode": "late"}, "mode"),
    ({"mode": "forced"}, "negen_delay"), ({"negen_delay": 0.5}, "negen_delay"),
])
def test_bad_decks_are_refused(arguments, word):
    values = {"corner": "tt", "temperature": 27, "data": 1}
    values.update(arguments)
    with pytest.raises(write.WriteError, match=word):
        write.deck(**values)


def test_forced_deck_drives_negen_and_keeps_the_detector_as_load():
    text = write.deck("tt", 27, 1, mode="forced", negen_delay=0.6)
    assert "VNEG XS.NEGEN_B" in text
    assert "NEGEN_DETECTED VDD VSS detector" in text
    assert "XCELL0_1 " not in text and "XCELL15_0 " in text


def test_cc1_units_can_be_halved():
    text = write.path_netlist("forced", cc1_units=2)
    assert sum(line.startswith("XCC1") for line in text.splitlines()) == 2


class Threshold:
    """A stand-in for write.simulate: the write flips above a word line level."""

    def __init__(self, level):
        self.level = level
        self.calls = 0

    def __call__(self, corner, temperature, data, wordline, mode="unassisted", *rest, **named):
        self.calls += 1
        return type("Run", (), {"flipped": wordline > self.level})()


def test_failing_level_search_brackets_the_threshold(monkeypatch):
    monkeypatch.setattr(write, "simulate", Threshold(0.6237))
    level = write.failing_wordline("tt", 27, 1)
    assert 0.6237 - 0.005 <= level <= 0.6237


def test_failing_level_search_starts_from_the_top(monkeypatch):
    monkeypatch.setattr(write, "simulate", Threshold(0.95))
    assert write.failing_wordline("tt", 27, 1) == pytest.approx(0.9)


def test_search_that_finds_no_failing_level_raises(monkeypatch):
    monkeypatch.setattr(write, "simulate", Threshold(0.1))
    with pytest.raises(write.WriteError, match="no failing level"):
        write.failing_wordline("tt", 27, 1)


def test_lossless_level_by_hand():
    # four 2.15 fF units against 30 fF at ground: -0.9 V * 8.6 / 38.6
    assert assist.lossless_mv(4 * 2.15, 30.0) == pytest.approx(-200.52, abs=0.05)
    with pytest.raises(ValueError):
        assist.lossless_mv(0, 30)


def test_level_window_matches_the_limits():
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "nbl_slice.limits.toml").read_text())["spec"]}
    assert assist.LEVEL_LIMITS_MV == (rows["nbl_level"]["min"], rows["nbl_level"]["max"])
    assert assist.within_limits(-100.0) and assist.within_limits(-250.0)
    assert not assist.within_limits(-99.9) and not assist.within_limits(-250.1)


def test_cc1_units_are_read_from_the_generator(tmp_path):
    units, width, length = assist.cc1_units()
    assert units % 2 == 0 and width >= 1.14
    broken = tmp_path / "generator.spice"
    broken.write_text(".subckt generator NEGEN_B NVSS VDD VSS\n.ends generator\n")
    with pytest.raises(ValueError):
        assist.cc1_units(broken)


class Deadline:
    """A stand-in for write.simulate: the assisted write flips when NEGEN_B falls early enough."""

    def __init__(self, latest):
        self.latest = latest

    def __call__(self, corner, temperature, data, wordline, mode="unassisted", negen_delay=None, **named):
        return type("Run", (), {"flipped": negen_delay <= self.latest})()


def test_latest_assist_search(monkeypatch):
    monkeypatch.setattr(write, "simulate", Deadline(1.23))
    latest = assist.latest_assist("tt", 27, 1, 0.6, 4)
    assert 1.23 - assist.DELAY_RESOLUTION_NS <= latest <= 1.23
    monkeypatch.setattr(write, "simulate", Deadline(0.1))
    assert assist.latest_assist("tt", 27, 1, 0.6, 4) is None


def test_nominal_write_flips_on_the_schematic():
    result = write.simulate("tt", 27, 1)
    assert result.flipped and 0.05 < result.flip_ns < 1.0
    assert abs(result.driven_min_mv) < 20


def test_transient_level_agrees_with_charge_sharing():
    # the stressed write at tt 27 C: lossless sharing against the driven bit line's level, within a third
    level = write.failing_wordline("tt", 27, 1, low=0.5, high=0.7, resolution=0.01)
    units, _, _ = assist.cc1_units()
    result = assist.level("tt", 27, 1, round(level - assist.STRESS_MARGIN_V, 4), units, 2.15, 44.0)
    assert result.flipped
    assert 0.67 < result.transient_mv / result.lossless_mv < 1.33
