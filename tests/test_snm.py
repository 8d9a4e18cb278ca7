import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nemprim.measure import snm

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "snm"
FIGURES = [
    "read_snm_mv", "read_lobe_q0_mv", "read_lobe_q1_mv",
    "hold_snm_mv", "hold_lobe_q0_mv", "hold_lobe_q1_mv",
]


def figures(text):
    values = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def tanh_curve(forced, middle, gain=15.0, high=0.9, low=0.05):
    sweep = np.linspace(0.0, 0.9, 901)
    response = low + (high - low) / 2 * (1 - np.tanh(gain * (sweep - middle)))
    return snm.curve_from_arrays(forced, sweep, response, f"tanh {forced}")


# analytic butterflies around the 80 mV limit

@pytest.mark.parametrize("case, expected_mv", [("pwl_under_80", 79.0), ("pwl_over_80", 81.0)])
def test_read_snm_matches_analytic_value(case, expected_mv):
    result = snm.measure_folder(CASES / case)["read"]
    assert result.snm * 1e3 == pytest.approx(expected_mv, abs=0.01)


def test_limit_cases_lie_on_either_side_of_80_mv():
    under = snm.measure_folder(CASES / "pwl_under_80")["read"].snm * 1e3
    over = snm.measure_folder(CASES / "pwl_over_80")["read"].snm * 1e3
    assert under < 80 < over


def test_hold_butterfly_matches_analytic_value():
    result = snm.measure_folder(CASES / "pwl_over_80")["hold"]
    assert result.q0 * 1e3 == pytest.approx(315.0, abs=0.01)
    assert result.q1 * 1e3 == pytest.approx(315.0, abs=0.01)


# unequal lobes

@pytest.mark.parametrize("case, q0_mv, q1_mv", [
    ("pwl_q0_smaller", 120.0, 150.0),
    ("pwl_q1_smaller", 150.0, 120.0),
    ("pwl_under_80", 79.0, 284.0),
])
def test_unequal_lobes_give_the_smaller(case, q0_mv, q1_mv):
    result = snm.measure_folder(CASES / case)["read"]
    assert result.q0 * 1e3 == pytest.approx(q0_mv, abs=0.01)
    assert result.q1 * 1e3 == pytest.approx(q1_mv, abs=0.01)
    assert result.snm * 1e3 == pytest.approx(min(q0_mv, q1_mv), abs=0.01)


@pytest.mark.parametrize("middle_q, middle_qb", [(0.40, 0.48), (0.48, 0.40)])
def test_unequal_smooth_lobes_give_the_smaller(middle_q, middle_qb):
    result = snm.butterfly(tanh_curve("q", middle_q), tanh_curve("qb", middle_qb))
    assert result.q0 != pytest.approx(result.q1, abs=0.01)
    assert result.snm == min(result.q0, result.q1)
    assert (result.q0 < result.q1) == (middle_q < middle_qb)


# the second method

@pytest.mark.parametrize("middle_q, middle_qb", [(0.45, 0.45), (0.40, 0.48), (0.48, 0.40)])
def test_brute_force_agrees_on_tanh_butterfly(middle_q, middle_qb):
    curve_q, curve_qb = tanh_curve("q", middle_q), tanh_curve("qb", middle_qb)
    rotated = snm.butterfly(curve_q, curve_qb)
    brute = snm.butterfly_brute(curve_q, curve_qb)
    assert brute.q0 == pytest.approx(rotated.q0, abs=2e-3)
    assert brute.q1 == pytest.approx(rotated.q1, abs=2e-3)


def test_brute_force_agrees_on_bench_curves():
    for condition, (name_q, name_qb) in snm.CURVE_FILES.items():
        curve_q = snm.read_curve(CASES / "bench_tt_27" / name_q, "q")
        curve_qb = snm.read_curve(CASES / "bench_tt_27" / name_qb, "qb")
        rotated = snm.butterfly(curve_q, curve_qb)
        brute = snm.butterfly_brute(curve_q, curve_qb)
        assert brute.q0 == pytest.approx(rotated.q0, abs=2e-3), condition
        assert brute.q1 == pytest.approx(rotated.q1, abs=2e-3), condition


