"""Loads that the drawn slice will carry and its schematic lacks, attached to a bench's circuit.

The VDDH well and its wiring are a capacitor from VDDH to ground of the first plan's stated estimate,
9.26 fF. The drawn detector carries 29.3 fF of well and 30.1 fF of wiring (nemprim.sizing.drawn), and
with those the stressed writes at ss -40 C go unassisted at CC0 of 12 units while more units fire the
detector on nominal writes at 85 C (doc/sizing.rst, Drawn VDDH). The detector's VDDH has to be drawn
again, and until then the signed-off runs keep the estimate, which is also the budget for that
drawing. A Loads with wiring to ground and to BOOST attaches figures like the drawn ones for a probe,
the coupling to BOOST from VDDH to BOOST. The vddh_peak runs leave the well out. The coupling between bit lines
is read from signoff's extraction of bitcell_2x2 and scaled to the slice's rows. Odd columns are
mirrored, so columns 0 and 1 face each other with BLB, columns 1 and 2 with BL and columns 2 and 3
with BLB, and neighbouring slices face each other with BL3 and BL0. The bitcell places BL and BLB
symmetrically about its centre, so every facing pair takes the BLB0 to BLB1 figure of the tiling.

A bench reads the loads from signoff's parameters: SIGNOFF_WELL scales the well's estimate and
SIGNOFF_COUPLING the extracted coupling. Both are on at their full value when unset, so that every
signed-off run carries them, and a scale of 0 leaves one out for a comparison. An extracted netlist
carries its own coupling and gets none added.
"""

import os
import re
from dataclasses import dataclass
from pathlib import Path

from .. import blocks
from ..sizing import detector
from ..sizing.loads import LoadError, extracted_wiring

ROOT = Path(__file__).resolve().parents[3]
TILING = ROOT / "build" / "extracted" / "bitcell_2x2.spice"
TILING_COMMAND = "signoff extract signoff/nbl_slice.toml bitcell_2x2"
WORDLINE_PORT = re.compile(r"wl\d+", re.IGNORECASE)
PARAMETERS = {"well": "SIGNOFF_WELL", "coupling": "SIGNOFF_COUPLING"}


class LoadsError(LoadError):
    """Loads that cannot be attached: a missing or garbled extraction, or an unreadable setting."""


@dataclass(frozen=True)
class Coupling:
    """Capacitance in fF of one column's length of rows: between facing bit lines, and between the BL
    and BLB of one column."""
    facing_ff: float
    pair_ff: float
    rows: int
    source: str

    def scaled(self, factor):
        return Coupling(self.facing_ff * factor, self.pair_ff * factor, self.rows, self.source)

    def describe(self):
        return (f"{self.facing_ff:.3f} fF between facing bit lines and {self.pair_ff:.3f} fF between BL and "
                f"BLB of a column, from {self.source} scaled to {self.rows} rows")


def shown(path):
    """The path from the project's root where it lies inside it."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def tiling_rows(path):
    """The word line count of the extracted tiling's subcircuit, which is its number of rows."""
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            rows = sum(1 for word in words[2:] if WORDLINE_PORT.fullmatch(word))
            if rows < 1:
                raise LoadsError(f"{path}: the subcircuit {words[1] if len(words) > 1 else ''} has no word line port")
            return rows
    raise LoadsError(f"{path} holds no subcircuit")


def read_coupling(path=TILING, rows=blocks.ROWS):
    """The tiling's coupling between BLB0 and BLB1 and between each BL and BLB, scaled from its rows to rows."""
    path = Path(path)
    try:
        pairs = extracted_wiring(path, TILING_COMMAND)
    except LoadError as error:
        raise LoadsError(str(error)) from None
    tile = tiling_rows(path)

    def between(a, b):
        value = pairs.get(frozenset((a, b)))
        if value is None:
            raise LoadsError(f"{path} has no wiring capacitor between {a} and {b}")
        return value * 1e15

    facing = between("BLB0", "BLB1")
    pair = max(between("BL0", "BLB0"), between("BL1", "BLB1"))
    return Coupling(facing * rows / tile, pair * rows / tile, rows, shown(path))


def bitline_pairs(slices, wrap=False):
    """(net, net, kind) of every coupled pair of bit lines, for slices given left to right by the
    prefix of their nets. With wrap, the last slice's BL3 faces the first one's BL0, so that a slice
    alone sees neighbours that hold what it holds."""
    columns = blocks.COLUMNS
    found = []
    for prefix in slices:
        for column in range(columns):
            found.append((f"{prefix}bl{column}", f"{prefix}blb{column}", "pair"))
        for column in range(columns - 1):
            side = "blb" if column % 2 == 0 else "bl"
            found.append((f"{prefix}{side}{column}", f"{prefix}{side}{column + 1}", "facing"))
    edges = list(zip(slices, slices[1:]))
    if wrap:
        edges.append((slices[-1], slices[0]))
    for left, right in edges:
        found.append((f"{left}bl{columns - 1}", f"{right}bl0", "facing"))
    return found


