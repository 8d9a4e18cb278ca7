import math

import pytest

from nemprim.benches import leaf
from nemprim.study import crossings, report, run
from nemprim.study.crossings import CrossingError, Point

DECK = """leaf bench
.param vdd=0.9
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.include ../netlist/detector.spice
"""


def test_leaf_deck_moved_to_a_crossing():
    text = leaf.at_corner(DECK, "ss", "bcs", -40)
    assert ".lib cornerMOSlv.lib mos_ss" in text and ".lib cornerCAP.lib cap_bcs" in text
    assert ".temp -40" in text and "mos_tt" not in text and ".temp 27" not in text


def test_leaf_deck_without_mim_keeps_its_other_lines():
    text = leaf.at_corner(DECK.replace(".lib cornerCAP.lib cap_typ\n", ""), "ff", "wcs", 85)
    assert "cap_" not in text and ".lib cornerMOSlv.lib mos_ff" in text


@pytest.mark.parametrize("deck", [DECK.replace(".temp 27\n", ""), DECK + ".temp 85\n",
                                  DECK.replace("mos_tt", "mos_ss"), DECK + ".lib cornerCAP.lib cap_typ\n"])
def test_leaf_deck_whose_corner_cannot_be_set_raises(deck):
    with pytest.raises(leaf.BenchError):
        leaf.at_corner(deck, "ss", "bcs", -40)


@pytest.mark.parametrize("corner", [("nokit", "typ", 27), ("tt", "nominal", 27)])
def test_unknown_leaf_corner_raises(corner):
    with pytest.raises(leaf.BenchError):
        leaf.at_corner(DECK, *corner)


def test_crossings_are_each_process_with_the_other_passives():
    found = {(point.process, point.passive) for point in crossings.points()}
    assert ("ss", "bcs") in found and ("ff", "wcs") in found and ("fs", "bcs") in found and ("sf", "wcs") in found
    assert ("ss", "wcs") not in found and ("ff", "bcs") not in found
    assert {point.temperature for point in crossings.points()} == {-40, 85}
    assert Point("ss", "bcs", -40).folder == "ss_bcs_temp_-40"


def test_limits_come_from_the_locked_file():
    bounds = crossings.limits()
    assert bounds["nbl_level"] == (-250, -100)
    assert bounds["write_time"] == (None, 5)
    assert bounds["read_snm"] == (80, None)


def test_missing_limits_file_raises(tmp_path):
    with pytest.raises(CrossingError, match="missing"):
        crossings.limits(tmp_path / "nbl_slice.limits.toml")


@pytest.mark.parametrize("value, bounds, expected", [
    (4.9, (None, 5), 0.1), (5.1, (None, 5), -0.1), (-120, (-250, -100), 20), (-240, (-250, -100), 10),
    (-90, (-250, -100), -10), (-260, (-250, -100), -10), (81, (80, None), 1), (79, (80, None), -1)])
def test_margin_just_inside_and_past_each_limit(value, bounds, expected):
    assert crossings.margin(value, bounds) == pytest.approx(expected)


def test_margin_without_bounds_raises():
    with pytest.raises(CrossingError):
        crossings.margin(1.0, (None, None))


def test_missing_or_garbled_bench_log_raises(tmp_path):
    with pytest.raises(CrossingError, match="missing"):
        crossings.figures(tmp_path / "command.log", ("time_ns",))
    log = tmp_path / "command.log"
    log.write_text("time_ns = 1.5\nnbl_level_mv = fast\n")
    with pytest.raises(CrossingError):
        crossings.figures(log, ("time_ns", "nbl_level_mv"))


def test_crossing_without_samples_raises(tmp_path):
    with pytest.raises(CrossingError, match="no mc_write sample"):
        crossings.samples(tmp_path, Point("tt", "bcs", 85))


@pytest.mark.parametrize("probability, sigma", [(0.5, 0.0), (0.158655, -1.0), (0.0227501, -2.0), (0.841345, 1.0)])
def test_normal_quantile_by_hand(probability, sigma):
    assert run.normal_quantile(probability) == pytest.approx(sigma, abs=1e-4)


@pytest.mark.parametrize("probability", [0.0, 1.0, -0.1, math.nan])
def test_normal_quantile_out_of_range_raises(probability):
    with pytest.raises(run.RunError):
        run.normal_quantile(probability)


def test_assist_rate_counts_two_writes_per_sample():
    assert run._rate([{"fired": 1, "failed": 0}, {"fired": 0, "failed": 0}]) == (1, 0, 0.25)
    assert run._rate([{"fired": 0, "failed": 0}, {"fired": 2, "failed": 1}]) == (2, 1, 0.5)


