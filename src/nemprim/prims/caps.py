"""MIM capacitor arrays: cap_cmim units on a grid, each group placed about the array's centre."""

import math
import numbers
from pathlib import Path

import klayout.db as kdb

from ..layout import Cell
from ..tiles import CAPACITORS, TileError, mim_tile
from .taps import _check_name

NETLIST = Path(__file__).resolve().parents[3] / "netlist"

# the sizing code's unit, w x l in um
UNIT = (1.14, 1.15)

# four bitcell pitches
MOST_WIDTH = 12.48

DEFAULT_NETS = ("PLUS", "MINUS")

# a grid longer than this ratio of its sides is taken only when no squarer one holds the units
LONGEST_ASPECT = 4.0


def cap_array(t, device, units, centroid=True, groups=None, nets=None, name=None, ring=None):
    """An array of `units` cap_cmim units in groups, each group's centroid on the array's centre.

    All groups share one TopMetal1 plate on their common top net. The bottom plates are Metal5
    islands, joined per bottom net by Metal4 trunks under the array. Every plate net has a Metal4
    pin at the bottom edge. Leftover grid places hold dummy units with both plates on the top net.
    Several groups are ringed by dummies unless ring is False.
    """
    if device not in CAPACITORS:
        raise ValueError(f"device: {device!r} is not a MIM capacitor of the kit; known: {', '.join(CAPACITORS)}")
    units = _check_units(units)
    groups = _check_groups(groups, units)
    nets = _check_nets(nets, groups)
    name = _check_name(name if name is not None else f"cap_array_{units}")

    # the arrangement is settled before the PCell runs, so that a refused one leaves nothing behind
    geometry = Geometry(t, nets)
    arrangement = arrange(groups, geometry.most_columns, bool(centroid), ring)
    try:
        unit = mim_tile(t, device, *UNIT)
    except TileError as error:
        raise ValueError(str(error)) from None
    geometry.fit(unit)
    return _draw(t, unit, geometry, arrangement, nets, name)


class Geometry:
    """Pitches, Metal4 track slots and the Metal5 straps below the array, in um."""

    def __init__(self, t, nets):
        r = t.rule
        self.top = next(iter(nets.values()))[0]
        self.bottoms = list(dict.fromkeys(bottom for _top, bottom in nets.values()))

        # the top net's slot also carries the dummies' bottom plates
        self.slots = [self.top] + self.bottoms
        self.track = t.snap_up(max(r("Mn.a"), r("Vn.a") + 2 * r("Vn.c1")))
        self.track_pitch = t.snap_up(self.track + r("Mn.a") + r("Mn.b"))
        self.gap = r("Mn.e")
        self.strap = self.track
        self.top_strap = t.snap_up(r("TV1.a") + 2 * r("TV1.c"))
        self.pad = 2 * self.track

        # a unit's Metal5 plate is MIM.c wider than the MIM on each side
        plate_width = UNIT[0] + 2 * r("MIM.c")
        plate_height = UNIT[1] + 2 * r("MIM.c")
        self.pitch_x = t.snap_up(plate_width + self.gap)
        self.pitch_y = t.snap_up(plate_height + self.gap)
        self.most_columns = int(math.floor((MOST_WIDTH + 1e-9) / self.pitch_x))

        # each net's Metal4 track lands a Via4 on any plate of its column
        most_slots = int(math.floor((plate_width - self.track) / self.track_pitch + 1e-9)) + 1
        if len(self.slots) > most_slots:
            raise ValueError(f"nets: {len(self.bottoms)} bottom nets and the top net need {len(self.slots)} Metal4 "
                             f"tracks under a column, which holds {most_slots}")

    def fit(self, unit):
        x0, y0, x1, y1 = unit.plate
        if x1 - x0 > self.pitch_x - self.gap + 1e-9 or y1 - y0 > self.pitch_y - self.gap + 1e-9:
            raise ValueError(f"the PCell's Metal5 plate {x1 - x0:.3f} x {y1 - y0:.3f} um does not fit the pitch "
                             f"{self.pitch_x} x {self.pitch_y} um")

    def slot(self, net):
        """Offset of a net's Metal4 track from the centre of a column."""
        index = self.slots.index(net)
        return round((index - (len(self.slots) - 1) / 2) * self.track_pitch, 6)


