"""Capacitor calculator for the colnotch biquad."""

import cmath
import csv
import math
import pathlib
from dataclasses import dataclass

import numpy as np

CLOCK = 128e3
POLE_FREQUENCY = 207.0
POLE_Q = 0.726
NOTCH_FREQUENCY = 60.0
PASSBAND_GAIN = 0.5

# Differential levels, V
STEP = 1.2
STEP_CYCLES = 200
SINE_PP = 1.2
SINE_BAND = (20.0, 10e3)
SWING = 0.6
# out1 is scaled to this step peak, which leaves 8% of the swing for settling and offsets.
OUT1_PEAK = 0.55

ROLES = ("D", "G", "C", "B", "I", "A", "E")
SIDES = ("p", "n")

# cap_mim_m3_1 law, C = area (w + edge)(l + edge), F/um2 and um
CAP_CORNERS = {
    "low": (1.78e-15, 0.055),
    "nominal": (2.0e-15, 0.15),
    "high": (2.23e-15, 0.245),
}
UNIT_W = 2.5
UNIT_L = 37.585
GRID = 0.005
SMALLEST = 0.25

# Node-side switches at each summing node; the shorter list gets dummies.
NODE1_SWITCHES = ("C", "G", "hold")
NODE2_SWITCHES = ("A", "E", "hold")

TABLE = pathlib.Path(__file__).resolve().parent.parent / "ip" / "colnotch_captable.csv"
TABLE_FIELDS = ("role", "side", "units", "unit_w_um", "unit_l_um",
                "pieces", "piece_w_um", "piece_l_um", "value_ff", "value_units")


class TableError(ValueError):
    pass


@dataclass(frozen=True)
class Coefficients:
    damping: float
    kp: float
    kz: float


@dataclass(frozen=True)
class Capacitor:
    units: int
    pieces: int = 0
    piece_w: float = 0.0
    piece_l: float = 0.0

    def value(self, corner="nominal"):
        area, edge = CAP_CORNERS[corner]
        unit = (UNIT_W + edge) * (UNIT_L + edge)
        piece = (self.piece_w + edge) * (self.piece_l + edge) if self.pieces else 0.0
        return area * (self.units * unit + self.pieces * piece)


@dataclass(frozen=True)
class Strays:
    """Summing-node loads in F (estimates until the layout is extracted)."""
    amplifier: float = 0.2e-12
    junction: float = 0.8e-15
    plate: float = 8e-15
    switches1: int = len(NODE1_SWITCHES)
    switches2: int = len(NODE2_SWITCHES)


def unit_value(corner="nominal"):
    return Capacitor(1).value(corner)


# Loop coefficients

def targets(pole_frequency=POLE_FREQUENCY, q=POLE_Q, notch_frequency=NOTCH_FREQUENCY,
            clock=CLOCK):
    """E/B, kp and kz for poles at z = exp(sT) of the s-plane pair (pole_frequency, q)
    and zeros at notch_frequency on the unit circle."""
    period = 1 / clock
    omega = 2 * math.pi * pole_frequency
    s = complex(-omega / (2 * q), omega * math.sqrt(1 - 1 / (4 * q * q)))
    z = cmath.exp(s * period)
    damping = 1 / abs(z) ** 2 - 1
    kp = 2 + damping - 2 * (1 + damping) * z.real
    kz = 2 * (1 - math.cos(2 * math.pi * notch_frequency * period))
    return Coefficients(damping, kp, kz)


def loop_coefficients(caps):
    c = caps
    return Coefficients(c["E"] / c["B"], c["A"] * c["C"] / (c["B"] * c["D"]),
                        c["A"] * c["G"] / (c["D"] * c["I"]))


def pole_frequency_q(poles, clock=CLOCK):
    """Corner (Hz) and Q of a complex z-plane pole pair, mapped back by s = ln(z) / T."""
    z = complex(max(np.atleast_1d(poles), key=lambda pole: complex(pole).imag))
    if z.imag <= 0:
        raise ValueError(f"poles {np.atleast_1d(poles)} hold no complex pair, so no corner or Q")
    s = cmath.log(z) * clock
    return abs(s) / (2 * math.pi), abs(s) / (-2 * s.real)


def ideal_poles(caps):
    """Roots of (1 - 1/z)^2 + (E/B)(1 - 1/z) + kp/z, times z^2."""
    k = loop_coefficients(caps)
    return np.roots([1 + k.damping, -(2 + k.damping - k.kp), 1])