def test_missing_or_empty_csv_raises(tmp_path):
    with pytest.raises(run.RunError, match="missing"):
        run.read_csv(tmp_path / "sweep.csv")
    (tmp_path / "sweep.csv").write_text("condition,cs_units\n")
    with pytest.raises(run.RunError, match="no rows"):
        run.read_csv(tmp_path / "sweep.csv")


def test_finished_job_is_taken_from_its_folder_only_with_the_same_arguments(tmp_path):
    calls = []

    def job(folder, value):
        calls.append(value)
        return value * 2

    assert run._call((job, tmp_path, (3,))) == 6
    assert run._call((job, tmp_path, (3,))) == 6
    assert calls == [3]
    assert run._call((job, tmp_path, (5,))) == 10
    assert calls == [3, 5]


def test_result_of_another_netlist_is_not_taken(tmp_path, monkeypatch):
    source = tmp_path / "nbl_slice.sim.spice"
    source.write_text("* one slice\n")
    monkeypatch.setattr(run.variants, "SLICE", source)
    calls = []

    def job(folder):
        calls.append(1)
        return len(calls)

    folder = tmp_path / "job"
    folder.mkdir()
    assert run._call((job, folder, ())) == 1
    assert run._call((job, folder, ())) == 1
    source.write_text("* another slice\n")
    assert run._call((job, folder, ())) == 2


def test_result_without_its_key_is_run_again(tmp_path):
    (tmp_path / "result.pickle").write_bytes(__import__("pickle").dumps(6))
    assert run._call((lambda folder: 7, tmp_path, ())) == 7


def test_failed_job_names_its_folder(tmp_path):
    def broken(folder):
        raise ValueError("ngspice lost its timestep")

    with pytest.raises(run.RunError, match="timestep"):
        run._call((broken, tmp_path, ()))
    assert not (tmp_path / "result.pickle").exists()


def test_summary_says_which_parts_did_not_run(tmp_path):
    text = report.summary(tmp_path)
    assert "sweep: not run" in text and "shmoo: not run" in text and "crossings: not run" in text


def sweep_rows():
    rows = []
    for condition in ("tt -40 C", "ss_bcs -40 C"):
        for cs in (2, 3):
            for window in (2.0, 3.0):
                rows.append({"condition": condition, "cc0_units": "8", "cs_units": str(cs), "tsel_ns": str(window),
                             "yield_sigma": "" if cs == 2 else "6.5", "assist_rate": "0.02"})
    return rows


def test_plots_are_drawn(tmp_path):
    report.sweep_figure(sweep_rows(), tmp_path / "sweep.png")
    shmoo = [{"cc0_units": str(cc0), "cs_units": str(cs), "tsel_ns": "3.0", "missed": "0", "passes": "1",
              "assist_rate_-40": "0.01", "assist_rate_85": "0.05"} for cc0 in (6, 8) for cs in (2, 3)]
    report.shmoo_figure(shmoo, tmp_path / "shmoo.png")
    assert (tmp_path / "sweep.png").stat().st_size > 1000 and (tmp_path / "shmoo.png").stat().st_size > 1000


@pytest.mark.parametrize("missed, rates, levels, vddh, expected", [
    (0, [0.0, 0.14], [-101, -249], 1.5, True),
    (1, [0.0, 0.0], [-150, -200], 1.4, False),
    (0, [0.0, 0.141], [-150, -200], 1.4, False),
    (0, [0.141, 0.0], [-150, -200], 1.4, False),
    (0, [0.0, 0.0], [-99, -200], 1.4, False),
    (0, [0.0, 0.0], [-200, -251], 1.4, False),
    (0, [0.0, 0.0], [-150, -200], 1.501, False)])
def test_shmoo_mark_just_inside_and_past_each_limit(missed, rates, levels, vddh, expected):
    assert run.passes(missed, rates, levels, vddh) is expected


def test_shmoo_mark_without_rates_raises():
    with pytest.raises(run.RunError):
        run.passes(0, [], [-150], 1.4)


def test_summary_names_the_project_folder_relatively(tmp_path):
    (tmp_path / "sweep.csv").write_text("condition,cs_units,tsel_ns,yield_sigma,unassisted_sigma,search_writes,"
                                        "assist_rate,failed_writes\ntt -40 C,2,2.5,,7.675,24,0.0000,0\n")
    (tmp_path / "sweep.stamp").write_text(f"python -m nemprim.study.run sweep --out {report.ROOT}/build/study\n")
    text = report.summary(tmp_path)
    assert "--out build/study" in text and str(report.ROOT) not in text
