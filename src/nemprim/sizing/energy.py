"""Hand figure of the nominal write's energy, the figure that the energy bench prints as write_good_fj.

A nominal write draws from VDD, once per cycle and a full swing each, the charge of three groups of
nodes, and the read current of the half-selected cell that pulls on a held line for the whole word
line pulse. The write path's lines come from the load table. The slice's own logic is counted node by node
from the schematic, each gate and junction on a node at the process specification's oxide, overlap
and junction capacitance. The boost is CC0 lifting VDDH against everything on it, with MC's clamp
taking off what rises above VDD + |Vth,MC|, and VDD filling VDDH again when the boost drive falls.

What the hand figure leaves out, and the probe that sized it (tt 27 C, the selective slice's schematic):
the floating bit line and the unselected sides dip by 80 to 120 mV, RL_B of the undriven side
glitches to 0.2 V as COL0 leads FL, the stack nodes inside the NAND gates and NL or NR of the write
driver swing partly, and the crowbar current of every gate is left out. The sense amplifier and the
generator stay still in a write whose assist does not fire.
"""

from dataclasses import dataclass
from functools import lru_cache

from .. import blocks, netlist
from . import detector, loads, sensing
from .bitcell import VDD
from .timing import TIMING

CORNER, TEMPERATURE = "tt", 27

# SG13G2 Process Specification: thin gate oxide (2.3), Miller (A.k1) and junction (A.k) capacitance
VACUUM_FF_UM = 8.854e-3
OXIDE_PERMITTIVITY = 3.9
OXIDE_NM = {"sg13_lv_nmos": 2.45, "sg13_lv_pmos": 2.65}
MILLER_FF_UM = {"sg13_lv_nmos": 0.36, "sg13_lv_pmos": 0.35}
JUNCTION_FF_UM2 = {"sg13_lv_nmos": loads.JUNCTION_N_FF_UM2, "sg13_lv_pmos": 0.85}
DIFFUSION_LENGTH_UM = loads.DIFFUSION_LENGTH_UM

# nodes of the selective slice that a nominal write of each data value takes from ground to VDD and
# back once; the data value picks the side whose read select opens and whose write enable falls
SWITCHED = {
    0: ("xs.xmux0.wsel_b", "xs.xmux0.wsel", "xs.xmux0.rr_b", "xs.xmux0.rr", "xs.fl"),
    1: ("xs.xmux0.wsel_b", "xs.xmux0.wsel", "xs.xmux0.rl_b", "xs.xmux0.rl", "xs.fr"),
}
# the detector's part, the same for both data values; RESTORE_B swings from VDDH, which VDD refills
DETECTOR = ("xs.xdet.oden_b", "xs.xdet.e2", "xs.xdet.e3", "xs.xdet.boost", "xs.xdet.restore_b",
            "xs.xdet.hold", "xs.xdet.t", "xs.xdet.ti", "xs.xdet.seld_b", "xs.xdet.win_b", "xs.xdet.win")
# the precharge gates that PCH_B's rise releases: every PCH, and every line's gate but the two lines
# that face column 0 (BLB1 and BL3), which stay held
PRECHARGE = tuple(f"xs.xpre{col}.pch" for col in range(blocks.COLUMNS)) + (
    "xs.xpre0.gl", "xs.xpre0.gr", "xs.xpre1.gl", "xs.xpre2.gl", "xs.xpre2.gr", "xs.xpre3.gr")
# CC0 hangs on BOOST and is the boost term's
BOOST_NET = "xs.xdet.boost"
# the driven bit line, the two half-selected columns' bit lines that their cells empty, and DL; the
# bench's checkerboard has cell (0,1) pull on BLB1, which is held, and cells (0,2) and (0,3) empty BL2
# and BLB3
LINES = (("bl0", 3), ("dl", 1))
HELD_PULLED = 1


class HandError(RuntimeError):
    """A hand figure that cannot be made (an unknown node, a capacitor where none is expected)."""


def oxide_ff_um2(model):
    return OXIDE_PERMITTIVITY * VACUUM_FF_UM / (OXIDE_NM[model] * 1e-3)


def gate_ff(device):
    width, length = device.length_um("w"), device.length_um("l")
    return oxide_ff_um2(device.model) * width * length + 2 * MILLER_FF_UM[device.model] * width


