"""The VDDH island's well and wiring as the detector's layout draws them.

Magic extracts no n-well capacitance, so the well's junction to the substrate is taken from the drawn
well's area and edge. The SG13G2 Process Specification gives no figure for it, and the per-area and
per-edge values stay the stated estimates that the sizing used before the detector was drawn. The
wiring is Magic's extraction of the drawn detector, from build/extracted/detector.spice: every coupling
of VDDH to another net counts as a load to ground, except the coupling to BOOST, which the boost drive
steps with CC0 and so adds to it.
"""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parents[3]
EXTRACTED = ROOT / "build" / "extracted" / "detector.spice"
EXTRACT_COMMAND = "signoff extract signoff/nbl_slice.toml detector"

WELL_BOTTOM_FF_PER_UM2 = 0.10
WELL_EDGE_FF_PER_UM = 0.40

VDDH = "vddh"
BOOST = "boost"


class DrawnError(ValueError):
    """A drawn figure that can't be read: no island, a missing or garbled extraction."""


@dataclass(frozen=True)
class Well:
    area_um2: float
    perimeter_um: float

    @property
    def capacitance_ff(self):
        return self.area_um2 * WELL_BOTTOM_FF_PER_UM2 + self.perimeter_um * WELL_EDGE_FF_PER_UM


@dataclass(frozen=True)
class Wiring:
    """VDDH's extracted couplings in fF, by the other net's lower-case name."""
    couplings: dict

    @property
    def to_ground_ff(self):
        return sum(value for net, value in self.couplings.items() if net != BOOST)

    @property
    def to_boost_ff(self):
        return self.couplings.get(BOOST, 0.0)


def island_well(cell):
    """Area and edge of the n-well polygon that holds the island's box, read from the drawn cell."""
    box = getattr(cell, "island_well", None)
    if box is None:
        raise DrawnError(f"cell {cell.name} has no VDDH island")
    index = cell.layout.find_layer(*cell.tech.layer("nwell"))
    if index is None:
        raise DrawnError(f"cell {cell.name} has no n-well")
    region = kdb.Region(cell.top.begin_shapes_rec(index)).merged()
    dbu = cell.layout.dbu
    centre = kdb.Point(int(round((box[0] + box[2]) / 2 / dbu)), int(round((box[1] + box[3]) / 2 / dbu)))
    found = [polygon for polygon in region.each() if polygon.inside(centre)]
    if len(found) != 1:
        raise DrawnError(f"cell {cell.name}: {len(found)} n-well polygons hold the island's centre, not one")
    polygon = found[0]
    return Well(polygon.area() * dbu * dbu, polygon.perimeter() * dbu)


def vddh_wiring(path=EXTRACTED):
    """VDDH's couplings in a Magic extraction: capacitor lines C name a b value."""
    path = Path(path)
    if not path.is_file():
        raise DrawnError(f"{path} is missing; run {EXTRACT_COMMAND}")
    couplings = {}
    inside = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1].lower() == "detector"
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or not head.startswith("c"):
            continue
        if len(words) != 4:
            raise DrawnError(f"{path.name} line {number}: unread capacitor line {line.strip()!r}")
        first, second = words[1].lower(), words[2].lower()
        try:
            farads = float(words[3])
        except ValueError:
            raise DrawnError(f"{path.name} line {number}: {words[3]!r} is not a capacitance") from None
        if farads < 0:
            raise DrawnError(f"{path.name} line {number}: negative capacitance {words[3]}")
        if VDDH not in (first, second) or first == second:
            continue
        other = second if first == VDDH else first
        couplings[other] = couplings.get(other, 0.0) + farads * 1e15
    if not couplings:
        raise DrawnError(f"{path.name}: the detector's VDDH has no extracted capacitance")
    return Wiring(couplings)


def drawn_detector():
    """The detector's layout as the build draws it, in memory."""
    from ..blocks import drawn
    from ..tech import Tech
    return drawn.detector(Tech.sg13g2())
