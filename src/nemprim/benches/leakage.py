"""The idle leakage bench of the slice, run by signoff's spec check as a command bench.

idle_na is the current that the slice draws from VDD, its drivers apart, with every word line low,
PCH_B low and precharging, the other controls low and the cells in a checkerboard, once it has settled.
"""

import math
import sys

from ..measure import energy
from .slice import BenchError, Slice, environment


def main():
    try:
        header, netlist_path, folder, vdd = environment()
        bench = Slice(header, netlist_path, folder, vdd, forced=False)
        idle = bench.idle_current_na()
    except (BenchError, energy.EnergyError) as error:
        print(f"leakage bench: {error}", file=sys.stderr)
        return 1
    if not math.isfinite(idle) or idle <= 0:
        print(f"leakage bench: the idle current {idle} nA is not a positive number", file=sys.stderr)
        return 1
    print(f"idle_na = {idle:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
