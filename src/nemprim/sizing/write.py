"""Short transients of the slice's write path, for the hand sizing.

The deck is the composed slice with the cells of the three unselected columns left out: they hang on
their own bit lines behind muxes that stay off, so they load nothing that the write sees. Inputs come
from ideal sources here; the benches drive them through transistors. SEL is driven as TIMING gives it,
and the detector closes its own sense window before SEL falls, so a write with the detector reads the
sense node when WIN falls.
"""

import math
import re
from dataclasses import dataclass

from .. import blocks, spice
from ..measure import waveform
from ..measure import write as measure
from .bitcell import CORNERS, VDD, VWL
from .timing import EDGE, TIMING

ROWS = blocks.ROWS
COLUMNS = blocks.COLUMNS
SIGNALS = {
    "q": "v(xs.xcell0_0.q)", "qb": "v(xs.xcell0_0.qb)", "bl": "v(xs.bl0)", "blb": "v(xs.blb0)",
    "xl": "v(xs.xl)", "xr": "v(xs.xr)", "nvss": "v(xs.nvss)", "negen": "v(xs.negen_b)",
    "vddh": "v(xs.xdet.vddh)", "dl": "v(xs.dl)", "dlb": "v(xs.dlb)", "win": "v(xs.xdet.win)",
}
MODES = ("unassisted", "detector", "forced")


class WriteError(RuntimeError):
    """A write transient whose result has no meaning."""


@dataclass(frozen=True)
class Write:
    corner: str
    temperature: float
    data: int
    wordline: float
    mode: str
    flipped: bool
    flip_ns: float
    droop_mv: float
    floating_end_mv: float
    driven_min_mv: float
    nvss_min_mv: float
    vddh_peak_v: float
    assist_delay_ns: float
    # how long the detector's window stayed open, NaN for a write without it
    window_ns: float = math.nan


def path_netlist(mode, cc1_units=None):
    """The slice netlist with its leaves, less the unselected columns' cells, as the mode needs it."""
    text = blocks.nbl_slice(None).netlist(leaves=True)
    lines = [line for line in text.splitlines()
             if not re.match(r"XCELL\d+_([1-9]\d*)\s", line)]
    text = "\n".join(lines) + "\n"
    if mode == "forced":
        text = text.replace("XDET XL XR ODEN SEL NEGEN_B VDD VSS detector",
                            "XDET XL XR ODEN SEL NEGEN_DETECTED VDD VSS detector")
    if cc1_units is not None:
        text = _with_cc1(text, cc1_units)
    return text


def _with_cc1(text, units):
    lines = text.splitlines()
    units_lines = [index for index, line in enumerate(lines) if line.startswith("XCC1")]
    if not units_lines or units < 1:
        raise WriteError(f"cc1_units: {units} units cannot be drawn from the generator netlist")
    template = lines[units_lines[0]].split(None, 1)[1]
    new = [f"XCC1U{index} {template}" for index in range(units)]
    kept = [line for index, line in enumerate(lines) if index not in units_lines]
    position = units_lines[0]
    return "\n".join(kept[:position] + new + kept[position:]) + "\n"


def _pulse(name, node, start, stop, high=VDD):
    if start is None:
        return f"{name} {node} 0 0"
    return (f"{name} {node} 0 pwl(0 0 {start}n 0 {start + EDGE}n {high} "
            f"{stop}n {high} {stop + EDGE}n 0)")


