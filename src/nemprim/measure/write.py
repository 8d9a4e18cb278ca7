"""Figures of one write of the slice, read from its waveforms, and the worse of two data values.

The waveforms hold the signals q, xl, xr, bl, blb, nvss, negen and vddh of the written cell's column.
Times are in ns from the start of the run, levels in volts.
"""

import math
from dataclasses import dataclass

VDD = 0.9

# a storage node this share of VDD from its new rail has flipped for good
DECISIVE = 0.1

# NVSS this far under ground counts as assisting, the generator leaf bench's end of an assist
ASSIST_BELOW_V = 0.010

# the nbl_level row's window in mV, signoff/nbl_slice.limits.toml; a test keeps the two equal
LEVEL_WINDOW_MV = (-250.0, -100.0)


class WriteError(ValueError):
    """A write whose figures have no meaning: it leaves the bench without a value."""


@dataclass(frozen=True)
class Window:
    wordline_on: float
    wordline_off: float
    select_on: float
    select_off: float
    controls_off: float
    boost_on: float


@dataclass(frozen=True)
class Write:
    data: int
    flipped: bool
    flip_ns: float
    fired: bool
    assist_delay_ns: float
    driven_min_mv: float
    nvss_min_mv: float
    vddh_peak_v: float
    floating_start_mv: float
    floating_end_mv: float
    # from the word line's rise to the end of the run
    run_ns: float = math.inf
    # from NEGEN_B's fall to NVSS's last return to ground before the controls fall
    assist_ns: float = 0.0


def judge(waves, data, window, vdd=VDD):
    """The figures of one write, whose word line pulse is window.wordline_on to window.wordline_off.

    A run may end before the pulse does once the cell has flipped for good. A write that has not
    flipped by the end of the pulse is timed to the end of the run, past the window. The VDDH peak is
    taken over the whole time ODEN is high, which begins before the word line rises. A circuit
    without the detector, the always-on variant, has no VDDH and no peak.
    """
    if data not in (0, 1):
        raise WriteError(f"data: {data!r} is neither 0 nor 1")
    ns = 1e-9
    start = window.wordline_on * ns
    finish = waves.time[-1]
    end = min(window.wordline_off * ns, finish)
    crossing = waves.crossing("q", vdd / 2, data == 1, start, end)
    final = waves.at("q", end)
    # past the rail counts too: an assisted write pulls the new low node under ground for a while
    settled = final > (1 - DECISIVE) * vdd if data == 1 else final < DECISIVE * vdd
    if end < window.wordline_off * ns and not settled:
        raise WriteError(f"the run of data {data} ended at {finish / ns:.3f} ns, before the word line pulse, "
                         "with the cell not yet flipped for good")
    flipped = crossing is not None and abs(final - vdd * data) < vdd / 2
    closing = min(window.controls_off * ns, finish)
    negen = waves.crossing("negen", vdd / 2, False, start, closing)
    floating = "xl" if data == 1 else "xr"
    driven = "blb" if data == 1 else "bl"
    assist_ns = assist_width(waves, negen, closing) / ns
    return Write(
        data, flipped,
        ((crossing if flipped else finish) - start) / ns,
        negen is not None,
        (negen - start) / ns if negen is not None else math.nan,
        waves.extreme(driven, start, end) * 1000,
        waves.extreme("nvss", start, closing) * 1000,
        (waves.extreme("vddh", min(window.boost_on * ns, finish), closing, lowest=False)
         if "vddh" in waves.signals else math.nan),
        waves.at(floating, min(window.select_on * ns, finish)) * 1000,
        waves.at(floating, min(window.select_off * ns, finish)) * 1000,
        (finish - start) / ns,
        assist_ns,
    )


def assist_width(waves, fired, stop, below=ASSIST_BELOW_V):
    """The assist's width in s as the generator's bench takes it: from NEGEN_B's fall at fired to the
    last time NVSS comes back over -below before stop, or to stop while it is still under. 0 for a
    detector that stayed quiet or an NVSS that never fell under -below."""
    if fired is None or fired >= stop:
        return 0.0
    if waves.at("nvss", stop) < -below:
        return stop - fired
    back = waves.last_crossing("nvss", -below, True, fired, stop)
    return 0.0 if back is None else back - fired


def static_trip(sweep, q, data, vdd=VDD, level=None):
    """The first swept level at which the cell's storage node has crossed level (half VDD unless given)
    towards data, or None."""
    if len(sweep) != len(q) or len(sweep) < 2:
        raise WriteError("the DC sweep and the storage node have different or too few points")
    level = vdd / 2 if level is None else level
    for index in range(1, len(sweep)):
        before, after = q[index - 1], q[index]
        crossed = (before < level <= after) if data == 1 else (before > level >= after)
        if crossed:
            fraction = (level - before) / (after - before)
            return sweep[index - 1] + fraction * (sweep[index] - sweep[index - 1])
    return None


def level_margin_mv(level_mv, window=LEVEL_WINDOW_MV):
    """Distance of a level inside the window to its nearer edge, negative outside it."""
    low, high = window
    return min(level_mv - low, high - level_mv)


def worse_level(levels_mv, window=LEVEL_WINDOW_MV):
    """The level nearest to, or furthest beyond, either edge of the window."""
    if not levels_mv:
        raise WriteError("no assisted level to judge")
    return min(levels_mv, key=lambda level: level_margin_mv(level, window))


def assist_delay(write):
    """The time from the word line to NEGEN_B, or to the end of the run for a detector that stayed quiet."""
    return write.assist_delay_ns if write.fired else write.run_ns


def slowest(writes):
    """The latest flip of the given writes; a write that did not flip counts with its time past the window."""
    if not writes:
        raise WriteError("no write to time")
    return max(write.flip_ns for write in writes)
