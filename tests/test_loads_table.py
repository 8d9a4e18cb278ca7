import pytest

from nemprim.study import loads

WRITE = {"time_ns": 2.4, "nbl_level_mv": -216.0, "vddh_peak_v": 1.43, "assist_delay_ns": 1.9,
         "assist_width_ns": 1.1, "quiet": 0, "late": 0, "separation_mv": 406.7, "false_assist": 0}
SAMPLE = {"missed": 0, "quiet": 0, "late": 0, "assisted": 0.0, "unassisted_fail": 0}
BOUNDS = {"write_time": (None, 5), "nbl_level": (-250, -100), "vddh_peak": (None, 1.5)}


def log(folder, values, bench="write"):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("note: no VDDH well load\n"
                                        + "".join(f"{name} = {value}\n" for name, value in values.items()))


def test_folder_names_give_the_point_and_sample():
    assert loads.parse_folder("ss_bcs_coupling_1.0_temp_-40.0_well_0.0") == (loads.Point("ss_bcs", -40, 0, 1), None)
    point, sample = loads.parse_folder("tt_coupling_0.0_temp_85.0_well_1.0_sample_12")
    assert (point.variant, sample) == ("well", 12)
    assert loads.parse_folder("tt_temp_85.0") is None


@pytest.mark.parametrize("name", ["tt_coupling_0.5_temp_85.0_well_0.0", "tt_coupling_2.0_temp_85.0_well_0.0",
                                  "tt_coupling_0.0_temp_85.5_well_0.0"])
def test_folder_with_another_scale_or_temperature_fails(name):
    with pytest.raises(loads.LoadsRunError):
        loads.parse_folder(name)


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(loads.LoadsRunError, match="is missing"):
        loads.figures(tmp_path / "command.log", ("time_ns",))


def test_a_log_without_figures_gives_the_benchs_error(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("write bench: write 1 at 0.6400 V, unassisted: ngspice lost its timestep\n")
    with pytest.raises(loads.LoadsRunError, match="lost its timestep"):
        loads.figures(path, ("time_ns",))


def test_a_garbled_figure_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("time_ns = soon\n")
    with pytest.raises(loads.LoadsRunError, match="no figures and no error line"):
        loads.figures(path, ("time_ns",))


def test_write_rows_carry_margins_and_name_a_run_without_value(tmp_path):
    spec = tmp_path / "spec" / "write"
    log(spec / "tt_coupling_0.0_temp_-40.0_well_0.0", WRITE)
    log(spec / "tt_coupling_1.0_temp_-40.0_well_0.0", {**WRITE, "nbl_level_mv": -99.0, "false_assist": 2})
    (spec / "tt_coupling_0.0_temp_-40.0_well_1.0").mkdir(parents=True)
    (spec / "tt_coupling_0.0_temp_-40.0_well_1.0" / "command.log").write_text("write bench: lost\n")
    rows, errors = loads.write_rows(tmp_path, BOUNDS)
    assert [row["loads"] for row in rows] == ["none", "well", "coupling"]
    assert rows[0]["nbl_level_margin"] == pytest.approx(34.0) and rows[0]["error"] == ""
    assert rows[2]["nbl_level_margin"] == pytest.approx(-1.0)
    assert len(errors) == 1 and rows[1]["error"]
    lines = loads.misses(rows, [])
    assert lines[0] == "none: every row met, no false assist"
    assert lines[1] == "well: no value at tt -40 C"
    assert lines[2] == "coupling: nbl_level at tt -40 C; false_assist 2 at tt -40 C"


@pytest.mark.parametrize("level, missed", [(-100.1, False), (-99.9, True), (-249.9, False), (-250.1, True)])
def test_level_just_inside_and_outside_its_window(tmp_path, level, missed):
    log(tmp_path / "spec" / "write" / "ff_coupling_0.0_temp_85.0_well_0.0", {**WRITE, "nbl_level_mv": level})
    rows, _ = loads.write_rows(tmp_path, BOUNDS)
    assert ("nbl_level at ff 85 C" in loads.misses(rows, [])[0]) == missed


def test_samples_add_up_by_point(tmp_path):
    spec = tmp_path / "spec" / "mc_write"
    for sample, missed in ((1, 0), (2, 1), (3, 0)):
        log(spec / f"ss_bcs_coupling_0.0_temp_-40.0_well_1.0_sample_{sample}",
            {**SAMPLE, "missed": missed, "quiet": missed, "assisted": 0.5 * missed})
    rows, errors = loads.sample_rows(tmp_path)
    assert not errors and len(rows) == 1
    assert (rows[0]["samples"], rows[0]["missed"], rows[0]["quiet"]) == (3, 1, 1)
    assert rows[0]["assist_rate"] == pytest.approx(0.5 / 3)
    assert "missed_detection 1 of 3 at ss_bcs -40 C" in loads.misses([], rows)[1]


def test_a_sample_run_without_its_number_fails(tmp_path):
    log(tmp_path / "spec" / "mc_write" / "tt_coupling_0.0_temp_-40.0_well_0.0", SAMPLE)
    with pytest.raises(loads.LoadsRunError, match="without a sample number"):
        loads.sample_rows(tmp_path)


def test_no_runs_fail(tmp_path):
    with pytest.raises(loads.LoadsRunError, match="no run of write"):
        loads.write_rows(tmp_path, BOUNDS)
