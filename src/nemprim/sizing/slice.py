"""The slice's hand sizing table, one per corner with a row per temperature.

Each row joins the detector's threshold gap and boost, the write margin and the good-to-failing
separation at the detector's gate, and the negative level with the chosen CC1 and with half of it,
estimated by lossless charge sharing and by the stressed-write transient. The stressed write runs
10 mV under the worse data value's failing word line level. The latest useful assist (design review
R2) is searched at the same stress, and the detector's own delay there is printed beside it.
"""

import argparse
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from datetime import datetime, timezone

from . import assist, detector, loads, margins, write
from .bitcell import CORNERS, TEMPERATURES
from .timing import TIMING

WORKERS = 8


@dataclass(frozen=True)
class Row:
    corner: str
    temperature: float
    gap: object
    boost: object
    loads: dict
    point: object
    full: assist.Level
    half: assist.Level
    latest_ns: float
    detected: write.Write

    @property
    def stress_v(self):
        return self.full.wordline

    @property
    def assist_load_ff(self):
        """What CC1 shares its charge with: the driven bit line, the data line and NVSS with its clamp."""
        return sum(self.loads[key].total_ff for key in ("bl0", "dl", "nvss", "nvss_clamp"))

    def findings(self):
        found = list(self.point.findings())
        if self.gap.gap_mv < detector.GAP_FLOOR_MV:
            found.append(f"threshold gap {self.gap.gap_mv:.0f} mV under {detector.GAP_FLOOR_MV} mV")
        if self.boost.headroom_mv < 0:
            found.append("the boost divider sits under MC's clamp")
        if not assist.within_limits(self.full.transient_mv):
            found.append(f"the assisted level {self.full.transient_mv:.0f} mV is outside the nbl_level window")
        if not self.full.flipped:
            found.append("the stressed write with the assist did not flip")
        if not self.detected.flipped or math.isnan(self.detected.assist_delay_ns):
            found.append("the detector did not rescue the stressed write")
        return found


def stressed(corner, temperature, data, wordline):
    units, width, length = assist.cc1_units()
    unit_ff = detector.vddh_loads(corner, temperature).unit_ff
    node_loads = loads.loads(corner, temperature)
    load = sum(node_loads[key].total_ff for key in ("bl0", "dl", "nvss", "nvss_clamp"))
    full = assist.level(corner, temperature, data, wordline, units, unit_ff, load)
    half = assist.level(corner, temperature, data, wordline, units // 2, unit_ff, load)
    latest = assist.latest_assist(corner, temperature, data, wordline, units)
    detected = write.simulate(corner, temperature, data, wordline, mode="detector")
    return node_loads, full, half, latest, detected


def row(corner, temperature, point):
    gap = detector.threshold_gap(corner, temperature)
    boost = detector.boost(corner, temperature, gap)
    side = point.margin
    wordline = round(side.failing_v - assist.STRESS_MARGIN_V, 4)
    node_loads, full, half, latest, detected = stressed(corner, temperature, side.data, wordline)
    return Row(corner, temperature, gap, boost, node_loads, point, full, half, latest, detected)


def table(workers=WORKERS):
    points = margins.table(workers=workers)
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(row, point.corner, point.temperature, point) for point in points]
        return [future.result() for future in futures]


COLUMNS = [
    ("temp_c", lambda r: f"{r.temperature:.0f}"),
    ("gap_mv", lambda r: f"{r.gap.gap_mv:.0f}"),
    ("vddh_v", lambda r: f"{r.boost.divider_v:.3f}"),
    ("mc_clamp_v", lambda r: f"{r.boost.clamp_v:.3f}"),
    ("headroom_mv", lambda r: f"{r.boost.headroom_mv:.0f}"),
    ("fail_wl_v", lambda r: f"{r.point.margin.failing_v:.3f}"),
    ("margin_mv", lambda r: f"{r.point.margin.margin_mv:.0f}"),
    ("data", lambda r: r.point.worse_data("margin_mv")),
    ("separation_mv", lambda r: f"{r.point.separation.separation_mv:.0f}"),
    ("window_ns", lambda r: f"{r.point.separation.good.window_ns:.2f}"),
    ("c_assist_ff", lambda r: f"{r.assist_load_ff:.1f}"),
    ("lossless_mv", lambda r: f"{r.full.lossless_mv:.0f}"),
    ("transient_mv", lambda r: f"{r.full.transient_mv:.0f}"),
    ("half_lossless_mv", lambda r: f"{r.half.lossless_mv:.0f}"),
    ("half_transient_mv", lambda r: f"{r.half.transient_mv:.0f}"),
    ("latest_assist_ns", lambda r: "none" if r.latest_ns is None else f"{r.latest_ns:.1f}"),
    ("detector_ns", lambda r: f"{r.detected.assist_delay_ns:.2f}"),
    ("assisted_flip_ns", lambda r: f"{r.detected.flip_ns:.2f}"),
]


def format_rows(rows):
    lines = []
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    units, _, _ = assist.cc1_units()
    for corner in CORNERS:
        chosen = sorted((r for r in rows if r.corner == corner), key=lambda r: r.temperature)
        lines.append(f"{corner}: made by python -m nemprim.sizing.slice on {stamp}, schematic transients "
                     f"of the write path with mos_{corner} and cap_typ, CC1 {units} units, "
                     f"T_WL {TIMING.wordline_pulse} ns")
        lines.append("  ".join(name for name, _ in COLUMNS))
        for entry in chosen:
            lines.append("  ".join(show(entry).rjust(len(name)) for name, show in COLUMNS))
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nemprim.sizing.slice")
    parser.add_argument("--workers", type=int, default=WORKERS)
    args = parser.parse_args(argv)
    rows = table(args.workers)
    print(format_rows(rows))
    found = [f"{r.corner} {r.temperature} C: {finding}" for r in rows for finding in r.findings()]
    for finding in found:
        print(f"finding: {finding}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