def test_brute_force_agrees_on_analytic_butterfly():
    folder = CASES / "pwl_under_80"
    brute = snm.butterfly_brute(snm.read_curve(folder / "snm_read_q.txt", "q"),
                                snm.read_curve(folder / "snm_read_qb.txt", "qb"))
    assert brute.q0 == pytest.approx(0.079, abs=2e-3)
    assert brute.q1 == pytest.approx(0.284, abs=2e-3)


def test_bench_curves_at_5_mv_keep_the_1_mv_result():
    # 203.40 mV is what the 1 mV sweep of the same run gave
    result = snm.measure_folder(CASES / "bench_tt_27")["read"]
    assert result.snm * 1e3 == pytest.approx(203.40, abs=0.5)


# collapsed lobes and no eye

def test_collapsed_lobe_gives_zero(capsys):
    assert snm.main([str(CASES / "pwl_q0_collapsed")]) == 0
    captured = capsys.readouterr()
    values = figures(captured.out)
    assert values["read_snm_mv"] == 0.0
    assert values["read_lobe_q0_mv"] == 0.0
    assert values["read_lobe_q1_mv"] == pytest.approx(530.0, abs=0.01)
    assert "closed lobe" in captured.err


def test_collapsed_lobe_in_the_other_state_gives_zero(tmp_path):
    folder = tmp_path / "case"
    shutil.copytree(CASES / "pwl_q0_collapsed", folder)
    mirrored = {}
    for name in ("snm_read_q.txt", "snm_read_qb.txt"):
        lines = (folder / name).read_text().splitlines()
        mirrored[name] = "\n".join(["v-sweep v(xdut.qb) v(xdut.q)"] + lines[1:]) + "\n"
    (folder / "snm_read_q.txt").write_text(mirrored["snm_read_qb.txt"])
    (folder / "snm_read_qb.txt").write_text(mirrored["snm_read_q.txt"])
    result = snm.measure_folder(folder)["read"]
    assert result.q1 == 0.0
    assert result.q0 * 1e3 == pytest.approx(530.0, abs=0.01)
    assert result.snm == 0.0


def test_butterfly_with_no_eye_fails(capsys):
    assert snm.main([str(CASES / "no_eye")]) == 1
    assert "no eye" in capsys.readouterr().err


def test_curves_crossing_once_on_the_diagonal_fail():
    sweep = np.linspace(0.0, 0.9, 901)
    curve_q = snm.curve_from_arrays("q", sweep, 0.9 - 0.9 * sweep)
    curve_qb = snm.curve_from_arrays("qb", sweep, 0.9 - 0.9 * sweep)
    with pytest.raises(snm.SnmError, match="no eye"):
        snm.butterfly(curve_q, curve_qb)


# the post script

def test_main_reads_signoff_dir(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "pwl_over_80"))
    assert snm.main([]) == 0
    values = figures(capsys.readouterr().out)
    assert list(values) == FIGURES
    assert values["read_snm_mv"] == 81.0
    assert values["hold_snm_mv"] == 315.0


