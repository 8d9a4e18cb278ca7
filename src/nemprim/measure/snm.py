"""Static noise margin of the bitcell from the butterfly curves of the snm bench.

Each curve file is a whitespace table with a header of vector names, as ngspice's
wrdata writes it with wr_vecnames and wr_singlescale. The columns of the two storage
nodes are found by name (v(xdut.q) and v(xdut.qb), or plainly q and qb). One file
of a pair forces Q and reads QB, the other forces QB and reads Q.

Both lobes are measured in the plane of (Q, QB). The lobe around the state Q = 0 is
called q0 and the other q1. A lobe that has closed (a cell with one stable state at
that condition) measures 0, which fails any positive limit. A butterfly with no eye
at all, or an input that is not a pair of falling transfer curves, is an error.
"""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

CURVE_FILES = {
    "read": ("snm_read_q.txt", "snm_read_qb.txt"),
    "hold": ("snm_hold_q.txt", "snm_hold_qb.txt"),
}

MIN_POINTS = 50
MAX_STEP = 5e-3
RISE_TOLERANCE = 1e-3
RANGE_TOLERANCE = 5e-3
SIGN_FLOOR = 1e-4


class SnmError(ValueError):
    """Curve files that cannot give a noise margin."""


@dataclass(frozen=True)
class Curve:
    """One transfer curve, sorted by the forced node, in volts."""

    forced: str
    q: np.ndarray
    qb: np.ndarray
    source: str = "curve"

    @property
    def sweep(self):
        return self.q if self.forced == "q" else self.qb

    @property
    def response(self):
        return self.qb if self.forced == "q" else self.q


@dataclass(frozen=True)
class Butterfly:
    """Largest square sides of the two lobes, in volts."""

    q0: float
    q1: float

    @property
    def snm(self):
        return min(self.q0, self.q1)


