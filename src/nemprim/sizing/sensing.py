"""The read bench's mean bit line split against a hand calculation.

A read discharges the bit line on the side of the cell's low node with the cell's read current, so
the split grows as that current times the time since the word line arrived, over the bit line's
capacitance. The current comes from a DC run of one bitcell holding q low with its word line at VWL
and both bit lines at VDD. The capacitance is the BL0 floating entry of the load table, which is taken
with BL0 high, where a read starts, and not the driven entry at 0 V, whose junctions are wider. The
schematic has no wiring, so its bench is compared with the devices alone, and an extracted netlist
with the wiring added. The bench times the split from the word line driver's input, so the time the
word line takes to arrive through the bench's driver, loaded by one row, comes off first.
"""

from functools import lru_cache

from .. import blocks, spice
from ..benches.slice import DRIVER
from . import loads
from .bitcell import VDD, VWL, header
from .timing import EDGE

CORNER, TEMPERATURE = "tt", 27
ARRIVAL_STEP_PS = 1
ARRIVAL_STOP_NS = 1.0
# how close the row's current at the end of its run must come to the DC read current
SETTLED = 0.01


class HandError(RuntimeError):
    """A hand figure without meaning (no read current, a word line that never arrives)."""


def bitcell():
    return (blocks.NETLIST / "bitcell.spice").read_text()


@lru_cache(maxsize=None)
def read_current_ua(corner=CORNER, temperature=TEMPERATURE):
    """The current that one cell holding q low draws from its bit line at VDD, word line at VWL, in uA."""
    deck = "\n".join([
        header(f"bitcell read current {corner} {temperature} C", corner, temperature),
        bitcell(),
        f"vdd vdd 0 {VDD}",
        f"vwl wl 0 {VWL}",
        f"vbl bl 0 {VDD}",
        f"vblb blb 0 {VDD}",
        "xcell bl blb wl vdd 0 bitcell",
        f".nodeset v(xcell.q)=0 v(xcell.qb)={VDD}",
        ".control",
        "op",
        "let read_ua = -1e6 * i(vbl)",
        "let other_ua = -1e6 * i(vblb)",
        "let low_v = v(xcell.q)",
        'echo "read_ua = $&read_ua"',
        'echo "other_ua = $&other_ua"',
        'echo "low_v = $&low_v"',
        ".endc",
        ".end",
    ])
    values = spice.run(deck, figures=("read_ua", "other_ua", "low_v"))
    if values["low_v"] > VDD / 2:
        raise HandError(f"the cell settled with q at {values['low_v']:.3f} V, not low")
    if values["read_ua"] <= 0 or values["read_ua"] < 100 * abs(values["other_ua"]):
        raise HandError(f"the read current {values['read_ua']:.3g} uA is no read against "
                        f"{values['other_ua']:.3g} uA on the other bit line")
    return values["read_ua"]


@lru_cache(maxsize=None)
def arrival_ns(corner=CORNER, temperature=TEMPERATURE):
    """When the word line arrives after its driver's input starts to rise, in ns.

    A row of cells reads bit lines held at VDD while the bench's driver raises the word line. The
    pass gate's current grows over the word line's rise, so the word line counts as arrived at the
    time from which the full read current would have drawn the same charge by the end of the run.
    """
    cells = [f"xcell{col} bl{col} blb{col} wl vdd 0 bitcell" for col in range(blocks.COLUMNS)]
    held = [f"vbl{col} bl{col} 0 {VDD}\nvblb{col} blb{col} 0 {VDD}" for col in range(blocks.COLUMNS)]
    deck = "\n".join([
        header(f"word line arrival {corner} {temperature} C", corner, temperature),
        bitcell(),
        DRIVER,
        f"vdd vdd 0 {VDD}",
        f"vsup wlsup 0 {VWL}",
        f"vin in 0 pwl(0 0 {EDGE}n {VDD})",
        "xdriver in wl wlsup vdd 0 bench_driver",
        *cells,
        *held,
        ".ic " + " ".join(f"v(xcell{col}.q)=0 v(xcell{col}.qb)={VDD}" for col in range(blocks.COLUMNS)),
        ".control",
        f"tran {ARRIVAL_STEP_PS}p {ARRIVAL_STOP_NS}n 0 {ARRIVAL_STEP_PS}p",
        f"meas tran drawn integ i(vbl0) from=0 to={ARRIVAL_STOP_NS}n",
        f"meas tran final find i(vbl0) at={ARRIVAL_STOP_NS}n",
        f"meas tran half when v(wl)={VWL / 2} rise=1",
        f"let arrival_ns = {ARRIVAL_STOP_NS} - 1e9 * drawn / final",
        "let final_ua = -1e6 * final",
        "let half_ns = 1e9 * half",
        'echo "arrival_ns = $&arrival_ns"',
        'echo "final_ua = $&final_ua"',
        'echo "half_ns = $&half_ns"',
        ".endc",
        ".end",
    ])
    try:
        values = spice.run(deck, figures=("arrival_ns", "final_ua", "half_ns"))
    except spice.SpiceError as error:
        raise HandError(f"the word line does not arrive within {ARRIVAL_STOP_NS} ns: {error}") from None
    current = read_current_ua(corner, temperature)
    if abs(values["final_ua"] / current - 1) > SETTLED:
        raise HandError(f"the row draws {values['final_ua']:.2f} uA at the end of its run, not the "
                        f"{current:.2f} uA of the DC run; the word line has not settled")
    if not values["half_ns"] < values["arrival_ns"] < ARRIVAL_STOP_NS:
        raise HandError(f"the word line arrives at {values['arrival_ns']:.3f} ns, before its half-way "
                        f"point at {values['half_ns']:.3f} ns or after the run")
    return values["arrival_ns"]


@lru_cache(maxsize=None)
def bitline_ff(corner=CORNER, temperature=TEMPERATURE, wiring=False):
    """BL0's capacitance in fF, with the extracted wiring only when asked, as the extraction comes late in a build."""
    if wiring:
        return loads.loads(corner, temperature)["bl0_floating"].total_ff
    return float(loads.device_loads(corner, temperature)["bl0_floating"])


def hand_split_mv(time_ns, corner=CORNER, temperature=TEMPERATURE, wiring=False):
    """The mean split in mV at time_ns after the word line input edge; none before the word line arrives."""
    elapsed = max(0.0, time_ns - arrival_ns(corner, temperature))
    return read_current_ua(corner, temperature) * elapsed / bitline_ff(corner, temperature, wiring) * 1000


def agrees(bench_mv, time_ns, ratio=None, **where):
    """Whether a bench's mean split at time_ns is within ratio (compare's RATIO unless given) of the hand
    figure, either way."""
    # compare reads this module, so it is imported here
    from . import compare
    return compare.within(bench_mv, hand_split_mv(time_ns, **where), ratio or compare.RATIO)
