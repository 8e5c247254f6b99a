"""Octagonal spiral coil model"""

import math
from dataclasses import dataclass

import numpy as np

from mazecoil import process, shield as shield_model

# Metal network fit of "Study of the Equivalent Circuit of CMOS Spiral Inductor"
# (the thesis below), section 3.2.2, times (1 + D_in/D_out) R_dc or times Ls0
THESIS_RS0 = 1.33
THESIS_RS1 = 3.55
THESIS_LS1 = 1.19

# The equivalent circuit between the ports P1, P2 and SUB, by section: each
# element's name, its two nodes, the element value it takes from
# Coil.elements() and the share of that value. The SPICE subcircuit and the
# amplifier's model are both written from Coil.circuit, which is this list for
# a bare coil.
CIRCUIT = (
    ("lead at P1", (("RL1", "P1", "l1", "rlead", 0.5), ("LL1", "l1", "a", "llead", 0.5))),
    ("spiral series branch", (("RS0", "a", "s1", "rs0", 1.0), ("LS0", "s1", "s2", "ls0", 1.0),
                              ("RS1", "s2", "b", "rs1", 1.0), ("LS1", "s2", "b", "ls1", 1.0))),
    ("oxide and substrate at a", (("COX1", "a", "x1", "cox", 1.0), ("RSI1", "x1", "SUB", "rsi", 1.0),
                                  ("CSI1", "x1", "SUB", "csi", 1.0))),
    ("oxide and substrate at b", (("COX2", "b", "x2", "cox", 1.0), ("RSI2", "x2", "SUB", "rsi", 1.0),
                                  ("CSI2", "x2", "SUB", "csi", 1.0))),
    ("lead at P2", (("LL2", "b", "l2", "llead", 0.5), ("RL2", "l2", "P2", "rlead", 0.5))),
)

# With a shield, each port's shunt splits into the shield's oxide in series
# with twice R_shield, and the slots' oxide over the substrate under them
SHIELDED_CIRCUIT = CIRCUIT[:2] + (
    ("shield and slots at a", (("CSH1", "a", "h1", "cshield", 1.0), ("RSH1", "h1", "SUB", "rshield", 2.0),
                               ("COX1", "a", "x1", "cox", 1.0), ("RSI1", "x1", "SUB", "rsi", 1.0),
                               ("CSI1", "x1", "SUB", "csi", 1.0))),
    ("shield and slots at b", (("CSH2", "b", "h2", "cshield", 1.0), ("RSH2", "h2", "SUB", "rshield", 2.0),
                               ("COX2", "b", "x2", "cox", 1.0), ("RSI2", "x2", "SUB", "rsi", 1.0),
                               ("CSI2", "x2", "SUB", "csi", 1.0))),
) + CIRCUIT[4:]

# Element values in TopMetal2 (in proportion to its sheet resistance, with its
# temperature coefficient), in the substrate (in proportion to its resistivity)
# and in the shield (fixed, with the shield layer's temperature coefficient)
METAL_VALUES = ("rlead", "rs0", "rs1")
SUBSTRATE_VALUES = ("rsi",)
SHIELD_VALUES = ("rshield",)

# Gauss-Legendre points along each side for the mutual terms
QUADRATURE = 32

FIELDS = (
    "turns",
    "width",
    "spacing",
    "inner_diameter",
    "ground_distance",
    "lead_length",
    "lead_width",
)


@dataclass(frozen=True)
class Geometry:
    """Drawn dimensions of one coil, lengths in um."""

    name: str
    turns: float
    width: float
    spacing: float
    inner_diameter: float
    ground_distance: float
    lead_length: float
    lead_width: float
    shield: shield_model.Shield | None = None
    centre: tuple[float, float] | None = None
    orientation: str | None = None
    ports: tuple[str, str] | None = None

    @property
    def pitch(self):
        return self.width + self.spacing

    @property
    def outer_diameter(self):
        return self.inner_diameter + 2 * self.turns * self.width + 2 * (self.turns - 1) * self.spacing

    @property
    def sides(self):
        return int(round(8 * self.turns))


def skin_depth(frequency, conductivity, permeability=process.MU0):
    """Skin depth in m for a frequency in Hz and a conductivity in S/m."""
    return 1.0 / np.sqrt(np.pi * np.asarray(frequency) * permeability * conductivity)


