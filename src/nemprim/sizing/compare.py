"""The write bench's level and VDDH peak against a hand calculation and the sizing estimate, at tt -40 C.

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

from . import assist, detector, loads
from .bitcell import VDD

VALUES = Path("build/signoff/nbl_slice/spec/values.csv")
CORNER, TEMPERATURE = "tt", -40
WHERE = f"{CORNER} temp={TEMPERATURE}"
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


def within(bench, estimate, ratio=RATIO):
    if bench == 0 or estimate == 0 or (bench > 0) != (estimate > 0):
        return False
    return 1 / ratio <= bench / estimate <= ratio


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nemprim.sizing.compare")
    parser.add_argument("values", nargs="?", default=str(VALUES))
    args = parser.parse_args(argv)
    try:
        level = bench_figure(args.values, "nbl_level")
        peak = bench_figure(args.values, "vddh_peak")
    except CompareError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    rows = [
        ("nbl_level_mv", hand_level_mv(), level),
        ("vddh_boost_v", hand_boost_v(), peak - VDD),
    ]
    print(f"write bench at {WHERE} on the schematic against the hand calculation, from {args.values}")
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
