"""The own 6T bitcell, drawn with klayout.db under the ordinary logic rules."""

from dataclasses import dataclass
from pathlib import Path

from ..layout import Cell
from ..sizing import bitcell as sizing

NETLIST = Path(__file__).resolve().parents[3] / "netlist"


@dataclass(frozen=True)
class Sizes:
    pass_gate: tuple = (sizing.PASS_GATE.width, sizing.PASS_GATE.length)
    pull_down: tuple = (sizing.PULL_DOWN.width, sizing.PULL_DOWN.length)
    pull_up: tuple = (sizing.PULL_UP.width, sizing.PULL_UP.length)


SIZES = Sizes()


class Plan:
    """Coordinates of the cell in um, each derived from the rules it has to meet."""

    def __init__(self, t, sizes=SIZES):
        r = t.rule
        snap = t.snap_up
        self.t = t
        contact = r("Cnt.a")
        pad = contact + 2 * r("Cnt.c")
        w_pg, l_pg = sizes.pass_gate
        w_pd, l_pd = sizes.pull_down
        w_pu, l_pu = sizes.pull_up
        self.sizes = sizes
        _check_sizes(t, sizes, pad)

        # a device narrower than its contact pad is a dogbone, whose pad stops Gat.d short of the gate
        def contact_to_gate(width, length):
            if width >= pad:
                return length / 2 + r("Cnt.f") + contact / 2
            return length / 2 + r("Gat.d") + r("Cnt.c") + contact / 2

        # columns in x, symmetric about the cell centre
        self.gate_pu = snap(contact_to_gate(w_pu, l_pu))
        half_pad = pad / 2
        self.storage = snap(max(
            2 * self.gate_pu,
            self.gate_pu + contact_to_gate(w_pd, l_pd),
            self.gate_pu + contact + r("M1.c1") + r("M1.b"),
        ))
        self.gate_pd = self.gate_pu
        self.gate_pg = snap(self.storage + contact_to_gate(w_pg, l_pg))
        self.bitline = snap(self.gate_pg + contact_to_gate(w_pg, l_pg))
        self.nmos_edge = self.bitline + half_pad
        self.half_width = snap(self.nmos_edge + r("Act.b") / 2)
        self.width = 2 * self.half_width

        # rows in y
        self.tie_contact = (r("Cnt.b") / 2, r("Cnt.b") / 2 + contact)
        self.tie_height = self.tie_contact[1] + r("Cnt.c")
        self.rail_height = self.tie_contact[1]
        self.wordline_poly = (self.tie_height + r("Gat.d"),
                              self.tie_height + r("Gat.d") + pad)
        self.wordline_contact = sum(self.wordline_poly) / 2
        wordline_half = snap(max(r("Mn.a"), r("Vn.a") + 2 * r("Mn.c")) / 2)
        self.wordline_metal = (self.wordline_contact - wordline_half, self.wordline_contact + wordline_half)
        self.nmos_bottom = snap(self.wordline_poly[1] + r("Gat.b") + r("Gat.c"))
        self.nmos_top = self.nmos_bottom + w_pd
        self.nmos_contact = (self.nmos_bottom + self.nmos_top) / 2
        inner_top = self.nmos_contact + contact / 2 + r("M1.c1")
        self.link_low = snap(max(self.nmos_top + r("Cnt.e") + contact / 2,
                                 inner_top + r("M1.b") + contact / 2))
        self.link_high = self.link_low + contact + r("M1.b")
        self.pmos_bottom = snap(max(self.link_high + contact / 2 + r("Cnt.e"),
                                    self.link_high + contact / 2 + r("Cnt.d") + r("Gat.d"),
                                    self.link_high + contact / 2 + r("M1.b") + r("M1.c1") - r("Cnt.c")))
        self.pmos_top = self.pmos_bottom + pad
        self.pmos_contact = (self.pmos_bottom + self.pmos_top) / 2
        self.pu_channel = (self.pmos_contact - w_pu / 2, self.pmos_contact + w_pu / 2)
        self.nwell_bottom = snap((self.nmos_top + r("NW.d") + self.pmos_bottom - r("NW.c")) / 2)
        self.psd_top = max(self.pu_channel[1] + r("pSD.i"), self.pmos_top + r("pSD.c"))
        self.height = snap(self.psd_top + r("pSD.d1") + self.tie_height)
        self.psd_bottom = snap(max(self.nmos_top + r("pSD.j"), self.nwell_bottom))


def _check_sizes(t, sizes, pad):
    r = t.rule
    for device in ("pass_gate", "pull_down", "pull_up"):
        width, length = getattr(sizes, device)
        if length < r("Gat.a") or width < r("Act.a"):
            raise ValueError(f"sizes: {device} {width}/{length} um is below the rules Act.a and Gat.a")
        if device == "pull_down" and width < pad - 1e-9:
            raise ValueError(f"sizes: pull_down width {width} um cannot hold its contacts (at least {pad:.2f} um)")
        if device != "pull_down" and width > pad + 1e-9:
            raise ValueError(f"sizes: {device} width {width} um is wider than the contact pad of {pad:.2f} um")
        for value in (width, length):
            if abs(t.snap(value) - value) > 1e-9:
                raise ValueError(f"sizes: {device} {width}/{length} um is off the {t.grid} um grid")


