"""Device rows facing routing channels: the drawn form of a hand-written leaf schematic.

A band holds a lower row that faces up and an upper row that faces down into one channel between
them. Every device terminal rises on its own Metal2 column into the channel, each net of a channel has
one Metal3 track there, and a net that reaches more than one channel, a port or a capacitor pin runs
on a Metal4 spine. Wide devices are folded into fingers, which the LVS merges again.
"""

import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from ..layout import Cell
from ..tech import LAYER_NAMES
from ..tiles import TileError, tile

NETLIST = Path(__file__).resolve().parents[3] / "netlist"
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}

# Metal2, Metal3 and Metal4 share one pitch: a via landing of 0.2 um and the 0.21 um space
PITCH = 0.41
WIRE = 0.2
LANDING = 0.145
LEAST_RUN = 0.72
SPACE = 0.21
MARGIN = 0.3

# gate contact band over the strips
GATE_CLEAR = 0.23
CONTACT = 0.16
POLY_OVER_CONTACT = 0.07
METAL_OVER_CONTACT = 0.05

# tie strips and the island's rings
TIE = 0.30
TIE_PITCH = 0.34
TIE_END = 0.15
PTAP_REACH = 0.03
NWELL_OVER_TIE = 0.24
TILE_WELL = 0.46
RING_INSIDE = 0.25
RING_LEFT = 0.36
RING_RIGHT = 0.29

# a short strip with its via landing stays under the least Metal1 area without this much length
STRIP_PAD = 0.45


class LayoutError(ValueError):
    """A placement or a net that the row drawer can't draw."""


@dataclass(frozen=True)
class Mos:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float


@dataclass(frozen=True)
class Cap:
    name: str
    top: str
    bottom: str
    w: float
    l: float


@dataclass
class Schematic:
    name: str
    ports: list
    mos: dict
    caps: list


def read_schematic(path):
    """The subcircuit of a leaf netlist: its ports, MOS devices and cap_cmim units."""
    path = Path(path)
    name, ports, mos, caps = None, [], {}, []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.split("*")[0].split(";")[0].strip()
        if not line:
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            name, ports = words[1], words[2:]
        elif head == ".ends":
            break
        elif head.startswith("x") and name:
            values = dict(word.lower().split("=", 1) for word in words if "=" in word)
            nets = [word for word in words[1:] if "=" not in word]
            model = nets.pop() if nets else ""
            try:
                if model in MODELS and len(nets) == 4:
                    mos[words[0]] = Mos(words[0], model, *nets, _micron(values["w"]), _micron(values["l"]))
                elif model == "cap_cmim" and len(nets) == 2:
                    caps.append(Cap(words[0], nets[0], nets[1], _micron(values["w"]), _micron(values["l"])))
                else:
                    raise KeyError(model)
            except (KeyError, ValueError):
                raise LayoutError(f"{path.name} line {number}: device {words[0]} is not drawn by the row drawer")
        else:
            raise LayoutError(f"{path.name} line {number}: unread line {line!r}")
    if name is None:
        raise LayoutError(f"{path.name}: no subcircuit")
    return Schematic(name, ports, mos, caps)


def _micron(text):
    scale = {"u": 1.0, "n": 1e-3}
    if text[-1] in scale:
        return round(float(text[:-1]) * scale[text[-1]], 6)
    return round(float(text) * 1e6, 6)


@dataclass
class Finger:
    device: str
    tile: object
    source: str
    drain: str
    gate: str
    x: float = 0.0
    lift: float = 0.0

    @property
    def gate_x(self):
        return self.x + self.tile.pitch + PITCH

    def columns(self):
        return [(self.source, self.x, "S"), (self.drain, self.x + self.tile.pitch, "D"),
                (self.gate, self.gate_x, "G")]


