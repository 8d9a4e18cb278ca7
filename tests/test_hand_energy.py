import pytest

from nemprim.sizing import energy

# SG13G2 Process Specification: oxide 2.45 and 2.65 nm, Miller 0.36 and 0.35 fF/um, junction 0.95 and
# 0.85 fF/um2, with the 0.34 um drain that the kit takes for a schematic device
COX_N = 3.9 * 8.854e-3 / 2.45e-3
COX_P = 3.9 * 8.854e-3 / 2.65e-3


def gate(width, cox, miller):
    return cox * width * 0.13 + 2 * miller * width


def drain(width, junction, miller):
    return junction * width * 0.34 + miller * width


def test_the_boost_drives_input_by_hand():
    # E3 drives the last boost stage, 3.0 um pmos and 1.5 um nmos, from a 1.5 and 0.8 um pair
    by_hand = (gate(3.0, COX_P, 0.35) + gate(1.5, COX_N, 0.36)
               + drain(1.5, 0.85, 0.35) + drain(0.8, 0.95, 0.36))
    assert energy.node_ff("xs.xdet.e3") == pytest.approx(by_hand, rel=1e-9)
    assert 12.0 < by_hand < 13.0


def test_the_enable_reaches_all_four_columns():
    # FL drives a 0.3 um pair in each column's read select, from the write driver's NAND
    by_hand = (4 * (gate(0.3, COX_P, 0.35) + gate(0.3, COX_N, 0.36))
               + 2 * drain(0.3, 0.85, 0.35) + drain(0.3, 0.95, 0.36))
    assert energy.node_ff("xs.fl") == pytest.approx(by_hand, rel=1e-9)


def test_the_two_data_values_switch_mirrored_nodes():
    assert energy.logic_ff(0) == pytest.approx(energy.logic_ff(1), rel=1e-12)
    mirrored = {net.replace("rl", "rr").replace("fr", "fl") for net in energy.SWITCHED[1]}
    assert mirrored == set(energy.SWITCHED[0])


def test_a_capacitor_or_an_unknown_node_fails():
    with pytest.raises(energy.HandError, match="MIM"):
        energy.node_ff(energy.BOOST_NET)
    assert energy.node_ff(energy.BOOST_NET, capacitors=True) > 0
    with pytest.raises(energy.HandError, match="no device"):
        energy.node_ff("xs.xdet.nowhere")


@pytest.mark.parametrize("clamp_v, expected", [
    # no clamp: VDDH falls back by what it rose, and CC0 took CC0 * VDD * (1 - k)
    (2.0, 0.9 * 10 * 0.9 * 0.5),
    # a clamp at VDD: VDDH gives back the whole rise, and the bottom plate takes CC0 * VDD twice
    (0.9, 2 * 10 * 0.9 ** 2),
    # a clamp half way up the rise
    (0.9 + 0.225, 0.9 * (10 * (0.9 - 0.225) + 20 * 0.225)),
])
def test_boost_energy_by_hand(clamp_v, expected):
    assert energy.boost_fj(10.0, 10.0, clamp_v) == pytest.approx(expected, rel=1e-12)


def test_nominal_write_on_the_schematic_and_with_wiring(monkeypatch):
    schematic = energy.hand_write_good()
    assert 15 < schematic.lines_fj < 30 and 80 < schematic.logic_fj < 95 and 20 < schematic.boost_fj < 40
    assert 70 < schematic.held_fj < 80
    # the extraction of the bitcell comes after pytest in a build, so its wiring is given here:
    # 0.5 fF per cell on the bit line, and DL's run estimated at 4 cell widths of 1 um
    monkeypatch.setattr(energy.loads, "wiring", lambda: energy.loads.Wiring(0.5, 1.0, 2.0))
    extracted = energy.hand_write_good(extracted=True)
    wire_ff = 3 * 16 * 0.5 + 4 * 1.0 * 0.5 / 2.0
    assert extracted.lines_fj - schematic.lines_fj == pytest.approx(wire_ff * 0.81, rel=1e-6)
    assert extracted.logic_fj == schematic.logic_fj and extracted.boost_fj < schematic.boost_fj


def test_held_line_draws_the_read_current_for_the_pulse():
    assert energy.held_fj(16.8, 5.0) == pytest.approx(16.8 * 0.9 * 5.0)
    assert energy.held_fj(16.8, 5.0, lines=2) == pytest.approx(2 * energy.held_fj(16.8, 5.0))


@pytest.mark.parametrize("read_ua, pulse_ns", [(0.0, 5.0), (-1.0, 5.0), (16.8, 0.0)])
def test_a_held_line_without_current_or_pulse_fails(read_ua, pulse_ns):
    with pytest.raises(energy.HandError, match="holds no line"):
        energy.held_fj(read_ua, pulse_ns)
