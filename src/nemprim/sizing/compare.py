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
"""

import argparse
import csv
import sys
from pathlib import Path

from ..spice import SpiceError, parse_figures
from . import assist, detector, idle, loads, sensing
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


class CompareError(RuntimeError):
    """A bench figure that is missing or further than the ratio from its estimate."""


def bench_figure(path, row, where=WHERE):
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path} is missing; signoff's spec check writes it")
    with path.open() as handle:
        rows = [entry for entry in csv.DictReader(handle)
                if entry.get("row") == row and entry.get("where") == where and entry.get("netlist") == "schematic"]
    if len(rows) != 1:
        raise CompareError(f"{path} holds {len(rows)} schematic values of {row} at {where}, not one")
    try:
        return float(rows[0]["value"])
    except ValueError:
        raise CompareError(f"{path}: {row} at {where} is {rows[0]['value']!r}, not a number") from None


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


def hand_level_mv(corner=CORNER, temperature=TEMPERATURE):
    units, width, length = assist.cc1_units()
    node_loads = loads.loads(corner, temperature)
    load = sum(node_loads[key].total_ff for key in ("bl0", "dl", "nvss", "nvss_clamp"))
    return assist.lossless_mv(units * unit_ff(width, length), load)


def hand_boost_v(corner=CORNER, temperature=TEMPERATURE):
    """VDDH's rise above VDD when ODEN lifts CC0's bottom plate by VDD."""
    found = detector.vddh_loads(corner, temperature)
    cc0 = detector.CC0_UNITS * unit_ff(detector.UNIT_WIDTH, detector.UNIT_LENGTH)
    cs = detector.CS_UNITS * unit_ff(detector.UNIT_WIDTH, detector.UNIT_LENGTH)
    return VDD * cc0 / (cc0 + cs + found.devices_ff)


def hand_write_good_fj(corner="tt", temperature=ENERGY_TEMPERATURE):
    """A nominal write charges from VDD, once each, the driven bit line and DL, the three half-selected
    columns' bit lines that the read current of their cells empties during the pulse, the driven sense
    node and the boost capacitor's bottom plate."""
    node_loads = loads.loads(corner, temperature)
    lines = 4 * node_loads["bl0"].total_ff + node_loads["dl"].total_ff + node_loads["xl"].total_ff
    boost = detector.CC0_UNITS * unit_ff(detector.UNIT_WIDTH, detector.UNIT_LENGTH)
    return (lines + boost) * VDD ** 2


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
    try:
        level = bench_figure(args.values, "nbl_level")
        peak = bench_figure(args.values, "vddh_peak")
        good = logged_figure(args.energy, "write_good_fj")
        leaking = bench_figure(args.values, "idle_leakage", f"{CORNER} temp={LEAKAGE_TEMPERATURE}")
        read_ns = logged_figure(args.sensing, "twl_ns")
        split = logged_figure(args.sensing, "split_mean_mv")
    except CompareError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    rows = [
        ("nbl_level_mv", hand_level_mv(), level),
        ("vddh_boost_v", hand_boost_v(), peak - VDD),
        ("write_good_fj", hand_write_good_fj(), good),
        ("idle_na", idle.hand_idle_na(CORNER, LEAKAGE_TEMPERATURE), leaking),
        ("split_mean_mv", sensing.hand_split_mv(read_ns), split),
    ]
    print(f"benches on the schematic against the hand calculations: the write bench at {WHERE} and the "
          f"leakage bench at {CORNER} {LEAKAGE_TEMPERATURE} C from {args.values}, the energy bench at "
          f"{CORNER} {ENERGY_TEMPERATURE} C from {args.energy}, the sensing bench from {args.sensing}")
    print("figure        hand     bench    bench/hand")
    failed = []
    for name, hand, bench in rows:
        print(f"{name:<12} {hand:8.3f} {bench:8.3f}  {bench / hand:8.3f}")
        if not within(bench, hand):
            failed.append(name)
    for name in failed:
        print(f"compare: {name} of the bench is further than a factor of {RATIO} from the hand calculation",
              file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