def test_post_command_runs_from_project_root():
    environment = dict(os.environ, SIGNOFF_DIR=str(CASES / "pwl_under_80"))
    done = subprocess.run([sys.executable, "-m", "nemprim.measure.snm"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, check=False)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["read_snm_mv"] == 79.0


def test_post_command_fails_on_missing_folder(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "absent"))
    done = subprocess.run([sys.executable, "-m", "nemprim.measure.snm"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, check=False)
    assert done.returncode != 0
    assert "curve file missing" in done.stderr
    assert "snm_mv" not in done.stdout


def test_reversed_sweep_gives_the_same_result(tmp_path):
    folder = tmp_path / "case"
    shutil.copytree(CASES / "pwl_q0_smaller", folder)
    path = folder / "snm_read_q.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    result = snm.measure_folder(folder)["read"]
    assert result.q0 * 1e3 == pytest.approx(120.0, abs=0.01)
    assert result.q1 * 1e3 == pytest.approx(150.0, abs=0.01)


# damaged inputs, each made from a good case

def remove(folder):
    (folder / "snm_hold_qb.txt").unlink()


def empty(folder):
    (folder / "snm_read_q.txt").write_text("")


def junk_line(folder):
    path = folder / "snm_read_q.txt"
    lines = path.read_text().splitlines()
    lines[60] = "0.295 0.295 #QNAN"
    path.write_text("\n".join(lines) + "\n")


def missing_field(folder):
    path = folder / "snm_hold_q.txt"
    lines = path.read_text().splitlines()
    lines[30] = " ".join(lines[30].split()[:2])
    path.write_text("\n".join(lines) + "\n")


def not_a_number(folder):
    path = folder / "snm_read_qb.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].rsplit(" ", 1)[0] + " nan"
    path.write_text("\n".join(lines) + "\n")


def short(folder):
    path = folder / "snm_read_qb.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:11]) + "\n")


def truncated(folder):
    path = folder / "snm_read_q.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:92]) + "\n")


def headless(folder):
    path = folder / "snm_hold_q.txt"
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")


def wrong_columns(folder):
    path = folder / "snm_read_q.txt"
    lines = path.read_text().splitlines()
    lines[0] = "v-sweep v(xdut.a) v(xdut.b)"
    path.write_text("\n".join(lines) + "\n")


def rising(folder):
    path = folder / "snm_read_q.txt"
    lines = path.read_text().splitlines()
    for index in range(100, 120):
        sweep, q, qb = lines[index].split()
        lines[index] = f"{sweep} {q} {float(qb) + 0.05:.6g}"
    path.write_text("\n".join(lines) + "\n")


def flat(folder):
    path = folder / "snm_read_qb.txt"
    lines = path.read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    path.write_text("\n".join([lines[0]] + [f"{s} 0.45 {qb}" for s, _, qb in rows]) + "\n")


def coarse(folder):
    for path in folder.glob("snm_*.txt"):
        lines = path.read_text().splitlines()
        path.write_text("\n".join([lines[0]] + lines[1::2]) + "\n")


@pytest.mark.parametrize("damage, message", [
    (remove, "curve file missing"),
    (empty, "empty file"),
    (junk_line, "line 61 is not numeric"),
    (missing_field, "line 31 has 2 fields"),
    (not_a_number, "nan or inf"),
    (short, "10 points"),
    (truncated, "outside the sweep"),
    (headless, "expected a header"),
    (wrong_columns, "no column for q or qb"),
    (rising, "not a falling transfer curve"),
    (flat, "does not drive the cell"),
    (coarse, "sweep step 10.00 mV"),
])
def test_damaged_input_fails(tmp_path, capsys, damage, message):
    folder = tmp_path / "case"
    shutil.copytree(CASES / "pwl_over_80", folder)
    damage(folder)
    with pytest.raises(snm.SnmError, match=message):
        snm.measure_folder(folder)
    assert snm.main([str(folder)]) == 1
    captured = capsys.readouterr()
    assert message in captured.err
    assert "snm_mv" not in captured.out


# the committed cases are the generator's

def test_cases_match_their_generator(tmp_path):
    subprocess.run([sys.executable, str(CASES / "generate.py"), "--out", str(tmp_path)], check=True)
    made = sorted(path.relative_to(tmp_path) for path in tmp_path.rglob("*.txt"))
    assert made
    for relative in made:
        assert (tmp_path / relative).read_text() == (CASES / relative).read_text(), relative
    committed = sorted(path.relative_to(CASES) for path in CASES.rglob("*.txt")
                       if path.parent.name != "bench_tt_27")
    assert committed == made


def test_square_side_is_diagonal_over_root_two():
    # two step inverters leave square eyes of known side
    sweep = np.linspace(0.0, 0.9, 901)
    step_q = np.where(sweep < 0.3, 0.9, 0.0)
    step_qb = np.where(sweep < 0.6, 0.9, 0.0)
    curve_q = snm.curve_from_arrays("q", sweep, step_q)
    curve_qb = snm.curve_from_arrays("qb", sweep, step_qb)
    result = snm.butterfly(curve_q, curve_qb)
    assert result.q0 == pytest.approx(0.3, abs=2e-3)
    assert result.q1 == pytest.approx(0.6, abs=2e-3)
    assert not math.isclose(result.q0, 0.3 * math.sqrt(2), abs_tol=0.01)