def deck(corner, temperature, data, wordline=VWL, mode="unassisted", negen_delay=None, cc1_units=None,
         timing=TIMING, step_ps=20):
    if corner not in CORNERS:
        raise WriteError(f"corner: {corner!r} is not one of {', '.join(CORNERS)}")
    if data not in (0, 1):
        raise WriteError(f"data: {data!r} is neither 0 nor 1")
    if mode not in MODES:
        raise WriteError(f"mode: {mode!r} is not one of {', '.join(MODES)}")
    if (mode == "forced") != (negen_delay is not None):
        raise WriteError("negen_delay: a forced assist needs a delay and no other mode takes one")
    t = timing
    ports = blocks.slice_ports()
    nodes = {port: port for port in ports}
    nodes.update({f"WL{row}": "0" for row in range(1, ROWS)})
    nodes.update({f"COL{col}": "0" for col in range(1, COLUMNS)})
    old = VDD * (1 - data)
    sources = [
        "VVDD VDD 0 {vdd}".replace("{vdd}", str(VDD)),
        "VVSS VSS 0 0",
        _pulse("VWL0", "WL0", t.wordline_on, t.wordline_off, wordline),
        _pulse("VPCH", "PCH_B", t.precharge_off, t.precharge_on),
        _pulse("VCOL", "COL0", t.precharge_off, t.controls_off),
        _pulse("VWREN", "WREN", t.precharge_off, t.controls_off),
        f"VD D 0 {VDD * data}",
        _pulse("VODEN", "ODEN", t.boost_on if mode == "detector" else None, t.controls_off),
        _pulse("VSEL", "SEL", t.select_on if mode == "detector" else None, t.select_off),
        "VSAE SAE 0 0",
    ]
    if mode == "forced":
        fall = t.wordline_on + negen_delay
        sources.append(f"VNEG XS.NEGEN_B 0 pwl(0 {VDD} {fall}n {VDD} {fall + EDGE}n 0 "
                       f"{t.controls_off}n 0 {t.controls_off + EDGE}n {VDD})")
    states = " ".join(f"v(xs.xcell{row}_0.q)={old} v(xs.xcell{row}_0.qb)={VDD - old}" for row in range(ROWS))
    stop = t.precharge_on + 0.2
    probes = " ".join(SIGNALS)
    lets = "\n".join(f"let {name} = {vector}" for name, vector in SIGNALS.items())
    return "\n".join([
        f"write path {corner} {temperature} C data {data} wordline {wordline:.4f} {mode}",
        f".lib cornerMOSlv.lib mos_{corner}",
        ".lib cornerCAP.lib cap_typ",
        f".temp {temperature}",
        path_netlist(mode, cc1_units),
        "XS " + " ".join(nodes[port] for port in ports) + " nbl_slice",
        *sources,
        f".ic {states}",
        ".control",
        f"tran {step_ps / 2}p {stop}n 0 {step_ps}p",
        lets,
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata probe.txt {probes}",
        "echo \"done = 1\"",
        ".endc",
        ".end",
    ]) + "\n"


def simulate(corner, temperature, data, wordline=VWL, mode="unassisted", negen_delay=None, cc1_units=None,
             timing=TIMING):
    text = deck(corner, temperature, data, wordline, mode, negen_delay, cc1_units, timing)
    _, files = spice.run_with_files(text, figures=("done",), files=("probe.txt",), timeout=900)
    return judge(waveform.read(files["probe.txt"]), corner, temperature, data, wordline, mode, timing)


def window(timing=TIMING, close=None):
    t = timing
    return measure.Window(t.wordline_on, t.wordline_off, t.select_on, t.select_off if close is None else close,
                          t.controls_off, t.boost_on)


def sense_window(waves, timing=TIMING):
    """WIN's rise and fall in ns, the detector's own window within SEL's pulse."""
    ns = 1e-9
    if "win" not in waves.signals:
        raise WriteError("the run holds no WIN, so the detector's window cannot be read")
    rise = waves.crossing("win", VDD / 2, True, timing.select_on * ns, (timing.select_off + EDGE) * ns)
    if rise is None:
        raise WriteError(f"WIN did not rise between SEL's rise at {timing.select_on:g} ns and its fall")
    # at the slow corners SEL's own fall closes the window, a few gate delays after select_off
    fall = waves.crossing("win", VDD / 2, False, rise, timing.controls_off * ns)
    if fall is None:
        raise WriteError(f"WIN did not fall by the controls' fall at {timing.controls_off:g} ns")
    return rise / ns, fall / ns


def judge(waves, corner, temperature, data, wordline, mode, timing=TIMING):
    opened = closed = None
    if mode == "detector":
        opened, closed = sense_window(waves, timing)
    found = measure.judge(waves, data, window(timing, closed), VDD)
    return Write(corner, temperature, data, wordline, mode, found.flipped, found.flip_ns,
                 VDD * 1000 - found.floating_start_mv, found.floating_end_mv, found.driven_min_mv,
                 found.nvss_min_mv, found.vddh_peak_v, found.assist_delay_ns,
                 math.nan if closed is None else closed - opened)


def failing_wordline(corner, temperature, data, low=0.4, high=VDD, resolution=0.005, mode="unassisted"):
    """Highest word line level, to the resolution, at which the write has not flipped the cell by the end of T_WL.

    The search runs from high downwards, so a write that already fails at high returns high.
    """
    if not simulate(corner, temperature, data, high, mode).flipped:
        return high
    if simulate(corner, temperature, data, low, mode).flipped:
        raise WriteError(f"{corner} {temperature} C data {data}: the write still flips at {low} V, "
                         "so no failing level was found")
    while high - low > resolution:
        middle = round((high + low) / 2, 4)
        if simulate(corner, temperature, data, middle, mode).flipped:
            high = middle
        else:
            low = middle
    return low
