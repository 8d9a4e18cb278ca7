import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from nemprim import Tech, blocks, netlist, spice
from nemprim.sizing import bitcell, detector

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "netlist"
EXTRACTED = ROOT / "build" / "extracted" / "bitcell_2x2.spice"


@pytest.fixture(scope="module")
def slice_devices():
    text = blocks.nbl_slice(Tech.sg13g2()).netlist(leaves=True)
    return netlist.flatten(netlist.parse(text, "nbl_slice.sim.spice"), "nbl_slice")


@pytest.fixture(scope="module")
def extracted_devices():
    # extraction output is never committed, so a fresh checkout makes it here
    if not EXTRACTED.is_file():
        if shutil.which("signoff") is None:
            pytest.fail("signoff is not on PATH, so bitcell_2x2 cannot be extracted")
        done = subprocess.run(["signoff", "extract", "signoff/nbl_slice.toml", "bitcell_2x2"], cwd=ROOT,
                              capture_output=True, text=True, timeout=900)
        if done.returncode != 0 or not EXTRACTED.is_file():
            pytest.fail(f"signoff extract of bitcell_2x2 failed:\n{done.stdout}\n{done.stderr}")
    return netlist.flatten(netlist.read(EXTRACTED), "bitcell_2x2")


def sized(devices):
    return sorted((device.path, device.model, device.nodes, netlist.to_um(device.parameters["w"]),
                   netlist.to_um(device.parameters["l"])) for device in devices if device.model)


# lengths

@pytest.mark.parametrize("text, um", [("0.15u", 0.15), ("150n", 0.15), ("1.5e-7", 0.15), ("0.15U", 0.15)])
def test_lengths_in_um(text, um):
    assert netlist.to_um(text) == pytest.approx(um, rel=1e-12)


def test_magic_areas_in_um2():
    assert netlist.to_um2("0.10725p") == pytest.approx(0.10725)
    assert netlist.to_um2("55.5f") == pytest.approx(0.0555)


def test_length_with_a_stray_unit_fails():
    with pytest.raises(netlist.NetlistError, match="cannot read the length '0.30um'"):
        netlist.to_um("0.30um")


# reading

def test_other_writing_reads_the_same_devices():
    drawn = netlist.flatten(netlist.read(ROOT / "netlist" / "bitcell.spice"), "bitcell")
    written = netlist.flatten(netlist.read(CASES / "written_apart.spice"), "bitcell")
    assert sized(written) == sized(drawn)


def test_plain_elements_keep_their_value():
    written = netlist.flatten(netlist.read(CASES / "written_apart.spice"), "bitcell")
    elements = {device.path: (device.nodes, device.value) for device in written if not device.model}
    assert elements == {"xs.cw0": (("BL", "BLB"), "8.817e-17"), "xs.rw0": (("VSS", "xs.vss_tap"), "12.5")}


def test_garbled_netlist_fails_naming_the_line():
    with pytest.raises(netlist.NetlistError, match=r"garbled\.spice:4: cannot read the parameter 'w='"):
        netlist.read(CASES / "garbled.spice")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="bitcell.spice is missing"):
        netlist.read(tmp_path / "bitcell.spice")


# flattening

def test_slice_nets_are_named_as_ngspice_names_them(slice_devices):
    device = next(device for device in slice_devices if device.path == "xs.xcell0_0.xpgl")
    assert device.nodes == ("xs.bl0", "WL0", "xs.xcell0_0.q", "VSS")


def test_ports_take_the_given_nets():
    cell = netlist.read(ROOT / "netlist" / "bitcell.spice")
    devices = netlist.flatten(cell, "bitcell", "xc", ("bit", "bit_b", "row", "vdd", "0"))
    assert devices[0].path == "xc.xpgl"
    assert devices[0].nodes == ("bit", "row", "xc.q", "0")


def test_flattened_device_sizes_in_um():
    devices = netlist.flatten(netlist.read(ROOT / "netlist" / "bitcell.spice"), "bitcell", "xc")
    gate = next(device for device in devices if device.path == "xc.xpgl")
    assert gate.length_um("l") == pytest.approx(0.13) and gate.length_um("W") > 0
    with pytest.raises(netlist.NetlistError, match="xc.xpgl has no nf"):
        gate.length_um("nf")