def bitcell(t, name="bitcell", labels=True, sizes=SIZES):
    """The bitcell as a Cell. BL and BLB on Metal2, WL on Metal3, VSS and VDD rails on Metal1."""
    plan = Plan(t, sizes)
    cell = Cell(t, name, NETLIST / "bitcell.spice")
    _draw(cell, plan)
    if labels:
        _label(cell, plan)
    return cell


def _draw(cell, p):
    r = p.t.rule
    x0 = p.half_width
    box = lambda layer, a, b, c, d: cell.box(layer, x0 + a, b, x0 + c, d)
    contact = r("Cnt.a")
    pad = contact + 2 * r("Cnt.c")
    half_pad = pad / 2
    w_pg, l_pg = p.sizes.pass_gate
    w_pd, l_pd = p.sizes.pull_down
    w_pu, l_pu = p.sizes.pull_up
    half = p.half_width
    top = p.height

    def cont(x, y):
        box("cont", x - contact / 2, y - contact / 2, x + contact / 2, y + contact / 2)

    # substrate tie and VSS rail
    box("activ", -half, 0, half, p.tie_height)
    box("psd", -half - r("pSD.c1"), -r("pSD.c1"), half + r("pSD.c1"), p.tie_height + r("pSD.c1"))
    box("metal1", -half, 0, half, p.rail_height)
    tie_y = sum(p.tie_contact) / 2
    for x in (-p.storage, 0.0, p.storage):
        cont(x, tie_y)

    # word line poly and its strap to Metal3
    box("gatpoly", -half, p.wordline_poly[0], half, p.wordline_poly[1])
    strap_x = -p.storage
    y = p.wordline_contact
    cont(strap_x, y)
    via = r("V1.a")
    m1_height = via + 2 * r("V1.c")
    m1_width = max(via + 2 * r("V1.c1"), r("M1.d") / m1_height)
    m1_width = p.t.snap_up(m1_width)
    box("metal1", strap_x - m1_width / 2, y - m1_height / 2, strap_x + m1_width / 2, y + m1_height / 2)
    box("via1", strap_x - via / 2, y - via / 2, strap_x + via / 2, y + via / 2)
    m2_width = via + 2 * r("Mn.c1")
    m2_height = p.t.snap_up(max(via + 2 * r("Mn.c1"), r("Mn.d") / m2_width))
    box("metal2", strap_x - m2_width / 2, y - m2_height / 2, strap_x + m2_width / 2, y + m2_height / 2)
    box("via2", strap_x - via / 2, y - via / 2, strap_x + via / 2, y + via / 2)
    box("metal3", -half, p.wordline_metal[0], half, p.wordline_metal[1])

    # nmos strip: pass gate, pull-down, pull-down, pass gate
    yc = p.nmos_contact
    box("activ", -p.storage - half_pad, p.nmos_bottom, p.storage + half_pad, p.nmos_top)
    for side in (-1, 1):
        bl = side * p.bitline
        box("activ", bl - half_pad, yc - half_pad, bl + half_pad, yc + half_pad)
        inner = side * p.storage
        box("activ", min(bl, inner), yc - w_pg / 2, max(bl, inner), yc + w_pg / 2)
    for x in (-p.bitline, -p.storage, 0.0, p.storage, p.bitline):
        cont(x, yc)

    # pass gates down to the word line poly
    for side in (-1, 1):
        g = side * p.gate_pg
        box("gatpoly", g - l_pg / 2, p.wordline_poly[0], g + l_pg / 2, yc + w_pg / 2 + r("Gat.c"))

    # inverter gates, each with its cross-coupling contact pad in the gap
    pad_poly = contact + 2 * r("Cnt.d")
    for side, link in ((-1, p.link_high), (1, p.link_low)):
        g = side * p.gate_pd
        box("gatpoly", g - l_pd / 2, p.nmos_bottom - r("Gat.c"), g + l_pd / 2, link)
        box("gatpoly", g - pad_poly / 2, link - pad_poly / 2, g + pad_poly / 2, link + pad_poly / 2)
        box("gatpoly", g - l_pu / 2, link, g + l_pu / 2, p.pu_channel[1] + r("Gat.c"))
        cont(g, link)

    # pmos strip: pull-up, pull-up
    ypc = p.pmos_contact
    for x in (-p.storage, 0.0, p.storage):
        box("activ", x - half_pad, p.pmos_bottom, x + half_pad, p.pmos_top)
        cont(x, ypc)
    box("activ", -p.storage, p.pu_channel[0], p.storage, p.pu_channel[1])
    box("psd", -p.storage - half_pad - r("pSD.c"), p.psd_bottom, p.storage + half_pad + r("pSD.c"), p.psd_top)

    # well tie and VDD rail
    box("activ", -half, top - p.tie_height, half, top)
    box("metal1", -half, top - p.rail_height, half, top)
    for x in (-p.storage, 0.0, p.storage):
        cont(x, top - sum(p.tie_contact) / 2)
    box("nwell", -half - r("NW.e"), p.nwell_bottom, half + r("NW.e"), top + r("NW.e"))

    # supplies to the inverters
    m1_end = contact / 2 + r("M1.c1")
    box("metal1", -contact / 2, p.rail_height / 2, contact / 2, yc + m1_end)
    box("metal1", -contact / 2, ypc - m1_end, contact / 2, top - p.rail_height / 2)

    # storage nodes and cross-coupling
    for side, own_link, other_gate_link in ((-1, p.link_low, p.link_high), (1, p.link_high, p.link_low)):
        x = side * p.storage
        box("metal1", x - contact / 2, yc - m1_end, x + contact / 2, ypc + m1_end)
        reach = -side * p.gate_pd - side * m1_end
        box("metal1", x, own_link - contact / 2, reach, own_link + contact / 2)

    # bit lines on Metal2
    for side in (-1, 1):
        x = side * p.bitline
        m1_pad_height = p.t.snap_up(max(via + 2 * r("V1.c1"), r("M1.d") / (via + 2 * r("V1.c"))))
        box("metal1", x - via / 2 - r("V1.c"), yc - m1_pad_height / 2, x + via / 2 + r("V1.c"), yc + m1_pad_height / 2)
        box("via1", x - via / 2, yc - via / 2, x + via / 2, yc + via / 2)
        m2 = max(r("Mn.a"), via + 2 * r("Mn.c"))
        box("metal2", x - m2 / 2, 0, x + m2 / 2, top)

    cell.outline(p.width, p.height)


