import copy

import numpy
import pytest

from nemprim import blocks, netlist
from nemprim.sizing import idle
from nemprim.sizing.bitcell import VDD

NMOS = idle.NMOS
PMOS = idle.PMOS


@pytest.fixture(scope="module")
def slice_path(tmp_path_factory):
    folder = blocks.nbl_slice(None).write(tmp_path_factory.mktemp("netlist"))
    return folder / "nbl_slice.sim.spice"


@pytest.fixture(scope="module")
def result(slice_path):
    return idle.idle("tt", 27, slice_path)


def without(leaf, net):
    levels = copy.deepcopy(idle.LEVELS)
    del levels[leaf][net]
    return levels


# single devices

def test_off_current_rises_with_temperature():
    cold = idle.off_current_na(NMOS, 0.15, 0.13, "tt", 27)
    hot = idle.off_current_na(NMOS, 0.15, 0.13, "tt", 85)
    assert 0 < cold < hot
    assert hot > 2 * cold


def test_off_current_rises_with_width():
    narrow = idle.off_current_na(NMOS, 0.15, 0.13)
    wide = idle.off_current_na(NMOS, 0.30, 0.13)
    assert 0 < narrow < wide
    assert wide / narrow == pytest.approx(2, rel=0.5)


def test_off_pmos_draws_from_its_source():
    assert idle.off_current_na(PMOS, 0.15, 0.25) > 0


# labelled levels

def test_every_leaf_of_the_slice_is_labelled():
    assert set(idle.LEVELS) == set(blocks.LEAVES["selective"]) == set(idle.LEAF_NAMES)


@pytest.mark.parametrize("leaf, net", [
    ("bitcell", "QB"), ("precharge", "PCH_B"), ("precharge", "HL"), ("precharge", "GL1"), ("column_mux", "WS1"),
    ("write_driver", "NL"), ("sense_amp", "BN1"), ("detector", "VDDH"), ("detector", "S11"),
    ("generator", "C1"),
])
def test_a_net_with_no_level_fails(slice_path, leaf, net):
    with pytest.raises(idle.IdleError, match=rf"{leaf} has nets with no idle level: {net.lower()}"):
        idle.slice_devices(slice_path, without(leaf, net))


def test_a_level_for_a_net_the_leaf_lacks_fails(slice_path):
    levels = copy.deepcopy(idle.LEVELS)
    levels["sense_amp"]["SPARE"] = 0.0
    with pytest.raises(idle.IdleError, match="sense_amp has idle levels for nets it does not have: spare"):
        idle.slice_devices(slice_path, levels)


def test_levels_that_leaves_disagree_on_fail(slice_path):
    levels = copy.deepcopy(idle.LEVELS)
    levels["column_mux"]["XL"] = 0.0
    with pytest.raises(idle.IdleError, match="net xl is labelled"):
        idle.check_ties(idle.slice_devices(slice_path, levels))


def test_a_level_that_no_device_holds_fails(slice_path):
    levels = copy.deepcopy(idle.LEVELS)
    levels["generator"]["B3"] = VDD
    levels["generator"]["B4"] = 0.0
    with pytest.raises(idle.IdleError, match="net xgen.b3 is labelled VDD, but on devices tie it to ground"):
        idle.check_ties(idle.slice_devices(slice_path, levels))


def test_a_path_between_the_rails_fails():
    pull_up = idle.Device("xa.xp", "generator", PMOS, 0.3, 0.13, ("out", "a", "vdd", "vdd"),
                          (0.0, 0.0, VDD, VDD))
    pull_down = idle.Device("xa.xn", "generator", NMOS, 0.3, 0.13, ("out", "b", "vss", "vss"),
                            (0.0, VDD, 0.0, 0.0))
    with pytest.raises(idle.IdleError, match="tie out to both VDD and ground"):
        idle.ties([pull_up, pull_down])


def test_checkerboard_stores_high_where_row_and_column_sum_odd(slice_path):
    devices = {device.path: device for device in idle.slice_devices(slice_path)}
    assert not idle.stores_high(0, 0) and idle.stores_high(0, 1) and idle.stores_high(1, 0)
    assert devices["xcell0_1.xpul"].levels[0] == VDD
    assert devices["xcell1_1.xpul"].levels[0] == 0.0
    assert devices["xcell2_0.xpur"].levels[0] == VDD