def _column_name(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name.rsplit(".", 1)[-1]


def read_curve(path, forced):
    """Read one curve file whose node `forced` ('q' or 'qb') was swept."""
    if forced not in ("q", "qb"):
        raise ValueError(f"forced must be 'q' or 'qb', not {forced!r}")
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SnmError(f"{path}: curve file missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SnmError(f"{path}: cannot read ({error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise SnmError(f"{path}: empty file")

    # header
    header_number, header = lines[0]
    names = [_column_name(name) for name in header]
    try:
        float(header[0])
    except ValueError:
        pass
    else:
        raise SnmError(f"{path}: line {header_number} is data, expected a header of vector names")
    missing = [node for node in ("q", "qb") if node not in names]
    if missing:
        raise SnmError(f"{path}: no column for {' or '.join(missing)} in header {' '.join(header)}")

    # rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise SnmError(f"{path}: line {number} has {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise SnmError(f"{path}: line {number} is not numeric: {' '.join(fields)}") from None
    table = np.array(rows, dtype=float).reshape(len(rows), len(header))
    response = "qb" if forced == "q" else "q"
    return curve_from_arrays(forced, table[:, names.index(forced)], table[:, names.index(response)], str(path))


def curve_from_arrays(forced, sweep, response, source="curve"):
    """Build and check a curve from its forced and read node values."""
    sweep = np.asarray(sweep, dtype=float)
    response = np.asarray(response, dtype=float)
    if sweep.shape != response.shape or sweep.ndim != 1:
        raise SnmError(f"{source}: sweep and response differ in shape")
    if not (np.all(np.isfinite(sweep)) and np.all(np.isfinite(response))):
        raise SnmError(f"{source}: holds nan or inf")
    if len(sweep) < MIN_POINTS:
        raise SnmError(f"{source}: {len(sweep)} points, at least {MIN_POINTS} needed")
    if sweep[0] > sweep[-1]:
        sweep, response = sweep[::-1], response[::-1]
    if forced == "q":
        curve = Curve("q", sweep, response, source)
    elif forced == "qb":
        curve = Curve("qb", response, sweep, source)
    else:
        raise ValueError(f"forced must be 'q' or 'qb', not {forced!r}")
    _check_curve(curve)
    return curve


def _check_curve(curve):
    sweep, response = curve.sweep, curve.response
    steps = np.diff(sweep)
    if np.any(steps <= 0):
        raise SnmError(f"{curve.source}: forced node {curve.forced} is not swept in one direction")
    if steps.max() > MAX_STEP + 1e-6:
        raise SnmError(f"{curve.source}: sweep step {steps.max() * 1e3:.2f} mV, at most {MAX_STEP * 1e3:g} mV allowed")

    rise = response - np.minimum.accumulate(response)
    if rise.max() > RISE_TOLERANCE:
        where = sweep[int(np.argmax(rise))]
        raise SnmError(
            f"{curve.source}: not a falling transfer curve, the response rises by "
            f"{rise.max() * 1e3:.1f} mV up to {curve.forced} = {where:.4f} V")
    if np.any(np.diff(sweep - response) <= 0):
        raise SnmError(f"{curve.source}: the response rises as fast as the sweep, not a transfer curve")

    span = sweep[-1] - sweep[0]
    if response[0] - response[-1] < 0.5 * span:
        raise SnmError(
            f"{curve.source}: the response falls by {(response[0] - response[-1]) * 1e3:.1f} mV over a "
            f"{span * 1e3:.1f} mV sweep, so the forced node does not drive the cell")
    if response.min() < sweep[0] - 0.1 * span or response.max() > sweep[-1] + 0.1 * span:
        raise SnmError(
            f"{curve.source}: response spans {response.min():.4f} to {response.max():.4f} V, "
            f"far outside the sweep from {sweep[0]:.4f} to {sweep[-1]:.4f} V")


def _check_pair(curve_q, curve_qb):
    if curve_q.forced != "q" or curve_qb.forced != "qb":
        raise ValueError("expected the curve forced on q first, then the one forced on qb")
    for curve, other in ((curve_q, curve_qb), (curve_qb, curve_q)):
        low, high = other.sweep[0], other.sweep[-1]
        if curve.response.min() < low - RANGE_TOLERANCE or curve.response.max() > high + RANGE_TOLERANCE:
            raise SnmError(
                f"{curve.source}: response spans {curve.response.min():.4f} to "
                f"{curve.response.max():.4f} V, outside the sweep of {other.source} "
                f"({low:.4f} to {high:.4f} V)")


def _rotate(curve):
    u = (curve.q - curve.qb) / math.sqrt(2)
    v = (curve.q + curve.qb) / math.sqrt(2)
    if u[0] > u[-1]:
        u, v = u[::-1], v[::-1]
    return u, v


def butterfly(curve_q, curve_qb):
    """Largest squares of both lobes by the 45 degree rotation of the butterfly.

    In axes turned by 45 degrees both curves are single-valued in u = (q - qb) / sqrt 2.
    The diagonal of a square in a lobe lies along v, so the side is the largest
    separation in v divided by sqrt 2. The curves are linear between samples, so
    the separation is exact at the union of both sets of breakpoints.
    """
    _check_pair(curve_q, curve_qb)
    u_q, v_q = _rotate(curve_q)
    u_qb, v_qb = _rotate(curve_qb)

    low = max(u_q[0], u_qb[0])
    high = min(u_q[-1], u_qb[-1])
    if low >= high:
        raise SnmError("no eye: the two curves do not overlap")
    u = np.union1d(u_q, u_qb)
    u = u[(u >= low) & (u <= high)]
    u = np.union1d(u, [low, high])
    separation = np.interp(u, u_q, v_q) - np.interp(u, u_qb, v_qb)
    return _lobes(u, separation)


def _lobes(u, separation):
    # the curve forced on q is the outer one in lobe q0, the inner one in lobe q1
    sign = np.where(separation > SIGN_FLOOR, 1, np.where(separation < -SIGN_FLOOR, -1, 0))
    marked = np.flatnonzero(sign)
    if marked.size == 0:
        raise SnmError("no eye: the two curves lie on each other")
    changes = np.flatnonzero(np.diff(sign[marked]))
    metastable = [marked[change + 1] for change in changes if sign[marked[change]] > 0]
    stable = [marked[change + 1] for change in changes if sign[marked[change]] < 0]
    if len(metastable) > 1:
        raise SnmError(f"{len(metastable)} metastable crossings, not the butterfly of one cell")

    # bistable, the tails beyond the stable points are left out
    if metastable:
        split = metastable[0]
        q0 = max(float(separation[:split].max()), 0.0)
        q1 = max(float(-separation[split:].min()), 0.0)
        return Butterfly(q0 / math.sqrt(2), q1 / math.sqrt(2))

    # one stable state, its own lobe is measured up to the stable point
    if not stable:
        if sign[marked[0]] > 0:
            return Butterfly(float(separation.max()) / math.sqrt(2), 0.0)
        return Butterfly(0.0, float(-separation.min()) / math.sqrt(2))
    # a state needs Q and QB at least half the sweep apart, a quarter of the u range
    split = stable[0]
    state = (u[-1] - u[0]) / 4
    if u[split] > state:
        return Butterfly(0.0, float(-separation[:split].min()) / math.sqrt(2))
    if u[split] < -state:
        return Butterfly(float(separation[split:].max()) / math.sqrt(2), 0.0)
    raise SnmError(
        f"no eye: the curves cross once, at Q - QB = {u[split] * math.sqrt(2) * 1e3:.1f} mV, "
        f"which holds no state")


def _largest_true_square(mask):
    counts = np.zeros((mask.shape[0] + 1, mask.shape[1] + 1), dtype=np.int64)
    counts[1:, 1:] = mask.astype(np.int64).cumsum(0).cumsum(1)

    def fits(size):
        windows = (counts[size:, size:] - counts[:-size, size:]
                   - counts[size:, :-size] + counts[:-size, :-size])
        return bool(np.any(windows == size * size))

    if not mask.any():
        return 0
    low, high = 1, min(mask.shape)
    while low < high:
        middle = (low + high + 1) // 2
        if fits(middle):
            low = middle
        else:
            high = middle - 1
    return low


def butterfly_brute(curve_q, curve_qb, resolution=0.5e-3):
    """Largest squares of both lobes by search over a raster of the (Q, QB) plane.

    A grid point belongs to lobe q0 when it lies below the curve forced on q and
    to the right of the curve forced on qb, and to lobe q1 in the opposite case.
    Every square of grid points is tried. The result is within about one
    resolution step of the true side. It is meant for cells with two stable states,
    and counts the tails beyond the stable points, which are negligible there, as
    part of the lobes.
    """
    _check_pair(curve_q, curve_qb)
    low = min(curve_q.q.min(), curve_qb.q.min(), curve_q.qb.min(), curve_qb.qb.min())
    high = max(curve_q.q.max(), curve_qb.q.max(), curve_q.qb.max(), curve_qb.qb.max())
    axis = np.arange(low, high + resolution, resolution)
    q, qb = np.meshgrid(axis, axis, indexing="xy")

    upper = np.interp(axis, curve_q.q, curve_q.qb)[np.newaxis, :]
    right = np.interp(axis, curve_qb.qb, curve_qb.q)[:, np.newaxis]
    inside_q0 = (qb < upper) & (q > right)
    inside_q1 = (qb > upper) & (q < right)

    q0 = _largest_true_square(inside_q0) * resolution
    q1 = _largest_true_square(inside_q1) * resolution
    return Butterfly(q0, q1)


def measure_folder(folder):
    """Both butterflies of one bench run, keyed 'read' and 'hold'."""
    folder = Path(folder)
    results = {}
    for condition, (name_q, name_qb) in CURVE_FILES.items():
        curve_q = read_curve(folder / name_q, "q")
        curve_qb = read_curve(folder / name_qb, "qb")
        try:
            results[condition] = butterfly(curve_q, curve_qb)
        except SnmError as error:
            raise SnmError(f"{condition} butterfly in {folder}: {error}") from None
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m nemprim.measure.snm",
        description="Print the read and hold static noise margins from the snm bench's curve files.")
    parser.add_argument(
        "folder", nargs="?", default=os.environ.get("SIGNOFF_DIR") or ".",
        help="run folder holding the curve files (default: $SIGNOFF_DIR, else the current folder)")
    arguments = parser.parse_args(argv)

    try:
        results = measure_folder(arguments.folder)
    except SnmError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1

    for condition, result in results.items():
        print(f"{condition}_snm_mv = {result.snm * 1e3:.2f}")
        print(f"{condition}_lobe_q0_mv = {result.q0 * 1e3:.2f}")
        print(f"{condition}_lobe_q1_mv = {result.q1 * 1e3:.2f}")
        if result.snm == 0:
            print(f"snm: the {condition} butterfly has a closed lobe, the cell keeps one state only",
                  file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