@pytest.mark.parametrize("top, message", [
    ("calls_unknown", "XI calls buffer, which is neither a subcircuit"),
    ("calls_short", "XI gives 3 nodes to inverter, which has 4 ports"),
    ("short_device", "XN gives 3 nodes to sg13_lv_nmos, which has 4 ports"),
    ("inverter_pair", "has no subcircuit inverter_pair"),
], ids=["unknown cell", "cell short of a port", "device short of a port", "unknown top"])
def test_netlist_that_does_not_flatten_fails(top, message):
    with pytest.raises(netlist.NetlistError, match=rf"flatten_errors\.spice.*{message}"):
        netlist.flatten(netlist.read(CASES / "flatten_errors.spice"), top)


def test_alter_path_of_a_pass_gate(slice_devices):
    found = netlist.pass_gate(slice_devices, "WL0", "xs.bl0")
    assert netlist.alter_path(found.device) == "@n.xs.xcell0_0.xpgl.nsg13_lv_nmos[delvto]"


def test_ngspice_knows_the_alter_path(slice_devices):
    device = netlist.pass_gate(slice_devices, "WL0", "xs.blb0").device
    vector = netlist.alter_path(device)
    ports = blocks.slice_ports()
    deck = "\n".join([
        "alter path of the slice's pass gate",
        ".lib cornerMOSlv.lib mos_tt",
        ".lib cornerCAP.lib cap_typ",
        blocks.nbl_slice(Tech.sg13g2()).netlist(leaves=True),
        "xs " + " ".join(ports) + " nbl_slice",
        *[f"v_{port.lower()} {port} 0 {0.9 if port == 'VDD' else 0}" for port in ports],
        ".control",
        f"alter {vector} = 0.05",
        f"let stressed = {vector}",
        "op",
        'echo "stressed = $&stressed"',
        ".endc",
        ".end",
    ])
    assert spice.run(deck, figures=("stressed",))["stressed"] == pytest.approx(0.05)


# pass gate finder

@pytest.mark.parametrize("bitline, path, storage", [
    ("xs.bl0", "xs.xcell0_0.xpgl", "xs.xcell0_0.q"),
    ("xs.blb0", "xs.xcell0_0.xpgr", "xs.xcell0_0.qb"),
])
def test_pass_gate_of_the_composed_slice(slice_devices, bitline, path, storage):
    found = netlist.pass_gate(slice_devices, "WL0", bitline)
    assert (found.device.path, found.storage) == (path, storage)


@pytest.mark.parametrize("bitline, storage", [
    ("BL0", "xs.x00_q"), ("BLB0", "xs.x00_qb"), ("BL1", "xs.x01_q"), ("BLB1", "xs.x01_qb"),
])
def test_pass_gate_of_the_extracted_tiling(extracted_devices, bitline, storage):
    found = netlist.pass_gate(extracted_devices, "WL0", bitline)
    assert found.storage == storage
    assert re.fullmatch(r"xs\.x\d+", found.device.path)


@pytest.mark.parametrize("case, top, count", [
    ("no_match", "cell_pmos_access", 0), ("two_matches", "cell_split_pass_gate", 2),
])
def test_pass_gate_must_be_one_device(case, top, count):
    devices = netlist.flatten(netlist.read(CASES / f"{case}.spice"), top)
    with pytest.raises(netlist.NetlistError, match=f"^{count} sg13_lv_nmos leaves.* on WL and .* on BL, not one"):
        netlist.pass_gate(devices, "WL", "BL")


# sizing readers

def test_bitcell_reader_gives_the_same_records():
    records = json.loads((CASES / "sizing_records.json").read_text())["bitcell"]
    devices = bitcell.read_schematic(ROOT / "netlist" / "bitcell.spice")
    assert {name: [device.model, device.width, device.length] for name, device in devices.items()} == records


def test_detector_reader_gives_the_same_records():
    records = json.loads((CASES / "sizing_records.json").read_text())["detector"]
    instances = detector.read_schematic(ROOT / "netlist" / "detector.spice")
    assert {name: [list(nodes), model, width, length]
            for name, (nodes, model, width, length) in instances.items()} == records