# Ideal response

def ideal_response(caps, vin, rest=True):
    """Ideal difference equations of one half-circuit at infinite gain.

    caps maps D G C B I A E to values in any one unit, vin is the input at the end of
    p2 of each cycle. Returns (V1, V2): o1 after p1 and o2 at the end of p2 of every
    cycle. With rest the loop starts settled at vin[0], otherwise at zero with the
    input zero before the first cycle.

        D [V1(n) - V1(n-1)] = C V2(n-1) + G Vin(n-1)
        B [V2(n) - V2(n-1)] = -I [Vin(n) - Vin(n-1)] - A V1(n) - E V2(n)
    """
    D, G, C, B, I, A, E = (caps[role] for role in ROLES)
    vin = np.asarray(vin, dtype=float)
    v1 = np.empty_like(vin)
    v2 = np.empty_like(vin)
    if rest and len(vin):
        before = vin[0]
        x2 = -G * before / C
        x1 = -E * x2 / A
    else:
        before = x1 = x2 = 0.0
    for n, now in enumerate(vin):
        x1 = x1 + (C * x2 + G * before) / D
        x2 = (B * x2 - I * (now - before) - A * x1) / (B + E)
        v1[n], v2[n] = x1, x2
        before = now
    return v1, v2


def transfer(caps, frequency, clock=CLOCK, output="o2"):
    """H(z) = V2/Vin (output "o2") or V1/Vin ("o1") at the given frequencies in Hz.

        H(z) = -(I/B) [(1 - 1/z)^2 + kz/z] / [(1 - 1/z)^2 + (E/B)(1 - 1/z) + kp/z]
    """
    c = caps
    k = loop_coefficients(caps)
    inverse = np.exp(-2j * np.pi * np.asarray(frequency, dtype=float) / clock)
    difference = 1 - inverse
    denominator = difference ** 2 + k.damping * difference + k.kp * inverse
    h2 = -(c["I"] / c["B"]) * (difference ** 2 + k.kz * inverse) / denominator
    if output == "o2":
        return h2
    if output == "o1":
        return inverse * (c["C"] * h2 + c["G"]) / (c["D"] * difference)
    raise ValueError(f"output must be o1 or o2, not {output!r}")


def zeros(caps):
    """Roots of (1 - 1/z)^2 + kz/z, times z^2."""
    kz = loop_coefficients(caps).kz
    return np.roots([1, -(2 - kz), 1])


# Swing

def step_input(level=STEP, hold=STEP_CYCLES, before=5):
    return np.r_[np.zeros(before), np.full(hold, level)]


def step_peaks(caps, level=STEP, hold=STEP_CYCLES):
    """Peak |o1|, |o2| (sampled) and |o2| within the cycle for a step from rest."""
    vin = step_input(level, hold)
    v1, v2 = ideal_response(caps, vin)
    # During p1 o2 has taken the input's move through I but not yet A and E.
    previous = np.r_[v2[0], v2[:-1]]
    moved = np.r_[0.0, np.diff(vin)]
    within = previous - caps["I"] / caps["B"] * moved
    return abs(v1).max(), abs(v2).max(), max(abs(v2).max(), abs(within).max())


def sine_peaks(caps, amplitude=SINE_PP / 2, band=SINE_BAND, points=2000):
    """Steady-state peak |o1|, |o2| of a sine of the given amplitude over the band."""
    frequency = np.geomspace(band[0], band[1], points)
    return (amplitude * abs(transfer(caps, frequency, output="o1")).max(),
            amplitude * abs(transfer(caps, frequency, output="o2")).max())


# Node error and state matrix

def node_error(cf, cx, inputs, gain):
    """Coefficient error of a stray-insensitive summing node by charge conservation.

    cf feedback, cx unswitched load, inputs a sequence of (Cs, Cp, Cj) per switched
    input, gain the OTA's DC gain.

        eps = 1 - Cf / (Cf + (Cf + Cx + sum(Cs + Cp + Cj)) / A)
    """
    load = cf + cx + sum(cs + cp + cj for cs, cp, cj in inputs)
    return 1 - cf / (cf + load / gain)


