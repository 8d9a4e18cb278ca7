"""Layouts of the detector and the generator, drawn from their schematics in netlist/."""

from .. import prims
from .rows import NETLIST, Band, Drawer, read_schematic


def detector(t, name="detector"):
    """The timer's output and the window at the bottom, the timer's stack and the boost drive, the
    output stage and the hold gate, then the VDDH island with the sensing pair facing the channel that
    carries OUT, and CC0 with CS right above the island, so that T, OUT and VDDH run short."""
    schematic = read_schematic(NETLIST / "detector.spice")
    drawer = Drawer(t, schematic, name, fingers={"XMC": 2})
    n, p = "nmos", "pmos"
    slot = 1.39
    stack = [f"XT{k}" for k in range(1, 13)]
    pair = _pair(drawer)
    bands = [
        Band(drawer.row(n, "VSS", ["XTC", "XTIN", "XTON", "XWAN", "XWBN", "XWIN"], pitch=slot),
             drawer.row(p, "VDD", ["XTP", None, "XTIP", "XTOP", "XWAP", "XWBP", "XWIP"], pitch=slot)),
        Band(drawer.row(n, "VSS", stack[:8], pitch=slot),
             drawer.row(p, "VDD", ["XEIP", "XE2P", "XE3P", "XE4P"], pitch=slot)),
        Band(drawer.row(n, "VSS", stack[8:] + ["XEIN", "XE2N", "XE3N"], pitch=slot),
             drawer.row(p, "VDD", ["XO3P"], pitch=slot)),
        Band(drawer.row(n, "VSS", ["XE4N", "XO3N", "XHN1", "XHN2", "XRDN"], pitch=slot),
             drawer.row(p, "VDD", ["XO1P", "XO2P", "XHP1", "XHP2"], pitch=slot)),
        Band(drawer.row(n, "VSS", ["XMN0", "XMNR", "XO1N", "XO2N"]),
             drawer.row(p, "VDDH", pair + ["XMP2"], island=True)),
        Band(drawer.row(p, "VDDH", ["XMC", "XMR", "XRDP"], island=True),
             drawer.row(p, "VDDH", ["XMH1", "XMH2", "XMH3"], island=True)),
    ]
    # CC0 and CS share the island's well and set only a bound on VDDH, so their ratio needs no ring
    groups, nets = _cap_groups(schematic)
    caps = prims.cap_array(t, "cap_cmim", units=sum(groups.values()), centroid=True, groups=groups, nets=nets,
                           name=f"{name}_caps", ring=False)
    return drawer.draw(bands, caps)


def _pair(drawer):
    """MPDL and MPDR interleaved as ABBA when each has an even number of fingers, side by side when
    not, between two dummies of their finger's size with every terminal on VDDH."""
    left, right = drawer.pieces("XMPDL"), drawer.pieces("XMPDR")
    if len(left) != len(right):
        raise ValueError("detector: MPDL and MPDR fold into different finger counts")
    count = len(left)
    if count % 2:
        middle = [f"XMPDL:{k}" for k in range(count)] + [f"XMPDR:{k}" for k in range(count)]
    else:
        middle = []
        for k in range(0, count, 2):
            middle += [f"XMPDL:{k}", f"XMPDR:{k}", f"XMPDR:{k + 1}", f"XMPDL:{k + 1}"]
    dummy = ("dummy", "VDDH", left[0].width, left[0].length)
    return [dummy] + middle + [dummy]


def _cap_groups(schematic):
    groups, nets = {}, {}
    for cap in schematic.caps:
        group = cap.name[1:-1]
        groups[group] = groups.get(group, 0) + 1
        nets[group] = (cap.top, cap.bottom)
    return groups, nets


def generator(t, name="generator"):
    """The CC1 drive and the clamp gate at the bottom, the assist-width delay, then the clamp and the
    last driver stage under CC1, so that NVSS and DRIVE run short to the array."""
    schematic = read_schematic(NETLIST / "generator.spice")
    drawer = Drawer(t, schematic, name)
    n, p = "nmos", "pmos"
    slot = 1.33
    delay = [f"XD{k}" for k in range(1, 5)]
    bands = [
        Band(drawer.row(n, "VSS", ["XNIN", "XB2N", "XB3N", "XB4N", "XB5N", "XCN1"], pitch=slot),
             drawer.row(p, "VDD", ["XNIP", "XB2P", "XB3P", "XB4P", "XB5P", "XCP1"], pitch=slot)),
        Band(drawer.row(n, "VSS", [f"{name}N" for name in delay]),
             drawer.row(p, "VDD", [f"{name}P" for name in delay])),
        Band(drawer.row(n, "VSS", ["XB6N", "XCL", "XCN2"], pitch=slot),
             drawer.row(p, "VDD", ["XB6P", "XCP2"], pitch=slot)),
    ]
    groups, nets = _cap_groups(schematic)
    caps = prims.cap_array(t, "cap_cmim", units=sum(groups.values()), centroid=True, groups=groups, nets=nets,
                           name=f"{name}_caps")
    return drawer.draw(bands, caps)
