"""The write energy bench of the slice: the selective assist against an always-on negative bit line.

Run by signoff's spec check as a command bench, once per corner. Each write is one whole cycle of
TIMING, and its energy is what the slice draws from VDD over that cycle, the drivers' supplies apart.
Three writes of both data values are measured: the nominal write at VWL with the detector working,
which stays quiet, the word line stress of the write bench rescued by the detector, and the nominal
write on the always-on variant with the same CC1, whose assist fires on every write. Each figure is
the mean over the two data values. The ratios rest on those three premises, so a nominal write that
fires or does not flip, a stressed write that is not rescued or an always-on write that does not fire
or flip withholds them, and the bench fails naming the cause.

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
from .slice import BenchError, Slice, environment, netlist_kind, print_figures

DATA = (0, 1)
ALWAYS_NETLIST = Path("build/netlist/nbl_slice_always.sim.spice")


def run(selective, always):
    """The energies and ratios, and the failed premises that withhold the ratios."""
    good, assisted, constant = [], [], []
    causes = []
    for data in DATA:
        write, drawn = selective.cycle_energy(data, selective.vwl)
        if write.fired:
            causes.append(f"the nominal write of {data} fired the detector")
        if not write.flipped:
            causes.append(f"the nominal write of {data} did not flip")
        good.append(drawn)

        level, _ = stress.failing_wordline(selective, data)
        write, drawn = selective.cycle_energy(data, level)
        if not write.fired:
            causes.append(f"the stressed write of {data} at {level:.3f} V left the detector quiet")
        elif not write.flipped:
            causes.append(f"the stressed write of {data} at {level:.3f} V was not rescued")
        assisted.append(drawn)

    for data in DATA:
        write, drawn = always.cycle_energy(data, always.vwl)
        if not write.fired:
            causes.append(f"the always-on write of {data} did not fire")
        if not write.flipped:
            causes.append(f"the always-on write of {data} did not flip")
        constant.append(drawn)

    good_fj, assisted_fj, always_fj = (sum(values) / len(values) for values in (good, assisted, constant))
    figures = {"write_good_fj": good_fj, "write_assisted_fj": assisted_fj, "write_always_fj": always_fj}
    if not causes:
        figures["write_ratio"] = energy.selective_ratio(good_fj, assisted_fj, always_fj)
        figures["write_ratio_quiet"] = energy.selective_ratio(good_fj, assisted_fj, always_fj, rate=0.0)
    figures["transients"] = selective.runs + always.runs
    return figures, causes


def main():
    try:
        header, netlist_path, folder, vdd = environment()
        kind = netlist_kind(netlist_path)
        selective = Slice(header, netlist_path, folder / "selective", vdd)
        if not ALWAYS_NETLIST.is_file():
            raise BenchError(f"{ALWAYS_NETLIST} is missing; make slice writes it")
        always = Slice(header, ALWAYS_NETLIST, folder / "always", vdd, always=True)
        figures, causes = run(selective, always)
    except (BenchError, measure.WriteError, energy.EnergyError) as error:
        print(f"energy bench: {error}", file=sys.stderr)
        return 1
    print(f"note: netlist {kind}, {netlist_path}")
    print(f"note: the always-on variant is the schematic {ALWAYS_NETLIST}")
    if causes:
        # the energies go on record as a note, not as figures, and are flushed so that the causes
        # come last in the log, where signoff quotes them
        print("note: " + ", ".join(f"{name} {value:.6g}" for name, value in figures.items()), flush=True)
        for cause in causes:
            print(f"energy bench: no write ratio, because {cause}", file=sys.stderr)
        return 1
    return print_figures("energy", figures)


if __name__ == "__main__":
    sys.exit(main())
