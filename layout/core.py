"""Layout of colnotch_core, drawn with klayout.db from the capacitor table."""

import pathlib
import sys
from dataclasses import dataclass

import klayout.db as db

from colnotch import calc, corenet

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "colnotch_core.gds"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# Capacitor arrays, um
UNIT_W, UNIT_L = calc.UNIT_W, calc.UNIT_L
SLOTS = 6               # strips a column
PITCH = 4.1             # 2.5 um strip and a 1.6 um gap that carries one met4 lead
GAP = PITCH - UNIT_W
LEAD = 0.4
STRIP_GAP = 0.84        # capm.2a, strips on one bottom plate
# Between bottom plates: 1.34 um from met3 to a foreign capm (Magic) past the via landing
PLATE_GAP = 2.0
ENCLOSURE = 0.14        # capm.3, and capm.4 for via3 on capm
LANDING = 0.5           # met3 past capm that carries the via3 row of a bottom plate
VIA_PITCH = 2.5         # via3 on capm along a strip
JOG = (0.3, 0.7)        # met4 turn into the gap, clear of the plate's end

# Bands, um
TRACK_W, TRACK_PITCH = 0.6, 1.2
CLOCK_W, CLOCK_PITCH = 0.4, 0.8
TRACK_CLEAR = 2.0       # first met3 track from a dummy capm (capm.2b_a and Magic's 1.34)
SD_PITCH = 0.85         # source/drain columns, with room for a gate stub between met1 strips
STRIP = 0.26            # met1 over a source/drain, encloses via1 by 0.055
CELL_PITCH = 6.0
EDGE = 3.0              # vss lead west of the arrays, hold lead east of them


def nm(value):
    """um to database units on the 5 nm grid."""
    return int(round(value * 200)) * 5


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*spec) for key, spec in LAYERS.items()}
        self.text = {key: self.layout.layer(*spec) for key, spec in TEXT.items()}

    def box(self, layer, x0, y0, x1, y1):
        shape = db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1)))
        self.cell.shapes(self.index[layer]).insert(shape)

    def sized(self, layer, x0, y0, w, l):
        """A box of exactly w by l from a corner on the grid."""
        left, bottom = nm(x0), nm(y0)
        self.cell.shapes(self.index[layer]).insert(db.Box(left, bottom, left + nm(w), bottom + nm(l)))

    def box_nm(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.index[layer]).insert(db.Box(x0, y0, x1, y1))

    def square(self, layer, x, y, size):
        left, bottom = nm(x - size / 2), nm(y - size / 2)
        self.box_nm(layer, left, bottom, left + nm(size), bottom + nm(size))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.text[layer]).insert(db.Text(text, nm(x), nm(y)))

    def landing(self, x, y, top):
        """met1 strip onto a met2 or met3 track."""
        self.square("via1", x, y, 0.15)
        self.square("met2", x, y, 0.37)
        if top == "met3":
            self.square("via2", x, y, 0.2)


# Capacitor columns

@dataclass
class Segment:
    strips: list                # (w, l), north to south
    top: str = ""               # capm net, on the summing-node side; empty for dummies
    bottom: str = ""            # met3 plate net, on the driven side
    side: int = 0               # gap that carries both leads: -1 west, +1 east
    landing: int = 1            # dummies: end (+1 north, -1 south) of the plate's via row

    @property
    def height(self):
        return sum(l for _, l in self.strips) + STRIP_GAP * (len(self.strips) - 1)

    @property
    def width(self):
        return max(w for w, _ in self.strips)


@dataclass
class Column:
    x: float
    segments: list
    flank: float = 0.0          # width of the strips beside the leads

    def __post_init__(self):
        self.x = nm(self.x) / 1000
        self.flank = self.flank or max(s.width for s in self.segments)

    @property
    def height(self):
        return sum(s.height for s in self.segments) + PLATE_GAP * (len(self.segments) - 1)


def units(count):
    return [(UNIT_W, UNIT_L)] * count


def pieces(cap):
    return [(cap.piece_w, cap.piece_l)] * cap.pieces


def segment(role, side, strips, lead_side):
    bottom, top = corenet.plate_nodes(role, side)
    return Segment(strips, top, bottom, lead_side)


def regular(k, role, side, strips):
    """A column k pitches from the centre; its leads use the gap on the outer side."""
    return Column(k * PITCH, [segment(role, side, strips, 1 if k > 0 else -1)])


