"""The benches' figures against hand calculations: the write bench's level and boost at tt -40 C, the
energy bench's nominal write at tt 27 C, the leakage bench's idle current at tt 85 C and the sensing
bench's mean bit line split of its first mismatch sample at tt 27 C, at that sample's twl_ns.

The hand calculations take their capacitances from the sizing code and do the rest on paper: the
negative level is CC1 sharing its charge with everything that sits at ground when the drive falls (the
driven bit line, the data line, NVSS and the clamp, the losses of design review R1 that are
capacitive), and the boost is the divider of CC0 against CS and the devices on VDDH, without the well
that the signed-off runs leave out. The boost is compared above VDD, where a missing or doubled boost
shows as a factor of two. A bench figure outside 1/RATIO to RATIO times its estimate is a failure,
which catches a factor of 2 and a swapped sign.

Each hand figure is made on its bench's basis. A schematic has no wiring, so a hand figure set against
a schematic run takes the devices alone, and the wiring estimates come in only for a run on an
extracted netlist. The kind comes from the run itself: the netlist column of signoff's values, or the
netlist note that the energy and sensing benches print. A run whose kind cannot be told fails.
"""

import argparse
import csv
import re
import sys
from pathlib import Path

from ..spice import SpiceError, parse_figures
from . import assist, detector, energy, idle, loads, sensing
from .bitcell import VDD

VALUES = Path("build/signoff/nbl_slice/spec/values.csv")
ENERGY_LOG = Path("build/signoff/nbl_slice/spec/energy/tt/command.log")
SENSING_LOG = Path("build/signoff/nbl_slice/spec/sensing/tt_sample_1/command.log")
CORNER, TEMPERATURE = "tt", -40
WHERE = f"{CORNER} temp={TEMPERATURE}"
# the energy bench runs at the corners alone, and tt is at 27 C
ENERGY_TEMPERATURE = 27
# the leakage bench runs at -40 and 85 C, and the hot end carries the larger share of off current
LEAKAGE_TEMPERATURE = 85
RATIO = 1.5

# SG13G2 Process Specification, section 2.12: MIM area and perimeter capacitance
MIM_AREA_FF_UM2 = 1.5
MIM_PERIMETER_FF_UM = 0.040


# signoff's name for each netlist kind in its values, and the netlist note of the command benches
KINDS = {"schematic": "schematic", "layout": "extracted"}
NETLIST_NOTE = re.compile(r"note: netlist (schematic|extracted)\b")


class CompareError(RuntimeError):
    """A bench figure that is missing or further than the ratio from its estimate."""


def bench_figures(path, row, where=WHERE):
    """Every value of a row at a condition, one for each netlist it was measured on, as (kind, value)."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path} is missing; signoff's spec check writes it")
    with path.open() as handle:
        rows = [entry for entry in csv.DictReader(handle) if entry.get("row") == row and entry.get("where") == where]
    if not rows:
        raise CompareError(f"{path} holds no value of {row} at {where}")
    found = []
    for entry in rows:
        kind = KINDS.get(entry.get("netlist"))
        if kind is None:
            raise CompareError(f"{path}: {row} at {where} was measured on the netlist {entry.get('netlist')!r}, "
                               f"which is none of {', '.join(KINDS)}")
        if kind in (item for item, _ in found):
            raise CompareError(f"{path} holds more than one {kind} value of {row} at {where}")
        try:
            found.append((kind, float(entry["value"])))
        except (TypeError, ValueError):
            raise CompareError(f"{path}: {row} at {where} is {entry['value']!r}, not a number") from None
    return found


def logged_kind(path):
    """The netlist kind that a command bench's log names."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path} is missing; signoff's spec check writes it")
    kinds = [match.group(1) for match in map(NETLIST_NOTE.match, path.read_text().splitlines()) if match]
    if len(kinds) != 1:
        raise CompareError(f"{path} names the netlist kind {len(kinds)} times, not once")
    return kinds[0]


