"""Technology data for the kits that nemprim draws in."""

import math
import os
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path


class KitError(ValueError):
    """A kit that is unknown or not installed."""


KITS = {"ihp-sg13g2": "sg13g2"}

# drawn rule values in um, areas in um2 (SG13G2 Layout Rules, sections 5, 6.11 and 7)
SG13G2_RULES = {
    "NW.a": 0.62, "NW.b": 0.62, "NW.b1": 1.80, "NW.c": 0.31, "NW.d": 0.31, "NW.e": 0.24, "NW.f": 0.24,
    "Act.a": 0.15, "Act.b": 0.21, "Act.c": 0.23, "Act.d": 0.122, "Act.e": 0.15,
    "Gat.a": 0.13, "Gat.b": 0.18, "Gat.c": 0.18, "Gat.d": 0.07, "Gat.e": 0.09,
    "pSD.a": 0.31, "pSD.b": 0.31, "pSD.c": 0.18, "pSD.c1": 0.03, "pSD.d": 0.18, "pSD.d1": 0.03,
    "pSD.i": 0.30, "pSD.j": 0.30, "pSD.k": 0.25, "pSD.l": 0.25,
    "Cnt.a": 0.16, "Cnt.b": 0.18, "Cnt.c": 0.07, "Cnt.d": 0.07, "Cnt.e": 0.14, "Cnt.f": 0.11,
    "Cnt.g1": 0.09, "Cnt.g2": 0.09,
    "M1.a": 0.16, "M1.b": 0.18, "M1.c": 0.0, "M1.c1": 0.05, "M1.d": 0.09, "M1.e": 0.22, "M1.f": 0.60,
    "Mn.a": 0.20, "Mn.b": 0.21, "Mn.c": 0.005, "Mn.c1": 0.05, "Mn.d": 0.144, "Mn.e": 0.24,
    "V1.a": 0.19, "V1.b": 0.22, "V1.c": 0.01, "V1.c1": 0.05,
    "Vn.a": 0.19, "Vn.b": 0.22, "Vn.c": 0.005, "Vn.c1": 0.05,
    "TV1.a": 0.42, "TV1.b": 0.42, "TV1.c": 0.10, "TV1.d": 0.42,
    "TM1.a": 1.64, "TM1.b": 1.64,
    "MIM.a": 1.14, "MIM.b": 0.60, "MIM.c": 0.60, "MIM.d": 0.36, "MIM.e": 0.60, "MIM.f": 1.30,
    "LU.a": 20.0, "LU.b": 20.0,
}

# line width and parallel run in um beyond which a wide-metal spacing applies, from the rule texts
SG13G2_WIDE_SPACING = {"M1.e": (0.30, 1.0), "M1.f": (10.0, 10.0), "Mn.e": (0.39, 1.0)}

LAYER_NAMES = {
    "activ": "Activ.drawing", "gatpoly": "GatPoly.drawing", "cont": "Cont.drawing",
    "nwell": "NWell.drawing", "psd": "pSD.drawing", "nsd": "nSD.drawing",
    "metal1": "Metal1.drawing", "metal1_pin": "Metal1.pin", "metal1_text": "Metal1.text",
    "via1": "Via1.drawing",
    "metal2": "Metal2.drawing", "metal2_pin": "Metal2.pin", "metal2_text": "Metal2.text",
    "via2": "Via2.drawing",
    "metal3": "Metal3.drawing", "metal3_pin": "Metal3.pin", "metal3_text": "Metal3.text",
    "via3": "Via3.drawing",
    "metal4": "Metal4.drawing", "metal4_pin": "Metal4.pin", "metal4_text": "Metal4.text",
    "via4": "Via4.drawing",
    "metal5": "Metal5.drawing", "metal5_pin": "Metal5.pin", "metal5_text": "Metal5.text",
    "topvia1": "TopVia1.drawing",
    "topmetal1": "TopMetal1.drawing", "topmetal1_pin": "TopMetal1.pin", "topmetal1_text": "TopMetal1.text",
    "mim": "MIM.drawing", "vmim": "Vmim.drawing",
    "boundary": "prBoundary.drawing",
}