@dataclass(frozen=True)
class Loads:
    """The VDDH well's junction, its wiring to ground and to BOOST in fF, or 0, and the coupling, or None."""
    well_ff: float = 0.0
    coupling: Coupling = None
    kind: str = "schematic"
    wiring_ff: float = 0.0
    boost_ff: float = 0.0

    @property
    def vddh_ff(self):
        return self.well_ff + self.wiring_ff + self.boost_ff

    def well_lines(self, vddh):
        if not self.vddh_ff:
            return []
        if not vddh.lower().endswith("vddh"):
            raise LoadsError(f"{vddh} is not a VDDH node, so BOOST beside it is not known")
        lines = [f"cload_well {vddh} 0 {max(self.well_ff, DETACHED_FF):.6g}f"]
        if self.wiring_ff:
            lines.append(f"cload_wire {vddh} 0 {self.wiring_ff:.6g}f")
        if self.boost_ff:
            lines.append(f"cload_boost {vddh} {vddh[:-4] + 'boost'} {self.boost_ff:.6g}f")
        return lines

    def coupling_lines(self, slices, wrap=False):
        if self.coupling is None:
            return []
        lines = []
        for index, (a, b, kind) in enumerate(bitline_pairs(slices, wrap)):
            value = self.coupling.facing_ff if kind == "facing" else self.coupling.pair_ff
            lines.append(f"cload_{kind}{index} {a} {b} {value:.6g}f")
        return lines

    def notes(self):
        if self.vddh_ff and not (self.wiring_ff or self.boost_ff):
            well = (f"note: VDDH well and wiring {self.well_ff:.3f} fF on VDDH in every run but the vddh_peak "
                    f"runs (the first plan's stated estimate {estimate_ff():.3f} fF: well {FIRST_WELL_FF:.3f} fF, "
                    f"wiring {FIRST_WIRING_FF:.3f} fF; the drawn detector carries more, doc/sizing.rst, Drawn VDDH)")
        elif self.vddh_ff:
            well = (f"note: VDDH well {self.well_ff:.3f} fF in every run but the vddh_peak runs, and VDDH's "
                    f"wiring {self.wiring_ff:.3f} fF to ground and {self.boost_ff:.3f} fF to BOOST in every run")
        else:
            well = "note: no VDDH well load"
        if self.coupling:
            coupling = f"note: bit line coupling {self.coupling.describe()}"
        elif self.kind == "extracted":
            coupling = "note: no bit line coupling added, the extracted netlist carries its own"
        else:
            coupling = "note: no bit line coupling added"
        return [well, coupling]


NONE = Loads()


# a capacitor that a run leaves out keeps this value, so that its line and its alter stay valid
DETACHED_FF = 1e-9

# the first plan's stated estimate: a 5.0 by 3.0 um well at 0.10 fF/um2 and 0.40 fF/um, and 20 um of
# Metal2 counted 0.5 um wide between Metal1 and Metal3
FIRST_WELL_FF = 7.90
FIRST_WIRING_FF = 1.36


def estimate_ff():
    """The first plan's stated estimate of the VDDH well and its wiring, in fF."""
    return FIRST_WELL_FF + FIRST_WIRING_FF


def setting(name, environ=None):
    """The scale that signoff's parameter gives a load, 1 when it is unset."""
    environ = os.environ if environ is None else environ
    text = environ.get(PARAMETERS[name], "").strip()
    if not text:
        return 1.0
    try:
        scale = float(text)
    except ValueError:
        raise LoadsError(f"{PARAMETERS[name]}={text!r} is not a number") from None
    if not scale >= 0 or scale == float("inf"):
        raise LoadsError(f"{PARAMETERS[name]}={text!r} is not a scale of 0 or more")
    return scale


def from_environment(kind, environ=None, tiling=TILING):
    """The loads that signoff's parameters ask for, on a netlist of kind schematic or extracted."""
    if kind not in ("schematic", "extracted"):
        raise LoadsError(f"kind: {kind!r} is neither schematic nor extracted")
    well = setting("well", environ)
    coupling = setting("coupling", environ)
    found = read_coupling(tiling).scaled(coupling) if coupling and kind == "schematic" else None
    return Loads(well * estimate_ff(), found, kind)