def nodes(caps, strays=Strays()):
    """(cf, cx, inputs) of s1 and s2. The hold switch's junction and, on s2, I are the
    unswitched load; every switched input brings its own node-side junction."""
    s = strays
    cx1 = s.amplifier + (s.switches1 - 2) * s.junction
    cx2 = s.amplifier + (s.switches2 - 2) * s.junction + caps["I"]
    return ((caps["D"], cx1, [(caps["C"], s.plate, s.junction),
                              (caps["G"], s.plate, s.junction)]),
            (caps["B"], cx2, [(caps["A"], s.plate, s.junction),
                              (caps["E"], s.plate, s.junction)]))


def node_load(cf, cx, inputs):
    """Everything on a summing node in the transfer phase, in units of its feedback capacitor."""
    return (cf + cx + sum(cs + cp + cj for cs, cp, cj in inputs)) / cf


def node_loads(caps, strays=Strays()):
    return tuple(node_load(*node) for node in nodes(caps, strays))


def node_errors(caps, gain1, gain2, strays=Strays()):
    """(eps1, eps2) of the two summing nodes."""
    first, second = nodes(caps, strays)
    return node_error(*first, gain1), node_error(*second, gain2)


def phase_loads(caps, strays=Strays()):
    """{"transfer": (s1, s2), "hold": (s1, s2)}: everything on each summing node in F, in its
    transfer phase and in the other phase, when the switched capacitors and their node-side plates
    are away on vcmi."""
    s = strays
    hold1 = caps["D"] + s.amplifier + s.switches1 * s.junction
    hold2 = caps["B"] + caps["I"] + s.amplifier + s.switches2 * s.junction
    transfer1 = hold1 + caps["C"] + caps["G"] + 2 * s.plate
    transfer2 = hold2 + caps["A"] + caps["E"] + 2 * s.plate
    return {"transfer": (transfer1, transfer2), "hold": (hold1, hold2)}


def state_matrix(caps, gain1, gain2, strays=Strays(), leak=True, loads=None):
    """Discrete state equations x(n) = M x(n-1) + now u(n) + previous u(n-1), x = [V1, V2].

    From charge conservation on each summing node with its voltage at -Vout/A. caps in F.
    With leak, every switched capacitor and its node-side plate stray take their share of
    -Vout/A off the node each cycle; without, the result is the node-error model in which
    every coefficient on a node is scaled by (1 - eps). loads, in the form phase_loads gives,
    replaces the stray estimates with measured node loads. Returns (M, now, previous).
    """
    D, G, C, B, I, A, E = (caps[role] for role in ROLES)
    loads = loads or phase_loads(caps, strays)
    transfer1, transfer2 = loads["transfer"]
    hold1, hold2 = loads["hold"] if leak else loads["transfer"]

    new1 = D + transfer1 / gain1
    old1 = D + hold1 / gain1
    new2 = B + E + transfer2 / gain2
    old2 = B + hold2 / gain2

    # V1(n) = [old1 V1 + C V2 + G u(n-1)] / new1
    # V2(n) = [old2 V2 - I u(n) + I u(n-1) - A V1(n)] / new2
    m11, m12, q1 = old1 / new1, C / new1, G / new1
    matrix = np.array([[m11, m12],
                       [-A * m11 / new2, (old2 - A * m12) / new2]])
    now = np.array([0.0, -I / new2])
    previous = np.array([q1, (I - A * q1) / new2])
    return matrix, now, previous


def state_transfer(model, frequency, clock=CLOCK):
    """V2 / Vin of state equations (M, now, previous) at the given frequencies in Hz."""
    matrix, now, previous = model
    result = []
    for f in np.atleast_1d(np.asarray(frequency, dtype=float)):
        inverse = cmath.exp(-2j * math.pi * f / clock)
        result.append(np.linalg.solve(np.eye(2) - matrix * inverse, now + previous * inverse)[1])
    return np.array(result)


def notch_depth(caps, gain1, gain2, strays=Strays(), loads=None, reference=1000.0):
    """Gain at the reference frequency over the gain at the notch frequency, in dB, at finite gain.

    The integrators' leak moves the zeros inside the unit circle, so the depth is set by the
    gain as well as by kz.
    """
    h = state_transfer(state_matrix(caps, gain1, gain2, strays, loads=loads),
                       [NOTCH_FREQUENCY, reference])
    return 20 * math.log10(abs(h[1]) / abs(h[0]))


def gain_for_depth(caps, depth, strays=Strays(), loads=None, low=20.0, high=140.0):
    """OTA gain in dB, the same for both OTAs, at which the notch is depth dB deep."""
    def deep(decibels):
        gain = 10 ** (decibels / 20)
        return notch_depth(caps, gain, gain, strays, loads)
    if not deep(low) < depth < deep(high):
        raise ValueError(f"a depth of {depth} dB lies outside what {low} to {high} dB of gain give")
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if deep(middle) < depth else (low, middle)
    return (low + high) / 2