@dataclass
class Row:
    """Fingers of one kind in their own frame: Activ tops at y = 0, the channel above."""
    kind: str
    well: str
    fingers: list
    island: bool = False
    extra: list = field(default_factory=list)

    def frame(self, t):
        for finger in self.fingers:
            finger.lift = -max(box[3] for box in finger.tile.shapes["activ"])
        strips = max(max(box[3] for box in f.tile.shapes["metal1"]) + f.lift for f in self.fingers)
        self.contact = t.snap_up(max(strips + GATE_CLEAR, t.rule("Cnt.e")))
        self.face = t.snap_up(self.contact + CONTACT + POLY_OVER_CONTACT)
        self.lows = {}
        for purpose in ("activ", "gatpoly", "metal1", "psd", "nwell"):
            values = [min(box[1] for box in f.tile.shapes[purpose]) + f.lift
                      for f in self.fingers if f.tile.shapes[purpose]]
            if values:
                self.lows[purpose] = min(values)
        pads = min(max(box[3] for box in f.tile.shapes["metal1"]) + f.lift for f in self.fingers) - STRIP_PAD
        self.lows["metal1"] = min(self.lows["metal1"], pads)
        last = self.fingers[-1].gate_x
        self.left = self.fingers[0].x - TILE_WELL
        self.tie_top = None
        if self.island:
            self.back = min(self.lows.values())
        else:
            limits = [self.lows["activ"] - t.rule("Act.b"), self.lows["gatpoly"] - t.rule("Gat.d"),
                      self.lows["metal1"] - t.rule("M1.b")]
            if self.kind == "nmos":
                limits.append(self.lows["activ"] - t.rule("pSD.j") - PTAP_REACH)
            else:
                limits.append(self.lows["psd"] - t.rule("pSD.d1"))
            self.tie_top = -t.snap_up(-min(limits))
            self.extra = [(self.well, t.snap(last + PITCH), self.tie_top - TIE / 2, "tie", "B")]
            reach = PTAP_REACH if self.kind == "nmos" else NWELL_OVER_TIE
            self.back = self.tie_top - TIE - reach
        self.right = max([extra[1] for extra in self.extra] + [last]) + TILE_WELL

    def columns(self):
        """(net, x, frame y where the column leaves its via, device, terminal) of every terminal and tie."""
        found = []
        for finger in self.fingers:
            strip = max(box[3] for box in finger.tile.shapes["metal1"]) + finger.lift
            for net, x, role in finger.columns():
                start = self.contact + CONTACT / 2 if role == "G" else strip - LANDING
                found.append((net, x, start, finger.device, role))
        return found + list(self.extra)


@dataclass
class Band:
    lower: Row
    upper: Row = None


def fold(t, device, count=None, wmax=1.0):
    """Equal fingers of a device, each at most wmax wide, on the grid and drawable with contacts."""
    counts = [count] if count else range(max(1, math.ceil(device.w / wmax - 1e-9)), 17)
    for number in counts:
        width = round(device.w / number, 6)
        if abs(t.snap(width) - width) > 1e-9:
            continue
        try:
            return [tile(t, device.model, width, device.l)] * number
        except TileError:
            continue
    raise LayoutError(f"device {device.name}: width {device.w} um has no drawable folding")


