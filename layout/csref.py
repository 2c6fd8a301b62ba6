import argparse
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import gen_csref  # noqa: E402

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
HVTP = (78, 44)
MET3_LABEL = (70, 5)
MET3_PIN = (70, 16)

# ARRAY PITCH (um)
PLATE_MARGIN = 0.14      # met3 around capm
PLATE_GAP = 1.2          # bottom plate to bottom plate (capm.2b)
CHANNEL = 4.9            # between columns: four B tracks, two tap tracks and a shield
B_TRACK_OFFSET = 0.45    # first B track centre from the plate edge
TRACK_PITCH = 0.7
A_ODD_OFFSET = 3.0       # tap track of the odd rows, right of their column
SHIELD_OFFSET = 3.7
A_EVEN_OFFSET = 4.4      # tap track of the even rows, left of their column
B_TAB = (0.44, 0.94)     # met3 tab to the B tracks, above the plate's lower edge
RING_NECK = 1.5
RING_WIDTH = 0.8

# ROUTING BELOW AND ABOVE THE ARRAY (um)
BUS_GAP = 1.2
BUS_PITCH = 0.7
LINE_PITCH = 0.7
GLOBAL_GAP = 1.2
GLOBAL_PITCH = 0.8
CONNECTOR_PITCH = 1.0
# Each phase line swings 1.8 V every cycle, so its wiring is paid for in power. At the pitch
# above, a drawn phase line carried about 300 fF, a third of it to its complement, which swings
# the other way at the same moment. The phase lines keep this much space on either side and
# never run beside their complements.
PHASE_SPACE = 3.0
PHASES = ("PH1", "PH2", "PH1B", "PH2B")   # no line between two that switch at the same moment
GATE_PITCH = 1.6         # phase lines in a slice, twice the minimum: they run the slice's depth

# TRIM PLATES BEYOND THE GLOBAL LINES (um)
TRIM_LEFT = 7.0          # band of a tap, from its tap line
TRIM_RIGHT = 12.9
TRIM_CORRIDOR = (-0.6, 2.7)   # kept clear on met2 for the tap, B1 and B2 lines
TRIM_NECK = 1.0          # near edge of a row, where its line lands
TRIM_GAP = 0.5
TRIM_MIN_HEIGHT = 1.8

# Plate area (um2) added to a B net, calibrated on the extracted string so that every B net
# of a tap has the same capacitance a unit to everything outside the tap ("vss") and to its
# own tap ("tap"). They stand in for the array track, bus run, riser and slice line that a net
# has once whatever its units, and must be recalibrated whenever the wiring changes.
TRIM = {
    "B1_N1": {"vss": 261.5, "tap": 6.2},
    "B1_N2": {"vss": 49.9},
    "B2_N2": {"tap": 18.0},
    "B2_N3": {"tap": 31.6},
    "B2_N4": {"vss": 229.8, "tap": 95.1},
    "B2_N5": {"vss": 231.5, "tap": 77.7},
    "B2_N6": {"vss": 8.8, "tap": 14.5},
    "B1_N7": {"vss": 26.1},
    "B1_N8": {"vss": 237.4, "tap": 16.3},
    "B1_P1": {"vss": 293.1, "tap": 6.5},
    "B1_P2": {"vss": 40.5},
    "B2_P2": {"tap": 10.7},
    "B2_P3": {"tap": 31.7},
    "B2_P4": {"vss": 222.4, "tap": 95.5},
    "B2_P5": {"vss": 230.7, "tap": 77.9},
    "B2_P6": {"vss": 8.5, "tap": 10.7},
    "B1_P7": {"vss": 72.6},
    "B2_P7": {"tap": 9.6},
    "B1_P8": {"vss": 261.1, "tap": 17.3},
}

# DEVICE STACK (um)
SD_LENGTH = 0.36         # diffusion beyond the gate on each side
ROW_GAP = 0.4
CONTACT_PITCH = 0.36
TAP_HEIGHT = 0.41


def spaced(names, pitch):
    """Offset of each line from the first, in order: pitch apart, PHASE_SPACE beside a phase."""
    offsets, at, previous = {}, 0.0, None
    for name in names:
        if previous is not None:
            at += PHASE_SPACE if name in PHASES or previous in PHASES else pitch
        offsets[name] = at
        previous = name
    return offsets


