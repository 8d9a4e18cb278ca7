import subprocess
import tomllib
from pathlib import Path

import pytest

from nemprim import netlist
from nemprim.benches import cut_check, mc_write, reduced, write as write_bench
from nemprim.benches.slice import BenchError, Layout, Slice
from nemprim.measure import write as measure

from conftest import MODELS

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED_2X2 = ROOT / "build" / "extracted" / "bitcell_2x2.spice"


def unreached_names(path):
    return reduced.cut(path, reduced=True).instances


def test_the_finder_leaves_out_the_45_cells_off_column_0_and_word_line_0(composed_slice):
    names = unreached_names(composed_slice)
    expected = {f"xcell{row}_{col}" for row in range(1, 16) for col in range(1, 4)}
    assert set(names) == expected


def elements(text):
    body = text.split(".subckt nbl_slice", 1)[1].split(".ends nbl_slice")[0].splitlines()[1:]
    return [line.split()[0].lower() for line in body if line.strip() and not line.startswith("*")]


def test_the_whole_slice_keeps_every_line_with_the_unreached_cells_last(composed_slice):
    whole = reduced.cut(composed_slice, reduced=False)
    names, before = elements(whole.text), elements(composed_slice.read_text())
    assert sorted(names) == sorted(before)
    assert set(names[-45:]) == set(whole.instances) and names[-46] == "xgen"
    assert names[:-45] == [name for name in before if name not in whole.instances]
    assert not whole.held


def test_the_reduced_slice_keeps_the_left_out_cells_pass_gates_last(composed_slice, tmp_path):
    cut = reduced.cut(composed_slice, reduced=True)
    assert cut.kept == tuple(sorted({(0, col) for col in range(4)} | {(row, 0) for row in range(16)}))
    path = tmp_path / "reduced.spice"
    path.write_text(cut.text)
    devices = netlist.flatten(netlist.read(path), "nbl_slice", instance="xs")
    whole = netlist.flatten(netlist.read(composed_slice), "nbl_slice", instance="xs")
    assert len(whole) - len(devices) == 45 * 4
    names = elements(cut.text)
    assert set(names[-45:]) == set(cut.instances) and names[-46] == "xgen"
    gates = cut.text.split(".subckt bitcell_gates", 1)[1].split(".ends bitcell_gates")[0].splitlines()[1:]
    assert [line.split()[0] for line in gates] == ["XPGL", "XPGR"]
    assert [device.path for device in devices[-4:]] == [
        "xs.xcell14_3.xpgl", "xs.xcell14_3.xpgr", "xs.xcell15_3.xpgl", "xs.xcell15_3.xpgr"]
    # every left-out storage net is held, q at its checkerboard level
    assert len(cut.held) == 90 and cut.held["xs.xcell1_1.q"] == 0.0 and cut.held["xs.xcell1_2.q"] == 0.9


def edited(path, tmp_path, change):
    lines = path.read_text().splitlines()
    copy = tmp_path / "edited.spice"
    copy.write_text("\n".join(change(lines)) + "\n")
    return copy


def test_a_slice_with_a_cell_missing_fails(composed_slice, tmp_path):
    copy = edited(composed_slice, tmp_path, lambda lines: [line for line in lines if not line.startswith("XCELL5_2 ")])
    with pytest.raises(reduced.CutError, match="found 44 cells"):
        reduced.cut(copy, reduced=True)


def test_a_slice_with_an_extra_cell_fails(composed_slice, tmp_path):
    def add(lines):
        index = lines.index(next(line for line in lines if line.startswith("XCELL15_3 ")))
        return lines[:index + 1] + ["XCELL16_3 BL3 BLB3 WL15 VDD VSS bitcell"] + lines[index + 1:]
    with pytest.raises(reduced.CutError, match="found 46 cells"):
        reduced.cut(edited(composed_slice, tmp_path, add), reduced=True)


@pytest.fixture(scope="module")
def extracted_tiling():
    # pytest runs before make test's extractions, so the tiling is extracted here
    if not EXTRACTED_2X2.is_file():
        subprocess.run(["signoff", "extract", "signoff/nbl_slice.toml", "bitcell_2x2"], cwd=ROOT, check=True,
                       capture_output=True)
    return EXTRACTED_2X2


