import math
import tomllib
from pathlib import Path

import numpy
import pytest

from nemprim import KitError, spice
from nemprim.sizing import bitcell
from nemprim.measure import snm
from nemprim.sizing.bitcell import SizingError

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "netlist" / "bitcell.spice"
LIMITS = ROOT / "signoff" / "nbl_slice.limits.toml"

PROBE = """nmos probe
.lib cornerMOSlv.lib mos_tt
vd d 0 0.9
xn d d 0 0 sg13_lv_nmos w=0.30u l=0.13u
.control
op
let drive_ua = -1e6 * i(vd)
{lines}
.endc
.end
"""
PRINT_DRIVE = 'echo "drive_ua = $&drive_ua"'


# runner

def test_run_returns_figures():
    values = spice.run(PROBE.format(lines=PRINT_DRIVE), figures=("drive_ua",))
    assert 30 < values["drive_ua"] < 60


def test_run_returns_vectors():
    deck = PROBE.replace("op", "dc vd 0 0.9 0.3").format(lines=spice.vector_lines("v(d)", "drain"))
    values = spice.run(deck, vectors=("drain",))
    assert values["drain"] == pytest.approx((0.0, 0.3, 0.6, 0.9), abs=1e-6)


def test_run_fails_on_missing_figure():
    with pytest.raises(spice.SpiceError, match="figure current_ua is missing"):
        spice.run(PROBE.format(lines=PRINT_DRIVE), figures=("current_ua",))


def test_run_fails_on_garbled_line():
    with pytest.raises(spice.SpiceError, match="drive_ua has no number"):
        spice.run(PROBE.format(lines='echo "drive_ua = $&drive_ua uA"'), figures=("drive_ua",))


def test_run_fails_on_empty_value_of_a_missing_vector():
    with pytest.raises(spice.SpiceError, match="no such variable|error lines"):
        spice.run(PROBE.format(lines='echo "drive_ua = $&nosuch"'), figures=("drive_ua",))


def test_run_fails_on_ngspice_error():
    deck = PROBE.replace("sg13_lv_nmos", "sg13_lv_nmoz").format(lines=PRINT_DRIVE)
    with pytest.raises(spice.SpiceError, match="unknown subckt"):
        spice.run(deck, figures=("drive_ua",))


def test_run_fails_on_exit_status():
    deck = PROBE.replace("mos_tt", "mos_xx").format(lines=PRINT_DRIVE)
    with pytest.raises(spice.SpiceError, match="exit status 1"):
        spice.run(deck, figures=("drive_ua",))


def test_run_fails_on_made_up_pdk_root(tmp_path):
    with pytest.raises(KitError, match="not installed"):
        spice.run(PROBE.format(lines=PRINT_DRIVE), figures=("drive_ua",), pdk_root=str(tmp_path / "pdk"))