@dataclass
class Tech:
    kit: str
    root: Path = field(default=None)
    layers: dict = field(default_factory=dict)
    rules: dict = field(default_factory=dict)
    dbu: float = 0.001
    grid: float = 0.005

    def __init__(self, kit="ihp-sg13g2", pdk_root=None):
        if kit not in KITS:
            raise KitError(f"kit {kit!r} is not supported; known kits: {', '.join(KITS)}")
        root_text = pdk_root or os.environ.get("PDK_ROOT")
        if not root_text:
            raise KitError(f"kit {kit!r}: PDK_ROOT is not set")
        self.kit = kit
        self.root = Path(root_text) / kit
        if not self.root.is_dir():
            raise KitError(f"kit {kit!r} is not installed under {root_text}")
        self.layers = read_layers(self.klayout_tech / f"{KITS[kit]}.lyt")
        missing = [name for name in LAYER_NAMES.values() if name not in self.layers]
        if missing:
            raise KitError(f"kit {kit!r}: layer properties lack {', '.join(missing)}")
        self.rules = dict(SG13G2_RULES)
        self.dbu = 0.001
        self.grid = 0.005

    @classmethod
    def sg13g2(cls, pdk_root=None):
        return cls("ihp-sg13g2", pdk_root)

    @property
    def klayout_path(self):
        return self.root / "libs.tech" / "klayout"

    @property
    def klayout_tech(self):
        return self.klayout_path / "tech"

    @property
    def ngspice_models(self):
        return self.root / "libs.tech" / "ngspice" / "models"

    @property
    def spiceinit(self):
        return self.root / "libs.tech" / "ngspice" / ".spiceinit"

    def layer(self, purpose):
        """GDS (layer, datatype) of a drawing purpose such as 'metal1'."""
        return self.layers[LAYER_NAMES[purpose]]

    def rule(self, name):
        return self.rules[name]

    def placement_grid(self, pitch=None, height=None, name="placement"):
        from .grids import placement_grid
        return placement_grid(self, pitch, height, name)

    def routing_grid(self, name, pitch=None, tracks=None):
        from .grids import routing_grid
        return routing_grid(self, name, pitch, tracks)

    @property
    def row_height(self):
        """Height of one MOS tile row: a contacted gate row, the channel and a second gate row."""
        contacted = self.rule("Cnt.a") + 2 * self.rule("Cnt.d")
        return self.snap_up(2 * (contacted + self.rule("Cnt.e")) + self.rule("Cnt.a") + 2 * self.rule("Cnt.c"))

    @property
    def gate_pitch(self):
        """Pitch of minimum gates that share one contact column between them."""
        return self.snap_up(self.rule("Gat.a") + 2 * self.rule("Cnt.f") + self.rule("Cnt.a"))

    def snap(self, value):
        return round(round(value / self.grid) * self.grid, 6)

    def snap_up(self, value):
        steps = math.ceil(round(value / self.grid, 6))
        return round(steps * self.grid, 6)

    def wide_spacing(self, name):
        """Width and parallel run above which the spacing rule `name` replaces the plain one."""
        return SG13G2_WIDE_SPACING[name]


def read_layers(lyt_path):
    """Layer names and GDS numbers from the kit's technology file and its layer properties."""
    lyt_path = Path(lyt_path)
    if not lyt_path.is_file():
        raise KitError(f"technology file {lyt_path} is missing")
    lyt = ElementTree.parse(lyt_path).getroot()
    lyp_name = lyt.findtext("layer-properties_file")
    if not lyp_name:
        raise KitError(f"{lyt_path} names no layer properties file")
    lyp_path = lyt_path.parent / lyp_name
    if not lyp_path.is_file():
        raise KitError(f"layer properties {lyp_path} are missing")
    layers = {}
    for properties in ElementTree.parse(lyp_path).getroot().iter("properties"):
        name = properties.findtext("name")
        source = properties.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer_text, datatype_text = source.split("@")[0].strip().split("/")
        layers[name.strip()] = (int(layer_text), int(datatype_text))
    return layers