class Arrangement:
    def __init__(self, columns, rows, places, ring):
        self.columns = columns
        self.rows = rows
        self.places = places
        self.ring = ring

    @property
    def dummies(self):
        return self.places[None]


def arrange(groups, most_columns, centroid=True, ring=None):
    """Grid shape and places {group: [(column, row)], None: dummies}, ringed by dummies for several groups.

    On a grid with a centre unit one group with an odd count takes it. Every other place is one of a pair
    mirrored through the centre, and each group takes whole pairs, so each group's centroid is the
    centre. Dummies take the outermost pairs. Several groups get a ring of dummies, so that every unit
    whose ratio to another group's matters sees a unit on each side.
    """
    total = sum(groups.values())
    if not centroid:
        columns, rows = _shape(total, most_columns, odd=False)
        order = [(column, row) for row in range(rows) for column in range(columns)]
        places, start = {}, 0
        for group, count in groups.items():
            places[group] = order[start:start + count]
            start += count
        places[None] = order[start:]
        return Arrangement(columns, rows, places, ring=False)

    odd = [group for group, count in groups.items() if count % 2]
    if len(odd) > 1:
        raise ValueError(f"groups: {', '.join(odd)} have odd counts, and only one group can hold the centre unit "
                         "of an odd grid while every other unit pairs with its mirror through the centre")
    ring = len(groups) > 1 if ring is None else bool(ring)
    inner_columns = most_columns - 2 if ring else most_columns
    if inner_columns < 1:
        raise ValueError(f"groups: a ring of dummies around {len(groups)} groups does not fit in {MOST_WIDTH} um")
    columns, rows = _shape(total, inner_columns, odd=bool(odd))

    orbits = _orbits(columns, rows)
    places = {group: [] for group in groups}
    places[None] = []
    dummies = columns * rows - total
    if len(orbits[0]) == 1:
        places[odd[0] if odd else None].extend(orbits.pop(0))
        dummies -= 0 if odd else 1
    for _ in range(dummies // 2):
        places[None].extend(orbits.pop())

    # deal the pairs outwards from the centre, each to the group furthest behind its share
    pairs = {group: count // 2 for group, count in groups.items()}
    taken = dict.fromkeys(groups, 0)
    dealt = len(orbits)
    for step, orbit in enumerate(orbits):
        behind = {group: (step + 1) * pairs[group] / dealt - taken[group]
                  for group in groups if taken[group] < pairs[group]}
        group = max(behind, key=lambda g: (round(behind[g], 9), -groups[g]))
        places[group].extend(orbit)
        taken[group] += 1

    if ring:
        places = {group: [(column + 1, row + 1) for column, row in spots] for group, spots in places.items()}
        columns, rows = columns + 2, rows + 2
        places[None].extend((column, row) for row in range(rows) for column in range(columns)
                            if column in (0, columns - 1) or row in (0, rows - 1))
    return Arrangement(columns, rows, places, ring)


def _shape(total, most_columns, odd):
    """Columns and rows: fewest places, then the squarest, then the widest, odd by odd when `odd`."""
    shapes = []
    for columns in range(1, most_columns + 1):
        least = max(1, math.ceil(total / columns))
        for rows in range(least, least + 3):
            if odd and not (columns % 2 and rows % 2):
                continue
            shapes.append((columns, rows))
    squat = [shape for shape in shapes if max(shape) <= LONGEST_ASPECT * min(shape)]
    return min(squat or shapes, key=lambda s: (s[0] * s[1], abs(s[0] - s[1]), -s[0]))


def _orbits(columns, rows):
    """Places paired with their mirrors through the centre, nearest the centre first."""
    centre_x, centre_y = (columns - 1) / 2, (rows - 1) / 2
    order = sorted(((column, row) for row in range(rows) for column in range(columns)),
                   key=lambda p: ((p[0] - centre_x) ** 2 + (p[1] - centre_y) ** 2, p[1], p[0]))
    orbits, seen = [], set()
    for place in order:
        if place in seen:
            continue
        mirror = (columns - 1 - place[0], rows - 1 - place[1])
        seen.update((place, mirror))
        orbits.append([place] if mirror == place else [place, mirror])
    return orbits


def _draw(t, unit, geometry, arrangement, nets, name):
    r = t.rule
    g = geometry
    cell = Cell(t, name, _schematic(name))
    columns, rows = arrangement.columns, arrangement.rows
    plate_x0, plate_y0, plate_x1, plate_y1 = unit.plate
    plate_width, plate_height = plate_x1 - plate_x0, plate_y1 - plate_y0
    top = g.top
    plate_net = {None: top}
    plate_net.update({group: bottom for group, (_top, bottom) in nets.items()})

    # Metal5 straps below the array, the top net's nearest, from the bottom edge upwards
    straps, y = {}, g.gap / 2
    for net in reversed(g.slots):
        height = g.top_strap if net == top else g.strap
        straps[net] = (y, t.snap(y + height))
        y = t.snap(y + height + g.gap)
    array_bottom = t.snap(y - g.gap / 2)

    def column_centre(column):
        return round((column + 0.5) * g.pitch_x, 6)

    def plate_box(column, row):
        x0 = t.snap(column_centre(column) - plate_width / 2)
        y0 = t.snap(array_bottom + row * g.pitch_y + (g.pitch_y - plate_height) / 2)
        return x0, y0, x0 + plate_width, y0 + plate_height

    # units
    source = kdb.Layout()
    source.read(str(unit.gds))
    master = cell.layout.create_cell(unit.name)
    master.copy_tree(source.cell(unit.name))
    centres, vias, trunks = {}, set(), {}
    for group, spots in arrangement.places.items():
        net = plate_net[group]
        for column, row in spots:
            x0, y0, x1, y1 = plate_box(column, row)
            cell.top.insert(kdb.CellInstArray(master.cell_index(),
                                              kdb.Trans(cell.to_dbu(x0 - plate_x0), cell.to_dbu(y0 - plate_y0))))
            mim_x0, mim_y0, mim_x1, mim_y1 = unit.mim
            centres[(column, row)] = (round(x0 - plate_x0 + (mim_x0 + mim_x1) / 2, 6),
                                      round(y0 - plate_y0 + (mim_y0 + mim_y1) / 2, 6))
            via = (round(column_centre(column) + g.slot(net), 6), t.snap(y0 + r("MIM.c") / 2))
            vias.add(via)
            reach = trunks.setdefault((net, via[0]), via[1])
            trunks[(net, via[0])] = max(reach, via[1])

    # Metal4 pin stubs under the middle column, one per net
    pin_column = (columns - 1) // 2
    pins = {}
    for net in g.slots:
        x = round(column_centre(pin_column) + g.slot(net), 6)
        trunks.setdefault((net, x), None)
        pins[net] = (t.snap(x - g.track / 2), 0.0, t.snap(x + g.track / 2), g.pad)

    # Metal4 trunks from each net's strap up to its highest unit
    half = g.track / 2
    for (net, x), reach in trunks.items():
        low, high = straps[net]
        middle = t.snap((low + high) / 2)
        vias.add((x, middle))
        bottom = 0.0 if net in pins and abs(x - (pins[net][0] + half)) < 1e-6 else middle - half
        cell.box("metal4", x - half, bottom, x + half, (reach if reach is not None else middle) + half)
    for x, y in sorted(vias):
        cell.square("via4", x, y, r("Vn.a"))

    # Metal5 straps across the array's width
    left = plate_box(0, 0)[0]
    right = plate_box(columns - 1, 0)[2]
    for net, (low, high) in straps.items():
        cell.box("metal5", left, low, right, high)

    # top plate: one TopMetal1 sheet over every unit, tied to its strap through TopVia1
    low, high = straps[top]
    middle = t.snap((low + high) / 2)
    reach = t.snap(r("TV1.a") / 2 + r("TV1.d"))
    for column in range(columns):
        x = t.snap(min(column_centre(column) + plate_width / 2 - reach, right - reach))
        cell.square("topvia1", x, middle, r("TV1.a"))
    sheet_top = plate_box(0, rows - 1)[3]
    cell.box("topmetal1", left, middle - reach, right, sheet_top)

    for net, box in pins.items():
        cell.port(net, "metal4", *box)
    cell.outline(round(columns * g.pitch_x, 6), t.snap(sheet_top + g.gap / 2))

    cell.plate_pins = {net: tuple(round(v, 4) for v in box) for net, box in pins.items()}
    cell.groups = {group: sorted(spots) for group, spots in arrangement.places.items() if group is not None}
    cell.dummies = sorted(arrangement.dummies)
    cell.unit_centres = centres
    cell.nets = dict(nets)
    cell.grid = (columns, rows)
    cell.pitch = (g.pitch_x, g.pitch_y)
    cell.ring = arrangement.ring
    xs = [x for x, _ in centres.values()]
    ys = [y for _, y in centres.values()]
    cell.centre = (round((min(xs) + max(xs)) / 2, 6), round((min(ys) + max(ys)) / 2, 6))
    return cell


def _check_units(units):
    whole = (isinstance(units, numbers.Real) and not isinstance(units, bool)
             and math.isfinite(units) and float(units).is_integer())
    if not whole or units < 1:
        raise ValueError(f"units: {units!r} is not a whole number of units of at least 1")
    return int(units)


def _check_groups(groups, units):
    if groups is None:
        return {"C": units}
    if not isinstance(groups, dict) or not groups:
        raise ValueError(f"groups: {groups!r} is not a dict of group names and unit counts")
    for group, count in groups.items():
        if not isinstance(group, str) or not group:
            raise ValueError(f"groups: {group!r} is not a group name")
        if isinstance(count, bool) or not isinstance(count, numbers.Integral) or count < 1:
            raise ValueError(f"groups: {group} has {count!r} units, not a whole number of at least 1")
    total = sum(groups.values())
    if total != units:
        raise ValueError(f"groups: the counts add up to {total}, not to units={units}")
    return {group: int(count) for group, count in groups.items()}


def _check_nets(nets, groups):
    if nets is None:
        if len(groups) > 1:
            raise ValueError("nets: several groups need their plate nets named")
        return {group: DEFAULT_NETS for group in groups}
    if not isinstance(nets, dict) or set(nets) != set(groups):
        raise ValueError(f"nets: {nets!r} does not name the plates of exactly the groups {', '.join(groups)}")
    checked = {}
    for group in groups:
        pair = nets[group]
        if (not isinstance(pair, (tuple, list)) or len(pair) != 2
                or not all(isinstance(net, str) and net and not any(c.isspace() for c in net) for net in pair)):
            raise ValueError(f"nets: {group} has {pair!r}, not a top and a bottom net name")
        checked[group] = tuple(pair)
    tops = {top for top, _bottom in checked.values()}
    if len(tops) > 1:
        raise ValueError(f"nets: the top nets {', '.join(sorted(tops))} differ, and the array draws one TopMetal1 "
                         "plate for all groups, because separate plates need TM1.b of 1.64 um between them")
    shorted = [group for group, (top, bottom) in checked.items() if bottom in tops]
    if shorted:
        raise ValueError(f"nets: the bottom plate of {', '.join(shorted)} is on the top net")
    return checked


def _schematic(name):
    path = NETLIST / f"{name}.spice"
    return path if path.is_file() else None