def nm(value):
    return int(round(value * 200)) * 5


@dataclass
class Fet:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    width: float
    length: float


@dataclass
class Tap:
    node: str
    c1: str
    c2: str
    units: list          # bottom-plate net of each unit
    cap_w: float
    cap_l: float
    fets: list


def read_taps():
    """Every device of every tap, as scripts/gen_csref.py writes it."""
    taps = []
    for entry in gen_csref.taps():
        units, fets, size = [], [], set()
        for line in gen_csref.tap_lines(*entry):
            if line.startswith("*"):
                continue
            fields = line.split()
            params = dict(field.split("=") for field in fields if "=" in field)
            if "cap_mim" in fields[3]:
                units.append(fields[2])
                size.add((float(params["w"]), float(params["l"])))
            else:
                fets.append(Fet(*fields[:6], float(params["w"]), float(params["l"])))
        if len(size) != 1:
            raise ValueError(f"tap {entry[0]}: units of unequal size {sorted(size)}")
        c1, c2 = sorted(set(units))
        taps.append(Tap(entry[0], c1, c2, units, *size.pop(), fets))
    return taps


class Canvas:
    """Draws in um; y = origin + sign * d for the halves below and above the array."""

    def __init__(self, layout, cell, origin=0.0, sign=1):
        self.layout, self.cell, self.origin, self.sign = layout, cell, origin, sign

    def y(self, d):
        return self.origin + self.sign * d

    def box(self, layer, x1, d1, x2, d2):
        y1, y2 = self.y(d1), self.y(d2)
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)),
                                              nm(max(x1, x2)), nm(max(y1, y2))))

    def square(self, layer, x, d, size):
        self.box(layer, x - size / 2, d - size / 2, x + size / 2, d + size / 2)

    def label(self, text, x, d):
        self.box(MET3_PIN, x - 0.15, d - 0.15, x + 0.15, d + 0.15)
        for layer in (MET3_LABEL, MET3_PIN):
            self.cell.shapes(self.layout.layer(*layer)).insert(
                db.Text(text, db.Trans(nm(x), nm(self.y(d)))))

    # CONTACTS
    def via1(self, x, d):
        self.square(VIA1, x, d, 0.15)

    def via2(self, x, d):
        self.square(VIA2, x, d, 0.2)

    def via3(self, x, d):
        self.square(VIA3, x, d, 0.2)

    def hline(self, layer, x1, x2, d, width):
        self.box(layer, x1, d - width / 2, x2, d + width / 2)

    def vline(self, layer, x, d1, d2, width):
        self.box(layer, x - width / 2, d1, x + width / 2, d2)


# COMMON-CENTROID MAP

