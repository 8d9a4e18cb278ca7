"""Builds every layout and netlist of the project into build/."""

import argparse
import sys
from pathlib import Path

from . import blocks, prims
from .blocks import drawn
from .tech import KitError, Tech


def cells(t):
    pair = prims.pair(t, "sg13_lv_pmos", fingers=4, pattern="ABBA", dummies=2, name="pair_p4_abba")
    return [
        prims.bitcell(t),
        prims.bitcell_array(t, rows=2, columns=2, name="bitcell_2x2"),
        pair,
        prims.guard_ring(t, around=pair, kind="ptap", name="pair_p4_abba_ring"),
        prims.stack(t, "sg13_lv_pmos", n=3, w=0.15, l=1.0, name="stack_n3"),
        prims.tap_row(t, "ptap", length=8 * t.gate_pitch, name="tap_row_p"),
        prims.cap_array(t, "cap_cmim", units=8, centroid=True, name="cap_array_8"),
        drawn.detector(t),
        drawn.generator(t),
    ]


def netlists(t):
    return [blocks.nbl_slice(t), blocks.nbl_slice(t, assist="always"), blocks.nbl_array(t),
            blocks.nbl_array(t, assist="always")]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nemprim.build")
    parser.add_argument("command", choices=["build"])
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--netlists", default="build/netlist")
    args = parser.parse_args(argv)
    try:
        t = Tech.sg13g2()
        made = cells(t)
        composed = netlists(t)
    except (KitError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for cell in made:
        cell.write(Path(args.out))
        print(f"{cell.name}: {cell.width:.3f} x {cell.height:.3f} um")
    for netlist in composed:
        netlist.write(Path(args.netlists))
        print(f"{netlist.name}: {Path(args.netlists) / (netlist.name + '.spice')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
