import pytest

from nemprim.sizing import compare

BOOST = compare.hand_boost_v()

VALUES = """row,where,value,unit,netlist
nbl_level,tt temp=-40,-217.13,mV,schematic
nbl_level,tt temp=-40,-210.0,mV,layout
vddh_peak,tt temp=-40,1.39297,V,schematic
vddh_peak,tt temp=85,1.37,V,schematic
"""


def test_bench_figure_is_read_per_row_condition_and_netlist(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    assert compare.bench_figure(path, "nbl_level") == pytest.approx(-217.13)
    assert compare.bench_figure(path, "vddh_peak") == pytest.approx(1.39297)


@pytest.mark.parametrize("text", ["", "row,where,value,unit,netlist\n",
                                  "row,where,value,unit,netlist\nnbl_level,tt temp=-40,x,mV,schematic\n"])
def test_missing_or_garbled_figures_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(compare.CompareError):
        compare.bench_figure(path, "nbl_level")
    with pytest.raises(compare.CompareError):
        compare.bench_figure(tmp_path / "absent.csv", "nbl_level")


@pytest.mark.parametrize("bench, estimate, inside", [
    (-200.0, -210.0, True), (-99.0, -200.0, False), (-401.0, -200.0, False), (200.0, -200.0, False),
    (0.49, 0.51, True), (1.1, 0.51, False), (0.25, 0.51, False),
])
def test_ratio_catches_a_factor_of_two_and_a_swapped_sign(bench, estimate, inside):
    assert compare.within(bench, estimate) == inside


@pytest.mark.parametrize("factor, inside", [
    (0.5, False), (2.1, False), (0.9, True), (1.1, True), (2.0, False), (0.0, False),
    (1 / compare.RATIO - 0.001, False), (1 / compare.RATIO + 0.001, True),
    (compare.RATIO + 0.001, False), (compare.RATIO - 0.001, True),
])
def test_boost_above_vdd_against_the_hand_figure(factor, inside):
    assert 0.3 < BOOST < 0.9
    assert compare.within(factor * BOOST, BOOST) == inside


@pytest.mark.parametrize("peak, passes", [(0.9 + 0.5 * BOOST, False), (0.9 + 2.1 * BOOST, False),
                                          (0.9 + 0.9 * BOOST, True), (0.9 + 1.1 * BOOST, True), (0.9, False)])
def test_comparison_fails_on_a_half_or_doubled_boost(tmp_path, monkeypatch, peak, passes):
    # the level's hand figure needs the extracted bit line, which pytest runs before
    monkeypatch.setattr(compare, "hand_level_mv", lambda: -205.0)
    monkeypatch.setattr(compare, "hand_write_good_fj", lambda: 72.0)
    monkeypatch.setattr(compare.idle, "hand_idle_na", lambda corner, temperature: 25.0)
    monkeypatch.setattr(compare.sensing, "hand_split_mv", lambda time_ns: 330.0)
    reads = tmp_path / "sensing.log"
    reads.write_text("twl_ns = 0.30\nsplit_mean_mv = 344.0\n")
    energy = tmp_path / "command.log"
    energy.write_text("write_good_fj = 92.0\n")
    path = tmp_path / "values.csv"
    path.write_text(f"row,where,value,unit,netlist\nnbl_level,tt temp=-40,-217.13,mV,schematic\n"
                    f"vddh_peak,tt temp=-40,{peak},V,schematic\nidle_leakage,tt temp=85,25.6,nA,schematic\n")
    assert compare.main([str(path), "--energy", str(energy), "--sensing", str(reads)]) == (0 if passes else 1)


def test_mim_unit_by_hand():
    # 1.14 x 1.15 um: 1.5 fF/um2 of area and 40 aF/um of edge
    assert compare.unit_ff(1.14, 1.15) == pytest.approx(1.9665 + 0.1832, abs=1e-3)


def test_logged_figure_is_read_from_a_bench_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("note: the always-on variant is the schematic\nwrite_good_fj = 92.0834\nwrite_ratio = 0.78\n")
    assert compare.logged_figure(log, "write_good_fj") == pytest.approx(92.0834)


@pytest.mark.parametrize("text", ["", "write_good_fj = x\n", "write_good_fj = 1\nwrite_good_fj = 2\n"])
def test_a_missing_or_garbled_bench_log_fails(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(compare.CompareError):
        compare.logged_figure(log, "write_good_fj")
    with pytest.raises(compare.CompareError):
        compare.logged_figure(tmp_path / "absent.log", "write_good_fj")