def unit_map(taps, rows):
    """(column, row) -> (tap, bottom net). Each comparator owns columns c and its mirror."""
    pairs = len(taps) // 2
    columns = 2 * pairs
    even = sorted(range(0, rows, 2), key=lambda r: abs(r - (rows - 1) / 2))
    placed = {}
    for k in range(pairs):
        positive, negative = taps[2 * k], taps[2 * k + 1]
        left, right = k, columns - 1 - k
        n1 = positive.units.count(positive.c1)
        roles = []
        if n1 % 2:
            roles.append(("c1", "c2"))
        roles += [("c1", "c1")] * (n1 // 2)
        roles += [("c2", "c2")] * (len(even) - len(roles))
        for row, (first, second) in zip(even, roles):
            for tap, column, mirror in ((positive, left, right), (negative, right, left)):
                placed[(column, row)] = (tap, getattr(tap, first))
                placed[(mirror, rows - 1 - row)] = (tap, getattr(tap, second))
    for tap in taps:
        drawn = sorted(net for (owner, net) in placed.values() if owner is tap)
        if drawn != sorted(tap.units):
            raise ValueError(f"tap {tap.node}: map holds {drawn}, netlist {sorted(tap.units)}")
    return placed, columns


def centroid(placed, tap, net, columns, rows):
    cells = [key for key, (owner, bottom) in placed.items() if owner is tap and bottom == net]
    x = sum(c for c, _ in cells) / len(cells) - (columns - 1) / 2
    y = sum(r for _, r in cells) / len(cells) - (rows - 1) / 2
    return x, y


def map_text(placed, columns, rows):
    lines = []
    for row in range(rows, -2, -1):
        cells = []
        for column in range(-1, columns + 1):
            if (column, row) in placed:
                tap, net = placed[(column, row)]
                cells.append(f"{tap.node}{'a' if net == tap.c1 else 'b'}")
            else:
                cells.append("D")
        lines.append(" ".join(f"{cell:5s}" for cell in cells).rstrip())
    return "\n".join(lines)


def map_markdown(placed, taps, columns, rows):
    out = ["<!-- Generated by `make layout` (layout/csref.py --map doc/csref_map.md); do not edit. -->",
           "", "# Capacitor-string unit map", "",
           "Top row first, as drawn. RPka is a unit of C1 of tap RPk (bottom plate on B1),",
           "RPkb a unit of C2 (B2), D a dummy with both plates on VSS.", ""]
    header = [""] + [str(c) for c in range(-1, columns + 1)]
    out.append("| " + " | ".join(header) + " |")
    out.append("|" + "---|" * len(header))
    for row in range(rows, -2, -1):
        cells = [str(row)]
        for column in range(-1, columns + 1):
            if (column, row) in placed:
                tap, net = placed[(column, row)]
                cells.append(f"{tap.node}{'a' if net == tap.c1 else 'b'}")
            else:
                cells.append("D")
        out.append("| " + " | ".join(cells) + " |")
    out += ["", "Centroids in unit pitches from the array centre (x, y):", "",
            "| tap | C1 units | C1 centroid | C2 units | C2 centroid |", "|---|---|---|---|---|"]
    for tap in taps:
        n1 = tap.units.count(tap.c1)
        x1, y1 = centroid(placed, tap, tap.c1, columns, rows)
        x2, y2 = centroid(placed, tap, tap.c2, columns, rows)
        out.append(f"| {tap.node} | {n1} | {x1:+.2f}, {y1:+.2f} | {len(tap.units) - n1} | "
                   f"{x2:+.2f}, {y2:+.2f} |")
    return "\n".join(out) + "\n"


# DEVICES

def finger(canvas, fet, right, d, width):
    """One device with its gate across x; returns the rows of source, drain and gate."""
    length = fet.length
    height = length + 2 * SD_LENGTH
    left = right - width
    canvas.box(DIFF, left, d, right, d + height)
    gate = d + SD_LENGTH + length / 2
    pad_right = left - 0.25
    pad = pad_right - 0.175
    canvas.box(POLY, pad_right, d + SD_LENGTH, right + 0.13, d + SD_LENGTH + length)
    canvas.box(POLY, pad - 0.175, gate - 0.175, pad_right, gate + 0.175)
    canvas.square(LICON, pad, gate, 0.17)
    canvas.square(NPC, pad, gate, 0.37)
    canvas.square(LI, pad, gate, 0.33)
    canvas.square(MCON, pad, gate, 0.17)

    count = max(1, int((width - 0.12 - 0.17) / CONTACT_PITCH + 1e-9) + 1)
    first = (left + right) / 2 - (count - 1) * CONTACT_PITCH / 2
    rows = []
    for row in (d + SD_LENGTH - 0.16, d + height - SD_LENGTH + 0.16):
        for index in range(count):
            x = first + index * CONTACT_PITCH
            canvas.square(LICON, x, row, 0.17)
            canvas.square(MCON, x, row, 0.17)
        li_left = min(first - 0.165, (left + right) / 2 - 0.18)
        li_right = max(first + (count - 1) * CONTACT_PITCH + 0.165, (left + right) / 2 + 0.18)
        canvas.hline(LI, li_left, li_right, row, 0.17)
        rows.append(row)
    return rows[0], rows[1], gate, pad, height


def body_tap(canvas, right, d, implant, width):
    left = right - width
    canvas.box(TAP, left, d, right, d + TAP_HEIGHT)
    canvas.box(implant, left - 0.125, d - 0.125, right + 0.125, d + TAP_HEIGHT + 0.125)
    row = d + TAP_HEIGHT / 2
    count = int((width - 0.3) / CONTACT_PITCH) + 1
    first = (left + right) / 2 - (count - 1) * CONTACT_PITCH / 2
    for index in range(count):
        canvas.square(LICON, first + index * CONTACT_PITCH, row, 0.17)
        canvas.square(MCON, first + index * CONTACT_PITCH, row, 0.17)
    canvas.hline(LI, first - 0.165, first + (count - 1) * CONTACT_PITCH + 0.165, row, 0.17)
    return row, first - 0.115


class Layout:
    def __init__(self, taps):
        self.taps = taps
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("csref")
        self.canvas = Canvas(self.layout, self.top)
        self.rows = len(taps[0].units)
        self.placed, self.columns = unit_map(taps, self.rows)
        first = taps[0]
        self.cap_w, self.cap_l = first.cap_w, first.cap_l
        self.plate_w = self.cap_w + 2 * PLATE_MARGIN
        self.plate_h = self.cap_l + 2 * PLATE_MARGIN
        self.pitch_x = self.plate_w + CHANNEL
        self.pitch_y = self.plate_h + PLATE_GAP
        # Every device is drawn as one finger, so that the extraction has the schematic's
        # devices, and every slice is as wide as the widest of them.
        self.slice_width = max(fet.width for tap in taps for fet in tap.fets)
        self.verticals = defaultdict(list)     # net -> [(layer, x, y low, y high)]
        ports = [port for port in gen_csref.PORTS if port not in {t.node for t in taps}]
        # Global lines from the slices outward: the static lines, the phases, and VSS last,
        # next to the trim plates.
        static = [port for port in ports if port not in PHASES and port != "VSS"]
        self.ports = static + [net for net in PHASES if net in ports] + ["VSS"]
        self.line_ends = {}

    # GEOMETRY OF THE ARRAY
    def plate_x(self, column):
        return column * self.pitch_x

    def plate_y(self, row):
        return row * self.pitch_y

    def channel(self, column):
        return self.plate_x(column) + self.plate_w

    def tracks(self, column, row):
        """x of the tap track and of the B1 and B2 tracks for a unit of this column and row."""
        if row % 2 == 0:
            return (self.channel(column - 1) + A_EVEN_OFFSET,
                    self.channel(column) + B_TRACK_OFFSET,
                    self.channel(column) + B_TRACK_OFFSET + TRACK_PITCH)
        return (self.channel(column) + A_ODD_OFFSET,
                self.channel(column) + B_TRACK_OFFSET + 2 * TRACK_PITCH,
                self.channel(column) + B_TRACK_OFFSET + 3 * TRACK_PITCH)

    def ring(self):
        left = self.plate_x(-1) - RING_NECK - RING_WIDTH
        right = self.plate_x(self.columns) + self.plate_w + RING_NECK + RING_WIDTH
        bottom = self.plate_y(-1) - RING_NECK - RING_WIDTH
        top = self.plate_y(self.rows) + self.plate_h + RING_NECK + RING_WIDTH
        return left, bottom, right, top

    # UNITS
    def unit(self, column, row):
        c = self.canvas
        x, y = self.plate_x(column), self.plate_y(row)
        c.box(MET3, x, y, x + self.plate_w, y + self.plate_h)
        c.box(CAPM, x + PLATE_MARGIN, y + PLATE_MARGIN,
              x + PLATE_MARGIN + self.cap_w, y + PLATE_MARGIN + self.cap_l)
        cx, cy = x + self.plate_w / 2, y + self.plate_h / 2
        for i in (-1, 0, 1):
            for j in (-1, 0, 1):
                c.via3(cx + 0.4 * i, cy + 0.4 * j)
        c.square(MET4, cx, cy, 1.2)
        c.box(MET4, x, cy - 0.4, x + self.plate_w, cy + 0.4)
        return x, y, cx, cy

    def active_unit(self, column, row, tap, bottom):
        c = self.canvas
        x, y, cx, cy = self.unit(column, row)
        a_x, b1_x, b2_x = self.tracks(column, row)
        b_x = b1_x if bottom == tap.c1 else b2_x
        tab = y + (B_TAB[0] + B_TAB[1]) / 2
        c.box(MET3, x + self.plate_w, y + B_TAB[0], b_x + 0.165, y + B_TAB[1])
        c.via2(b_x, tab)
        self.verticals[bottom].append((MET2, b_x, tab, tab))
        if a_x < x:
            c.box(MET4, a_x - 0.2, cy - 0.4, x, cy + 0.4)
        else:
            c.box(MET4, x + self.plate_w, cy - 0.4, a_x + 0.2, cy + 0.4)
        self.verticals[tap.node].append((MET4, a_x, cy, cy))

    def dummy_unit(self, column, row):
        """Both plates tied to the met3 ring; the plate runs on, at full width, out to the ring."""
        c = self.canvas
        x, y, cx, cy = self.unit(column, row)
        if row < 0 or row >= self.rows:
            outward = -1 if row < 0 else 1
            edge = y if row < 0 else y + self.plate_h
            c.box(MET3, x, edge, x + self.plate_w, edge + outward * (RING_NECK + 0.1))
            via = edge + outward * RING_NECK / 2
            c.via3(cx - 0.2, via)
            c.via3(cx + 0.2, via)
            c.box(MET4, cx - 0.4, cy, cx + 0.4, via + outward * 0.2)
        else:
            outward = -1 if column < 0 else 1
            edge = x if column < 0 else x + self.plate_w
            c.box(MET3, edge, y, edge + outward * (RING_NECK + 0.1), y + self.plate_h)
            via = edge + outward * RING_NECK / 2
            c.via3(via, cy - 0.2)
            c.via3(via, cy + 0.2)
            c.box(MET4, cx, cy - 0.4, via + outward * 0.2, cy + 0.4)

    def array(self):
        for column in range(-1, self.columns + 1):
            for row in range(-1, self.rows + 1):
                if (column, row) in self.placed:
                    self.active_unit(column, row, *self.placed[(column, row)])
                else:
                    self.dummy_unit(column, row)
        left, bottom, right, top = self.ring()
        for x1, y1, x2, y2 in ((left, bottom, right, bottom + RING_WIDTH),
                               (left, top - RING_WIDTH, right, top),
                               (left, bottom, left + RING_WIDTH, top),
                               (right - RING_WIDTH, bottom, right, top)):
            self.canvas.box(MET3, x1, y1, x2, y2)

        # The tap tracks of two comparators share a channel; a VSS line between them keeps
        # one floating tap from coupling into the other.
        for column in range(0, self.columns - 1):
            x = self.channel(column) + SHIELD_OFFSET
            self.canvas.box(MET4, x - 0.2, bottom, x + 0.2, top)
            for y in (bottom + RING_WIDTH / 2, top - RING_WIDTH / 2):
                self.canvas.via3(x, y)

    # SWITCH SLICES
    def slice_plan(self, tap, index):
        """x of every line of one slice; the lines that rise to the bus sit under a plate."""
        local = [tap.node, tap.c1, tap.c2]
        nets = {net for fet in tap.fets for net in (fet.drain, fet.source)}
        shared = sorted(nets - set(local)) + ["VDD"]
        gates = [net for net in PHASES if net in {fet.gate for fet in tap.fets}]
        start = self.plate_x(2 * index + 1) + self.plate_w / 2 - LINE_PITCH
        # VSS runs between the tap's line and B1, which would otherwise couple along the slice
        order = [tap.node, "VSS", tap.c1, tap.c2] + shared
        lines = {net: start + LINE_PITCH * i for i, net in enumerate(order)}
        right = start - 0.6
        gate_start = right - self.slice_width - 0.6 - 0.6
        # A VSS line between the fingers and the gate lines. Without it the nearest gate line
        # couples about 0.25 fF more to the tap than the next, and PH1 and PH1B would kick
        # the tap unequally as they cross.
        lines["SHIELD"] = gate_start
        for i, net in enumerate(gates):
            lines[net] = gate_start - GATE_PITCH * (i + 1)
        return lines, right, local

    def slice(self, canvas, tap, index, d_start, tracks):
        lines, right, local = self.slice_plan(tap, index)
        reach = defaultdict(list)        # net -> depths where the slice connects to its line
        shield_rows = []

        def body(d, implant, net):
            row, strip_left = body_tap(canvas, right, d, implant, self.slice_width)
            canvas.hline(MET1, strip_left, lines[net] + 0.16, row, 0.29)
            canvas.via1(lines[net], row)
            reach[net].append(row)
            if net == "VSS":
                canvas.hline(MET1, lines["SHIELD"] - 0.16, strip_left + 0.1, row, 0.29)
                canvas.via1(lines["SHIELD"], row)
                shield_rows.append(row)
            return d + TAP_HEIGHT

        # Each stack has a body tap at either end, to keep every diffusion within the
        # latch-up distance of one.
        left = right - self.slice_width
        d = d_start
        for polarity in ("nfet", "pfet"):
            implant, net = (PSDM, "VSS") if polarity == "nfet" else (NSDM, "VDD")
            if polarity == "pfet":
                well = d
                d += 0.3
            d = body(d, implant, net) + 0.5
            fets = [fet for fet in tap.fets if polarity in fet.model]
            first = d
            for fet in fets:
                source, drain, gate, pad, height = finger(canvas, fet, right, d, fet.width)
                for net_name, depth in ((fet.source, source), (fet.drain, drain)):
                    canvas.hline(MET1, right - fet.width + 0.01, lines[net_name] + 0.16, depth, 0.29)
                    canvas.via1(lines[net_name], depth)
                    reach[net_name].append(depth)
                canvas.hline(MET1, lines[fet.gate] - 0.16, pad + 0.145, gate, 0.29)
                canvas.via1(lines[fet.gate], gate)
                reach[fet.gate].append(gate)
                d += height + ROW_GAP
            last = d - ROW_GAP
            channel_implant = NSDM if polarity == "nfet" else PSDM
            canvas.box(channel_implant, left - 0.125, first - 0.125, right + 0.125, last + 0.125)
            for marker, flavour in ((LVTN, "_lvt"), (HVTP, "_hvt")):
                if any(flavour in fet.model for fet in fets):
                    canvas.box(marker, left - 0.2, first - 0.2, right + 0.35, last + 0.2)
            d = body(last + 0.5, implant, net)
            if polarity == "nfet":
                d += 0.6
            else:
                d += 0.3
                canvas.box(NWELL, left - 0.3, well, right + 0.3, d)
        d_end = d + 0.5
        canvas.vline(MET2, lines["SHIELD"], d_start, d_end, 0.3)

        for net, depths in reach.items():
            if net in local:
                canvas.vline(MET2, lines[net], min(tracks[net]) - 0.2, max(depths) + 0.2, 0.3)
                self.line_ends[net] = max(depths)
                for d in tracks[net]:
                    canvas.via2(lines[net], d)
            else:
                self.global_taps[net].append((lines[net], min(depths)))
        return d_end, lines

    # HALVES
    def half(self, side):
        left, bottom, right, top = self.ring()
        canvas = Canvas(self.layout, self.top, bottom if side == "bottom" else top,
                        -1 if side == "bottom" else 1)
        taps = [tap for tap in self.taps if (tap.node.startswith("RN")) == (side == "bottom")]
        # Each B net has one bus line per unit, and every line lies between two VSS lines, so
        # that the wiring of B1 and B2 follows their units as C1 and C2 do. The tap lines come
        # first, so that no tap track from the array crosses another tap's B lines, whose
        # swing between the phases Eq. 13 does not count.
        order = [None]
        for tap in taps:
            order += [tap.node, None]
        for tap in taps:
            for net in tap.units:
                order += [net, None]
        nets = list(dict.fromkeys(net for net in order if net))
        tracks = defaultdict(list)
        for i, net in enumerate(order):
            if net:
                tracks[net].append(BUS_GAP + i * BUS_PITCH)
        shields = [BUS_GAP + i * BUS_PITCH for i, net in enumerate(order) if not net]
        d_bank = BUS_GAP + len(order) * BUS_PITCH + 0.8
        self.global_taps = defaultdict(list)
        d_end = d_bank
        members = defaultdict(list)
        for index, tap in enumerate(taps):
            end, lines = self.slice(canvas, tap, index, d_bank, tracks)
            d_end = max(d_end, end)
            for net in (tap.node, tap.c1, tap.c2):
                members[net].append(lines[net])

        # array verticals down or up to the bus
        for net in nets:
            by_x = defaultdict(list)
            for layer, x, low, high in self.verticals[net]:
                by_x[(layer, x)] += [low, high]
            for (layer, x), ys in by_x.items():
                track_y = canvas.y(max(tracks[net]))
                beyond = track_y - 0.2 if side == "bottom" else track_y + 0.2
                inner = max(ys) + 0.2 if side == "bottom" else min(ys) - 0.2
                width = 0.3 if layer == MET2 else 0.4
                self.canvas.box(layer, x - width / 2, beyond, x + width / 2, inner)
                for d in tracks[net]:
                    (canvas.via2 if layer == MET2 else canvas.via3)(x, d)
                members[net].append(x)
        # Every line of a tap spans the whole tap, so its lines are of equal length.
        for tap in taps:
            low = min(x for net in (tap.node, tap.c1, tap.c2) for x in members[net]) - 0.25
            high = max(x for net in (tap.node, tap.c1, tap.c2) for x in members[net]) + 0.25
            for net in (tap.node, tap.c1, tap.c2):
                for d in tracks[net]:
                    canvas.hline(MET3, low, high, d, 0.4)
        x_vss = self.connector_x("VSS")
        x_end = max(x for xs in members.values() for x in xs) + 0.25
        for d in shields:
            canvas.hline(MET3, x_vss - 0.25, x_end, d, 0.4)
            canvas.via3(x_vss, d)

        # global lines and the slices' drops to them
        x_far = max(x for drops in self.global_taps.values() for x, _ in drops) + 0.5
        d_global = {}
        offsets = spaced(self.ports, GLOBAL_PITCH)
        for net in self.ports:
            d_global[net] = d_end + GLOBAL_GAP + offsets[net]
            x_near = self.connector_x(net)
            canvas.hline(MET3, x_near - 0.25, x_far, d_global[net], 0.4)
            canvas.via3(x_near, d_global[net])
        for net, drops in self.global_taps.items():
            for x, depth in drops:
                canvas.vline(MET2, x, depth - 0.2, d_global[net] + 0.2, 0.3)
                canvas.via2(x, d_global[net])
        for tap in taps:
            canvas.label(tap.node, members[tap.node][0], tracks[tap.node][0])
        self.trims(canvas, taps, d_global["VSS"], x_far)
        return canvas, d_global

    # TRIM PLATES
    def trims(self, canvas, taps, d_vss, x_far):
        """Each tap has a band beyond the VSS line, with one row a trimmed net and kind."""
        spine = []
        for index, tap in enumerate(taps):
            lines = self.slice_plan(tap, index)[0]
            start = lines[tap.node]
            left, right = start - TRIM_LEFT, start + TRIM_RIGHT
            d = d_vss + 0.2 + TRIM_GAP
            vss_end = None
            for net in (tap.c1, tap.c2):
                area = TRIM.get(net, {}).get("vss", 0.0)
                if area > 0:
                    d = self.vss_row(canvas, lines, start, left, right, d, net, area)
                    vss_end = d
                    d += TRIM_GAP
            if vss_end is not None:
                canvas.box(MET4, left, d_vss - 0.2, right, vss_end)
                spine.append((left, right))
            for net in (tap.c1, tap.c2):
                area = TRIM.get(net, {}).get("tap", 0.0)
                if area > 0:
                    d = self.tap_row(canvas, lines, tap.node, start, left, right, d, net, area)
                    d += TRIM_GAP
        if spine:
            low = min(left for left, _ in spine)
            high = max(right for _, right in spine)
            canvas.hline(MET4, low, high, d_vss, 0.4)
            x = low + 0.5
            while x < min(high, x_far) - 0.3:
                canvas.via3(x, d_vss)
                x += 1.0

    def row_size(self, start, left, right, area):
        width = right - left
        height = area / width + TRIM_NECK
        if height < TRIM_MIN_HEIGHT:
            height = TRIM_MIN_HEIGHT
            width = max(area / (TRIM_MIN_HEIGHT - TRIM_NECK), start + TRIM_CORRIDOR[1] + 2.0 - left)
        return left + width, height

    def land(self, canvas, x, d_from, d_to):
        canvas.vline(MET2, x, d_from, d_to, 0.3)

    def posts(self, canvas, x, d1, d2):
        """Via2 and via3 up a met3 post, joining the plates on met2 and met4."""
        canvas.box(MET3, x - 0.3, d1, x + 0.3, d2)
        d = d1 + 0.3
        while d + 0.9 <= d2:
            canvas.via2(x, d)
            canvas.via3(x, d + 0.5)
            d += 1.0

    def vss_row(self, canvas, lines, start, left, right, d, net, area):
        right, height = self.row_size(start, left, right, area)
        end = d + height
        x = lines[net]
        self.land(canvas, x, self.line_ends[net], d + 0.85)
        canvas.via1(x, d + 0.2)
        canvas.via2(x, d + 0.6)
        canvas.box(MET1, left, d, right, end)
        canvas.box(MET3, left + 1.2, d, right - 1.2, end)
        plate = d + TRIM_NECK
        canvas.box(MET2, left, plate, start + TRIM_CORRIDOR[0], end)
        if right - (start + TRIM_CORRIDOR[1]) > 1.0:
            canvas.box(MET2, start + TRIM_CORRIDOR[1], plate, right, end)
            self.posts(canvas, right - 0.4, plate, end)
        self.posts(canvas, left + 0.4, plate, end)
        return end

    def tap_row(self, canvas, lines, node, start, left, right, d, net, area):
        right, height = self.row_size(start, left, right, area)
        end = d + height
        plate = d + TRIM_NECK
        x = lines[net]
        self.land(canvas, x, self.line_ends[net], d + 0.55)
        canvas.via2(x, d + 0.3)
        canvas.vline(MET2, start, self.line_ends[node], plate, 0.3)
        canvas.box(MET2, left, plate, right, end)
        canvas.box(MET3, left + 1.2, d, right - 1.2, end)
        canvas.box(MET4, left, d, right, end)
        self.posts(canvas, left + 0.4, plate, end)
        self.posts(canvas, right - 0.4, plate, end)
        return end

    def connector_x(self, net):
        order = ["VSS"] + [port for port in self.ports if port != "VSS"]
        left = self.ring()[0]
        return left - 1.0 - spaced(order, CONNECTOR_PITCH)[net]

    def build(self):
        self.array()
        lower, bottom_globals = self.half("bottom")
        upper, top_globals = self.half("top")
        for net in self.ports:
            x = self.connector_x(net)
            y1, y2 = lower.y(bottom_globals[net]), upper.y(top_globals[net])
            self.canvas.box(MET4, x - 0.25, y1 - 0.25, x + 0.25, y2 + 0.25)
            lower.label(net, x + 1.5 + 0.2 * self.ports.index(net), bottom_globals[net])

        # dummy ring to VSS
        left, bottom, right, top = self.ring()
        x = self.connector_x("VSS")
        middle = (bottom + top) / 2
        self.canvas.box(MET3, x - 0.3, middle - 0.4, left + RING_WIDTH, middle + 0.4)
        self.canvas.via3(x, middle)
        return self.layout


def main():
    parser = argparse.ArgumentParser(description="Draw the capacitor string (csref).")
    parser.add_argument("-o", "--output", type=Path, default=ROOT / "build" / "layout" / "csref.gds")
    parser.add_argument("--map", type=Path, help="also write the unit map as a Markdown table")
    args = parser.parse_args()

    taps = read_taps()
    drawing = Layout(taps)
    layout = drawing.build()
    print(map_text(drawing.placed, drawing.columns, drawing.rows))
    if args.map:
        args.map.write_text(map_markdown(drawing.placed, taps, drawing.columns, drawing.rows))
    args.output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(args.output))
    box = drawing.top.dbbox()
    print(f"csref: {box.width():.2f} x {box.height():.2f} um, written to {args.output}")


if __name__ == "__main__":
    main()