def _label(cell, p):
    r = p.t.rule
    x0 = p.half_width
    m2 = max(r("Mn.a"), r("V1.a") + 2 * r("Mn.c"))
    for name, side in (("BL", -1), ("BLB", 1)):
        x = x0 + side * p.bitline
        cell.port(name, "metal2", x - m2 / 2, 0, x + m2 / 2, p.height)
    cell.port("WL", "metal3", 0, p.wordline_metal[0], p.width, p.wordline_metal[1], "input")
    cell.port("VSS", "metal1", 0, 0, p.width, p.rail_height)
    cell.port("VDD", "metal1", 0, p.height - p.rail_height, p.width, p.height)


def bitcell_array(t, rows=2, columns=2, name=None):
    """A plain tiling of the bitcell, mirrored in x on odd columns and in y on odd rows."""
    for argument, value in (("rows", rows), ("columns", columns)):
        if not isinstance(value, int) or value < 1:
            raise ValueError(f"{argument}: {value!r} is not a positive whole number")
    core = bitcell(t, name="bitcell", labels=True)
    name = name or f"bitcell_{rows}x{columns}"
    array = Cell(t, name, NETLIST / f"{name}.spice")
    width, height = core.width, core.height
    for row in range(rows):
        for column in range(columns):
            mirror_x = column % 2 == 1
            mirror_y = row % 2 == 1
            x = column * width + (width if mirror_x else 0)
            y = row * height + (height if mirror_y else 0)
            array.instance(core, x, y, mirror_x=mirror_x, mirror_y=mirror_y)
    plan = Plan(t)
    _draw_array_ports(array, core, plan, rows, columns)
    array.outline(columns * width, rows * height)
    return array


def _draw_array_ports(array, core, p, rows, columns):
    r = p.t.rule
    m2 = max(r("Mn.a"), r("V1.a") + 2 * r("Mn.c"))
    total_width = columns * core.width
    total_height = rows * core.height
    for column in range(columns):
        for name, side in (("BL", -1), ("BLB", 1)):
            offset = p.half_width + side * p.bitline
            if column % 2 == 1:
                offset = core.width - offset
            x = column * core.width + offset
            array.port(f"{name}{column}", "metal2", x - m2 / 2, 0, x + m2 / 2, total_height)
    low, high = p.wordline_metal
    for row in range(rows):
        if row % 2 == 1:
            low_row, high_row = core.height - high, core.height - low
        else:
            low_row, high_row = low, high
        y = row * core.height
        array.port(f"WL{row}", "metal3", 0, y + low_row, total_width, y + high_row, "input")

    # rails lie on the row boundaries, VSS on even ones and VDD on odd ones
    for boundary in range(rows + 1):
        y = boundary * core.height
        net = "VSS" if boundary % 2 == 0 else "VDD"
        array.port(net, "metal1", 0, max(0.0, y - p.rail_height), total_width,
                   min(total_height, y + p.rail_height))
