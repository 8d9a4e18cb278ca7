import math
from types import SimpleNamespace

import pytest

from nemprim.sizing import assist, slice as slice_sizing
from nemprim.sizing.timing import TIMING, Timing


def fake_row(level_mv=-130.0, headroom_mv=40.0, gap_mv=130.0, flipped=True, delay_ns=1.5):
    point = SimpleNamespace(findings=lambda: [])
    full = assist.Level("tt", 27, 1, 4, 0.6, -148.0, level_mv, -160.0, flipped)
    half = assist.Level("tt", 27, 1, 2, 0.6, -80.0, -60.0, -80.0, flipped)
    detected = SimpleNamespace(flipped=flipped, assist_delay_ns=delay_ns)
    return slice_sizing.Row("tt", 27, SimpleNamespace(gap_mv=gap_mv), SimpleNamespace(headroom_mv=headroom_mv),
                            {}, point, full, half, 4.0, detected)


def test_a_sound_row_has_no_finding():
    assert fake_row().findings() == []


@pytest.mark.parametrize("change, word", [
    ({"level_mv": -99.0}, "nbl_level"), ({"level_mv": -251.0}, "nbl_level"),
    ({"headroom_mv": -1.0}, "divider"), ({"gap_mv": 79.0}, "gap"),
    ({"flipped": False}, "did not flip"), ({"delay_ns": math.nan}, "did not rescue"),
])
def test_each_finding_just_past_its_limit(change, word):
    found = fake_row(**change).findings()
    assert any(word in finding for finding in found)


def test_word_line_pulse_and_array_cycle():
    assert TIMING.wordline_pulse <= 5.0
    assert TIMING.cycle == pytest.approx(7.2)
    assert TIMING.cycle - TIMING.precharge_on == pytest.approx(TIMING.precharge)
    assert TIMING.boost_on < TIMING.wordline_on < TIMING.select_on < TIMING.select_off < TIMING.wordline_off
    assert TIMING.wordline_off < TIMING.controls_off < TIMING.precharge_on
    assert Timing(sense_delay=0.6).select_on == pytest.approx(TIMING.wordline_on + 0.6)
