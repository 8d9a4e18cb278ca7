import pytest

from nemprim.sizing import compare

BOOST = compare.hand_boost_v()

VALUES = """row,where,value,unit,netlist
nbl_level,tt temp=-40,-217.13,mV,schematic
nbl_level,tt temp=-40,-210.0,mV,layout
vddh_peak,tt temp=-40,1.39297,V,schematic
vddh_peak,tt temp=85,1.37,V,schematic
"""


def test_bench_figures_are_read_per_row_condition_with_their_netlist(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    assert compare.bench_figures(path, "nbl_level") == [("schematic", pytest.approx(-217.13)),
                                                        ("extracted", pytest.approx(-210.0))]
    assert compare.bench_figures(path, "vddh_peak") == [("schematic", pytest.approx(1.39297))]


@pytest.mark.parametrize("text", [
    "", "row,where,value,unit,netlist\n", "row,where,value,unit,netlist\nnbl_level,tt temp=-40,x,mV,schematic\n",
    "row,where,value,unit,netlist\nnbl_level,tt temp=-40,-217.13,mV,\n",
    "row,where,value,unit\nnbl_level,tt temp=-40,-217.13,mV\n",
    "row,where,value,unit,netlist\nnbl_level,tt temp=-40,-217.13,mV,nokit\n",
    "row,where,value,unit,netlist\nnbl_level,tt temp=-40,-217.13,mV,schematic\nnbl_level,tt temp=-40,-217.0,mV,schematic\n",
])
def test_missing_garbled_or_untold_figures_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(compare.CompareError):
        compare.bench_figures(path, "nbl_level")
    with pytest.raises(compare.CompareError):
        compare.bench_figures(tmp_path / "absent.csv", "nbl_level")


@pytest.mark.parametrize("text, kind", [
    ("note: netlist schematic, build/signoff/cells.spice\nwrite_good_fj = 92.0\n", "schematic"),
    ("note: netlist extracted, build/signoff/cells.spice\nwrite_good_fj = 92.0\n", "extracted"),
    ("write_good_fj = 92.0\n", None), ("note: netlist layout\n", None),
    ("note: netlist schematic\nnote: netlist extracted\n", None),
])
def test_the_netlist_kind_of_a_bench_log(tmp_path, text, kind):
    log = tmp_path / "command.log"
    log.write_text(text)
    if kind is None:
        with pytest.raises(compare.CompareError):
            compare.logged_kind(log)
    else:
        assert compare.logged_kind(log) == kind


class Loads:
    def __init__(self, devices, wire):
        self.junction_ff, self.wire_ff = devices, wire

    @property
    def total_ff(self):
        return self.junction_ff + self.wire_ff


def test_level_basis_follows_the_netlist(monkeypatch):
    devices = {"bl0": 10.0, "dl": 3.0, "nvss": 2.0, "nvss_clamp": 1.0}
    monkeypatch.setattr(compare.loads, "device_loads", lambda corner, temperature: dict(devices))
    monkeypatch.setattr(compare.loads, "loads", lambda corner, temperature: {
        key: Loads(value, 6.0 if key == "bl0" else 0.0) for key, value in devices.items()})
    units, width, length = compare.assist.cc1_units()
    cc1 = units * compare.unit_ff(width, length)
    assert compare.hand_level_mv() == pytest.approx(compare.assist.lossless_mv(cc1, 16.0))
    assert compare.hand_level_mv(extracted=True) == pytest.approx(compare.assist.lossless_mv(cc1, 22.0))
    assert compare.hand_level_mv(extracted=True) > compare.hand_level_mv()


def test_boost_basis_follows_the_netlist():
    # VDDH's wiring estimate lowers the extracted divider only
    assert compare.hand_boost_v(extracted=True) < BOOST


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


HANDS = {"nbl_level_mv": -205.0, "vddh_boost_v": BOOST, "write_good_fj": 90.0, "idle_na": 25.0,
         "split_mean_mv": 330.0}


def compared(tmp_path, monkeypatch, bench, kind="schematic"):
    """compare.main on fixed hand figures, with the bench's figures and their netlist as given."""
    seen = []

    def hand(name):
        def figure(*args, extracted=None, wiring=None, **where):
            seen.append((name, extracted if wiring is None else wiring))
            return HANDS[name]
        return figure

    monkeypatch.setattr(compare, "hand_level_mv", hand("nbl_level_mv"))
    monkeypatch.setattr(compare, "hand_boost_v", hand("vddh_boost_v"))
    monkeypatch.setattr(compare.energy, "hand_write_good_fj", hand("write_good_fj"))
    monkeypatch.setattr(compare.idle, "hand_idle_na", hand("idle_na"))
    monkeypatch.setattr(compare.sensing, "hand_split_mv", hand("split_mean_mv"))
    column = {"schematic": "schematic", "extracted": "layout"}[kind]
    reads = tmp_path / "sensing.log"
    reads.write_text(f"note: netlist {kind}, cells.spice\ntwl_ns = 0.30\nsplit_mean_mv = {bench['split_mean_mv']}\n")
    energy = tmp_path / "command.log"
    energy.write_text(f"note: netlist {kind}, cells.spice\nwrite_good_fj = {bench['write_good_fj']}\n")
    path = tmp_path / "values.csv"
    path.write_text(f"row,where,value,unit,netlist\nnbl_level,tt temp=-40,{bench['nbl_level_mv']},mV,{column}\n"
                    f"vddh_peak,tt temp=-40,{0.9 + bench['vddh_boost_v']},V,{column}\n"
                    f"idle_leakage,tt temp=85,{bench['idle_na']},nA,{column}\n")
    result = compare.main([str(path), "--energy", str(energy), "--sensing", str(reads)])
    return result, seen


@pytest.mark.parametrize("name", sorted(HANDS))
@pytest.mark.parametrize("factor, passes", [(0.5, False), (2.1, False), (0.9, True), (1.1, True)])
def test_each_comparison_fails_at_half_and_twice_the_hand_figure(tmp_path, monkeypatch, name, factor, passes):
    bench = dict(HANDS)
    bench[name] = factor * HANDS[name]
    assert compared(tmp_path, monkeypatch, bench)[0] == (0 if passes else 1)


@pytest.mark.parametrize("kind, extracted", [("schematic", False), ("extracted", True)])
def test_each_hand_figure_is_made_on_its_runs_netlist(tmp_path, monkeypatch, kind, extracted):
    result, seen = compared(tmp_path, monkeypatch, HANDS, kind)
    assert result == 0
    assert dict(seen) == {"nbl_level_mv": extracted, "vddh_boost_v": extracted, "write_good_fj": extracted,
                          "idle_na": None, "split_mean_mv": extracted}


def test_a_bench_log_without_its_netlist_fails_the_comparison(tmp_path, monkeypatch):
    compared(tmp_path, monkeypatch, HANDS)
    energy = tmp_path / "command.log"
    energy.write_text("write_good_fj = 90.0\n")
    assert compare.main([str(tmp_path / "values.csv"), "--energy", str(energy),
                         "--sensing", str(tmp_path / "sensing.log")]) == 1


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
