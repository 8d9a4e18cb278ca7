import numpy
import pytest

from nemprim import blocks
from nemprim.measure.waveform import Waveforms
from nemprim.sizing import loads
from nemprim.sizing.loads import LoadError

EXTRACTED = """* bitcell, extracted by Magic
.subckt bitcell BL BLB WL VDD VSS
Cw0 BL BLB 4.0e-17
Cw1 BLB VSS 1.0e-16
Cw2 VSS BL 2.0e-16
.ends bitcell
"""


def test_bit_line_wiring_sums_the_capacitors_on_bl(tmp_path):
    path = tmp_path / "bitcell.spice"
    path.write_text(EXTRACTED)
    assert loads.bitline_wire_ff(path) == pytest.approx(0.24)


@pytest.mark.parametrize("text, message", [
    (EXTRACTED.replace("BL BLB", "BLX BLB").replace("VSS BL", "VSS BLX"), "no wiring capacitor on BL"),
    (EXTRACTED.replace("2.0e-16", "2.0e-16f"), "has no capacitance"),
    (EXTRACTED.replace("2.0e-16", "-2.0e-16"), "has no capacitance"),
    (EXTRACTED.replace("Cw2 VSS BL", "Cw2 VSS"), "cannot read the wiring line"),
])
def test_bit_line_wiring_fails_on_garbled_extraction(tmp_path, text, message):
    path = tmp_path / "bitcell.spice"
    path.write_text(text)
    with pytest.raises(LoadError, match=message):
        loads.bitline_wire_ff(path)


def test_bit_line_wiring_names_the_extraction_when_missing(tmp_path):
    with pytest.raises(LoadError, match="signoff extract signoff/nbl_slice.toml bitcell"):
        loads.bitline_wire_ff(tmp_path / "bitcell.spice")


def test_runs_take_four_cell_widths_at_the_bit_line_rate():
    wires = loads.Wiring(0.4, 3.12, 3.0)
    assert wires.bitline_ff == pytest.approx(16 * 0.4)
    assert wires.run_ff == pytest.approx(4 * 3.12 * 0.4 / 3.0)


def step_currents(capacitance_f, step_v=loads.STEP_V):
    """Currents of an up and a down source each charging capacitance_f, plus a common drift."""
    time = numpy.linspace(0, (loads.STEP_NS + loads.RAMP_NS + loads.SETTLE_NS) * 1e-9, 2001)
    edges = numpy.array([loads.STEP_NS, loads.STEP_NS + loads.RAMP_NS]) * 1e-9
    current = capacitance_f * numpy.gradient(numpy.interp(time, edges, [0.0, step_v]), time)
    drift = 2e-7 * numpy.ones_like(time)
    return Waveforms(time, {"i(vup)": -current + drift, "i(vdown)": current + drift})


def test_charge_gives_the_capacitance_and_cancels_drift():
    waves = step_currents(10e-15)
    assert loads.charge_ff(waves, "i(vup)", "i(vdown)") == pytest.approx(10.0, rel=0.01)


def test_charge_fails_on_a_run_that_ends_before_settling():
    waves = step_currents(10e-15)
    short = waves.time < (loads.STEP_NS + loads.RAMP_NS) * 1e-9
    cut = Waveforms(waves.time[short], {name: values[short] for name, values in waves.signals.items()})
    with pytest.raises(LoadError, match="not the step"):
        loads.charge_ff(cut, "i(vup)", "i(vdown)")


def test_charge_fails_on_the_wrong_sign():
    with pytest.raises(LoadError, match="not a capacitance"):
        loads.charge_ff(step_currents(10e-15), "i(vdown)", "i(vup)")


def test_leaf_with_an_unreadable_line_fails(tmp_path, monkeypatch):
    (tmp_path / "precharge.spice").write_text(
        ".subckt precharge BL BLB PCH_B HL HR VDD VSS\nXPL BL GL VDD sg13_lv_pmos w=1.0u l=0.13u\n"
        ".ends precharge\n")
    monkeypatch.setattr(blocks, "NETLIST", tmp_path)
    with pytest.raises(LoadError, match="XPL has 3 nets"):
        loads.read_leaf("precharge")
    with pytest.raises(LoadError, match="is missing"):
        loads.read_leaf("sense_amp")


