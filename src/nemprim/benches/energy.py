"""The write energy bench of the slice: the selective assist against an always-on negative bit line.

Run by signoff's spec check as a command bench, once per corner. Each write is one whole cycle of
TIMING, and its energy is what the slice draws from VDD over that cycle, the drivers' supplies apart.
Three writes of both data values are measured: the nominal write at VWL with the detector working,
which stays quiet, the word line stress of the write bench rescued by the detector, and the nominal
write on the always-on variant with the same CC1, whose assist fires on every write. Each figure is
the mean over the two data values.

signoff hands a command bench the netlist of its own cell alone, and the write_energy row is about
nbl_slice, so the always-on variant comes from the composed netlist that ``make slice`` built in the
same tree. It is the schematic even where signoff gives the extracted selective slice, and the bench
says so.
"""

import sys
from pathlib import Path

from ..measure import energy
from ..measure import write as measure
from . import stress
from .slice import BenchError, Slice, environment, print_figures

DATA = (0, 1)
ALWAYS_NETLIST = Path("build/netlist/nbl_slice_always.sim.spice")


def run(selective, always):
    good, assisted, constant = [], [], []
    notes = []
    for data in DATA:
        write, drawn = selective.cycle_energy(data, selective.vwl)
        if not write.flipped or write.fired:
            notes.append(f"the nominal write of {data} {'fired the detector' if write.fired else 'did not flip'}")
        good.append(drawn)

        level, _ = stress.failing_wordline(selective, data)
        write, drawn = selective.cycle_energy(data, level)
        if not write.fired or not write.flipped:
            notes.append(f"the stressed write of {data} at {level:.3f} V "
                         f"{'was not rescued' if write.fired else 'left the detector quiet'}")
        assisted.append(drawn)

    for data in DATA:
        write, drawn = always.cycle_energy(data, always.vwl)
        if not write.fired or not write.flipped:
            notes.append(f"the always-on write of {data} {'did not flip' if write.fired else 'did not fire'}")
        constant.append(drawn)

    good_fj, assisted_fj, always_fj = (sum(values) / len(values) for values in (good, assisted, constant))
    figures = {
        "write_good_fj": good_fj,
        "write_assisted_fj": assisted_fj,
        "write_always_fj": always_fj,
        "write_ratio": energy.selective_ratio(good_fj, assisted_fj, always_fj),
        "write_ratio_quiet": energy.selective_ratio(good_fj, assisted_fj, always_fj, rate=0.0),
        "transients": selective.runs + always.runs,
    }
    return figures, notes


def main():
    try:
        header, netlist_path, folder, vdd = environment()
        selective = Slice(header, netlist_path, folder / "selective", vdd)
        if not ALWAYS_NETLIST.is_file():
            raise BenchError(f"{ALWAYS_NETLIST} is missing; make slice writes it")
        always = Slice(header, ALWAYS_NETLIST, folder / "always", vdd, always=True)
        figures, notes = run(selective, always)
    except (BenchError, measure.WriteError, energy.EnergyError) as error:
        print(f"energy bench: {error}", file=sys.stderr)
        return 1
    print(f"note: the always-on variant is the schematic {ALWAYS_NETLIST}")
    for note in notes:
        print(f"note: {note}")
    return print_figures("energy", figures)


if __name__ == "__main__":
    sys.exit(main())
