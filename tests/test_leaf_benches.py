from pathlib import Path

import pytest

from nemprim import spice
from nemprim.benches import leaf

ROOT = Path(__file__).resolve().parents[1]

DECK = """probe of the runner
.include ../netlist/precharge.spice
.control
echo "restore_ns = $&restore_ns"
echo "pass_restore_ns = $&pass_restore_ns"
.endc
.end
"""
NAMES = ["restore_ns", "pass_restore_ns"]


# output of a deck

def test_passing_output_gives_its_figures():
    result = leaf.read_output("probe", "restore_ns = 0.51\npass_restore_ns = 1\n", NAMES)
    assert result.ok
    assert result.values == {"restore_ns": 0.51, "pass_restore_ns": 1.0}


def test_failing_pass_line_fails():
    result = leaf.read_output("probe", "restore_ns = 1.01\npass_restore_ns = 0\n", NAMES)
    assert not result.ok
    assert result.failed == ("pass_restore_ns",)


def test_output_without_figures_fails():
    with pytest.raises(leaf.BenchError, match="restore_ns is missing"):
        leaf.read_output("probe", "No. of Data Rows : 1115\n", NAMES)


def test_garbled_line_fails():
    with pytest.raises(leaf.BenchError, match="restore_ns has no number"):
        leaf.read_output("probe", "restore_ns = 0.51 ns\npass_restore_ns = 1\n", NAMES)


def test_pass_line_of_neither_one_nor_zero_fails():
    with pytest.raises(leaf.BenchError, match="neither 1 nor 0"):
        leaf.read_output("probe", "restore_ns = 0.51\npass_restore_ns = 0.5\n", NAMES)


def test_figure_without_pass_line_fails():
    with pytest.raises(leaf.BenchError, match="no pass line for equalise_ns"):
        leaf.read_output("probe", "restore_ns = 0.51\nequalise_ns = 0.4\npass_restore_ns = 1\n",
                         NAMES[:1] + ["equalise_ns"] + NAMES[1:])


# the deck itself

def test_names_come_from_the_echo_lines():
    assert leaf.figure_names(DECK) == NAMES


def test_deck_without_figures_fails(tmp_path):
    deck = tmp_path / "leaf_silent.sp"
    deck.write_text(DECK.replace("echo", "* echo"))
    with pytest.raises(leaf.BenchError, match="prints no figures"):
        leaf.run_deck(deck)


def test_include_becomes_absolute():
    text = leaf.absolute_includes(DECK, ROOT / "benches")
    assert f".include {ROOT / 'netlist' / 'precharge.spice'}" in text.splitlines()


def test_missing_include_fails(tmp_path):
    with pytest.raises(leaf.BenchError, match="line 2 includes ../netlist/precharge.spice"):
        leaf.absolute_includes(DECK, tmp_path)


def test_main_fails_on_a_zero_pass_line(tmp_path, monkeypatch, capsys):
    deck = tmp_path / "benches" / "leaf_probe.sp"
    deck.parent.mkdir()
    (tmp_path / "netlist").mkdir()
    (tmp_path / "netlist" / "precharge.spice").write_text("* stand-in\n")
    deck.write_text(DECK)
    monkeypatch.setattr(spice, "run", lambda text, figures: {"restore_ns": 1.2, "pass_restore_ns": 0.0})
    assert leaf.main([str(deck)]) == 1
    captured = capsys.readouterr()
    assert "leaf_probe.restore_ns = 1.2" in captured.out
    assert "pass_restore_ns = 0" in captured.err


def test_main_fails_on_an_empty_bench_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(leaf, "ROOT", tmp_path)
    assert leaf.main([]) == 1
    assert "no leaf_*.sp" in capsys.readouterr().err


# a real run

def test_precharge_deck_runs():
    result = leaf.run_deck(ROOT / "benches" / "leaf_precharge.sp")
    assert result.ok, result.failed
    assert 0 < result.values["restore_ns"] <= 1.0
    assert 0 < result.values["equalise_ns"] <= result.values["restore_ns"]


