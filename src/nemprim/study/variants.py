"""Netlists of the slice with other CS and CC0 unit counts, and model headers of corners and samples.

A variant differs from the composed slice only in the number of cap_cmim units of CC0 and CS in the
detector. The kit draws each device's mismatch in netlist order, so a variant with other counts draws
other mismatch for the devices after the detector's capacitors than the slice does with the same seed.
"""

import os
import re
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
SLICE = ROOT / "build" / "netlist" / "nbl_slice.sim.spice"
DETECTOR = "detector"
# the unit capacitor lines of the hand-written detector, top plate first
UNIT = re.compile(r"^(XCC0|XCS)([A-Z]+)\s+(VDDH)\s+(\S+)\s+cap_cmim\s+(.*)$", re.IGNORECASE)
PLATES = {"XCC0": "BOOST", "XCS": "VSS"}
LARGEST = 26

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "bcs", "wcs")
DIODES = {"ss": "dio_ss", "ff": "dio_ff"}
# the passive corner that the locked limits give each process corner
LOCKED_PASSIVES = {"tt": "typ", "ss": "wcs", "ff": "bcs", "fs": "wcs", "sf": "bcs"}


class VariantError(ValueError):
    """A variant that cannot be written: a count out of range, or a netlist without the units."""


def _letters(count):
    return [chr(ord("A") + index) for index in range(count)]


def units(text, cc0_units, cs_units):
    """text with the detector's CC0 and CS as the given numbers of units, in place of the drawn ones."""
    for name, count in (("cc0_units", cc0_units), ("cs_units", cs_units)):
        if isinstance(count, bool) or not isinstance(count, int) or not 1 <= count <= LARGEST:
            raise VariantError(f"{name}: {count!r} is not a whole number of units from 1 to {LARGEST}")
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if line.split()[:2] and line.split()[0].lower() == ".subckt"
                  and line.split()[1].lower() == DETECTOR), None)
    if start is None:
        raise VariantError(f"the netlist has no subcircuit {DETECTOR}")
    end = next((index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends")), None)
    if end is None:
        raise VariantError(f"the subcircuit {DETECTOR} has no .ends")

    found = {"XCC0": [], "XCS": []}
    geometry = {}
    for index in range(start + 1, end):
        match = UNIT.match(lines[index].strip())
        if match:
            prefix = match.group(1).upper()
            if match.group(4).upper() != PLATES[prefix]:
                raise VariantError(f"{match.group(1)}{match.group(2)} has its bottom plate on {match.group(4)}, "
                                   f"not {PLATES[prefix]}")
            found[prefix].append(index)
            geometry[prefix] = match.group(5)
    for prefix, indices in found.items():
        if not indices:
            raise VariantError(f"the detector holds no {prefix} unit")
        if indices != list(range(indices[0], indices[0] + len(indices))):
            raise VariantError(f"the {prefix} units of the detector are not on consecutive lines")

    replaced = []
    for index in range(len(lines)):
        for prefix, count in (("XCC0", cc0_units), ("XCS", cs_units)):
            if index == found[prefix][0]:
                replaced += [f"{prefix}{letter} VDDH {PLATES[prefix]} cap_cmim {geometry[prefix]}"
                             for letter in _letters(count)]
        if index not in found["XCC0"] and index not in found["XCS"]:
            replaced.append(lines[index])
    return "\n".join(replaced) + "\n"


def write_netlist(folder, cc0_units, cs_units, source=SLICE):
    """The slice with its leaves and the given units, written into folder as cells.spice."""
    source = Path(source)
    if not source.is_file():
        raise VariantError(f"{source} is missing; run make slice first")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cells.spice"
    path.write_text(units(source.read_text(), cc0_units, cs_units))
    return path


@dataclass(frozen=True)
class Condition:
    """A process corner with a passive corner and a temperature, and a mismatch seed or none."""
    process: str
    passive: str
    temperature: float
    seed: int = 0

    def __post_init__(self):
        if self.process not in PROCESSES:
            raise VariantError(f"process: {self.process!r} is not one of {', '.join(PROCESSES)}")
        if self.passive not in PASSIVES:
            raise VariantError(f"passive: {self.passive!r} is not one of {', '.join(PASSIVES)}")
        if isinstance(self.seed, bool) or not isinstance(self.seed, int) or self.seed < 0:
            raise VariantError(f"seed: {self.seed!r} is not a whole number, 0 for no mismatch")

    @property
    def corner(self):
        """The corner's name as the limits give it: the process alone with its own passives."""
        return self.process if self.passive == LOCKED_PASSIVES[self.process] else f"{self.process}_{self.passive}"

    @property
    def name(self):
        return f"{self.corner} {self.temperature:g} C"

    @property
    def slug(self):
        sample = f"_sample_{self.seed}" if self.seed else ""
        return f"{self.process}_{self.passive}_{self.temperature:g}{sample}"

    def header(self, vdd=0.9, pdk_root=None):
        """The model lines that signoff's spec check writes for the same corner, temperature and seed."""
        root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
        models = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
        if not models.is_dir():
            raise VariantError(f"{models} is missing")
        drawn = "_mismatch" if self.seed else ""
        lines = [f"* {self.name}" + (f" sample {self.seed}" if self.seed else ""),
                 f".lib {models}/cornerMOSlv.lib mos_{self.process}{drawn}",
                 f".lib {models}/cornerMOShv.lib mos_{self.process}{drawn}",
                 f".lib {models}/cornerRES.lib res_{self.passive}{drawn}",
                 f".lib {models}/cornerCAP.lib cap_{self.passive}{drawn}",
                 f".lib {models}/cornerHBT.lib hbt_{self.passive}{drawn}",
                 f".lib {models}/cornerDIO.lib {DIODES.get(self.process, 'dio_tt')}",
                 f".include {models}/sg13g2_bondpad.lib"]
        if self.seed:
            lines.append(f".option seed={self.seed}")
        lines += [f".temp {self.temperature:g}", f".param vdd={vdd:g}"]
        return "\n".join(lines) + "\n"

    def write_header(self, folder, vdd=0.9):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / "header.spice"
        path.write_text(self.header(vdd))
        return path