def test_the_finder_on_the_extracted_tiling_holds_the_left_out_nets(extracted_tiling):
    cut = reduced.cut(extracted_tiling, reduced=True, cell="bitcell_2x2", expected=1, bitlines=("BL0", "BLB0"))
    assert cut.kept == ((0, 0), (0, 1), (1, 0))
    assert len(cut.instances) == 6
    # cell (1, 1) holds q low in the checkerboard, and both its nets still carry wiring capacitors
    (q, low), (qb, high) = sorted(cut.held.items())
    assert q.endswith("_q") and qb.endswith("_qb") and (low, high) == (0.0, 0.9)
    local = q.split(".")[1]
    lines = cut.text.splitlines()
    assert [line for line in lines if line.startswith("Cw") and local in line.split()[1:3]]
    # the flat cell keeps its two pass gates, last, and loses its four inverter devices
    devices = [line.split() for line in lines if line.startswith("X")]
    assert len(devices) == 24 - 4
    assert all("WL1" in words[1:4] and {"BL1", "BLB1"} & set(words[1:4]) for words in devices[-2:])


def test_a_held_net_gets_its_bench_source(composed_slice, tmp_path):
    cut = reduced.cut(composed_slice, reduced=True)
    path = tmp_path / "reduced.spice"
    path.write_text(cut.text)
    held = reduced.Cut(cut.text, cut.instances, {"xs.x11_q": 0.0, "xs.x11_qb": 0.9}, cut.kept)
    bench = Slice(tmp_path / "header.spice", path, tmp_path, 0.9, cut=held)
    bench.layout = Layout(path, kept=held.kept)
    deck = bench.deck()
    assert "vcut0 xs.x11_q 0 0.0" in deck and "vcut1 xs.x11_qb 0 0.9" in deck


def mismatch_header(folder, seed):
    path = Path(folder) / "header.spice"
    path.write_text("\n".join([f"* tt -40 C sample {seed}", f".lib {MODELS / 'cornerMOSlv.lib'} mos_tt_mismatch",
                               f".lib {MODELS / 'cornerCAP.lib'} cap_typ_mismatch", f".option seed={seed}",
                               ".temp -40", ".param vdd=0.9", ""]))
    return path


def test_kept_devices_draw_the_same_mismatch_in_the_whole_and_the_reduced_slice(composed_slice, tmp_path):
    header = mismatch_header(tmp_path, 7)
    found = {}
    for whole in (True, False):
        bench, _ = mc_write.slice_under_test(header, composed_slice, tmp_path / str(whole), 0.9, whole=whole)
        bench.open()
        devices = {device.path: device for device in bench.layout.devices}
        found[whole] = [bench.session.value(netlist.alter_path(devices[path], "delvto"))
                        for path in ("xs.xcell0_0.xpgl", "xs.xcell15_0.xpdr", "xs.xdet.xmpdl", "xs.xgen.xcl")]
    assert found[True] == found[False]
    assert len(set(found[True])) == 4


class Record:
    def __init__(self, figures, record):
        self.figures, self.record = figures, record


def write(flipped=True, fired=True, level=-200.0, flip=2.0):
    return measure.Write(0, flipped, flip, fired, 1.0, level, level, 1.4, 800.0, 800.0)


FIGURES = {"missed": 0, "quiet": 0, "late": 0, "band": 0, "assisted": 0.0, "unassisted_fail": 0, "boundary_mv": 190.0}


def sample(level=-200.0, flip=2.0, flipped=True, trip=0.65, rise=0.3, **figures):
    record = [("data 0 at VWL, detector", write(True, False)), ("data 0 static trip", trip),
              ("data 0 failing stress", rise), ("data 0 rescue", write(flipped, True, level, flip))]
    return {**FIGURES, **figures}, record


@pytest.mark.parametrize("other, agrees", [
    (sample(level=-202.9), True), (sample(level=-197.1), True), (sample(level=-203.1), False),
    (sample(level=-196.9), False), (sample(flip=2.0199), True), (sample(flip=1.9801), True),
    (sample(flip=2.0201), False), (sample(flip=1.9799), False), (sample(flipped=False), False),
    (sample(trip=0.6531), False), (sample(trip=0.6529), True), (sample(rise=0.31), False), (sample(late=1), False), (sample(band=1), False),
])
def test_a_sample_agrees_within_the_tolerances_either_way(other, agrees):
    assert cut_check.compare(sample(), other).agrees() == agrees
    assert cut_check.compare(other, sample()).agrees() == agrees