def dummy_strips(length):
    """Unit strips from the outer end of a length; the innermost may be shorter."""
    count = int((length + STRIP_GAP) // (UNIT_L + STRIP_GAP))
    rest = round(length - count * (UNIT_L + STRIP_GAP), 2)
    return units(count) + ([(UNIT_W, rest)] if rest >= 5.0 else [])


def piece_column(x, role, side, cap, lead_side, height):
    """A fractional capacitor halfway up a column of dummy strips."""
    piece = segment(role, side, pieces(cap), lead_side)
    filler = dummy_strips((height - piece.height) / 2 - PLATE_GAP)
    return Column(x, [Segment(filler, landing=1), piece, Segment(filler[::-1], landing=-1)],
                  flank=UNIT_W)


def mirror_plan(positions, pairs, triple):
    """{k: (role, side)} for columns at +-k pitches, so that p and n of each capacitor have
    equal sums of positions. The triple (role, (a, b, a + b)) takes the capacitor with an odd
    count a side: p at +a, +b and -(a + b), n mirrored. Every other position holds one column
    on each side of the centre, both of one capacitor and side, spread evenly."""
    role, (a, b, c) = triple
    if a + b != c:
        raise ValueError(f"triple {a}, {b}, {c} does not balance")
    plan = {a: (role, "p"), -a: (role, "n"), b: (role, "p"), -b: (role, "n"),
            -c: (role, "p"), c: (role, "n")}
    free = [k for k in positions if k not in (a, b, c)]
    spread = sorted(((i + 0.5) / count, name, side)
                    for name, count in pairs.items() for side in "pn" for i in range(count))
    if len(spread) != len(free):
        raise ValueError(f"{len(free)} free positions for {len(spread)} pairs of columns")
    for k, (_, name, side) in zip(free, spread):
        plan[k] = plan[-k] = (name, side)
    return plan


def integrator1(table):
    """D and C around G, and the dummy columns."""
    d, c, g = table["D", "p"], table["C", "p"], table["G", "p"]
    whole, rest = divmod(d.units, SLOTS)
    if whole % 2 or d.pieces != 2 or rest != SLOTS - 1 or c.units + c.pieces != SLOTS:
        raise ValueError("the table no longer fits the plan of integrator 1")
    mixed = pieces(d)[:1] + units(rest) + pieces(d)[1:]
    last = 4 + whole
    plan = mirror_plan(range(4, last + 1), {"D": (whole - 2) // 2}, ("D", (4, last - 4, last)))
    columns = [regular(k, role, side, mixed if abs(k) == 4 else units(SLOTS))
               for k, (role, side) in plan.items()]

    # C in two halves a side, point-symmetric about the centre; each half's leads take its own gap
    north, south = units(SLOTS // 2), units(c.units - SLOTS // 2) + pieces(c)
    for sign, upper, lower in ((1, "p", "n"), (-1, "n", "p")):
        columns.append(Column(3 * sign * PITCH, [segment("C", upper, north, -sign),
                                                 segment("C", lower, south, sign)]))

    # G pair between two dummy columns
    offset = GAP / 2 + g.piece_w / 2
    centre = [(-offset, "p", -1), (offset, "n", 1)]
    return columns, [("G", side, x, lead) for x, side, lead in centre], 2


def integrator2(table):
    """B and I around A and E, and the dummy columns."""
    b, i, a, e = (table[role, "p"] for role in "BIAE")
    if b.units % (2 * SLOTS) or i.units % SLOTS or (i.units // SLOTS) != 5 or b.pieces or i.pieces:
        raise ValueError("the table no longer fits the plan of integrator 2")
    last = 3 + b.units // SLOTS + i.units // SLOTS
    plan = mirror_plan(range(4, last + 1), {"B": b.units // SLOTS // 2, "I": 1},
                       ("I", (5, last - 5, last)))
    columns = [regular(k, role, side, units(SLOTS)) for k, (role, side) in plan.items()]
    inner = GAP / 2 + a.piece_w / 2
    outer = GAP / 2 + a.piece_w + GAP + e.piece_w / 2
    centre = [(-outer, "E", "p", -1), (-inner, "A", "p", -1), (inner, "A", "n", 1),
              (outer, "E", "n", 1)]
    return columns, [(role, side, x, lead) for x, role, side, lead in centre], 3


def complete(table, columns, centre, flank, height):
    """Add the centre's pieces, the flanking dummy columns and the array's edge columns."""
    columns = columns + [piece_column(x, role, side, table[role, side], lead, height)
                         for role, side, x, lead in centre]
    columns += [Column(sign * flank * PITCH, [Segment(dummy_strips(height))]) for sign in (-1, 1)]
    outermost = max(columns, key=lambda column: abs(column.x))
    reach = abs(outermost.x) + outermost.flank / 2 + GAP + UNIT_W / 2
    columns += [Column(sign * reach, [Segment(dummy_strips(height))]) for sign in (-1, 1)]
    return sorted(columns, key=lambda column: column.x)


def centroids(columns):
    """{(role, side): (x, y) centroid weighted by capacitance} of one array."""
    sums = {}
    for column in columns:
        y = column.height / 2
        for seg in column.segments:
            for w, l in seg.strips:
                if seg.top:
                    role, side = corenet_role(seg)
                    value = (w + 0.15) * (l + 0.15)
                    total = sums.setdefault((role, side), [0.0, 0.0, 0.0])
                    total[0] += value
                    total[1] += value * column.x
                    total[2] += value * (y - l / 2)
                y -= l + STRIP_GAP
            y += STRIP_GAP - PLATE_GAP
    return {key: (x / v, y / v) for key, (v, x, y) in sums.items()}


def corenet_role(seg):
    for role in calc.ROLES:
        for side in calc.SIDES:
            if corenet.plate_nodes(role, side) == (seg.bottom, seg.top):
                return role, side
    raise ValueError(f"no capacitor between {seg.bottom} and {seg.top}")


# Drawing the arrays

@dataclass
class Lead:
    net: str
    x: float
    y: float
    north: bool


def lead_x(columns, index, side):
    """Centre of the gap between a column and its neighbour on one side."""
    column, neighbour = columns[index], columns[index + side]
    edge = column.x + side * column.flank / 2
    facing = neighbour.x - side * neighbour.flank / 2
    return nm((edge + facing) / 2) / 1000


def strip_vias(d, x, top, l):
    count = int((l - 0.8) // VIA_PITCH) + 1
    first = top - l / 2 + (count - 1) * VIA_PITCH / 2
    for n in range(count):
        d.square("via3", x, first - n * VIA_PITCH, 0.2)


def plate_vias(d, x, y):
    for dx in (-0.8, -0.4, 0.0, 0.4, 0.8):
        d.square("via3", x + dx, y, 0.2)


def draw_segment(d, x, top, seg, row, lead):
    """One segment from its top edge down; returns its leads. row is the inner edge of the
    dummy row on the side of a dummy's landing."""
    y = top
    lefts, rights = [], []
    for w, l in seg.strips:
        left = nm(x - w / 2)
        d.box_nm("capm", left, nm(y - l), left + nm(w), nm(y))
        strip_vias(d, x, y, l)
        lefts.append(left)
        rights.append(left + nm(w))
        y -= l + STRIP_GAP
    bottom = y + STRIP_GAP
    west, east = min(lefts) - nm(ENCLOSURE), max(rights) + nm(ENCLOSURE)

    if not seg.top:
        north = seg.landing > 0
        d.box_nm("met3", west, nm(bottom - (ENCLOSURE if north else LANDING)),
                 east, nm(top + (LANDING if north else ENCLOSURE)))
        landing = top + 0.3 if north else bottom - 0.3
        plate_vias(d, x, landing)
        d.box("met4", x - 0.965, landing - 0.165, x + 0.965, landing + 0.165)
        if north:
            d.box("met4", x - LEAD / 2, bottom + 0.2, x + LEAD / 2, row + 0.2)
        else:
            d.box("met4", x - LEAD / 2, row - 0.2, x + LEAD / 2, top - 0.2)
        return []

    # top plate: spine along the strips, turned into the gap past the plate's end
    d.box_nm("met3", west, nm(bottom - LANDING), east, nm(top + ENCLOSURE))
    d.box("met4", x - LEAD / 2, bottom + 0.2, x + LEAD / 2, top + JOG[1])
    d.box("met4", min(x, lead) - LEAD / 2, top + JOG[0], max(x, lead) + LEAD / 2, top + JOG[1])
    # bottom plate: via row on the landing, pad turned into the same gap
    plate_vias(d, x, bottom - 0.3)
    d.box("met4", min(x - 0.965, lead - LEAD / 2), bottom - 0.465,
          max(x + 0.965, lead + LEAD / 2), bottom - 0.135)
    return [Lead(seg.top, lead, top + JOG[0], True), Lead(seg.bottom, lead, bottom - 0.135, False)]


def draw_array(d, columns, x0, half):
    leads = []
    for index, column in enumerate(columns):
        top = nm(column.height / 2) / 1000
        for seg in column.segments:
            row = (half + PLATE_GAP) * seg.landing
            lead = lead_x(columns, index, seg.side) if seg.top else 0.0
            leads += draw_segment(d, x0 + column.x, top, seg, row, x0 + lead)
            top -= seg.height + PLATE_GAP
    return leads


def draw_dummy_rows(d, xs, half, west, east):
    """A row of dummy units beyond each end of the columns, on one met3 plate a row."""
    inner = half + PLATE_GAP
    for sign in (1, -1):
        outer = inner + UNIT_L
        d.box("met3", west, sign * (inner - ENCLOSURE), east, sign * (outer + LANDING))
        for x in xs:
            d.sized("capm", x - UNIT_W / 2, inner if sign > 0 else -outer, UNIT_W, UNIT_L)
            strip_vias(d, x, outer if sign > 0 else -inner, UNIT_L)
            plate_vias(d, x, sign * (outer + 0.3))
            d.box("met4", x - 1.15, sign * inner, x + 1.15, sign * (outer + 0.465))
    return inner + UNIT_L


# Switches

def contacts(d, x, y0, w):
    """licon, li and mcon column over one source/drain."""
    count = int((w - 0.12 + 0.17) // 0.34)
    span = count * 0.34 - 0.17
    start = y0 + (w - span) / 2
    for n in range(count):
        d.square("licon", x, start + 0.085 + n * 0.34, 0.17)
    d.box("li", x - 0.085, start - 0.08, x + 0.085, start + span + 0.08)
    length = span + 0.16
    count = int((length + 0.19) // 0.36)
    first = y0 + w / 2 - (count * 0.36 - 0.19) / 2 + 0.085
    for n in range(count):
        d.square("mcon", x, first + n * 0.36, 0.17)


def mos(d, x0, y0, model, count, contact):
    """count gates on one diffusion, source/drain columns from x0, diffusion bottom at y0; gate
    contacts above (contact = 1) or below (-1). Returns the columns and the gate pads."""
    name, w, l = model
    columns = [x0 + n * SD_PITCH for n in range(count + 1)]
    left, right = columns[0] - 0.145, columns[-1] + 0.145
    d.box("diff", left, y0, right, y0 + w)
    d.box("psdm" if "pfet" in name else "nsdm", left - 0.125, y0 - 0.125, right + 0.125,
          y0 + w + 0.125)
    for x in columns:
        contacts(d, x, y0, w)
    pads = []
    pad_y = y0 + w + 0.385 if contact > 0 else y0 - 0.385
    for n in range(count):
        x = columns[n] + SD_PITCH / 2
        d.box("poly", x - l / 2, y0 - 0.13 if contact > 0 else pad_y,
              x + l / 2, pad_y if contact > 0 else y0 + w + 0.13)
        half = max(0.165, l / 2)
        d.box("poly", x - half, pad_y - 0.165, x + half, pad_y + 0.165)
        d.square("licon", x, pad_y, 0.17)
        d.square("li", x, pad_y, 0.33)
        d.square("mcon", x, pad_y, 0.17)
        d.square("met1", x, pad_y, 0.29)
        pads.append((x, pad_y))
    d.box("npc", pads[0][0] - 0.185, pad_y - 0.185, pads[-1][0] + 0.185, pad_y + 0.185)
    return columns, pads


def tap_strip(d, x0, x1, y, kind, rail):
    """A tap along a row: p-tap (psdm) or n-tap (nsdm), with a met1 rail if asked."""
    d.box("tap", x0, y - 0.205, x1, y + 0.205)
    d.box(kind, x0 - 0.125, y - 0.33, x1 + 0.125, y + 0.33)
    d.box("li", x0 + 0.035, y - 0.125, x1 - 0.035, y + 0.125)
    x = x0 + 0.2
    count = 0
    while x <= x1 - 0.2:
        d.square("licon", x, y, 0.17)
        if rail and count % 2 == 0:
            d.square("mcon", x, y, 0.17)
        x += 0.5
        count += 1
    if rail:
        d.box("met1", x0, y - 0.145, x1, y + 0.145)


@dataclass
class Switch:
    strips: list                # nets of the source/drain columns, west to east
    gates: list                 # clock of each gate (NMOS)
    pgates: list = None         # clock of each PMOS gate; None for NMOS alone


def north_switches(roles, node):
    cells = []
    for role in roles:
        summing, phase, _ = corenet.BRANCHES[role]
        other = corenet.OTHER_PHASE[phase]
        for side in calc.SIDES:
            _, right = corenet.plate_nodes(role, side)
            cells.append(Switch([f"{summing}{side}", right, "vcmi"], [phase, other]))
    cells += [Switch([f"{node}{side}", "vcmi"], ["hold"]) for side in calc.SIDES]
    return cells


def south_switches(roles, output):
    cells = []
    for role in roles:
        _, _, signal = corenet.BRANCHES[role]
        for side in calc.SIDES:
            left, _ = corenet.plate_nodes(role, side)
            cells.append(Switch([f"{signal}{side}", left, "vcm"], ["p2d", "p1d"],
                                ["p2d_n", "p1d_n"]))
    cells.append(Switch([f"{output}p", f"{output}n"], ["hold"], ["hold_n"]))
    return cells


class Band:
    """Horizontal met3 tracks of one band; each net is drawn over the span of its connections."""

    def __init__(self, rows, first, step):
        self.y = {net: first + step * n for n, row in enumerate(rows) for net in row}
        self.rows = rows
        self.points = {}

    def connect(self, net, x):
        self.points.setdefault(net, []).append(x)

    def draw(self, d):
        for row in self.rows:
            spans = []
            for net in row:
                if net not in self.points:
                    raise ValueError(f"track {net} has no connection")
                x0, x1 = min(self.points[net]) - 0.5, max(self.points[net]) + 0.5
                spans.append((x0, x1))
                y = self.y[net]
                d.box("met3", x0, y - TRACK_W / 2, x1, y + TRACK_W / 2)
                d.label("met3", net, x0 + 0.3, y)
            spans.sort()
            for (_, end), (start, _) in zip(spans, spans[1:]):
                if start - end < 1.0:
                    raise ValueError(f"tracks of {row} overlap")


NORTH_TRACKS = [["s1p", "s2p"], ["s1n", "s2n"], ["c_right_p", "a_right_p"],
                ["c_right_n", "a_right_n"], ["g_right_p", "e_right_p"],
                ["g_right_n", "e_right_n"], ["vcmi"]]
SOUTH_TRACKS = [["o1p"], ["o1n"], ["o2p"], ["o2n"], ["inp"], ["inn"], ["c_left_p", "a_left_p"],
                ["c_left_n", "a_left_n"], ["g_left_p", "e_left_p"], ["g_left_n", "e_left_n"],
                ["vcm"], ["vdd"]]
NORTH_CLOCKS = ["p1", "p2", "hold", "p1_n", "p2_n"]
SOUTH_PCLOCKS = ["p2d_n", "p1d_n", "hold_n"]
SOUTH_NCLOCKS = ["p2d", "p1d", "hold"]


def clock_lines(d, names, y0, step, west, reach):
    """met2 clock lines from the west edge to the last gate on each; returns their heights."""
    ys = {name: y0 + step * n for n, name in enumerate(names)}
    for name, y in ys.items():
        east = reach.get(name, west + 2.0)
        d.box("met2", west, y - CLOCK_W / 2, east, y + CLOCK_W / 2)
        d.label("met2", name, west + 0.3, y)
    return ys


def stub(d, x, pad_y, line_y):
    d.box("met1", x - 0.145, pad_y, x + 0.145, line_y + (0.2 if line_y > pad_y else -0.2))
    d.square("via1", x, line_y, 0.15)


def draw_north(d, groups, band, base):
    """NMOS switches on the summing-node side, gate contacts towards the tracks."""
    clocks = {name: base + 1.0 + CLOCK_PITCH * n for n, name in enumerate(NORTH_CLOCKS)}
    y0 = clocks[NORTH_CLOCKS[-1]] + 1.1
    reach = {}
    for x_centre, cells in groups:
        for n, cell in enumerate(cells):
            x0 = x_centre + (n - (len(cells) - 1) / 2) * CELL_PITCH
            x0 -= (len(cell.strips) - 1) * SD_PITCH / 2
            columns, pads = mos(d, x0, y0, corenet.NODE_SWITCH, len(cell.gates), -1)
            for x, net in zip(columns, cell.strips):
                d.box("met1", x - STRIP / 2, band.y[net] - 0.2, x + STRIP / 2, y0 + 1.1)
                d.landing(x, band.y[net], "met3")
                band.connect(net, x)
            for (x, pad_y), clock in zip(pads, cell.gates):
                stub(d, x, pad_y, clocks[clock])
                reach[clock] = max(reach.get(clock, 0.0), x + 0.5)
    return clocks, reach, y0 + corenet.NODE_SWITCH[1] + 0.9


def draw_south(d, groups, band, base):
    """Transmission gates on the driven side: PMOS in an n-well above, NMOS below."""
    pclocks = {name: base - 1.0 - CLOCK_PITCH * n for n, name in enumerate(SOUTH_PCLOCKS)}
    ntap_y = pclocks[SOUTH_PCLOCKS[-1]] - 1.0
    p_top = ntap_y - 1.2
    p_bottom = p_top - corenet.TG_PMOS[1]
    n_top = p_bottom - 0.75
    n_bottom = n_top - corenet.TG_NMOS[1]
    nclocks = {name: n_bottom - 1.2 - CLOCK_PITCH * n for n, name in enumerate(SOUTH_NCLOCKS)}
    reach = {}
    for x_centre, cells in groups:
        xs = []
        for n, cell in enumerate(cells):
            x0 = x_centre + (n - (len(cells) - 1) / 2) * CELL_PITCH
            x0 -= (len(cell.strips) - 1) * SD_PITCH / 2
            columns, ppads = mos(d, x0, p_bottom, corenet.TG_PMOS, len(cell.gates), 1)
            _, npads = mos(d, x0, n_bottom, corenet.TG_NMOS, len(cell.gates), -1)
            for x, net in zip(columns, cell.strips):
                d.box("met1", x - STRIP / 2, n_bottom - 0.1, x + STRIP / 2, band.y[net] + 0.2)
                d.landing(x, band.y[net], "met3")
                band.connect(net, x)
            for (x, pad_y), clock in zip(ppads, cell.pgates):
                stub(d, x, pad_y, pclocks[clock])
                reach[clock] = max(reach.get(clock, 0.0), x + 0.5)
            for (x, pad_y), clock in zip(npads, cell.gates):
                stub(d, x, pad_y, nclocks[clock])
                reach[clock] = max(reach.get(clock, 0.0), x + 0.5)
            xs += [columns[0] - 0.145, columns[-1] + 0.145]
        west, east = min(xs), max(xs)
        d.box("lvtn", west - 0.18, n_bottom - 0.18, east + 0.18, p_top + 0.18)
        tap_strip(d, west - 1.5, east + 0.5, ntap_y, "nsdm", rail=False)
        d.box("nwell", west - 1.7, p_bottom - 0.2, east + 0.7, ntap_y + 0.4)
        # n-well tie up to the vdd track, west of the first switch
        riser = west - 1.2
        d.square("mcon", riser, ntap_y, 0.17)
        d.box("met1", riser - STRIP / 2, ntap_y - 0.145, riser + STRIP / 2, band.y["vdd"] + 0.2)
        d.landing(riser, band.y["vdd"], "met3")
        band.connect("vdd", riser)
    return pclocks, nclocks, reach, nclocks[SOUTH_NCLOCKS[-1]] - 1.0


def stack_to_met4(d, x, y, start="met1"):
    """Vias from met1 (or met2) up to a met4 lead at (x, y)."""
    if start == "met1":
        d.square("via1", x, y, 0.15)
    d.square("met2", x, y, 0.37)
    d.square("via2", x, y, 0.2)
    d.square("met3", x, y, 0.5)
    d.square("via3", x, y, 0.2)


def layout_core(table):
    d = Drawing("colnotch_core")
    plans = [integrator1(table), integrator2(table)]
    half = max(column.height for columns, _, _ in plans for column in columns) / 2
    arrays = [complete(table, columns, centre, flank, 2 * half) for columns, centre, flank in plans]

    # arrays side by side, one dummy pitch apart
    extent = [max(abs(c.x) + c.flank / 2 + ENCLOSURE for c in columns) for columns in arrays]
    centres = [0.0, extent[0] + GAP + extent[1]]
    centres[1] = nm(centres[1] + (UNIT_W - 2 * ENCLOSURE)) / 1000
    west, east = -extent[0], centres[1] + extent[1]
    leads = []
    xs = []
    for x0, columns in zip(centres, arrays):
        leads += draw_array(d, columns, x0, half)
        xs += [x0 + c.x for c in columns]
    vss_x, hold_x = west - EDGE, east + EDGE
    outer = draw_dummy_rows(d, xs, half, vss_x - 0.3, east)

    # tracks, leads and switches
    north = Band(NORTH_TRACKS, outer + LANDING + TRACK_CLEAR, TRACK_PITCH)
    south = Band(SOUTH_TRACKS, -(outer + LANDING + TRACK_CLEAR), -TRACK_PITCH)
    for lead in leads:
        band = north if lead.north else south
        y = band.y[lead.net]
        d.box("met4", lead.x - LEAD / 2, lead.y, lead.x + LEAD / 2, y + (0.25 if lead.north else -0.25))
        d.square("via3", lead.x, y, 0.2)
        band.connect(lead.net, lead.x)
    north_top = north.y["vcmi"] + TRACK_W / 2
    south_bottom = south.y["vdd"] - TRACK_W / 2
    nclock_y, nreach, ntap_y = draw_north(
        d, [(centres[0], north_switches("CG", "s1")), (centres[1], north_switches("AE", "s2"))],
        north, north_top)
    pclock_y, sclock_y, sreach, ptap_y = draw_south(
        d, [(centres[0], south_switches("CG", "o1")), (centres[1], south_switches("AE", "o2"))],
        south, south_bottom)
    north.draw(d)
    south.draw(d)

    # clocks, hold joined north to south along the east edge
    nreach["hold"] = sreach["hold"] = hold_x + 0.3
    clock_lines(d, NORTH_CLOCKS, nclock_y["p1"], CLOCK_PITCH, vss_x + 1.0, nreach)
    clock_lines(d, SOUTH_PCLOCKS, pclock_y["p2d_n"], -CLOCK_PITCH, vss_x + 1.0, sreach)
    clock_lines(d, SOUTH_NCLOCKS, sclock_y["p2d"], -CLOCK_PITCH, vss_x + 1.0, sreach)
    d.box("met4", hold_x - 0.3, sclock_y["hold"] - 0.3, hold_x + 0.3, nclock_y["hold"] + 0.3)
    for y in (sclock_y["hold"], nclock_y["hold"]):
        stack_to_met4(d, hold_x, y, start="met2")

    # substrate taps and vss along the west edge, through the dummy rows
    tap_strip(d, vss_x + 1.0, east, ntap_y, "psdm", rail=True)
    tap_strip(d, vss_x + 1.0, east, ptap_y, "psdm", rail=True)
    for y in (ntap_y, ptap_y):
        d.box("met1", vss_x - 0.3, y - 0.145, vss_x + 1.2, y + 0.145)
        stack_to_met4(d, vss_x, y)
    d.box("met4", vss_x - 0.3, ptap_y - 0.3, vss_x + 0.3, ntap_y + 0.3)
    for sign in (1, -1):
        for dy in (0.5, 10.0, 20.0, 30.0):
            d.square("via3", vss_x, sign * (half + PLATE_GAP + dy), 0.2)
    d.label("met4", "vss", vss_x, 0.0)
    return d, arrays, centres


def main():
    table = calc.read_table()
    d, arrays, centres = layout_core(table)
    GDS.parent.mkdir(parents=True, exist_ok=True)
    d.layout.write(str(GDS))
    box = d.cell.dbbox()
    print(f"wrote {GDS}: {box.width():.2f} x {box.height():.2f} um, "
          f"{box.width() * box.height() / 1e6:.4f} mm2")
    for name, columns in zip(("integrator 1", "integrator 2"), arrays):
        points = centroids(columns)
        for role in calc.ROLES:
            if (role, "p") in points:
                (xp, yp), (xn, yn) = points[role, "p"], points[role, "n"]
                print(f"{name} {role}: p - n centroid {xp - xn:+.4f}, {yp - yn:+.4f} um")


if __name__ == "__main__":
    sys.exit(main())