@pytest.fixture(scope="module")
def assist_runs(tmp_path_factory):
    """The assist deck with the slice's detector, and with the detector that SEL's close resets."""
    deck = ROOT / "benches" / "leaf_assist.sp"
    folder = tmp_path_factory.mktemp("assist")
    cut = folder / "leaf_assist.sp"
    cut.write_text(deck.read_text().replace("../netlist/detector.spice",
                                            str(ROOT / "tests" / "cases" / "assist_width" / "detector_reset_by_sel.spice"))
                   .replace("../netlist/generator.spice", str(ROOT / "netlist" / "generator.spice")))
    return leaf.run_deck(deck), leaf.run_deck(cut)


def test_an_assist_that_sel_closes_on_runs_its_whole_width(assist_runs):
    whole, _ = assist_runs
    assert whole.ok, whole.failed
    assert 0 < whole.values["late_before_close_ns"] < whole.values["late_width_ns"]
    assert whole.values["late_width_ns"] == pytest.approx(whole.values["early_width_ns"], rel=0.1)


def test_the_deck_fails_a_detector_that_sel_resets(assist_runs):
    _, reset = assist_runs
    assert set(reset.failed) == {"pass_width_ratio", "pass_late_held_v"}
    assert reset.values["late_width_ns"] < 0.9 * reset.values["early_width_ns"]


# the extracted view

def test_extracted_view_swaps_the_schematic_for_the_extraction(tmp_path):
    (tmp_path / "precharge.spice").write_text("* extracted\n")
    text = leaf.extracted_includes(DECK, ROOT / "benches", extracted=tmp_path)
    assert f".include {tmp_path / 'precharge.spice'}" in text
    assert "../netlist/precharge.spice" not in text


def test_extracted_view_of_an_undrawn_cell_fails(tmp_path):
    with pytest.raises(leaf.BenchError, match="precharge.spice, which has no extraction"):
        leaf.extracted_includes(DECK, ROOT / "benches", extracted=tmp_path)


def test_extracted_view_of_a_deck_without_a_leaf_fails(tmp_path):
    with pytest.raises(leaf.BenchError, match="no schematic of netlist/"):
        leaf.extracted_includes("title\n.control\n.endc\n.end\n", ROOT / "benches", extracted=tmp_path)


def test_drawn_cells_of_a_deck():
    assert leaf.drawn_cells(DECK, ROOT / "benches") == ["precharge"]


def test_unknown_view_fails():
    with pytest.raises(leaf.BenchError, match="view 'layout'"):
        leaf.run_deck(ROOT / "benches" / "leaf_precharge.sp", view="layout")


# schematic against extraction

def result(values):
    return leaf.Result("probe", values, ())


def test_change_is_signed_per_cent():
    assert leaf.change(2.0, 2.5) == pytest.approx(25.0)
    assert leaf.change(-300.0, -330.0) == pytest.approx(-10.0)
    assert leaf.change(0.0, 1.0) is None


@pytest.mark.parametrize("extracted, moved", [(1.11, True), (1.09, False), (0.89, True), (0.91, False)])
def test_a_figure_just_past_ten_per_cent_is_moved(extracted, moved):
    rows = leaf.comparison_rows(result({"width_ns": 1.0, "pass_width_ns": 1.0}),
                                result({"width_ns": extracted, "pass_width_ns": 1.0}))
    assert rows == [("width_ns", 1.0, extracted, pytest.approx((extracted - 1.0) * 100), moved)]


def test_a_figure_missing_from_the_extraction_fails():
    with pytest.raises(leaf.BenchError, match="lacks width_ns"):
        leaf.comparison_rows(result({"width_ns": 1.0}), result({"other_ns": 1.0}))


# the drawn cells on their extraction

EXTRACTED_MISS = ("listed miss: on signoff's extraction the wiring on nodes that small devices drive makes "
                  "the detector's reset and VDDH's return late and the generator's assist width too long "
                  "(doc/sizing.rst, Extracted leaf benches)")


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=EXTRACTED_MISS)
@pytest.mark.parametrize("deck", ["leaf_detector", "leaf_generator"])
def test_drawn_cell_passes_its_leaf_bench_extracted(deck):
    result = leaf.run_deck(ROOT / "benches" / f"{deck}.sp", view="extracted")
    assert result.ok, f"{deck} fails {', '.join(result.failed)} on the extraction"