def diffusion_ff(device):
    """One drain or source: its bottom junction and its overlap with the gate."""
    width = device.length_um("w")
    return JUNCTION_FF_UM2[device.model] * width * DIFFUSION_LENGTH_UM + MILLER_FF_UM[device.model] * width


@lru_cache(maxsize=None)
def slice_devices():
    """The selective slice's kit devices, flattened under xs as the benches name them."""
    from .. import Tech
    text = blocks.nbl_slice(Tech.sg13g2()).netlist(leaves=True)
    return tuple(netlist.flatten(netlist.parse(text, "nbl_slice"), "nbl_slice"))


def node_ff(net, devices=None, capacitors=False):
    """The gates and junctions on net in fF. A MIM capacitor on the net is an error unless capacitors
    is set, and is then left out."""
    devices = slice_devices() if devices is None else devices
    total = 0.0
    found = False
    for device in devices:
        if net not in device.nodes:
            continue
        found = True
        if device.model == "cap_cmim":
            if not capacitors:
                raise HandError(f"{device.path} is a MIM capacitor on {net}, which the logic count does not read")
            continue
        if device.model not in OXIDE_NM:
            raise HandError(f"{device.path} is {device.model or 'an element'}, which the count cannot size")
        drain, gate, source, _ = device.nodes
        if gate == net:
            total += gate_ff(device)
        total += diffusion_ff(device) * ((drain == net) + (source == net))
    if not found:
        raise HandError(f"no device of the slice has a terminal on {net}")
    return total


@dataclass(frozen=True)
class Energy:
    lines_fj: float
    logic_fj: float
    boost_fj: float
    held_fj: float = 0.0

    @property
    def total_fj(self):
        return self.lines_fj + self.logic_fj + self.boost_fj + self.held_fj


def logic_ff(data):
    return sum(node_ff(net, capacitors=net == BOOST_NET) for net in SWITCHED[data] + DETECTOR + PRECHARGE)


def held_fj(read_ua, pulse_ns, lines=HELD_PULLED):
    """What VDD gives the held lines that a half-selected cell pulls on through the word line pulse."""
    if read_ua <= 0 or pulse_ns <= 0:
        raise HandError(f"a read current of {read_ua} uA over {pulse_ns} ns holds no line")
    return lines * read_ua * VDD * pulse_ns


def boost_fj(cc0_ff, others_ff, clamp_v):
    """What VDD gives CC0 and VDDH in one cycle.

    BOOST's rise puts CC0 * (VDD - Vc) on CC0's bottom plate, where Vc is VDDH's rise above VDD when
    the drive falls: the divider's rise, or MC's clamp where that is lower. The drive's fall takes
    VDDH down by the divider's rise, and VDD fills it back to VDD through MR.
    """
    total = cc0_ff + others_ff
    divider = VDD * cc0_ff / total
    held = min(divider, max(0.0, clamp_v - VDD))
    return VDD * (cc0_ff * (VDD - held) + total * (divider - held))


def hand_write_good(corner=CORNER, temperature=TEMPERATURE, extracted=False):
    """The nominal write's energy, the mean over both data values, on the basis of the bench's netlist.

    A schematic bench has no wiring, so its hand figure takes the devices alone. For an extracted
    bench the lines get the wiring estimate of the load table and VDDH its wiring estimate. The logic's
    own wiring is not estimated.
    """
    node_loads = loads.basis(corner, temperature, extracted)
    lines = sum(count * node_loads[key] for key, count in LINES)
    logic = sum(logic_ff(data) for data in (0, 1)) / 2
    found = detector.vddh_loads(corner, temperature)
    others = detector.CS_UNITS * found.unit_ff + found.devices_ff + (found.wiring_ff if extracted else 0.0)
    held = held_fj(sensing.read_current_ua(corner, temperature), TIMING.wordline_pulse)
    return Energy(lines * VDD ** 2, logic * VDD ** 2, boost_fj(detector.CC0_UNITS * found.unit_ff, others, found.top_v),
                  held)


def hand_write_good_fj(corner=CORNER, temperature=TEMPERATURE, extracted=False):
    """The driven line, two half-selected bit lines and DL, the slice's logic, the boost and the held
    line, in fJ."""
    return hand_write_good(corner, temperature, extracted).total_fj