def simulate(model, vin):
    """Run state equations (M, now, previous) from zero over the input samples."""
    matrix, now, previous = model
    x = np.zeros(2)
    before = 0.0
    out = np.empty((len(vin), 2))
    for n, u in enumerate(vin):
        x = matrix @ x + now * u + previous * before
        out[n] = x
        before = u
    return out


def corner_q(caps, gain1=math.inf, gain2=math.inf, strays=Strays(), leak=True):
    """Corner (Hz) and Q from the eigenvalues of the state matrix."""
    return pole_frequency_q(np.linalg.eigvals(state_matrix(caps, gain1, gain2, strays, leak)[0]))


def q_error(caps, gain1, gain2, strays=Strays(), leak=True):
    """Relative change of Q from infinite gain to (gain1, gain2)."""
    q_ideal = corner_q(caps, strays=strays)[1]
    return corner_q(caps, gain1, gain2, strays, leak)[1] / q_ideal - 1


def q_sensitivity(caps, strays=Strays(), leak=True, step=1e-7):
    """d(dQ/Q)/d(1/A) with both gains equal, near infinite gain."""
    return q_error(caps, 1 / step, 1 / step, strays, leak) / step


def dummies(first=NODE1_SWITCHES, second=NODE2_SWITCHES):
    """Dummy switches that bring each node to the larger switch count."""
    larger = max(len(first), len(second))
    return larger - len(first), larger - len(second)


# Drawing

def unit_edge_ratio(edge=CAP_CORNERS["nominal"][1]):
    return 1 / (UNIT_W + edge) + 1 / (UNIT_L + edge)


def smallest_fraction():
    """The smallest area, in units, a rectangle with the unit's edge ratio can have."""
    _, edge = CAP_CORNERS["nominal"]
    unit = (UNIT_W + edge) * (UNIT_L + edge)
    return 4 / (unit * unit_edge_ratio() ** 2)


def piece_shape(fraction):
    """w, l (um, on the grid) of a rectangle of fraction units with the unit's edge ratio.

    Area error counts in full, edge-ratio error at the weight it has on kz between the cap
    corners (about 0.04).
    """
    _, edge = CAP_CORNERS["nominal"]
    area = fraction * (UNIT_W + edge) * (UNIT_L + edge)
    ratio = unit_edge_ratio()
    total = area * ratio
    discriminant = total ** 2 - 4 * area
    if discriminant < 0:
        raise ValueError(f"{fraction:.4f} units is below {smallest_fraction():.4f}, "
                         "the smallest rectangle with the unit's edge ratio")
    short = (total - math.sqrt(discriminant)) / 2 - edge
    best = None
    for offset in range(-20, 21):
        w = round(short / GRID + offset) * GRID
        exact = area / (w + edge) - edge
        for l in (math.floor(exact / GRID) * GRID, math.ceil(exact / GRID) * GRID):
            area_error = (w + edge) * (l + edge) / area - 1
            ratio_error = (1 / (w + edge) + 1 / (l + edge)) / ratio - 1
            cost = abs(area_error) + 0.04 * abs(ratio_error)
            if w >= 1.0 and abs(ratio_error) < 0.01 and (best is None or cost < best[0]):
                best = (cost, round(w, 3), round(l, 3))
    return best[1], best[2]


def draw(units, smallest=SMALLEST):
    """Whole units plus at most two equal pieces. A remainder below smallest is merged
    with one whole unit and split in two, so no piece is smaller than half a unit there."""
    whole = math.floor(units + 1e-9)
    rest = units - whole
    if rest < 1e-9:
        return Capacitor(whole)
    if rest >= smallest or whole == 0:
        return Capacitor(whole, 1, *piece_shape(rest))
    return Capacitor(whole - 1, 2, *piece_shape((1 + rest) / 2))


def out1_scale(coefficients):
    """Peak |o1| times A/B over the step and the sine, for any B, I = B/2."""
    k = coefficients
    trial = dict(D=1.0, G=k.kz * PASSBAND_GAIN, C=k.kp, B=1.0, I=PASSBAND_GAIN,
                 A=1.0, E=k.damping)
    return max(step_peaks(trial)[0], sine_peaks(trial)[0])


