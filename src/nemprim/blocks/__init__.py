"""Composed netlists of the slice and the array, built from the hand-written leaf subcircuits."""

from dataclasses import dataclass
from pathlib import Path

NETLIST = Path(__file__).resolve().parents[3] / "netlist"

ROWS = 16
COLUMNS = 4
SLICES = 4
ASSISTS = ("selective", "always")

LEAVES = {
    "selective": ("bitcell", "precharge", "column_mux", "write_driver", "sense_amp", "detector", "generator"),
    "always": ("bitcell", "precharge", "column_mux", "write_driver", "sense_amp", "assist_trigger", "generator"),
}


def facing(col, side, cols=COLUMNS):
    """The column whose line faces side ("BL" or "BLB") of col. Odd columns are mirrored, so BLB0 faces
    BLB1 and BL1 faces BL2, and a slice's BL0 faces its left neighbour's BL3, which holds the same
    column of another slice."""
    if side == "BLB":
        return col + 1 if col % 2 == 0 else col - 1
    if side == "BL":
        if col % 2 == 1:
            return (col + 1) % cols
        return (col - 1) % cols
    raise ValueError(f"side: {side!r} is neither BL nor BLB")


def _check(rows, cols, assist):
    if rows != ROWS or isinstance(rows, bool):
        raise ValueError(f"rows: {rows!r} is not supported; the slice is sized for {ROWS} rows")
    if cols != COLUMNS or isinstance(cols, bool):
        raise ValueError(f"cols: {cols!r} is not supported; the slice is sized for {COLUMNS} columns")
    if assist not in ASSISTS:
        raise ValueError(f"assist: {assist!r} is not one of {', '.join(ASSISTS)}")


def slice_ports(rows=ROWS, cols=COLUMNS):
    return ([f"WL{row}" for row in range(rows)] + ["PCH_B"] + [f"COL{col}" for col in range(cols)]
            + ["WREN", "D", "ODEN", "SEL", "SAE", "DOUT", "VDD", "VSS"])


def array_ports(rows=ROWS, cols=COLUMNS, slices=SLICES):
    return ([f"WL{row}" for row in range(rows)] + ["PCH_B"] + [f"COL{col}" for col in range(cols)]
            + ["WREN"] + [f"D{bit}" for bit in range(slices)] + ["ODEN", "SEL", "SAE"]
            + [f"DOUT{bit}" for bit in range(slices)] + ["VDD", "VSS"])


@dataclass(frozen=True)
class Composed:
    name: str
    text: str
    leaves: tuple

    def netlist(self, leaves=False):
        """The composed subcircuits, and with leaves=True every leaf subcircuit after them."""
        if not leaves:
            return self.text
        parts = [self.text] + [(NETLIST / f"{leaf}.spice").read_text() for leaf in self.leaves]
        return "\n".join(parts)

    def write(self, directory):
        """NAME.spice with the composed subcircuits only, and NAME.sim.spice with the leaves for benches."""
        text = self.netlist()
        whole = self.netlist(leaves=True)
        directory = Path(directory)
        directory.mkdir(parents=True, exist_ok=True)
        (directory / f"{self.name}.spice").write_text(text)
        (directory / f"{self.name}.sim.spice").write_text(whole)
        return directory


def nbl_slice(t, rows=ROWS, cols=COLUMNS, assist="selective", name=None):
    """Four columns of sixteen cells with precharge, mux, write driver, sense amplifier and assist."""
    _check(rows, cols, assist)
    name = name or ("nbl_slice" if assist == "selective" else "nbl_slice_always")
    ports = slice_ports(rows, cols)
    lines = [f"* {name}: {rows} x {cols} cells, {assist} negative bit line assist",
             f"* composed by nemprim.blocks from the leaf subcircuits in netlist/",
             f".subckt {name} {' '.join(ports)}"]

    for col in range(cols):
        lines.append(f"XPRE{col} BL{col} BLB{col} PCH_B COL{facing(col, 'BL', cols)} "
                     f"COL{facing(col, 'BLB', cols)} VDD VSS precharge")
    for col in range(cols):
        for row in range(rows):
            lines.append(f"XCELL{row}_{col} BL{col} BLB{col} WL{row} VDD VSS bitcell")
    for col in range(cols):
        lines.append(f"XMUX{col} BL{col} BLB{col} DL DLB XL XR COL{col} WREN FL FR VDD VSS column_mux")
    lines.append("XDRV DL DLB D WREN PCH_B FL FR NVSS VDD VSS write_driver")
    lines.append("XSA XL XR SAE PCH_B DOUT VDD VSS sense_amp")
    if assist == "selective":
        lines.append("XDET XL XR ODEN SEL NEGEN_B VDD VSS detector")
    else:
        lines.append("XTRIG SEL WREN NEGEN_B VDD VSS assist_trigger")
    lines.append("XGEN NEGEN_B NVSS VDD VSS generator")
    lines.append(f".ends {name}")
    return Composed(name, "\n".join(lines) + "\n", LEAVES[assist])


def nbl_array(t, rows=ROWS, cols=COLUMNS, assist="selective", name=None):
    """Four slices side by side sharing the word lines and controls, with one data bit each."""
    part = nbl_slice(t, rows, cols, assist)
    name = name or ("nbl_array" if assist == "selective" else "nbl_array_always")
    ports = array_ports(rows, cols)
    shared = [f"WL{row}" for row in range(rows)] + ["PCH_B"] + [f"COL{col}" for col in range(cols)] + ["WREN"]
    lines = [f"* {name}: {SLICES} slices of {rows} x {cols} cells, {assist} negative bit line assist",
             f"* composed by nemprim.blocks from {part.name}",
             f".subckt {name} {' '.join(ports)}"]
    for bit in range(SLICES):
        pins = shared + [f"D{bit}", "ODEN", "SEL", "SAE", f"DOUT{bit}", "VDD", "VSS"]
        lines.append(f"XSLICE{bit} {' '.join(pins)} {part.name}")
    lines.append(f".ends {name}")
    text = "\n".join(lines) + "\n\n" + part.text
    return Composed(name, text, part.leaves)