def test_run_fails_on_kit_without_spiceinit(tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    with pytest.raises(KitError, match="start-up file"):
        spice.run(PROBE.format(lines=PRINT_DRIVE), figures=("drive_ua",), pdk_root=str(tmp_path))


def test_run_fails_on_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        spice.run(PROBE.format(lines=PRINT_DRIVE), figures=("drive_ua",), kit="nokit")


def test_run_fails_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        spice.run(PROBE.format(lines=PRINT_DRIVE), figures=("drive_ua",))


def test_run_fails_without_ngspice():
    with pytest.raises(spice.SpiceError, match="ngspice-absent is not on PATH"):
        spice.run(PROBE.format(lines=PRINT_DRIVE), figures=("drive_ua",), program="ngspice-absent")


def test_run_that_hangs_fails(tmp_path):
    slow = tmp_path / "ngspice-slow"
    slow.write_text("#!/bin/sh\nsleep 5\n")
    slow.chmod(0o755)
    with pytest.raises(spice.SpiceError, match="did not finish"):
        spice.run(PROBE.format(lines=PRINT_DRIVE), figures=("drive_ua",), program=str(slow), timeout=1)


def test_run_needs_a_control_block():
    with pytest.raises(ValueError, match="no .control block"):
        spice.run("title\n.end\n", figures=("drive_ua",))


def test_one_thread_line_follows_the_control_line():
    lines = spice.with_one_thread("title\n.CONTROL\nop\n.endc\n").splitlines()
    assert lines[1:3] == [".CONTROL", "set num_threads=1"]


@pytest.mark.parametrize("line", [
    "drive_ua = ",
    "drive_ua = 3.7e-05 uA",
    "drive_ua = nan",
    "drive_ua = inf",
    "drive_ua = 3.7.1",
])
def test_parse_fails_on_garbled_value(line):
    with pytest.raises(spice.SpiceError, match="drive_ua has no number"):
        spice.parse_figures(f"Circuit: probe\n{line}\n", figures=("drive_ua",))


def test_parse_fails_on_repeated_figure():
    with pytest.raises(spice.SpiceError, match="printed 2 times"):
        spice.parse_figures("drive_ua = 1\ndrive_ua = 2\n", figures=("drive_ua",))


def test_parse_reads_figures_and_ignores_ngspice_chatter():
    text = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\ndrive_ua = 4.39402E+01\n"
    assert spice.parse_figures(text, figures=("drive_ua",)) == {"drive_ua": pytest.approx(43.9402)}


@pytest.mark.parametrize("text, message", [
    ("q_count = 2\nq_0 = 0.1\n", "figure q_1 is missing"),
    ("q_0 = 0.1\n", "figure q_count is missing"),
    ("q_count = 2.5\nq_0 = 0.1\nq_1 = 0.2\n", "point count"),
    ("q_count = 0\n", "point count"),
])
def test_parse_fails_on_broken_vector(text, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.parse_figures(text, vectors=("q",))


def test_error_lines_pick_ngspice_errors_only():
    text = ("Note: No compatibility mode selected!\nWarning: vds out of range\n"
            "Error: unknown subckt: xn d d 0 0 nmos\ndoAnalyses: iteration limit reached\n")
    assert spice.error_lines(text) == ["Error: unknown subckt: xn d d 0 0 nmos",
                                       "doAnalyses: iteration limit reached"]


# size constants against the schematic and the limits

def test_size_constants_match_schematic():
    assert bitcell.schematic_mismatches(SCHEMATIC) == []


def test_snm_floor_matches_limits():
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    assert rows["read_snm"]["min"] == bitcell.READ_SNM_FLOOR_MV


def test_drift_of_one_length_is_caught(tmp_path):
    changed = tmp_path / "bitcell.spice"
    changed.write_text(SCHEMATIC.read_text().replace("XPUR QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.25u",
                                                     "XPUR QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u"))
    assert [line.split()[0] for line in bitcell.schematic_mismatches(changed)] == ["XPUR"]


def test_missing_and_extra_devices_are_caught(tmp_path):
    changed = tmp_path / "bitcell.spice"
    changed.write_text(SCHEMATIC.read_text().replace("XPGL ", "XPGX "))
    assert [line.split()[0] for line in bitcell.schematic_mismatches(changed)] == ["XPGL", "XPGX"]


@pytest.mark.parametrize("old, new, message", [
    ("w=0.30u", "w=0.30um", "cannot read the length"),
    (" l=0.13u\nXPDL", "\nXPDL", "cannot read the device line"),
    (".subckt bitcell ", ".subckt cell6t ", "no subcircuit bitcell"),
])
def test_garbled_schematic_fails(tmp_path, old, new, message):
    text = SCHEMATIC.read_text()
    assert old in text
    changed = tmp_path / "bitcell.spice"
    changed.write_text(text.replace(old, new, 1))
    with pytest.raises(SizingError, match=message):
        bitcell.schematic_mismatches(changed)


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(SizingError, match="is missing"):
        bitcell.read_schematic(tmp_path / "bitcell.spice")


def test_unknown_corner_fails():
    with pytest.raises(ValueError, match="corner 'xx'"):
        bitcell.header("probe", "xx", 27)


# butterfly

def test_sizing_uses_the_bench_measure():
    inputs = numpy.linspace(0, 0.9, 361)
    left = 0.9 / (1 + numpy.exp((inputs - 0.45) / 0.03))
    right = 0.9 / (1 + numpy.exp((inputs - 0.45) / 0.03))
    curve_qb = snm.curve_from_arrays("qb", inputs, left)
    curve_q = snm.curve_from_arrays("q", inputs, right)
    assert bitcell.static_noise_margin(inputs, left, right) == snm.butterfly(curve_q, curve_qb).snm


def test_garbled_butterfly_fails():
    inputs = numpy.linspace(0, 0.9, 361)
    with pytest.raises(SizingError):
        bitcell.static_noise_margin(inputs, inputs * 0 + 0.45, inputs[::-1])


# write trip

def write_curves(trip, top=0.9, points=91):
    word_line = numpy.linspace(0, top, points)
    q = numpy.where(word_line < trip, 0.9 - 0.5 * word_line, 0.0)
    qb = numpy.where(word_line < trip, 0.1 * word_line, 0.9)
    return word_line, q, qb


def test_write_trip_is_interpolated():
    word_line = numpy.array([0.60, 0.61, 0.62])
    q = numpy.array([0.50, 0.30, 0.05])
    qb = numpy.array([0.10, 0.20, 0.85])
    assert bitcell.write_trip_level(word_line, q, qb) == pytest.approx(0.61 + 0.01 * 0.1 / 0.9)


def test_write_trip_in_the_last_interval_is_found():
    assert 0.89 < bitcell.write_trip_level(*write_curves(0.895)) <= 0.9


def test_write_without_flip_fails():
    with pytest.raises(SizingError, match="does not flip up to a word line of 0.900 V"):
        bitcell.write_trip_level(*write_curves(0.95))


def test_write_from_wrong_state_fails():
    word_line, q, qb = write_curves(0.6)
    with pytest.raises(SizingError, match="does not hold Q high"):
        bitcell.write_trip_level(word_line, qb, q)


def test_write_that_flips_back_fails():
    word_line, q, qb = write_curves(0.6)
    q[-1], qb[-1] = 0.9, 0.0
    with pytest.raises(SizingError, match="flips back"):
        bitcell.write_trip_level(word_line, q, qb)


@pytest.mark.parametrize("change, message", [
    (lambda w, q, b: (w, q[:-1], b), "differ in length"),
    (lambda w, q, b: (w, numpy.where(w > 0.3, numpy.inf, q), b), "not a finite number"),
    (lambda w, q, b: (w[::-1], q, b), "does not rise"),
])
def test_garbled_write_sweep_fails(change, message):
    with pytest.raises(SizingError, match=message):
        bitcell.write_trip_level(*change(*write_curves(0.6)))


# findings and the entry point

def row(read_snm_mv=200.0, write_trip_v=0.65):
    return bitcell.Row("tt", -40, 40.0, 28.0, 9.0, read_snm_mv, 400.0, write_trip_v)


@pytest.mark.parametrize("read_snm_mv, write_trip_v, findings", [
    (80.0, bitcell.VWL - 0.001, []),
    (79.9, bitcell.VWL - 0.001, ["read SNM under 80 mV"]),
    (80.0, bitcell.VWL + 0.001, ["write trip above VWL"]),
    (79.9, bitcell.VWL + 0.001, ["read SNM under 80 mV", "write trip above VWL"]),
])
def test_findings_just_past_each_limit(read_snm_mv, write_trip_v, findings):
    assert row(read_snm_mv, write_trip_v).findings() == findings


def test_ratios_come_from_currents():
    assert row().cell_ratio == pytest.approx(40 / 28)
    assert row().pullup_ratio == pytest.approx(9 / 28)


@pytest.mark.parametrize("narrow, wide, operating_point, count", [
    (37.0, 44.0, 44.0, 0),
    (74.0, 44.0, 44.0, 2),
    (37.0, 88.0, 88.0, 2),
    (37.0, 44.0, 45.0, 1),
])
def test_drive_check_catches_a_factor_of_two(narrow, wide, operating_point, count):
    assert len(bitcell.DriveCheck(narrow, wide, operating_point).problems()) == count


def test_entry_point_fails_on_a_finding(monkeypatch, capsys):
    monkeypatch.setattr(bitcell, "sizing_table", lambda: [row(), row(read_snm_mv=70.0)])
    monkeypatch.setattr(bitcell, "drive_check", lambda: bitcell.DriveCheck(37.0, 44.0, 44.0))
    assert bitcell.main([]) == 1
    captured = capsys.readouterr()
    assert "read SNM under 80 mV" in captured.out
    assert "problem: tt -40 C: read SNM under 80 mV" in captured.err


def test_entry_point_fails_on_a_failed_run(monkeypatch, capsys):
    def failing():
        raise spice.SpiceError("ngspice failed on 'probe'")
    monkeypatch.setattr(bitcell, "sizing_table", failing)
    assert bitcell.main([]) == 1
    assert "sizing failed: ngspice failed" in capsys.readouterr().err


# kit runs

@pytest.fixture(scope="module")
def table():
    return bitcell.sizing_table()


def test_table_has_every_corner_and_temperature(table):
    conditions = [(line.corner, line.temperature) for line in table]
    assert sorted(conditions) == sorted((c, t) for c in bitcell.CORNERS for t in bitcell.TEMPERATURES)
    for line in table:
        assert all(math.isfinite(value) and value > 0 for value in
                   (line.pd_ua, line.pg_ua, line.pu_ua, line.read_snm_mv, line.write_trip_v))
        assert line.read_snm_mv < line.hold_snm_mv
    text = bitcell.format_table(table)
    assert len(text.splitlines()) == 1 + len(table)


def test_drive_currents_agree_with_the_note():
    check = bitcell.drive_check()
    assert check.problems() == []


def test_write_trip_agrees_with_a_transient():
    corner, temperature = "tt", -40
    trip = bitcell.write_trip_level(*bitcell.write_sweep(corner, temperature))
    ends = []
    for word_line in (trip - 0.01, trip + 0.01):
        deck = "\n".join([
            bitcell.header("write transient", corner, temperature),
            f"vdd vdd 0 {bitcell.VDD}", f"vwl wl 0 {word_line}", "vbl bl 0 0", f"vblb blb 0 {bitcell.VDD}",
            bitcell.PASS_GATE.line("pgl", "bl", "wl", "q", "0"),
            bitcell.PULL_DOWN.line("pdl", "q", "qb", "0", "0"),
            bitcell.PULL_UP.line("pul", "q", "qb", "vdd", "vdd"),
            bitcell.PASS_GATE.line("pgr", "blb", "wl", "qb", "0"),
            bitcell.PULL_DOWN.line("pdr", "qb", "q", "0", "0"),
            bitcell.PULL_UP.line("pur", "qb", "q", "vdd", "vdd"),
            f".ic v(q)={bitcell.VDD} v(qb)=0",
            ".control", "tran 10p 20n uic", "let q_end = v(q)[length(v(q)) - 1]", 'echo "q_end = $&q_end"',
            ".endc", ".end",
        ])
        ends.append(spice.run(deck, figures=("q_end",))["q_end"])
    assert ends[0] > bitcell.VDD / 2 > ends[1]