def design(coefficients=None, out1_peak=OUT1_PEAK, smallest=SMALLEST):
    """Draw every capacitor and return {role: Capacitor}.

    out1 scales as B/A, so its peak fixes A/B. B is the smallest even count that keeps
    A at least smallest, and G is smallest. D, C and E then follow from the drawn A, G,
    I and B, so the drawing grid costs only their own last digit.
    """
    k = coefficients or targets()
    a_over_b = out1_scale(k) / out1_peak
    b = 2 * math.ceil(smallest / a_over_b / 2)
    drawn = {"B": draw(b), "I": draw(b * PASSBAND_GAIN)}
    drawn["A"] = draw(a_over_b * b)
    drawn["G"] = draw(smallest)
    unit = unit_value()
    value = {role: cap.value() / unit for role, cap in drawn.items()}
    drawn["D"] = draw(value["A"] * value["G"] / (k.kz * value["I"]))
    value["D"] = drawn["D"].value() / unit
    drawn["C"] = draw(k.kp * value["B"] * value["D"] / value["A"])
    drawn["E"] = draw(k.damping * value["B"])
    return {role: drawn[role] for role in ROLES}


def values(drawn, corner="nominal"):
    return {role: cap.value(corner) for role, cap in drawn.items()}


# Table

def write_table(drawn, path=TABLE):
    unit = unit_value()
    with open(path, "w", newline="") as handle:
        handle.write("# Generated by python3 -m colnotch.calc, do not edit by hand. "
                     "Values at nominal cap, per side.\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(TABLE_FIELDS)
        for role, cap in drawn.items():
            for side in SIDES:
                writer.writerow([role, side, cap.units, UNIT_W, UNIT_L, cap.pieces,
                                 cap.piece_w, cap.piece_l, f"{cap.value() * 1e15:.4f}",
                                 f"{cap.value() / unit:.6f}"])


def read_table(path=TABLE):
    """{(role, side): Capacitor} from the capacitor table, checked field by field."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: cannot read the capacitor table ({error})") from None
    numbered = [(number, line) for number, line in enumerate(lines, start=1)
                if line.strip() and not line.startswith("#")]
    if not numbered:
        raise TableError(f"{path}: no header line")
    reader = csv.DictReader(line for _, line in numbered)
    missing = [field for field in TABLE_FIELDS if field not in (reader.fieldnames or [])]
    if missing:
        raise TableError(f"{path}: missing column(s) {', '.join(missing)}")

    table = {}
    for (number, _), row in zip(numbered[1:], reader):
        where = f"{path}: line {number}"
        key = (row["role"], row["side"])
        if key[0] not in ROLES or key[1] not in SIDES:
            raise TableError(f"{where}: unknown role or side {key}")
        if key in table:
            raise TableError(f"{where}: {key[0]} {key[1]} appears twice")
        try:
            cap = Capacitor(int(row["units"]), int(row["pieces"]),
                            float(row["piece_w_um"]), float(row["piece_l_um"]))
            unit_w, unit_l = float(row["unit_w_um"]), float(row["unit_l_um"])
            value = float(row["value_ff"]) * 1e-15
            fraction = float(row["value_units"])
        except (TypeError, ValueError):
            raise TableError(f"{where}: a field of {key[0]} {key[1]} is missing or "
                             "not a number") from None
        if not all(math.isfinite(field) for field in
                   (cap.piece_w, cap.piece_l, unit_w, unit_l, value, fraction)):
            raise TableError(f"{where}: a field of {key[0]} {key[1]} is not finite")
        if (unit_w, unit_l) != (UNIT_W, UNIT_L):
            raise TableError(f"{where}: unit {unit_w} x {unit_l} um is not the "
                             f"calculator's {UNIT_W} x {UNIT_L} um")
        if cap.units < 0 or cap.pieces not in (0, 1, 2):
            raise TableError(f"{where}: units or pieces out of range")
        if cap.pieces and min(cap.piece_w, cap.piece_l) < 1.0:
            raise TableError(f"{where}: piece {cap.piece_w} x {cap.piece_l} um is under "
                             "1 um wide")
        drawn = cap.value()
        if drawn <= 0 or abs(drawn - value) > 1e-5 * drawn:
            raise TableError(f"{where}: value_ff {value * 1e15:.4f} does not match the "
                             f"drawn size ({drawn * 1e15:.4f} fF)")
        if abs(fraction - drawn / unit_value()) > 1e-5 * fraction:
            raise TableError(f"{where}: value_units {fraction} does not match the "
                             f"drawn size ({drawn / unit_value():.6f} units)")
        table[key] = cap

    absent = [f"{role} {side}" for role in ROLES for side in SIDES
              if (role, side) not in table]
    if absent:
        raise TableError(f"{path}: no row for {', '.join(absent)}")
    return table


def table_values(table, side="p", corner="nominal"):
    """{role: F} of one side of a table from read_table, at a cap corner."""
    return {role: table[(role, side)].value(corner) for role in ROLES}


# Summary

def summary(drawn, strays=Strays()):
    lines = []
    unit = unit_value()
    nominal = values(drawn)
    target = targets()

    lines.append("capacitors per side (200 fF units)")
    for role, cap in drawn.items():
        piece = (f" + {cap.pieces} x {cap.piece_w} x {cap.piece_l} um"
                 if cap.pieces else "")
        lines.append(f"  {role}  {cap.value() / unit:10.4f}  {cap.units:4d} units{piece}")
    total = sum(nominal.values())
    lines.append(f"  total {total / unit:.1f} units a side, {2 * total * 1e12:.1f} pF")

    lines.append(f"targets  E/B {target.damping:.6e}  kp {target.kp:.6e}  "
                 f"kz {target.kz:.6e}")
    for corner in CAP_CORNERS:
        k = loop_coefficients(values(drawn, corner))
        lines.append(f"  cap {corner:8s} kz {k.kz / target.kz - 1:+.4%}  "
                     f"kp {k.kp / target.kp - 1:+.4%}  E/B {k.damping / target.damping - 1:+.4%}")

    f0, q = pole_frequency_q(ideal_poles(nominal))
    lines.append(f"poles {f0:.3f} Hz  Q {q:.5f}  (closed form, z = exp(sT))")
    for gain, label in ((math.inf, "A infinite"), (1000.0, "A 1000"),
                        (10 ** (66 / 20), "A 66 dB")):
        corner, quality = corner_q(nominal, gain, gain, strays)
        lines.append(f"  state matrix, {label:10s} {corner:.3f} Hz  Q {quality:.5f}")

    first, second = dummies()
    load1, load2 = node_loads(nominal, strays)
    lines.append(f"node switches {len(NODE1_SWITCHES)} + {first} dummy on s1, "
                 f"{len(NODE2_SWITCHES)} + {second} dummy on s2")
    lines.append(f"  load in units of its own feedback capacitor  s1 {load1:.4f} D  "
                 f"s2 {load2:.4f} B (I alone {nominal['I'] / nominal['B']:.4f} B)")
    for gain, label in ((1000.0, "A 1000"), (10 ** (66 / 20), "A 66 dB")):
        eps1, eps2 = node_errors(nominal, gain, gain, strays)
        lines.append(f"  {label:8s} eps1 {eps1:.4%}  eps2 {eps2:.4%}  "
                     f"Q error {q_error(nominal, gain, gain, strays):+.4%}  "
                     f"(node errors alone {q_error(nominal, gain, gain, strays, False):+.4%}, "
                     f"half difference {(eps2 - eps1) / 2:+.4%})")
    lines.append(f"  dQ/Q per 1/A {q_sensitivity(nominal, strays):+.3f}  "
                 f"(node errors alone {q_sensitivity(nominal, strays, False):+.3f})")
    unequal = Strays(strays.amplifier, strays.junction, strays.plate,
                     strays.switches1 + 1, strays.switches2)
    bought = q_error(nominal, 1000.0, 1000.0, strays) - q_error(nominal, 1000.0, 1000.0,
                                                                unequal)
    lines.append(f"  balance: one switch more on s1 moves Q by {-bought:+.2e} at A 1000")

    step = step_peaks(nominal)
    sine = sine_peaks(nominal)
    lines.append(f"step {STEP} V held {STEP_CYCLES} cycles  o1 {step[0]:.4f} V  "
                 f"o2 {step[1]:.4f} V ({step[2]:.4f} V within the cycle)")
    lines.append(f"sine {SINE_PP} Vpp {SINE_BAND[0]:g} Hz to {SINE_BAND[1]:g} Hz  "
                 f"o1 {sine[0]:.4f} V  o2 {sine[1]:.4f} V")
    return "\n".join(lines)


def main():
    drawn = design()
    write_table(drawn)
    print(summary(drawn))


if __name__ == "__main__":
    main()
