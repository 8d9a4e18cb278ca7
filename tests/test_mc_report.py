import pytest

from nemprim.benches import mc_report


def sample(folder, name, text):
    path = folder / "spec" / "mc_write" / name
    path.mkdir(parents=True)
    (path / "command.log").write_text(text)


GOOD = ("boundary_mv is static\nmissed = 0\nquiet = 0\nlate = 0\nband = 0\nassisted = {assisted}\nunassisted_fail = 0\n"
        "boundary_mv = {boundary}\n")


def test_tally_counts_misses_errors_and_the_assist_rate(tmp_path):
    sample(tmp_path, "tt_temp_-40_sample_1", GOOD.format(assisted=0.5, boundary=150.0))
    sample(tmp_path, "tt_temp_-40_sample_2", GOOD.format(assisted=0, boundary=210.0))
    sample(tmp_path, "tt_temp_-40_sample_3", "missed = 1\nquiet = 1\nlate = 1\nband = 1\nassisted = 0\nunassisted_fail = 1\nboundary_mv = -5\n")
    sample(tmp_path, "tt_temp_-40_sample_4", "mc_write bench: the assisted write did not flip the cell\n")
    sample(tmp_path, "tt_temp_-40_sample_5", "missed = 0\nquiet = 0\nlate = 0\nband = 0\nassisted = x\nunassisted_fail = 0\nboundary_mv = 3\n")
    tally = mc_report.collect(tmp_path, mc_report.Condition("tt", -40))
    assert (tally.samples, tally.errors, tally.missed, tally.assisted) == (5, 2, 1, 0.5)
    assert tally.boundaries == [150.0, 210.0, -5.0]
    text = "\n".join(tally.lines())
    assert "missed 1 (writes missed: 1 quiet, 1 late, 1 of them within the last 20 ps of T_WL)" in text and "assist rate 0.167 per write" in text
    assert "least -5.0" in text


def test_a_sample_without_the_causes_of_a_miss_is_an_error(tmp_path):
    sample(tmp_path, "tt_temp_85_sample_1", "missed = 0\nassisted = 0\nunassisted_fail = 0\nboundary_mv = 150\n")
    assert mc_report.collect(tmp_path, mc_report.Condition("tt", 85)).errors == 1


def test_a_condition_without_samples_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        mc_report.collect(tmp_path, mc_report.Condition("tt", 85))


def test_conditions_follow_the_sample_count():
    assert [c.corner for c in mc_report.conditions(40)] == ["tt", "tt"]
    assert mc_report.conditions(500)[-1] == mc_report.Condition("sf", -40)