def step_height(geometry):
    """Height in um at which the first turn-closing step leaves its flat.

    Each step drops half a pitch below the one before, so that neighbouring
    45-degree jogs stay a pitch apart. The height is the middle of the range
    in which every step fits on its flats, or None where no height fits.
    """
    tangent = math.tan(math.pi / 8)
    steps = math.ceil(geometry.turns) - 1
    first = geometry.inner_diameter / 2 + geometry.width / 2
    low = -first * tangent + max(steps - 1, 0) * geometry.pitch * (0.5 - tangent)
    high = (first + geometry.pitch) * tangent - geometry.pitch
    if steps == 0:
        return 0.0
    return (low + high) / 2 if low <= high else None


def outline(geometry):
    """Centre-line vertices of the drawn spiral in um, from the inner end outward.

    Every turn is a regular octagon whose flats sit one pitch outside the turn
    before, and the last turn stays on its own octagon, so the outer flats span
    D_out. A turn closes on its 0-degree flat with a 45-degree jog of one pitch
    between two vertical runs, since the kit allows no other angle on
    TopMetal2 (rule TM2 angle, 0, 45 and 90 degrees only).
    """
    last_turn = math.ceil(geometry.turns) - 1
    first = geometry.inner_diameter / 2 + geometry.width / 2
    height = step_height(geometry)
    points = []
    for index in range(geometry.sides + 1):
        turn = min(index // 8, last_turn)
        apothem = first + geometry.pitch * turn
        if index and turn > min((index - 1) // 8, last_turn):
            # Step out from the turn before
            low = height - (turn - 1) * geometry.pitch / 2
            points += [(apothem - geometry.pitch, low), (apothem, low + geometry.pitch)]
        angle = math.pi / 8 + index * math.pi / 4
        radius = apothem / math.cos(math.pi / 8)
        points.append((radius * math.cos(angle), radius * math.sin(angle)))

    # End a whole last turn below the step that opened it, half a width under
    # the jog's start, so that it keeps one spacing clear of the jog
    if geometry.sides % 8 == 0 and last_turn > 0:
        points[-1] = (points[-1][0], height - (last_turn - 1) * geometry.pitch / 2 - geometry.width / 2)
    return np.array(points)


def wire_length(geometry):
    """Length of the spiral's centre line in m."""
    vertices = outline(geometry)
    return float(np.sum(np.hypot(*np.diff(vertices, axis=0).T))) * 1e-6


def _parallel_mutual(length, distance):
    # Mutual inductance of two parallel filaments of equal length, over mu0/2pi
    ratio = length / distance
    return length * (math.asinh(ratio) - math.sqrt(1 + 1 / ratio**2) + 1 / ratio)


def _bar_self(length, width, thickness):
    # Self inductance of a straight rectangular bar, over mu0/2pi
    return length * (math.log(2 * length / (width + thickness)) + 0.5 + (width + thickness) / (3 * length))


def _touching_mutual(first, second):
    # Grover's closed form for two filaments that meet end to start, over mu0/2pi
    l = np.linalg.norm(first[1] - first[0])
    m = np.linalg.norm(second[1] - second[0])
    far = np.linalg.norm(second[1] - first[0])
    cosine = np.dot(first[1] - first[0], second[1] - second[0]) / (l * m)
    return cosine * (l * math.atanh(m / (l + far)) + m * math.atanh(l / (m + far)))


def quadrature_rule(pieces=1):
    """Gauss-Legendre fractions and weights along a span of unit length cut
    into equal pieces, QUADRATURE points on each piece."""
    nodes, weights = np.polynomial.legendre.leggauss(QUADRATURE)
    fraction = (nodes + 1) / 2
    weights = weights / 2
    offsets = np.arange(pieces)[:, None]
    return ((offsets + fraction) / pieces).ravel(), np.tile(weights / pieces, pieces)


def filament_mutual(first, second, first_rule, second_rule):
    """Neumann integral of two straight filaments, each (start, direction), over mu0/2pi.

    The filaments may be 2-D or 3-D but must not touch. Starts and directions
    may also be stacks of filaments, shape (..., dimension), paired one to one,
    which gives one integral for each pair.
    """
    (first_start, first_direction), (second_start, second_direction) = first, second
    (first_fraction, first_weights), (second_fraction, second_weights) = first_rule, second_rule
    first_points = first_start[..., None, :] + first_fraction[:, None] * first_direction[..., None, :]
    second_points = second_start[..., None, :] + second_fraction[:, None] * second_direction[..., None, :]
    distance = np.linalg.norm(first_points[..., :, None, :] - second_points[..., None, :, :], axis=-1)
    integral = np.sum(first_weights[:, None] * second_weights[None, :] / distance, axis=(-2, -1))
    return np.sum(first_direction * second_direction, axis=-1) * integral / 2


def side_inductances(geometry):
    """Self terms and the summed M+ and M- terms of the drawn sides, in H.

    Every side is a straight bar (the bar formula of the thesis, section 2.1.2,
    with its factor 2 in the logarithm as the square's -0.2 needs). Every other
    side couples as a centre-line filament, by the Neumann integral or, where
    two sides meet, by Grover's closed form. M+ collects
    the pairs whose currents run within 90 degrees of each other and M- the
    pairs that run against each other.
    """
    vertices = outline(geometry) * 1e-6
    starts, ends = vertices[:-1], vertices[1:]
    directions = ends - starts
    lengths = np.hypot(*directions.T)
    width = geometry.width * 1e-6
    count = len(lengths)

    self_term = sum(_bar_self(length, width, process.TM2_THICKNESS) for length in lengths)

    rule = quadrature_rule()
    plus = minus = 0.0
    for i in range(count):
        for j in range(i + 1, count):
            if j == i + 1:
                mutual = _touching_mutual((starts[i], ends[i]), (starts[j], ends[j]))
            else:
                mutual = filament_mutual((starts[i], directions[i]), (starts[j], directions[j]), rule, rule)
            if mutual > 0:
                plus += 2 * mutual
            else:
                minus -= 2 * mutual

    scale = process.MU0 / (2 * math.pi)
    return scale * self_term, scale * plus, scale * minus


def dc_inductance(geometry):
    """Ls0 in H: L_self + M+ - M- of the thesis, section 2.1.2, for the octagon itself.

    The thesis maps an octagon onto a square of 1.21 times its wire length. That
    square is the one around the octagon, so Ls0 reads about 8 % high. Its
    closed forms also average all turns into one, which overstates dense coils.
    Here the same three terms are summed over the drawn octagon's own sides.
    """
    self_term, plus, minus = side_inductances(geometry)
    return self_term + plus - minus


def lead_inductance(geometry):
    """Loop inductance in H of the two leads, parallel strips carrying opposite
    currents, one coil spacing apart."""
    length = geometry.lead_length * 1e-6
    width = geometry.lead_width * 1e-6
    distance = (geometry.lead_width + geometry.spacing) * 1e-6
    loop = 2 * (_bar_self(length, width, process.TM2_THICKNESS) - _parallel_mutual(length, distance))
    return process.MU0 / (2 * math.pi) * loop


class Coil:
    """Frequency-independent pi model of one octagonal spiral on TopMetal2.

    Between P1 and P2 the series path is: half the lead pair, the spiral's
    series branch Rs0 + jwLs0 + (Rs1 || jwLs1), and the other half of the lead
    pair. At each end of the spiral a shunt Cox/2 then (Rsi || Csi) goes to SUB.
    Cox uses the area D_out^2 - D_in^2 (thesis, section 3.3). Rsi and Csi take
    the depth D_ground + w_eff/2 with w_eff = D_out - D_in (section 3.4), capped
    at the substrate thickness.

    The thesis (section 3.2.2) fits skin and proximity effect as
    A || (B + jwC) with A = 1.33k R_dc, B = 3.55k R_dc, C = 1.19 Ls0 and
    k = 1 + D_in/D_out. Expanding, that equals AB/(A+B) in series with
    A^2/(A+B) || jwC A^2/(A+B)^2. Scaling the whole network by R_dc (A+B)/(AB),
    so that its DC value is R_dc, gives Rs0 = R_dc, Rs1 = (A/B) R_dc = 0.375 R_dc
    and Ls1 = C A R_dc/(B (A+B)) = 0.0914 Ls0/k.

    With a patterned ground shield, the strips take their share of the area
    through the thinner oxide to the shield layer, C_shield in series with
    R_shield (half and twice that at each port), and only the slots keep Cox,
    Rsi and Csi, each over the slots' share at the same depth.

    The underpass to the inner end and the oxide capacitance of the leads are
    not modelled.
    """

    def __init__(self, geometry):
        self.geometry = geometry
        outer = geometry.outer_diameter * 1e-6
        inner = geometry.inner_diameter * 1e-6

        # Metal
        self.length = wire_length(geometry)
        self.squares = self.length / (geometry.width * 1e-6)
        self.ls0 = dc_inductance(geometry)
        self.k = 1 + inner / outer
        self.rs1_ratio = THESIS_RS0 / THESIS_RS1
        self.ls1 = THESIS_LS1 * THESIS_RS0 / (THESIS_RS1 * (THESIS_RS0 + THESIS_RS1) * self.k) * self.ls0

        # Leads
        self.lead_squares = 2 * geometry.lead_length / geometry.lead_width
        self.lead_inductance = lead_inductance(geometry)

        # Oxide and substrate, per port, under the slots only when shielded
        shield = geometry.shield
        self.area = outer**2 - inner**2
        self.slot_share = 1.0 if shield is None else 1 - shield.strip_share
        open_area = self.area * self.slot_share
        self.cox = process.EPS0 * process.OXIDE_EPS_R * open_area / process.OXIDE_THICKNESS / 2
        unlimited = (geometry.ground_distance * 1e-6) + (outer - inner) / 2
        self.depth = min(unlimited, process.SUBSTRATE_THICKNESS)
        self.depth_capped = unlimited > process.SUBSTRATE_THICKNESS
        self.rsi_per_rho = 2 * self.depth / open_area
        self.csi = process.EPS0 * process.SILICON_EPS_R * open_area / (2 * self.depth)

        # Shield, whole C_shield and the parts of R_shield at 27 C
        self.shield_capacitance = 0.0 if shield is None else shield_model.capacitance(geometry)
        self.shield_parts = {} if shield is None else shield_model.resistance(geometry)
        self.shield_resistance = sum(self.shield_parts.values())

    @property
    def circuit(self):
        """Sections of the equivalent circuit, as CIRCUIT lists them."""
        return CIRCUIT if self.geometry.shield is None else SHIELDED_CIRCUIT

    # Element values at a corner
    def elements(self, tm2_rsheet=process.TM2_RSHEET_TYPICAL, sub_rho=process.SUB_RHO_TYPICAL,
                 temperature=process.TNOM):
        heat = 1 + process.TM2_TC1 * (temperature - process.TNOM)
        rdc = tm2_rsheet * self.squares * heat
        values = {
            "rs0": rdc,
            "ls0": self.ls0,
            "rs1": self.rs1_ratio * rdc,
            "ls1": self.ls1,
            "rlead": tm2_rsheet * self.lead_squares * heat,
            "llead": self.lead_inductance,
            "cox": self.cox,
            "rsi": sub_rho * self.rsi_per_rho,
            "csi": self.csi,
        }
        if self.geometry.shield is not None:
            shield_heat = 1 + self.geometry.shield.material.tc1 * (temperature - process.TNOM)
            values["cshield"] = self.shield_capacitance / 2
            values["rshield"] = self.shield_resistance * shield_heat
        return values

    def capacitance_to_sub(self):
        """Whole capacitance from the winding to SUB at low frequency, in F."""
        return 2 * self.cox + self.shield_capacitance

    def dc_resistance(self, tm2_rsheet=process.TM2_RSHEET_TYPICAL, temperature=process.TNOM, leads=True):
        values = self.elements(tm2_rsheet, temperature=temperature)
        return values["rs0"] + (values["rlead"] if leads else 0.0)

    def series_impedance(self, frequency, tm2_rsheet=process.TM2_RSHEET_TYPICAL, temperature=process.TNOM):
        """Spiral series branch Rs0 + jwLs0 + (Rs1 || jwLs1), leads excluded."""
        values = self.elements(tm2_rsheet, temperature=temperature)
        jw = 2j * np.pi * np.asarray(frequency, dtype=float)
        skin = values["rs1"] * jw * values["ls1"] / (values["rs1"] + jw * values["ls1"])
        return values["rs0"] + jw * values["ls0"] + skin

    def abcd(self, frequency, tm2_rsheet=process.TM2_RSHEET_TYPICAL, sub_rho=process.SUB_RHO_TYPICAL,
             temperature=process.TNOM):
        """Chain matrix P1 to P2 with SUB grounded, shape (..., 2, 2)."""
        values = self.elements(tm2_rsheet, sub_rho, temperature)
        frequency = np.asarray(frequency, dtype=float)
        jw = 2j * np.pi * frequency

        series = self.series_impedance(frequency, tm2_rsheet, temperature)
        lead = (values["rlead"] + jw * values["llead"]) / 2
        substrate = 1 / values["rsi"] + jw * values["csi"]
        shunt = 1 / (1 / (jw * values["cox"]) + 1 / substrate)
        if "cshield" in values:
            shunt = shunt + 1 / (1 / (jw * values["cshield"]) + 2 * values["rshield"])

        def series_matrix(impedance):
            matrix = np.zeros(np.shape(frequency) + (2, 2), dtype=complex)
            matrix[..., 0, 0] = 1
            matrix[..., 0, 1] = impedance
            matrix[..., 1, 1] = 1
            return matrix

        def shunt_matrix(admittance):
            matrix = np.zeros(np.shape(frequency) + (2, 2), dtype=complex)
            matrix[..., 0, 0] = 1
            matrix[..., 1, 0] = admittance
            matrix[..., 1, 1] = 1
            return matrix

        chain = series_matrix(lead)
        for stage in (shunt_matrix(shunt), series_matrix(series), shunt_matrix(shunt), series_matrix(lead)):
            chain = chain @ stage
        return chain

    def y_parameters(self, frequency, tm2_rsheet=process.TM2_RSHEET_TYPICAL, sub_rho=process.SUB_RHO_TYPICAL,
                     temperature=process.TNOM):
        """Two-port Y matrix (P1, P2) with SUB grounded, shape (..., 2, 2)."""
        chain = self.abcd(frequency, tm2_rsheet, sub_rho, temperature)
        a, b, c, d = chain[..., 0, 0], chain[..., 0, 1], chain[..., 1, 0], chain[..., 1, 1]
        determinant = a * d - b * c
        y = np.empty_like(chain)
        y[..., 0, 0] = d / b
        y[..., 0, 1] = -determinant / b
        y[..., 1, 0] = -1 / b
        y[..., 1, 1] = a / b
        return y

    def quality_factor(self, frequency, tm2_rsheet=process.TM2_RSHEET_TYPICAL, sub_rho=process.SUB_RHO_TYPICAL,
                       temperature=process.TNOM):
        """Q = -Im(Y11)/Re(Y11) with P2 and SUB grounded, as in "Impact of Si-Based
        RF IC Spiral Inductor's Turns on Quality Factor", section 3.1."""
        y11 = self.y_parameters(frequency, tm2_rsheet, sub_rho, temperature)[..., 0, 0]
        return -y11.imag / y11.real

    def inductance(self, frequency, tm2_rsheet=process.TM2_RSHEET_TYPICAL, sub_rho=process.SUB_RHO_TYPICAL,
                   temperature=process.TNOM):
        """L = Im(-1/Y21)/w, leads included."""
        y21 = self.y_parameters(frequency, tm2_rsheet, sub_rho, temperature)[..., 1, 0]
        return (-1 / y21).imag / (2 * np.pi * np.asarray(frequency, dtype=float))

    def peak_q(self, tm2_rsheet=process.TM2_RSHEET_TYPICAL, sub_rho=process.SUB_RHO_TYPICAL,
               temperature=process.TNOM, low=1e8, high=3e10):
        """Largest Q and its frequency in Hz, from a log grid and a golden-section refinement."""
        grid = np.geomspace(low, high, 401)
        q = self.quality_factor(grid, tm2_rsheet, sub_rho, temperature)
        best = int(np.argmax(q))
        left = math.log(grid[max(best - 1, 0)])
        right = math.log(grid[min(best + 1, len(grid) - 1)])

        # Refine in log frequency, fixed count
        golden = (math.sqrt(5) - 1) / 2
        for _ in range(60):
            inner_left = right - golden * (right - left)
            inner_right = left + golden * (right - left)
            q_left = self.quality_factor(math.exp(inner_left), tm2_rsheet, sub_rho, temperature)
            q_right = self.quality_factor(math.exp(inner_right), tm2_rsheet, sub_rho, temperature)
            if q_left < q_right:
                left = inner_left
            else:
                right = inner_right
        frequency = math.exp((left + right) / 2)
        return float(self.quality_factor(frequency, tm2_rsheet, sub_rho, temperature)), frequency

    def self_resonance(self, tm2_rsheet=process.TM2_RSHEET_TYPICAL, sub_rho=process.SUB_RHO_TYPICAL,
                       temperature=process.TNOM, low=1e8, high=1e12):
        """Lowest frequency in Hz where Q crosses zero, or None below high."""
        grid = np.geomspace(low, high, 801)
        q = self.quality_factor(grid, tm2_rsheet, sub_rho, temperature)
        below = np.flatnonzero(q <= 0)
        if len(below) == 0:
            return None
        crossing = int(below[0])
        if crossing == 0:
            return float(grid[0])
        left, right = math.log(grid[crossing - 1]), math.log(grid[crossing])

        # Bisect in log frequency, fixed count
        for _ in range(60):
            middle = (left + right) / 2
            if self.quality_factor(math.exp(middle), tm2_rsheet, sub_rho, temperature) > 0:
                left = middle
            else:
                right = middle
        return math.exp((left + right) / 2)