def logged_figure(path, name):
    """A figure that a command bench printed in its log."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path} is missing; signoff's spec check writes it")
    try:
        return parse_figures(path.read_text(), (name,))[name]
    except SpiceError as error:
        raise CompareError(f"{path}: {error}") from None


def unit_ff(width, length):
    return MIM_AREA_FF_UM2 * width * length + MIM_PERIMETER_FF_UM * 2 * (width + length)


def hand_level_mv(corner=CORNER, temperature=TEMPERATURE, extracted=False):
    units, width, length = assist.cc1_units()
    node_loads = loads.basis(corner, temperature, extracted)
    load = sum(node_loads[key] for key in ("bl0", "dl", "nvss", "nvss_clamp"))
    return assist.lossless_mv(units * unit_ff(width, length), load)


def hand_boost_v(corner=CORNER, temperature=TEMPERATURE, extracted=False):
    """VDDH's rise above VDD when ODEN lifts CC0's bottom plate by VDD, with VDDH's wiring estimate
    on an extracted basis."""
    found = detector.vddh_loads(corner, temperature)
    cc0 = detector.CC0_UNITS * unit_ff(detector.UNIT_WIDTH, detector.UNIT_LENGTH)
    cs = detector.CS_UNITS * unit_ff(detector.UNIT_WIDTH, detector.UNIT_LENGTH)
    return VDD * cc0 / (cc0 + cs + found.devices_ff + (found.wiring_ff if extracted else 0.0))


def within(bench, estimate, ratio=RATIO):
    if bench == 0 or estimate == 0 or (bench > 0) != (estimate > 0):
        return False
    return 1 / ratio <= bench / estimate <= ratio


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nemprim.sizing.compare")
    parser.add_argument("values", nargs="?", default=str(VALUES))
    parser.add_argument("--energy", default=str(ENERGY_LOG))
    parser.add_argument("--sensing", default=str(SENSING_LOG))
    args = parser.parse_args(argv)
    hot = f"{CORNER} temp={LEAKAGE_TEMPERATURE}"
    try:
        levels = bench_figures(args.values, "nbl_level")
        peaks = bench_figures(args.values, "vddh_peak")
        leaking = bench_figures(args.values, "idle_leakage", hot)
        good = logged_figure(args.energy, "write_good_fj")
        energy_kind = logged_kind(args.energy)
        read_ns = logged_figure(args.sensing, "twl_ns")
        split = logged_figure(args.sensing, "split_mean_mv")
        sensing_kind = logged_kind(args.sensing)
    except CompareError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    rows = [("nbl_level_mv", kind, hand_level_mv(extracted=kind == "extracted"), value) for kind, value in levels]
    rows += [("vddh_boost_v", kind, hand_boost_v(extracted=kind == "extracted"), value - VDD) for kind, value in peaks]
    rows.append(("write_good_fj", energy_kind,
                 energy.hand_write_good_fj("tt", ENERGY_TEMPERATURE, extracted=energy_kind == "extracted"), good))
    # the idle current is a sum of device currents, and has no wiring to leave out
    rows += [("idle_na", kind, idle.hand_idle_na(CORNER, LEAKAGE_TEMPERATURE), value) for kind, value in leaking]
    rows.append(("split_mean_mv", sensing_kind, sensing.hand_split_mv(read_ns, wiring=sensing_kind == "extracted"),
                 split))
    print(f"benches against the hand calculations on each run's netlist: the write bench at {WHERE} and the "
          f"leakage bench at {hot} from {args.values}, the energy bench at {CORNER} {ENERGY_TEMPERATURE} C "
          f"from {args.energy}, the sensing bench from {args.sensing}")
    print("figure         netlist        hand     bench    bench/hand")
    failed = []
    for name, kind, hand, bench in rows:
        print(f"{name:<14} {kind:<10} {hand:9.3f} {bench:9.3f}  {bench / hand:8.3f}")
        if not within(bench, hand):
            failed.append(f"{name} on the {kind}")
    for name in failed:
        print(f"compare: {name} of the bench is further than a factor of {RATIO} from the hand calculation",
              file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
