"""Layout of colnotch_core, drawn with klayout.db from the capacitor table."""

import math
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
ROWS = 6
PIECE_ROW = 2           # holds the switched capacitors and the fractions
GAP = 1.6               # capm.2b asks 1.48 um between strips on separate plates; a 0.4 um lead fits
PITCH = UNIT_W + GAP
LEAD = 0.4
ENCLOSURE = 0.14        # capm.3
LANDING = 0.5           # met3 past capm at the driven end, under the plate's via3 row
# Piece to filler: Magic wants 1.34 um from met3 to a foreign capm; the piece's lead turns in
# the middle, away from both plates.
PLATE_GAP = 3.0
CLEAR = 1.6             # capm end to the edge of the first channel track (Magic's 1.34 um)
CONTACT_PITCH = 0.67
CONTACTS_PER_UNIT = 4
# Magic counts met4 over a plate as coupling to it, capm or not. A lone contact (G, A) shows
# 0.33% of its capacitor that way, twice a unit's four side by side, so grouped contacts reach
# this far into their strip to give every capacitor the same share and keep the ratios.
REACH = 1.15
# Channel stubs of the rows on the two sides of a channel sit 1.4 um apart, so they never meet.
STUB_OFFSET = 0.7
TRUNK_PITCH = 1.0

# Bands, um
TRACK_W, TRACK_PITCH = 0.6, 1.2
CLOCK_W, CLOCK_PITCH = 0.4, 0.8
SD_PITCH = 0.85         # source/drain columns, with room for a gate stub between met1 strips
STRIP = 0.26            # met1 over a source/drain, encloses via1 by 0.055
CELL_PITCH = 6.0
EDGE = 4.0              # trunks from the arrays: Magic's sidewall halo is 8 um

# Nets of each integrator; a channel track carries one net of each, over its own array only.
FIRST, SECOND = "CG", "AE"


def switched(roles, plate):
    return [corenet.plate_nodes(role, side)[plate] for role in roles for side in calc.SIDES]


NETS = {
    "signal": (["o1p", "o1n"] + switched(FIRST, 0), ["o2p", "o2n", "inp", "inn"] + switched(SECOND, 0)),
    "summing": (["s1p", "s1n"] + switched(FIRST, 1), ["s2p", "s2n"] + switched(SECOND, 1)),
}
SIGNAL_TRACKS = [["o1p", "o2p"], ["o1n", "o2n"], ["inp"], ["inn"]]
SUMMING_TRACKS = [["s1p", "s2p"], ["s1n", "s2n"]]
LEFT_TRACKS = [list(pair) for pair in zip(switched(FIRST, 0), switched(SECOND, 0))]
RIGHT_TRACKS = [list(pair) for pair in zip(switched(FIRST, 1), switched(SECOND, 1))]


def nm(value):
    """um to database units on the 5 nm grid."""
    return int(round(value * 200)) * 5


def snap(value):
    return nm(value) / 1000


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

    def square(self, layer, x, y, size):
        left, bottom = nm(x - size / 2), nm(y - size / 2)
        self.cell.shapes(self.index[layer]).insert(db.Box(left, bottom, left + nm(size),
                                                          bottom + nm(size)))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.text[layer]).insert(db.Text(text, nm(x), nm(y)))

    def landing(self, x, y, top):
        """met1 strip onto a met2 or met3 track."""
        self.square("via1", x, y, 0.15)
        self.square("met2", x, y, 0.37)
        if top == "met3":
            self.square("via2", x, y, 0.2)


# Cells of the arrays

@dataclass
class Strip:
    w: float
    l: float
    top: str = ""           # capm net, on the summing-node side; empty for a dummy on vss
    bottom: str = ""        # met3 plate net, on the driven side

    def contacts(self):
        """Top-plate contacts, four to a unit and in proportion for a piece."""
        value = (self.w + 0.15) * (self.l + 0.15) / ((UNIT_W + 0.15) * (UNIT_L + 0.15))
        return max(1, round(CONTACTS_PER_UNIT * value))


@dataclass
class Cell:
    strips: list            # the strip at the driven end, then a dummy filling the row
    lead: int = 0           # gap of a short piece's top-plate lead: -1 west, +1 east

    @property
    def width(self):
        return max(s.w for s in self.strips)


def unit_cell(role, side):
    bottom, top = corenet.plate_nodes(role, side)
    return Cell([Strip(UNIT_W, UNIT_L, top, bottom)])