# netlist

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="nbl_slice.sim.spice is missing"):
        idle.hand_idle_na(path=tmp_path / "nbl_slice.sim.spice")


def test_garbled_netlist_fails(tmp_path, slice_path):
    garbled = tmp_path / "nbl_slice.sim.spice"
    garbled.write_text(slice_path.read_text().replace(".ends bitcell", "", 1))
    with pytest.raises(netlist.NetlistError, match=r"sim\.spice:\d+: \.subckt inside subcircuit bitcell"):
        idle.hand_idle_na(path=garbled)


# settled nets

@pytest.mark.parametrize("order", [1, -1], ids=["upper first", "lower first"])
def test_settled_level_is_where_the_currents_cancel(order):
    levels = numpy.linspace(0, VDD, 91)
    upper = -1e-12 * 10 ** ((VDD - 0.3 - levels) / 0.09)
    lower = 1e-12 * levels / VDD
    found = idle.settle(levels, [upper, lower][::order])
    total = numpy.interp(found, levels, upper + lower)
    assert abs(total) < 1e-13
    assert 0.3 < found < VDD


def test_net_whose_currents_never_cancel_fails():
    levels = numpy.linspace(0, VDD, 91)
    with pytest.raises(idle.IdleError, match="the currents on xdrv.nl cross zero 0 times"):
        idle.settle(levels, [numpy.full(91, 1e-12), numpy.full(91, 2e-12)], "xdrv.nl")


def test_followers_sit_under_vdd_and_stacks_near_ground(result):
    assert 0.5 < result.settled["xdrv.nl"] < VDD
    assert 0.5 < result.settled["xsa.t"] < VDD
    assert 0 < result.settled["xdrv.nr"] < 0.2
    gates = {f"xpre{col}.{net}" for col in range(blocks.COLUMNS) for net in ("gl1", "gr1")}
    assert all(0 < result.settled[net] < 0.5 for net in gates)
    assert set(result.settled) == {"xdrv.fr1", "xdrv.nl", "xdrv.nr", "xsa.bn1", "xsa.t"} | {
        f"xmux{col}.ws1" for col in range(blocks.COLUMNS)} | gates


# the slice

# idle_na of the leakage bench on the schematic slice at tt 27 C, 2.1352 nA, which
# nemprim.sizing.compare holds against the hand figure at tt 85 C in every make test
BENCH_NA = 2.1352


def test_idle_total_within_a_factor_two_of_the_bench(result):
    assert 0.5 * BENCH_NA < result.total_na < 2 * BENCH_NA


def test_leaves_sum_to_the_total(result):
    rows = result.by_leaf()
    assert sum(row["total"] for row in rows.values()) == pytest.approx(result.total_na, rel=1e-12)
    assert rows["bitcell"]["count"] == blocks.ROWS * blocks.COLUMNS
    assert all(row["off"] > 0 for row in rows.values())


def test_window_timer_idles_precharged(result):
    shares = {share.device.path: share for share in result.shares}
    capacitor = shares["xdet.xtc"]
    assert capacitor.device.kind == "gate" and capacitor.current_na > 0
    assert shares["xdet.xt1"].device.kind == "off" and shares["xdet.xt1"].current_na > 0
    assert all(shares[f"xdet.xt{index}"].current_na < capacitor.current_na for index in range(2, 13))


def test_held_line_gates_settle_as_labelled(slice_path):
    levels = copy.deepcopy(idle.LEVELS)
    levels["precharge"]["GL"] = VDD
    with pytest.raises(idle.IdleError, match="net xpre0.gl is labelled VDD, but on devices tie it to ground"):
        idle.check_ties(idle.slice_devices(slice_path, levels))


def test_table_prints_every_leaf(slice_path, capsys):
    assert idle.main(["--netlist", str(slice_path)]) == 0
    printed = capsys.readouterr().out
    for name in idle.LEAF_NAMES.values():
        assert name in printed
    assert "settled nets" in printed
