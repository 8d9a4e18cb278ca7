"""Builds every layout and netlist of the project into build/."""

import argparse
import sys
from pathlib import Path

from . import prims
from .tech import KitError, Tech


def cells(t):
    return [prims.bitcell(t), prims.bitcell_array(t, rows=2, columns=2, name="bitcell_2x2")]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nemprim.build")
    parser.add_argument("command", choices=["build"])
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)
    try:
        t = Tech.sg13g2()
        made = cells(t)
    except KitError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for cell in made:
        cell.write(Path(args.out))
        print(f"{cell.name}: {cell.width:.3f} x {cell.height:.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