def test_a_reduced_run_that_did_not_finish_fails_the_check(tmp_path, monkeypatch, capsys):
    folder = tmp_path / "mc_write" / "tt_temp_-40_sample_1"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(".param vdd=0.9\n")

    def fake(path, out, whole):
        if not whole:
            raise cut_check.CheckError("tt_temp_-40_sample_1 on the reduced slice: ngspice lost its timestep")
        return sample() + (20.0,)

    monkeypatch.setattr(cut_check, "run_sample", fake)
    monkeypatch.setattr(cut_check, "ProcessPoolExecutor", InProcess)
    assert cut_check.main([str(tmp_path / "mc_write"), "--out", str(tmp_path / "out")]) == 1
    assert "lost its timestep" in capsys.readouterr().out


class InProcess:
    """The pool of cut_check run in this process, so that a test can replace run_sample."""

    def __init__(self, **settings):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        return False

    def map(self, function, items):
        return map(function, items)


def test_mc_write_fails_on_a_netlist_it_cannot_cut(composed_slice, tmp_path):
    copy = edited(composed_slice, tmp_path, lambda lines: [line for line in lines if not line.startswith("XCELL5_2 ")])
    with pytest.raises(BenchError, match="found 44 cells"):
        mc_write.slice_under_test(tmp_path / "header.spice", copy, tmp_path / "run", 0.9)


def goals():
    config = tomllib.loads((ROOT / "signoff" / "nbl_slice.toml").read_text())
    return {goal["figure"].split(".")[1]: goal["max"] for goal in config["goal"]
            if goal["figure"].split(".")[1].startswith("cut_")}


def test_the_guard_rows_and_goals_share_their_bounds():
    config = tomllib.loads((ROOT / "signoff" / "nbl_slice.toml").read_text())
    rows = {row["name"]: row for row in config["spec"]}
    assert goals() == {"cut_level": 3, "cut_flip": 20, "cut_outcomes": 0}
    for name, bound in goals().items():
        assert rows[name]["max"] == bound and rows[name]["corners"] == ["tt", "ss_bcs"] and rows[name]["at"] == {"temp": [-40]}
    assert cut_check.LEVEL_MV == goals()["cut_level"] and cut_check.FLIP_PS == goals()["cut_flip"]
    # a guard that agrees prints differences near zero, which signoff would read as a missing unit prefix
    benches = {bench["name"]: bench for bench in config["bench"]}
    assert set(benches["write"]["as_printed"]) == {"cut_level_mv", "cut_flip_ps"}


@pytest.mark.parametrize("sign", [1, -1])
def test_the_guard_figures_just_past_and_inside_each_bound(sign):
    bounds = goals()
    base = [write(level=-200.0, flip=2.0), write(level=-210.0, flip=2.5)]
    for margin, past in ((0.01, True), (-0.01, False)):
        level = [write(level=-200.0 + sign * (bounds["cut_level"] + margin), flip=2.0), base[1]]
        assert (write_bench.guard(base, level)["cut_level_mv"] > bounds["cut_level"]) == past
        flip = [base[0], write(level=-210.0, flip=2.5 + sign * (bounds["cut_flip"] + margin * 100) / 1000)]
        assert (write_bench.guard(base, flip)["cut_flip_ps"] > bounds["cut_flip"]) == past
    figures = write_bench.guard(base, [write(flipped=False, level=-200.0), base[1]])
    assert figures["cut_outcomes"] == 1 > bounds["cut_outcomes"] and figures["cut_flip_ps"] == 0.0
    assert write_bench.guard(base, base) == {"cut_level_mv": 0.0, "cut_flip_ps": 0.0, "cut_outcomes": 0}


@pytest.mark.parametrize("corner, temperature, guarded", [
    ("tt", "-40", True), ("tt", "-40.0", True), ("tt", "85", False), ("ss", "-40", False), (None, None, False),
    ("tt", "cold", False), ("ss_bcs", "-40", True), ("ss_bcs", "85", False), ("ff_wcs", "-40", False),
])
def test_the_guard_runs_at_tt_and_ss_bcs_minus_40_alone(corner, temperature, guarded):
    assert write_bench.guarded(corner, temperature) == guarded