class Drawer:
    def __init__(self, t, schematic, name=None, fingers=None, wmax=1.0, width=12.48):
        self.t = t
        self.schematic = schematic
        self.name = name or schematic.name
        self.counts = dict(fingers or {})
        self.wmax = wmax
        self.width_limit = width
        self.used = set()
        self.folds = {}

    def pieces(self, name):
        if name not in self.folds:
            device = self.schematic.mos[name]
            self.folds[name] = fold(self.t, device, self.counts.get(name), self.wmax)
        return self.folds[name]

    def row(self, kind, well, entries, island=False, pitch=None):
        """A row of entries: 'NAME' for every finger of a device, 'NAME:k' for one, a trailing '~'
        to swap source and drain, None for an empty slot, or ('dummy', NET, w, l) for a finger with
        every terminal on NET. With a pitch, fingers sit in slots of that pitch, so that two rows
        of one band put their columns over each other."""
        fingers = []
        start = RING_LEFT + 1.11 if island else 0.6
        x = start
        for entry in entries:
            if entry is None:
                x += pitch or 2 * PITCH
                continue
            for finger in self._fingers(kind, well, entry):
                finger.x = self.t.snap(x)
                fingers.append(finger)
                x = finger.gate_x + PITCH
                if pitch:
                    x = start + math.ceil(round((x - start) / pitch, 6)) * pitch
        if not fingers:
            raise LayoutError(f"{self.name}: a {kind} row with no devices")
        return Row(kind, well, fingers, island)

    def _fingers(self, kind, well, entry):
        if isinstance(entry, tuple):
            _word, net, w, l = entry
            return [Finger("dummy", tile(self.t, f"sg13_lv_{kind}", w, l), net, net, net)]
        swap = entry.endswith("~")
        name, _colon, index = entry.rstrip("~").partition(":")
        device = self.schematic.mos.get(name)
        if device is None:
            raise LayoutError(f"{self.name}: no device {name} in the schematic")
        if MODELS[device.model] != kind:
            raise LayoutError(f"{self.name}: {name} is no {kind}")
        if device.bulk != (well if kind == "pmos" else "VSS"):
            raise LayoutError(f"{self.name}: {name} has its body on {device.bulk}, not on the row's well")
        pieces = self.pieces(name)
        made = []
        for k in (range(len(pieces)) if not index else [int(index)]):
            if (name, k) in self.used:
                raise LayoutError(f"{self.name}: finger {k} of {name} placed twice")
            self.used.add((name, k))
            source, drain = (device.drain, device.source) if swap else (device.source, device.drain)
            made.append(Finger(name, pieces[k], source, drain, device.gate))
        return made

    def draw(self, bands, caps=None):
        """Bands from the bottom, and a capacitor array Cell with plate_pins placed above them."""
        for name in self.schematic.mos:
            missing = [k for k in range(len(self.pieces(name))) if (name, k) not in self.used]
            if missing:
                raise LayoutError(f"{self.name}: fingers {missing} of {name} are not placed")
        t = self.t
        self.bands = bands
        self.rows = [row for band in bands for row in (band.lower, band.upper) if row is not None]
        self._island_columns()
        for row in self.rows:
            row.frame(t)
            if row.right > self.width_limit + 1e-9:
                raise LayoutError(f"{self.name}: a row ends at {row.right:.3f} um, past {self.width_limit} um")

        self.channels = [self._channel(band) for band in bands]
        for index, channel in enumerate(self.channels):
            channel["index"] = index
        self.caps = caps
        self._spines()
        for channel in self.channels:
            self._tracks(channel)
        self._stack()

        self.cell = Cell(t, self.name, NETLIST / f"{self.schematic.name}.spice")
        for index, band in enumerate(bands):
            self._draw_row(band.lower, self.row_y[id(band.lower)], 1)
            if band.upper is not None:
                self._draw_row(band.upper, self.row_y[id(band.upper)], -1)
        if self.island:
            self._draw_island()
        for channel in self.channels:
            self._draw_channel(channel)
        self._draw_caps()
        self._draw_spines()
        width = max([row.right for row in self.rows] + [self.caps_right] + [self.island_right])
        if self.island:
            self.cell.island_well = self.island_well
        self.cell.outline(t.snap_up(width + 0.1), t.snap_up(self.top))
        if self.cell.width > self.width_limit + 1e-9:
            raise LayoutError(f"{self.name}: {self.cell.width:.3f} um wide, past {self.width_limit} um")
        return self.cell

    def _island_columns(self):
        """The island's rings join VDDH and VSS through two columns of its top row, whose back faces out."""
        self.island = [row for row in self.rows if row.island]
        self.island_right = 0.0
        if not self.island:
            return
        first = self.rows.index(self.island[0])
        last = self.rows.index(self.island[-1])
        if self.rows[first:last + 1] != self.island:
            raise LayoutError(f"{self.name}: the island's rows are not next to each other")
        top = self.island[-1]
        if last % 2 != 1:
            raise LayoutError(f"{self.name}: the island's top row must be an upper row")
        x = top.fingers[-1].gate_x
        self.ring_x = (self.t.snap(x + PITCH), self.t.snap(x + 2 * PITCH))
        top.ring_owner = True

    def _channel(self, band):
        columns = []
        for side, row in (("lower", band.lower), ("upper", band.upper)):
            if row is None:
                continue
            for net, x, start, device, role in row.columns():
                columns.append({"net": net, "x": x, "side": side, "start": start, "row": row,
                                "device": device, "role": role})
            if getattr(row, "ring_owner", False):
                for net, x in ((row.well, self.ring_x[0]), ("VSS", self.ring_x[1])):
                    columns.append({"net": net, "x": x, "side": side, "start": None, "row": row, "ring": True,
                                    "device": "ring", "role": "B"})
        nets = {}
        for column in columns:
            nets.setdefault(column["net"], []).append(column)
        return {"band": band, "columns": columns, "nets": nets}

    def _spines(self):
        """A Metal4 spine for each net that spans channels, is a port or reaches a capacitor pin."""
        reach = {}
        for index, channel in enumerate(self.channels):
            for net in channel["nets"]:
                reach.setdefault(net, []).append(index)
        ports = list(self.schematic.ports)
        for net in ports:
            if net not in reach:
                raise LayoutError(f"{self.name}: port {net} reaches no device")
        pins = dict(self.caps.plate_pins) if self.caps is not None else {}
        for net in pins:
            if net not in reach:
                raise LayoutError(f"{self.name}: capacitor pin {net} reaches no device")
        top = len(self.channels)
        self.spine = {}
        for net, found in reach.items():
            low, high = min(found), max(found)
            if net in pins:
                high = top
            if high > low:
                xs = [c["x"] for index in found for c in self.channels[index]["nets"][net]]
                self.spine[net] = {"span": (low, high), "channels": found, "prefer": sum(xs) / len(xs),
                                   "pin": pins.get(net), "port": net in ports}
        widest = max(row.right for row in self.rows)
        self.caps_x = 0.0
        if self.caps is not None:
            self.caps_x = self.t.snap(max(0.0, (widest - self.caps.width) / 2))
        taken = []
        for net, spine in self.spine.items():
            if spine["pin"] is not None:
                x0, _y0, x1, _y1 = spine["pin"]
                spine["x"] = self.t.snap(self.caps_x + (x0 + x1) / 2)
                taken.append((spine["x"], spine["span"]))
        order = sorted((net for net, spine in self.spine.items() if spine["pin"] is None),
                       key=lambda net: (-(self.spine[net]["span"][1] - self.spine[net]["span"][0]), net))
        # a spine keeps a free track from its neighbours where it can, which halves their coupling
        for net in order:
            spine = self.spine[net]
            low, high = spine["span"]
            best = None
            for space in (2 * PITCH, PITCH):
                for k in range(int(self.width_limit / PITCH) + 1):
                    x = round(0.5 + k * PITCH, 6)
                    if x > widest - 0.3:
                        break
                    if any(abs(x - other) < space - 1e-9 and not (high < lo or hi < low)
                           for other, (lo, hi) in taken):
                        continue
                    if best is None or abs(x - spine["prefer"]) < abs(best - spine["prefer"]):
                        best = x
                if best is not None:
                    break
            if best is None:
                raise LayoutError(f"{self.name}: no room for the Metal4 spine of {net}")
            spine["x"] = best
            taken.append((best, spine["span"]))

    def _tracks(self, channel):
        """Tracks by the left-edge rule, a lower column kept two tracks under an upper column of another
        net that it would meet."""
        intervals = {}
        for net, columns in channel["nets"].items():
            xs = [c["x"] for c in columns]
            if net in self.spine and channel["index"] in self.spine[net]["channels"]:
                xs.append(self.spine[net]["x"])
            left, right = min(xs), max(xs)
            if right - left + 2 * LANDING < LEAST_RUN:
                grow = (LEAST_RUN - (right - left + 2 * LANDING)) / 2
                left, right = left - grow, right + grow
            intervals[net] = (left, right)
        below = {net: set() for net in intervals}
        for low in channel["columns"]:
            for high in channel["columns"]:
                if low["side"] == "lower" and high["side"] == "upper" and high["net"] != low["net"] \
                        and abs(high["x"] - low["x"]) < PITCH - 1e-9:
                    below[high["net"]].add(low["net"])
        track, levels, level = {}, [], 0
        while len(track) < len(intervals):
            ready = sorted((net for net in intervals if net not in track
                            and all(other in track and track[other] + 2 <= level for other in below[net])),
                           key=lambda net: intervals[net][0])
            placed = []
            for net in ready:
                left, right = intervals[net]
                if all(left - LANDING >= intervals[other][1] + LANDING + SPACE - 1e-9
                       or intervals[other][0] - LANDING >= right + LANDING + SPACE - 1e-9 for other in placed):
                    placed.append(net)
                    track[net] = level
            levels.append(placed)
            level += 1
            if level > 3 * len(intervals) + 3:
                waiting = ", ".join(sorted(net for net in intervals if net not in track))
                raise LayoutError(f"{self.name}: the channel's tracks for {waiting} wait on each other")
        channel["intervals"] = intervals
        channel["track"] = track
        channel["levels"] = level

    def _ring_depth(self):
        t = self.t
        return RING_INSIDE + TIE + NWELL_OVER_TIE + t.rule("NW.f") + TIE + PTAP_REACH

    def _stack(self):
        t = self.t
        ring = self._ring_depth()
        self.row_y = {}
        y = None
        for index, band in enumerate(self.bands):
            lower, upper = band.lower, band.upper
            if y is None:
                y = t.snap_up(-lower.back + MARGIN + (ring if lower.island else 0.0))
            self.row_y[id(lower)] = y
            channel = self.channels[index]
            outer_low = lower.island and not (upper is not None and upper.island)
            outer_high = upper is not None and upper.island and not lower.island
            bottom = y + lower.face + (ring if outer_low else 0.0)
            first = t.snap_up(bottom + MARGIN)
            channel["y"] = [round(first + level * PITCH, 6) for level in range(channel["levels"])]
            top = (channel["y"][-1] if channel["y"] else first) + MARGIN
            if outer_low and upper is not None and upper.kind == "pmos" or outer_high and lower.kind == "pmos":
                top = max(top, bottom + t.rule("NW.b1"))
            if upper is None:
                self.bands_top = top
                break
            y_upper = t.snap_up(top + upper.face + (ring if outer_high else 0.0))
            self.row_y[id(upper)] = y_upper
            edge = y_upper - upper.back
            if index + 1 < len(self.bands):
                following = self.bands[index + 1].lower
                gap = self._back_gap(upper, following)
                y = t.snap_up(edge + gap - following.back)
            else:
                self.bands_top = edge + (ring if upper.island else 0.0)
        self.top = self.bands_top + MARGIN
        if self.caps is not None:
            self.caps_y = t.snap_up(self.top + 0.5)
            self.top = self.caps_y + self.caps.height + MARGIN

    def _back_gap(self, upper, lower):
        t = self.t
        if upper.island and lower.island:
            return 0.5
        if upper.island or lower.island:
            other = lower if upper.island else upper
            extra = t.rule("NW.b1") - (NWELL_OVER_TIE + TIE + PTAP_REACH) if other.kind == "pmos" else t.rule("pSD.b")
            return self._ring_depth() + extra
        kinds = {upper.kind, lower.kind}
        if kinds == {"nmos"}:
            return t.rule("pSD.b") + 0.04
        if kinds == {"pmos"}:
            return 0.0 if upper.well == lower.well else t.rule("NW.b1")
        return NWELL_OVER_TIE + 0.01

    def _box(self, purpose, y, sense, x0, y0, x1, y1):
        self.cell.box(purpose, x0, y + sense * y0, x1, y + sense * y1)

    def _draw_row(self, row, y, sense):
        cell = self.cell
        for finger in row.fingers:
            target = cell.layout.cell(finger.tile.name)
            if target is None:
                source = kdb.Layout()
                source.read(str(finger.tile.gds))
                target = cell.layout.create_cell(finger.tile.name)
                target.copy_tree(source.cell(finger.tile.name))
            mirror = kdb.Trans(kdb.Trans.R0) if sense > 0 else kdb.Trans(kdb.Trans.M0)
            place = kdb.Trans(cell.to_dbu(finger.x), cell.to_dbu(y + sense * finger.lift)) * mirror
            cell.top.insert(kdb.CellInstArray(target.cell_index(), place))
            self._gate(row, finger, y, sense)
            strip = max(box[3] for box in finger.tile.shapes["metal1"]) + finger.lift
            for x in (finger.x, finger.x + finger.tile.pitch):
                self._box("metal1", y, sense, x - 0.105, strip - STRIP_PAD, x + 0.105, strip)
        self._implants(row, y, sense)
        if row.tie_top is not None:
            self._tie_strip(row, y, sense)

    def _gate(self, row, finger, y, sense):
        gate = finger.tile.pins["G"]
        x = finger.x + (gate[0] + gate[2]) / 2
        half = max((gate[2] - gate[0]) / 2, CONTACT / 2 + POLY_OVER_CONTACT)
        c = row.contact
        self._box("gatpoly", y, sense, finger.x + gate[0], gate[3] + finger.lift - 0.005, finger.x + gate[2], c)
        self._box("gatpoly", y, sense, x - half, c - POLY_OVER_CONTACT, x + half, c + CONTACT + POLY_OVER_CONTACT)
        self._box("cont", y, sense, x - CONTACT / 2, c, x + CONTACT / 2, c + CONTACT)
        self._box("metal1", y, sense, x - CONTACT / 2 - METAL_OVER_CONTACT, c - METAL_OVER_CONTACT,
                  finger.gate_x + 0.105, c + CONTACT + METAL_OVER_CONTACT)

    def _implants(self, row, y, sense):
        boxes = {"psd": [], "nwell": []}
        for finger in row.fingers:
            for purpose in boxes:
                for box in finger.tile.shapes[purpose]:
                    boxes[purpose].append((finger.x + box[0], box[1] + finger.lift,
                                           finger.x + box[2], box[3] + finger.lift))
        if boxes["psd"]:
            group = boxes["psd"]
            self._box("psd", y, sense, min(b[0] for b in group), min(b[1] for b in group),
                      max(b[2] for b in group), max(b[3] for b in group))
        if row.kind == "pmos" and not row.island:
            group = boxes["nwell"]
            self._box("nwell", y, sense, min(row.left, min(b[0] for b in group)),
                      row.tie_top - TIE - NWELL_OVER_TIE, max(row.right, max(b[2] for b in group)),
                      max(b[3] for b in group))

    def _tie_strip(self, row, y, sense):
        top, bottom = row.tie_top, row.tie_top - TIE
        left, right = row.left + 0.25, row.right - 0.25
        self._box("activ", y, sense, left, bottom, right, top)
        self._box("metal1", y, sense, left, bottom, right, top)
        if row.kind == "nmos":
            self._box("psd", y, sense, left - PTAP_REACH, bottom - PTAP_REACH, right + PTAP_REACH, top + PTAP_REACH)
        middle = (top + bottom) / 2
        for x in _centres(self.t, left + TIE_END, right - TIE_END):
            self._box("cont", y, sense, x - CONTACT / 2, middle - CONTACT / 2, x + CONTACT / 2, middle + CONTACT / 2)

    def _extent(self, row):
        y = self.row_y[id(row)]
        sense = 1 if any(band.lower is row for band in self.bands) else -1
        ends = (y + sense * row.back, y + sense * row.face)
        return min(ends), max(ends)

    def _draw_island(self):
        """An ntap ring on the island's well inside a ptap ring on VSS, and the well over both rows."""
        t = self.t
        low = min(self._extent(row)[0] for row in self.island) - RING_INSIDE
        high = max(self._extent(row)[1] for row in self.island) + RING_INSIDE
        left = min(row.fingers[0].x for row in self.island) - RING_LEFT
        right = max(max(row.fingers[-1].gate_x for row in self.island) + RING_RIGHT,
                    self.ring_x[1] + 0.35)
        inner = (left, low, right, high)
        ntap = _grow(inner, TIE)
        well = _grow(ntap, NWELL_OVER_TIE)
        ptap_inner = _grow(well, t.rule("NW.f"))
        ptap = _grow(ptap_inner, TIE)
        self._ring(ntap, TIE, None)
        self.cell.box("nwell", *well)
        self._ring(ptap, TIE, "psd")
        self.island_right = ptap[2] + PTAP_REACH
        self.island_well = well
        if ptap[0] < 0:
            raise LayoutError(f"{self.name}: the island's rings reach past the cell's left edge")
        self.ring_middle = {"ntap": high + TIE / 2, "ptap": ptap[3] - TIE / 2}
        for channel in self.channels:
            for column in channel["columns"]:
                if column.get("ring"):
                    column["y0"] = self.ring_middle["ntap" if column["net"] != "VSS" else "ptap"]

    def _ring(self, outer, width, implant):
        x0, y0, x1, y1 = outer
        sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
                 (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)]
        for side in sides:
            self.cell.box("activ", *side)
            self.cell.box("metal1", *side)
            if implant:
                self.cell.box(implant, *_grow(side, PTAP_REACH))
        half = width / 2
        for y in (y0 + half, y1 - half):
            for x in _centres(self.t, x0 + TIE_END, x1 - TIE_END):
                self.cell.square("cont", x, y, CONTACT)
        for x in (x0 + half, x1 - half):
            for y in _centres(self.t, y0 + half + TIE_PITCH, y1 - half - TIE_PITCH):
                self.cell.square("cont", x, y, CONTACT)

    def _draw_channel(self, channel):
        cell = self.cell
        for low in channel["columns"]:
            for high in channel["columns"]:
                if low["side"] == "lower" and high["side"] == "upper" and low["net"] == high["net"] \
                        and 1e-9 < abs(low["x"] - high["x"]) < PITCH - 1e-9:
                    high["bridged"] = True
        levels = channel["y"]
        for net, (left, right) in channel["intervals"].items():
            y = levels[channel["track"][net]]
            cell.box("metal3", left - LANDING, y - WIRE / 2, right + LANDING, y + WIRE / 2)
        for column in channel["columns"]:
            net, x = column["net"], column["x"]
            track = levels[channel["track"][net]]
            if column.get("ring"):
                start = column["y0"]
            else:
                row = column["row"]
                sense = 1 if column["side"] == "lower" else -1
                start = self.row_y[id(row)] + sense * column["start"]
            self._via(1, x, start)
            if not column.get("bridged"):
                self._via(2, x, track)
            low, high = sorted((start, track))
            low, high = low - LANDING, high + LANDING
            if high - low < LEAST_RUN:
                if start < track:
                    low = high - LEAST_RUN
                else:
                    high = low + LEAST_RUN
            cell.box("metal2", x - WIRE / 2, low, x + WIRE / 2, high)
        for low in channel["columns"]:
            for high in channel["columns"]:
                if low["side"] == "lower" and high["side"] == "upper" and low["net"] == high["net"] \
                        and 1e-9 < abs(low["x"] - high["x"]) < PITCH - 1e-9:
                    y = levels[channel["track"][low["net"]]]
                    x0, x1 = sorted((low["x"], high["x"]))
                    cell.box("metal2", x0 - WIRE / 2, y - LANDING, x1 + WIRE / 2, y + LANDING)

    def _draw_caps(self):
        self.caps_right = 0.0
        if self.caps is None:
            return
        caps = self.caps
        # the array's own pins and labels are no ports of this cell
        pins = {caps.tech.layer(purpose) for purpose in LAYER_NAMES if purpose.endswith("_pin")}
        for index in caps.layout.layer_indexes():
            info = caps.layout.get_info(index)
            shapes = caps.top.shapes(index)
            if (info.layer, info.datatype) in pins:
                shapes.clear()
                continue
            for shape in list(shapes.each(kdb.Shapes.STexts)):
                shapes.erase(shape)
        self.cell.instance(caps, self.caps_x, self.caps_y)
        self.caps_right = self.caps_x + caps.width

    def _draw_spines(self):
        cell = self.cell
        for net, spine in self.spine.items():
            x = spine["x"]
            ys = []
            for index in spine["channels"]:
                channel = self.channels[index]
                y = channel["y"][channel["track"][net]]
                self._via(3, x, y)
                ys.append(y)
            low, high = min(ys), max(ys)
            if spine["pin"] is not None:
                high = self.caps_y + (spine["pin"][1] + spine["pin"][3]) / 2
            low, high = low - LANDING, high + LANDING
            if high - low < LEAST_RUN:
                high = low + LEAST_RUN
            cell.box("metal4", x - WIRE / 2, low, x + WIRE / 2, high)
            if spine["port"]:
                cell.port(net, "metal4", x - WIRE / 2, low, x + WIRE / 2, low + 2 * LANDING)
        for net in self.schematic.ports:
            if net in self.spine:
                continue
            channel = next(channel for channel in self.channels if net in channel["nets"])
            left, _right = channel["intervals"][net]
            y = channel["y"][channel["track"][net]]
            cell.port(net, "metal3", left - LANDING, y - WIRE / 2, left + LANDING, y + WIRE / 2)

    def _via(self, level, x, y):
        """A via cut with its landings: Metal1, Metal2 and Metal4 run vertically, Metal3 horizontally."""
        cut = 0.19
        half = cut / 2
        lower, upper = f"metal{level}", f"metal{level + 1}"
        self.cell.box(f"via{level}", x - half, y - half, x + half, y + half)
        for metal in (lower, upper):
            side = 0.01 if metal == "metal1" else 0.005
            if metal == "metal3":
                self.cell.box(metal, x - LANDING, y - half - side, x + LANDING, y + half + side)
            else:
                self.cell.box(metal, x - half - side, y - LANDING, x + half + side, y + LANDING)


def _grow(box, by):
    return (box[0] - by, box[1] - by, box[2] + by, box[3] + by)


def _centres(t, start, end):
    span = end - start
    if span < 0:
        return [t.snap((start + end) / 2)]
    count = int(math.floor(round(span / TIE_PITCH, 6))) + 1
    first = start + t.snap((span - (count - 1) * TIE_PITCH) / 2)
    return [round(first + k * TIE_PITCH, 6) for k in range(count)]
