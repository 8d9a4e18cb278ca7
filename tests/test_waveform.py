import pytest

from nemprim.measure import waveform

TEXT = """time q xl
0 0 0.9
1e-9 0.2 0.8
2e-9 0.6 0.5
3e-9 0.9 0.2
"""


def test_crossings_in_both_senses():
    waves = waveform.read(TEXT)
    assert waves.crossing("q", 0.45, rising=True) == pytest.approx(1.625e-9)
    assert waves.crossing("xl", 0.65, rising=False) == pytest.approx(1.5e-9)
    assert waves.crossing("q", 0.45, rising=False) is None
    assert waves.crossing("xl", 0.65, rising=True) is None


def test_crossing_just_inside_and_just_outside_a_window():
    waves = waveform.read(TEXT)
    assert waves.crossing("q", 0.45, True, start=0, stop=2e-9) == pytest.approx(1.625e-9)
    assert waves.crossing("q", 0.45, True, start=0, stop=1.6e-9) is None


def test_levels_and_extremes():
    waves = waveform.read(TEXT)
    assert waves.at("xl", 2.5e-9) == pytest.approx(0.35)
    assert waves.extreme("xl", 0, 3e-9) == pytest.approx(0.2)
    assert waves.extreme("q", 0, 2e-9, lowest=False) == pytest.approx(0.6)
    with pytest.raises(waveform.WaveformError):
        waves.at("xl", 4e-9)


@pytest.mark.parametrize("text", [
    "", "time q\n0 0\n", "q time\n0 0\n1 1\n", "time q\n0 0\n1 x\n", "time q\n0 0\n1 1 1\n",
    "time q\n1 0\n0 1\n", "time q q\n0 0 0\n1 1 1\n", "time q\n0 0\n1 nan\n",
])
def test_garbled_files_fail(text):
    with pytest.raises(waveform.WaveformError):
        waveform.read(text)


def test_missing_signal_fails():
    with pytest.raises(waveform.WaveformError, match="vddh"):
        waveform.read(TEXT)["vddh"]


def test_first_and_last_crossing_of_a_signal_that_crosses_twice():
    waves = waveform.Waveforms.checked([0.0, 1.0, 2.0, 3.0, 4.0], {"v": [0.0, 1.0, 0.0, 1.0, 0.0]})
    assert waves.crossing("v", 0.5, True) == pytest.approx(0.5)
    assert waves.last_crossing("v", 0.5, True) == pytest.approx(2.5)
    assert waves.last_crossing("v", 0.5, False) == pytest.approx(3.5)
    assert waves.last_crossing("v", 1.5, True) is None