def dummy_cell():
    return Cell([Strip(UNIT_W, UNIT_L)])


def piece_cell(role, side, cap, lead):
    bottom, top = corenet.plate_nodes(role, side)
    strips = [Strip(cap.piece_w, cap.piece_l, top, bottom)]
    rest = round(UNIT_L - cap.piece_l - PLATE_GAP, 3)
    if rest < 5.0:
        return Cell(strips)
    return Cell(strips + [Strip(UNIT_W, rest)], lead)


def spread(counts):
    """Roles interleaved in proportion to their counts."""
    keyed = sorted(((n + 0.5) / count, role) for role, count in counts.items()
                   for n in range(count))
    return [role for _, role in keyed]


def plan(table, roles):
    """Pairs of cells in each row, from the centre outwards, as (kind, role). The piece row starts
    with the fractions and the switched capacitors between dummies, and has one pair less."""
    if roles == "DCG":
        d, c = table["D", "p"], table["C", "p"]
        if d.pieces != 2:
            raise ValueError("the piece row expects two fractions of D a side")
        # C at 0 to 4 and 8 pitches past the dummy, since {0, 1, 8} and {2, 3, 4} have equal
        # sums. The leads of D's pieces then climb beside D's own plates, never beside C's.
        block = ([("piece", "G"), ("dummy", "")] + [("unit", "C")] * c.units
                 + [("piece", "D")] * d.pieces + [("unit", "D")] + [("piece", "C")] * c.pieces)
        fill = ["D"] * (d.units - 1)
    else:
        b, i = table["B", "p"], table["I", "p"]
        block = [("piece", "A"), ("dummy", ""), ("piece", "E"), ("dummy", "")]
        fill = spread({"B": b.units, "I": i.units})
    pairs = -(-(len(block) + len(fill) + 1) // ROWS)
    rows, queue = [], [("unit", role) for role in fill]
    for row in range(ROWS):
        size = pairs - 1 if row == PIECE_ROW else pairs
        cells = list(block) if row == PIECE_ROW else []
        take = size - len(cells)
        cells += queue[:take]
        queue = queue[take:]
        rows.append(cells + [("dummy", "")] * (size - len(cells)))
    if queue:
        raise ValueError(f"{len(queue)} cells do not fit in the rows")
    return rows


@dataclass
class Placed:
    x: float
    row: int
    cell: Cell


def weight(cell):
    strip = cell.strips[0]
    return (strip.w + 0.15) * (strip.l + 0.15)


def balance(entries):
    """Signs putting p at +x or -x so that the weighted sum of p's positions is nearest zero:
    every choice for a few pairs; for many, greedy from the farthest, then the best single or
    double flips."""
    terms = [w * x for x, w in entries]
    if len(terms) <= 16:
        best = min(range(2 ** len(terms)), key=lambda bits: abs(sum(
            (1 if bits >> n & 1 else -1) * t for n, t in enumerate(terms))))
        return [1 if best >> n & 1 else -1 for n in range(len(terms))]
    signs, total = [], 0.0
    for t in terms:
        signs.append(1 if abs(total + t) <= abs(total - t) else -1)
        total += signs[-1] * t
    while True:
        moves = [(abs(total - 2 * signs[i] * terms[i]), (i,)) for i in range(len(terms))]
        moves += [(abs(total - 2 * signs[i] * terms[i] - 2 * signs[j] * terms[j]), (i, j))
                  for i in range(len(terms)) for j in range(i + 1, len(terms))]
        gain, flips = min(moves)
        if gain >= abs(total) - 1e-9:
            return signs
        for i in flips:
            total -= 2 * signs[i] * terms[i]
            signs[i] = -signs[i]


def place(table, rows):
    """Cells of one array, x from its centre. Each pair holds one capacitor's p and n cells
    mirrored about the centre, so p and n share every row; the side of p is chosen so that
    their x centroids meet. Dummies close each row."""
    placed, pairs = [], []
    for row, kinds in enumerate(rows):
        placed.append(Placed(0.0, row, dummy_cell()))
        x, width = 0.0, UNIT_W
        for kind, role in kinds:
            w = table[role, "p"].piece_w if kind == "piece" else UNIT_W
            x = snap(x + width / 2 + GAP + w / 2)
            width = w
            pairs.append((x, row, kind, role))

    for role in sorted({role for *_, role in pairs if role}):
        mine = sorted((p for p in pairs if p[3] == role and p[2] != "dummy"), key=lambda p: -p[0])
        cells = {side: [piece_cell(role, side, table[role, side], 1) if kind == "piece"
                        else unit_cell(role, side) for _, _, kind, _ in mine] for side in "pn"}
        signs = balance([(x, weight(cell)) for (x, *_), cell in zip(mine, cells["p"])])
        for (x, row, kind, _), sign, p, n in zip(mine, signs, cells["p"], cells["n"]):
            p.lead, n.lead = (sign, -sign) if p.lead else (0, 0)
            placed += [Placed(sign * x, row, p), Placed(-sign * x, row, n)]
    for x, row, kind, _ in pairs:
        if kind == "dummy":
            placed += [Placed(x, row, dummy_cell()), Placed(-x, row, dummy_cell())]

    reach = max(abs(p.x) + p.cell.width / 2 for p in placed) + GAP + UNIT_W / 2
    ring = math.ceil(reach / PITCH - 1e-6) * PITCH
    for row in range(ROWS):
        placed += [Placed(-ring, row, dummy_cell()), Placed(ring, row, dummy_cell())]
    return placed, ring


def centroids(placed):
    """{(role, side): x centroid, weighted by capacitance} of one array."""
    sums = {}
    for p in placed:
        strip = p.cell.strips[0]
        if strip.top:
            for role in calc.ROLES:
                for side in calc.SIDES:
                    if corenet.plate_nodes(role, side) == (strip.bottom, strip.top):
                        total = sums.setdefault((role, side), [0.0, 0.0])
                        total[0] += weight(p.cell)
                        total[1] += weight(p.cell) * p.x
    return {key: x / w for key, (w, x) in sums.items()}


# Drawing the arrays

class Frame:
    """A row's strips start at its summing-node end y and run down (sense 1) or up (-1)."""

    def __init__(self, y, sense):
        self.y, self.sense = y, sense

    def at(self, v):
        return self.y - self.sense * v


class Trunk:
    """Vertical met4 joining one net's tracks at the side of the arrays."""

    def __init__(self, x):
        self.x, self.ys = x, []

    def draw(self, d):
        d.box("met4", self.x - LEAD / 2, min(self.ys) - 0.25, self.x + LEAD / 2, max(self.ys) + 0.25)
        for y in self.ys:
            d.square("via3", self.x, y, 0.2)


class Channel:
    """met3 tracks between two rows, listed from the bottom with the row each serves ('lower',
    'upper') or None for both; a met4 stub drops from each strip onto its track."""

    def __init__(self, d, tracks, y_lo):
        self.d = d
        self.y_lo = y_lo
        self.tracks = [(nets, owner, snap(y_lo + CLEAR + TRACK_W / 2 + n * TRACK_PITCH))
                       for n, (nets, owner) in enumerate(tracks)]
        self.y_hi = snap(y_lo + 2 * CLEAR + (len(tracks) - 1) * TRACK_PITCH + TRACK_W)
        self.points = {}

    def connect(self, net, x, y_from):
        side = "lower" if y_from < self.y_lo + CLEAR else "upper"
        options = [(abs(y - y_from), n) for n, (nets, owner, y) in enumerate(self.tracks)
                   if net in nets and owner in (None, side)]
        if not options:
            raise ValueError(f"no track for {net} in the channel at y = {self.y_lo:.2f}")
        n = min(options)[1]
        y = self.tracks[n][2]
        self.d.box("met4", x - LEAD / 2, y_from, x + LEAD / 2, y + (0.25 if y > y_from else -0.25))
        self.d.square("via3", x, y, 0.2)
        self.points.setdefault((n, net), []).append(x)

    def draw(self, trunks):
        spans = {}
        for (n, net), xs in self.points.items():
            y = self.tracks[n][2]
            xs = xs + [trunks[net].x]
            self.d.box("met3", min(xs) - 0.3, y - TRACK_W / 2, max(xs) + 0.3, y + TRACK_W / 2)
            trunks[net].ys.append(y)
            spans.setdefault(n, []).append((min(xs) - 0.3, max(xs) + 0.3))
        for n, pieces in spans.items():
            pieces.sort()
            for (_, end), (start, _) in zip(pieces, pieces[1:]):
                if start - end < 1.0:
                    raise ValueError(f"nets sharing the track at y = {self.tracks[n][2]} meet")


def channel_tracks(j):
    """Nets of channel j (channel 0 lies under row 0), from the bottom. The two channels of the
    piece row give it tracks of its own, because its cells are off the other rows' pitch."""
    nets = SIGNAL_TRACKS if j % 2 == 0 else SUMMING_TRACKS
    if j == PIECE_ROW:
        body = ([(t, "lower") for t in nets] + [(t, "upper") for t in nets]
                + [(t, "upper") for t in LEFT_TRACKS])
    elif j == PIECE_ROW + 1:
        body = ([(t, "lower") for t in RIGHT_TRACKS] + [(t, "lower") for t in nets]
                + [(t, "upper") for t in nets])
    else:
        body = [(t, None) for t in nets]
    return [(["vss"], None)] + body + [(["vss"], None)]


def spine(d, x, frame, start, length):
    """Dummy strip: capm, via3 along it and met4 down to its plate contact."""
    d.box("met4", x - LEAD / 2, frame.at(start + 0.2), x + LEAD / 2, frame.at(start + length + 0.465))
    count = int((length - 0.8) // 2.5) + 1
    for n in range(count):
        d.square("via3", x, frame.at(start + length / 2 + (n - (count - 1) / 2) * 2.5), 0.2)


def plate_contact(d, x, frame, end, reach):
    """via3 row on the landing past a strip's driven end, met4 pad out to reach."""
    for dx in (-0.8, -0.4, 0.0, 0.4, 0.8):
        d.square("via3", x + dx, frame.at(end + 0.3), 0.2)
    d.box("met4", min(x - 0.965, reach - LEAD / 2), frame.at(end + 0.135),
          max(x + 0.965, reach + LEAD / 2), frame.at(end + 0.465))


def draw_cell(d, x, frame, cell, summing, signal, offset):
    strip = cell.strips[0]
    w, l = strip.w, strip.l
    start = UNIT_L - l
    left = snap(x - w / 2)
    d.box("capm", left, frame.at(start), left + w, frame.at(UNIT_L))
    d.box("met3", left - ENCLOSURE, frame.at(start - ENCLOSURE), left + w + ENCLOSURE,
          frame.at(UNIT_L + LANDING))
    stub = snap(x + offset)

    # top plate, from the summing-node end; a short piece's lead climbs beside its filler
    if strip.top:
        count = strip.contacts()
        xs = [snap(x + (n - (count - 1) / 2) * CONTACT_PITCH) for n in range(count)]
        target = snap(x + cell.lead * (cell.width / 2 + GAP / 2)) if cell.lead else stub
        turn = start - (PLATE_GAP / 2 if cell.lead else 0.7)
        reach = REACH if count > 1 else 0.0
        for xc in xs:
            d.square("via3", xc, frame.at(start + 0.25), 0.2)
            d.box("met4", xc - 0.165, frame.at(start + 0.415 + reach), xc + 0.165,
                  frame.at(turn - 0.2))
        d.box("met4", min(xs[0] - 0.165, target - LEAD / 2), frame.at(turn + 0.2),
              max(xs[-1] + 0.165, target + LEAD / 2), frame.at(turn - 0.2))
        d.box("met4", target - LEAD / 2, frame.at(turn), target + LEAD / 2, frame.at(-0.7))
        summing.connect(strip.top, target, frame.at(-0.7))
    else:
        spine(d, x, frame, 0.0, l)

    # bottom plate, from the driven end
    plate_contact(d, x, frame, UNIT_L, stub)
    signal.connect(strip.bottom or "vss", stub, frame.at(UNIT_L + 0.3))

    # filler towards the summing node, tied to that channel's vss track
    for filler in cell.strips[1:]:
        d.box("capm", x - UNIT_W / 2, frame.at(0), x + UNIT_W / 2, frame.at(filler.l))
        d.box("met3", x - UNIT_W / 2 - ENCLOSURE, frame.at(-ENCLOSURE),
              x + UNIT_W / 2 + ENCLOSURE, frame.at(filler.l + LANDING))
        for dx in (-0.8, -0.4, 0.0, 0.4, 0.8):
            d.square("via3", x + dx, frame.at(filler.l + 0.3), 0.2)
        d.box("met4", x - 0.965, frame.at(filler.l + 0.135), x + 0.965, frame.at(filler.l + 0.465))
        spine(d, x, frame, 0.0, filler.l)
        d.box("met4", stub - LEAD / 2, frame.at(0.2), stub + LEAD / 2, frame.at(-0.7))
        summing.connect("vss", stub, frame.at(-0.7))


def stack_to_met4(d, x, y, start="met1"):
    """Vias from met1 (or met2) up to a met4 lead at (x, y)."""
    if start == "met1":
        d.square("via1", x, y, 0.15)
    d.square("met2", x, y, 0.37)
    d.square("via2", x, y, 0.2)
    d.square("met3", x, y, 0.5)
    d.square("via3", x, y, 0.2)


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
    """met3 tracks of a switch band, one a net, each over the span of its connections and
    labelled with the net's name."""

    def __init__(self, nets, first, step):
        self.y = {net: first + step * n for n, net in enumerate(nets)}
        self.points = {}

    def connect(self, net, x):
        self.points.setdefault(net, []).append(x)

    def draw(self, d):
        for net, y in self.y.items():
            if net not in self.points:
                raise ValueError(f"track {net} has no connection")
            x0, x1 = min(self.points[net]) - 0.5, max(self.points[net]) + 0.5
            d.box("met3", x0, y - TRACK_W / 2, x1, y + TRACK_W / 2)
            d.label("met3", net, x0 + 0.3, y)


def clock_lines(d, names, y0, step, west, reach):
    """Labelled met2 clock lines from west to the last gate on each; a port that no gate uses
    (p1_n, p2_n) keeps a short stub for its label."""
    for n, name in enumerate(names):
        y = y0 + step * n
        d.box("met2", west, y - CLOCK_W / 2, reach.get(name, west + 2.0), y + CLOCK_W / 2)
        d.label("met2", name, west + 0.3, y)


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


NORTH_CLOCKS = ["p1", "p2", "hold", "p1_n", "p2_n"]
SOUTH_PCLOCKS = ["p2d_n", "p1d_n", "hold_n"]
SOUTH_NCLOCKS = ["p2d", "p1d", "hold"]


def layout_core(table):
    d = Drawing("colnotch_core")
    arrays = [place(table, plan(table, roles)) for roles in ("DCG", "BIAE")]
    (cells1, ring1), (cells2, ring2) = arrays
    edge = UNIT_W / 2 + ENCLOSURE + EDGE
    # Summing-node trunks of both integrators rise in a corridor between the arrays, with the
    # hold line in its middle; the driven side's trunks go down outside the arrays.
    sums = [NETS["summing"][0], NETS["summing"][1]]
    corridor = 2 * edge + (len(sums[0]) + len(sums[1]) + 1) * TRUNK_PITCH + 2 * EDGE
    centres = [0.0, snap(ring1 + corridor + ring2)]

    # rows and channels, bottom up, between a row of dummies at each end
    channels, frames = [], []
    y = UNIT_L
    for j in range(ROWS + 1):
        channels.append(Channel(d, channel_tracks(j), y))
        y = channels[-1].y_hi
        if j < ROWS:
            frames.append(Frame(y + UNIT_L, 1) if j % 2 == 0 else Frame(y, -1))
            y += UNIT_L
    bottom, top = Frame(0.0, -1), Frame(y + UNIT_L, 1)

    for x0, (cells, ring) in zip(centres, arrays):
        for p in cells:
            frame = frames[p.row]
            up = frame.sense > 0
            summing = channels[p.row + 1] if up else channels[p.row]
            signal = channels[p.row] if up else channels[p.row + 1]
            offset = 0.0 if p.row == PIECE_ROW else -frame.sense * STUB_OFFSET
            draw_cell(d, x0 + p.x, frame, p.cell, summing, signal, offset)
        for k in range(round(2 * ring / PITCH) + 1):
            x = snap(x0 - ring + k * PITCH)
            draw_cell(d, x, bottom, dummy_cell(), None, channels[0], STUB_OFFSET)
            draw_cell(d, x, top, dummy_cell(), None, channels[-1], -STUB_OFFSET)

    # trunks
    west, east = -ring1 - edge, centres[1] + ring2 + edge
    inner = [ring1 + edge, centres[1] - ring2 - edge]
    trunks = {net: Trunk(snap(west - n * TRUNK_PITCH))
              for n, net in enumerate(["vss"] + NETS["signal"][0])}
    trunks.update({net: Trunk(snap(east + n * TRUNK_PITCH))
                   for n, net in enumerate(NETS["signal"][1])})
    trunks.update({net: Trunk(snap(inner[0] + n * TRUNK_PITCH)) for n, net in enumerate(sums[0])})
    trunks.update({net: Trunk(snap(inner[1] - n * TRUNK_PITCH)) for n, net in enumerate(sums[1])})
    for channel in channels:
        channel.draw(trunks)
    vss_x = trunks["vss"].x
    hold_x = snap((inner[0] + inner[1]) / 2)

    # switch bands
    driven = NETS["signal"][0] + NETS["signal"][1]
    node_side = sums[0] + sums[1]
    south = Band(driven + ["vcm", "vdd"], -(CLEAR + TRACK_W / 2), -TRACK_PITCH)
    north = Band(node_side + ["vcmi"], top.y + CLEAR + TRACK_W / 2, TRACK_PITCH)
    for band, nets in ((south, driven), (north, node_side)):
        for net in nets:
            band.connect(net, trunks[net].x)
            trunks[net].ys.append(band.y[net])
    tgs = [south_switches(FIRST, "o1"), south_switches(SECOND, "o2")]
    south_groups = [(-ring1 + 2.0 + 2 * CELL_PITCH, tgs[0]),
                    (centres[1] + ring2 - 2.0 - 2 * CELL_PITCH, tgs[1])]
    nmos = [north_switches(FIRST, "s1"), north_switches(SECOND, "s2")]
    north_groups = [(inner[0] - 4.0 - 2.5 * CELL_PITCH, nmos[0]),
                    (inner[1] + 4.0 + 2.5 * CELL_PITCH, nmos[1])]
    nclock_y, nreach, ntap_y = draw_north(d, north_groups, north, north.y["vcmi"] + TRACK_W / 2)
    pclock_y, sclock_y, sreach, ptap_y = draw_south(d, south_groups, south,
                                                    south.y["vdd"] - TRACK_W / 2)
    north.draw(d)
    south.draw(d)

    # clocks, hold joined north to south through the corridor
    nreach["hold"] = max(nreach["hold"], hold_x + 0.3)
    sreach["hold"] = max(sreach["hold"], hold_x + 0.3)
    clock_lines(d, NORTH_CLOCKS, nclock_y["p1"], CLOCK_PITCH, north_groups[0][0] - 24.0, nreach)
    clock_lines(d, SOUTH_PCLOCKS, pclock_y["p2d_n"], -CLOCK_PITCH, -ring1 - 4.0, sreach)
    clock_lines(d, SOUTH_NCLOCKS, sclock_y["p2d"], -CLOCK_PITCH, -ring1 - 4.0, sreach)
    d.box("met4", hold_x - 0.3, sclock_y["hold"] - 0.3, hold_x + 0.3, nclock_y["hold"] + 0.3)
    for y in (sclock_y["hold"], nclock_y["hold"]):
        stack_to_met4(d, hold_x, y, start="met2")

    # substrate taps, tied to the vss trunk
    tap_strip(d, vss_x + 1.0, east, ntap_y, "psdm", rail=True)
    tap_strip(d, vss_x + 1.0, east, ptap_y, "psdm", rail=True)
    for y in (ntap_y, ptap_y):
        d.box("met1", vss_x - 0.3, y - 0.145, vss_x + 1.2, y + 0.145)
        stack_to_met4(d, vss_x, y)
        trunks["vss"].ys.append(y)
    for trunk in trunks.values():
        trunk.draw(d)
    d.label("met4", "vss", vss_x, channels[0].tracks[0][2])
    return d, arrays




def main():
    table = calc.read_table()
    d, arrays = layout_core(table)
    GDS.parent.mkdir(parents=True, exist_ok=True)
    d.layout.write(str(GDS))
    box = d.cell.dbbox()
    print(f"wrote {GDS}: {box.width():.2f} x {box.height():.2f} um, "
          f"{box.width() * box.height() / 1e6:.4f} mm2")
    for name, (cells, _) in zip(("integrator 1", "integrator 2"), arrays):
        points = centroids(cells)
        for role in calc.ROLES:
            if (role, "p") in points:
                print(f"{name} {role}: p - n centroid {points[role, 'p'] - points[role, 'n']:+.4f} um")


if __name__ == "__main__":
    sys.exit(main())