def test_precharge_enters_the_deck_with_its_hold_inputs():
    found = {name: nets for name, leaf, nets in loads.instances("d0p", 0)}
    ports, _ = loads.read_leaf("precharge")
    assert dict(zip(ports, found["XPRE0_d0p"])) == {
        "BL": "BL0_d0p", "BLB": "BLB0_d0p", "PCH_B": "PCH_B", "HL": "0", "HR": "0", "VDD": "VDD", "VSS": "0"}
    on_line = sorted(path for path, leaf, _, _ in loads.flat_devices("d0p", 0, "BL0") if leaf == "precharge")
    assert on_line == ["n.xpre0_d0p.xeq.nsg13_lv_pmos", "n.xpre0_d0p.xpl.nsg13_lv_pmos"]


def test_precharge_leaf_with_the_old_ports_fails(tmp_path, monkeypatch):
    for path in blocks.NETLIST.glob("*.spice"):
        (tmp_path / path.name).write_text(path.read_text())
    (tmp_path / "precharge.spice").write_text(
        ".subckt precharge BL BLB PCH_B VDD\nXPL BL PCH_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u\n.ends precharge\n")
    monkeypatch.setattr(blocks, "NETLIST", tmp_path)
    with pytest.raises(LoadError, match="precharge has 4 ports, the load deck gives 7"):
        loads.flat_devices("d0p", 0, "BL0")


def test_deck_steps_every_measured_node_both_ways():
    text = loads.deck("ss", -40)
    for plus, minus in loads.sources().values():
        assert f"i({plus})" in text and f"i({minus})" in text
    assert text.count("bitcell\n") >= 4 * loads.ROWS
    with pytest.raises(LoadError, match="corner"):
        loads.deck("tf", -40)


def test_check_finds_a_factor_of_two():
    good = loads.Check("tt", 27, 5.6, 5.5, 0.82, 0.78, 8.6, 8.6)
    assert good.problems() == []
    assert len(loads.Check("tt", 27, 11.2, 5.5, 0.82, 0.78, 8.6, 8.6).problems()) == 1
    assert len(loads.Check("tt", 27, 5.6, 5.5, 0.82, 1.56, 8.6, 8.6).problems()) == 1
    assert len(loads.Check("tt", 27, 5.6, 5.5, 0.82, 0.78, 8.6, 4.3).problems()) == 1


def test_bit_line_devices_agree_with_the_model_and_the_process_specification():
    result = loads.check()
    assert result.problems() == [], result.summary()
    assert 3.0 < result.bitline_charge_ff < 10.0


def generator_variant(tmp_path, monkeypatch, old, new):
    for path in blocks.NETLIST.glob("*.spice"):
        (tmp_path / path.name).write_text(path.read_text())
    text = (tmp_path / "generator.spice").read_text()
    assert old in text
    (tmp_path / "generator.spice").write_text(text.replace(old, new))
    monkeypatch.setattr(blocks, "NETLIST", tmp_path)


def test_generator_clamp_is_measured_off_during_the_assist():
    parts, floating, fixed = loads.generator_parts()
    assert floating == {"NVSS"} or "CLAMP" in floating
    assert fixed["NEGEN_B"] == 0.0 and fixed["DRIVE"] == 0.0
    assert "XCL" in [device.name for device in parts["CLAMP"]]
    assert all(device.model == "cap_cmim" for device in parts["CC1"])


def test_generator_clamp_gate_tied_to_nvss_floats_with_it(tmp_path, monkeypatch):
    generator_variant(tmp_path, monkeypatch, "XCN2 C1 D4 VSS VSS", "XCN2 C1 D4 NVSS VSS")
    parts, floating, _ = loads.generator_parts()
    assert floating == {"NVSS", "C1", "CLAMP"}
    assert {"XCL", "XCN1", "XCN2", "XCP1", "XCP2"} <= {device.name for device in parts["CLAMP"]}


@pytest.mark.parametrize("old, new, message", [
    ("XCL NVSS CLAMP VSS VSS", "XCL NVSS NB VSS VSS", "ties NVSS to a fixed net"),
    ("XCL NVSS CLAMP VSS VSS", "XCL NVSS SPARE VSS VSS", "SPARE"),
])
def test_generator_in_an_unknown_assist_state_fails(tmp_path, monkeypatch, old, new, message):
    generator_variant(tmp_path, monkeypatch, old, new)
    with pytest.raises(LoadError, match=message):
        loads.generator_parts()
