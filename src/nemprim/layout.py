"""A drawn cell: klayout.db shapes in um, ports, and writers."""

from pathlib import Path

import klayout.db as kdb

from .export import gds as gds_export
from .export import pins as pin_export


class Cell:
    def __init__(self, tech, name, schematic=None):
        self.tech = tech
        self.name = name
        self.layout = kdb.Layout()
        self.layout.dbu = tech.dbu
        self.top = self.layout.create_cell(name)
        self.ports = []
        self.schematic = Path(schematic) if schematic else None
        self.width = 0.0
        self.height = 0.0
        self._layer_index = {}

    def layer_index(self, purpose):
        if purpose not in self._layer_index:
            number, datatype = self.tech.layer(purpose)
            self._layer_index[purpose] = self.layout.layer(number, datatype)
        return self._layer_index[purpose]

    def to_dbu(self, value):
        return int(round(value / self.tech.dbu))

    def box(self, purpose, x0, y0, x1, y1, cell=None):
        left, right = sorted((x0, x1))
        bottom, top = sorted((y0, y1))
        shape = kdb.Box(self.to_dbu(left), self.to_dbu(bottom), self.to_dbu(right), self.to_dbu(top))
        (cell or self.top).shapes(self.layer_index(purpose)).insert(shape)

    def square(self, purpose, x, y, side, cell=None):
        half = side / 2
        self.box(purpose, x - half, y - half, x + half, y + half, cell)

    def port(self, name, metal, x0, y0, x1, y1, direction="inout"):
        """A port: pin shape and label on the metal, in the top cell."""
        self.box(f"{metal}_pin", x0, y0, x1, y1)
        text = kdb.Text(name, kdb.Trans(self.to_dbu((x0 + x1) / 2), self.to_dbu((y0 + y1) / 2)))
        self.top.shapes(self.layer_index(f"{metal}_text")).insert(text)
        self.top.shapes(self.layer_index(metal)).insert(text)
        self.ports.append({"name": name, "direction": direction, "layer": metal,
                           "box": tuple(round(v, 4) for v in (x0, y0, x1, y1))})

    def outline(self, width, height):
        self.width = width
        self.height = height
        self.box("boundary", 0, 0, width, height)

    def instance(self, child, x, y, mirror_x=False, mirror_y=False):
        """Place another Cell's top cell, mirrored about its own axes, then moved to (x, y)."""
        target = self.layout.cell(child.name)
        if target is None:
            target = self.layout.create_cell(child.name)
            target.copy_tree(child.top)
        if mirror_x and mirror_y:
            rotation = kdb.Trans(kdb.Trans.R180)
        elif mirror_x:
            rotation = kdb.Trans(kdb.Trans.M90)
        elif mirror_y:
            rotation = kdb.Trans(kdb.Trans.M0)
        else:
            rotation = kdb.Trans(kdb.Trans.R0)
        trans = kdb.Trans(self.to_dbu(x), self.to_dbu(y)) * rotation
        self.top.insert(kdb.CellInstArray(target.cell_index(), trans))

    def write(self, directory):
        directory = Path(directory)
        directory.mkdir(parents=True, exist_ok=True)
        gds_export.write(self, directory / f"{self.name}.gds")
        if self.schematic is not None:
            (directory / f"{self.name}.spice").write_text(self.schematic.read_text())
        pin_export.write(self, directory / f"{self.name}.pins")
        return directory
