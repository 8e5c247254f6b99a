"""Block simulations at the corner"""

from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

import numpy as np

from lnamodel import spice

TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTORS = ("rppd", "rsil")
PASSIVES = RESISTORS + ("cap_cmim", "cparasitic")

# Taylor grid: five points a side, fitted to fourth order so that the third
# order terms are not biased by the fourth
STEP = 0.02
POINTS = (-2, -1, 0, 1, 2)
ANALYSIS_FREQUENCY = 2.44e9
SOURCE_OHMS = 50.0
LOAD_OHMS = 50.0
COILS = ("coils/coils_coupled.spice", "coils/vss_return.spice")


@dataclass
class Transistor:
    """One device as the extracted netlist holds it: its fingers, each an ng=1 instance."""
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    fingers: list = field(default_factory=list)

    @property
    def terminals(self):
        return (self.drain, self.gate, self.source, self.bulk)


def amplifier(header, netlist, root, supply="{vdd}", low_gain=False):
    """Deck lines of the amplifier on its board, fed from net source through 50 ohm into RFIN and loaded by 50 ohm.

    The core is the extracted netlist, and the coils and the VSS return are the
    calculator's subcircuits, as in the sparam bench. In low gain the board
    holds LOWGAIN high.
    """
    root = Path(root).resolve()
    lines = [f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}"]
    lines += [f".include {root / part}" for part in COILS]
    lines += [
        f".include {root / 'netlist/lna.spice'}",
        f".include {root / 'benches/board.spice'}",
        f".param lowgain={int(low_gain)}",
        f"vsupply supply 0 {supply}",
        "xboard supply vdd vddo vss vsso ibias en lowgain board",
        "xdut rfin rfout ibias vdd vddo vss vsso en lowgain lna",
        f"rsource source rfin {SOURCE_OHMS:g}",
        f"rload rfout 0 {LOAD_OHMS:g}",
    ]
    return lines


def transistors(elements):
    """Group the extracted fingers into devices by their nets."""
    groups = {}
    for element in elements:
        if element.kind not in TRANSISTORS:
            continue
        drain, gate, source, bulk = element.nodes
        if drain == gate == source == bulk:
            continue
        key = (element.kind, frozenset((drain, source)), gate, bulk)
        if key not in groups:
            groups[key] = Transistor("", element.kind, drain, gate, source, bulk)
        groups[key].fingers.append(element)
    return list(groups.values())


def orient(device, voltages):
    """Name the drain: the higher diffusion of an NMOS, the lower of a PMOS."""
    high, low = sorted((device.drain, device.source), key=lambda node: voltages[node], reverse=True)
    if device.kind == "sg13_lv_pmos":
        high, low = low, high
    device.drain, device.source = high, low


# Operating point
def operating_point(folder, header, netlist, root, nodes, low_gain=False):
    """Node voltages from a transient: the supply ramps through its bond wire, then settles."""
    probes = sorted(nodes - {"0"})
    lines = ["* operating point of the amplifier",
             *amplifier(header, netlist, root, "pwl(0 0 1u {vdd})", low_gain),
             "vsource source 0 dc 0",
             ".control",
             "set num_threads=1",
             "option method=gear",
             "tran 1n 5u"]
    for index, node in enumerate(probes):
        lines.append(f"meas tran node{index} avg v({node}) from=4u to=5u")
        lines.append(f'echo "node{index} = $&node{index}"')
    lines += [".endc", ".end"]
    log = spice.run("operating point", folder, "\n".join(lines) + "\n")
    values = spice.read_figures("operating point", log, [f"node{i}" for i in range(len(probes))])
    voltages = {node: values[f"node{i}"] for i, node in enumerate(probes)}
    voltages["0"] = 0.0
    return voltages


# Transistor replicas
def _replica_lines(devices, voltages):
    lines = ["voffd offd 0 dc 0", "voffg offg 0 dc 0", "voffs offs 0 dc 0", "voffb offb 0 dc 0"]
    for k, device in enumerate(devices):
        for terminal, node in zip("dgsb", device.terminals):
            lines.append(f"v{terminal}{k} {terminal}{k} {terminal}n{k} dc {voltages[node]:.9g}")
            lines.append(f"e{terminal}{k} {terminal}n{k} 0 off{terminal} 0 1")
        for i, finger in enumerate(device.fingers):
            drain, _, source, _ = finger.nodes
            pins = [f"d{k}" if drain == device.drain else f"s{k}", f"g{k}",
                    f"d{k}" if source == device.drain else f"s{k}", f"b{k}"]
            lines.append(f"x{k}f{i} {' '.join(pins)} {finger.kind} {finger.text}")
    return lines


def replicas(folder, header, devices, voltages):
    """Drain current over a grid about the operating point, and the capacitance matrix.

    Every replica hangs on the same four offset sources, so one DC sweep and
    four AC runs serve every device.
    """
    block = "replicas"
    lines = ["* transistor replicas at the operating point", f".include {header}",
             *_replica_lines(devices, voltages), ".control", "set num_threads=1"]
    currents = " ".join(f"i(vd{k})" for k in range(len(devices)))
    low, high = POINTS[0] * STEP, POINTS[-1] * STEP
    for index, offset in enumerate(POINTS):
        lines += [f"alter voffb dc = {offset * STEP:.6g}",
                  f"dc voffg {low:.6g} {high:.6g} {STEP:.6g} voffd {low:.6g} {high:.6g} {STEP:.6g}",
                  f"wrdata dc{index}.txt {currents}"]
    lines.append("alter voffb dc = 0")
    everything = " ".join(f"i(v{t}{k})" for k in range(len(devices)) for t in "dgsb")
    for terminal in "dgsb":
        lines += [f"alter @voff{terminal}[acmag] = 1",
                  f"ac lin 1 {ANALYSIS_FREQUENCY:g} {ANALYSIS_FREQUENCY:g}",
                  f"wrdata ac{terminal}.txt {everything}",
                  f"alter @voff{terminal}[acmag] = 0"]
    lines += [".endc", ".end"]
    spice.run(block, folder, "\n".join(lines) + "\n")

    # Fit each device's drain current to fourth order in (v_gs, v_ds, v_bs)
    grid = len(POINTS)
    samples = []
    for index, offset in enumerate(POINTS):
        table = spice.read_table(block, Path(folder) / f"dc{index}.txt", 2 * len(devices))
        if table.shape[0] != grid * grid:
            raise spice.BlockError(block, f"dc{index}.txt holds {table.shape[0]} points, {grid * grid} expected")
        samples.append(table[:, 1::2])
    coordinates = [(g * STEP, d * STEP, b * STEP) for b in POINTS for d in POINTS for g in POINTS]
    drain_current = -np.concatenate(samples)
    fits = [taylor(coordinates, drain_current[:, k]) for k in range(len(devices))]

    # Capacitance matrix, C_ij = Im(Y_ij)/w with Y_ij the current into terminal i per volt on j
    omega = 2 * np.pi * ANALYSIS_FREQUENCY
    capacitances = [np.zeros((4, 4)) for _ in devices]
    for j, terminal in enumerate("dgsb"):
        table = spice.read_table(block, Path(folder) / f"ac{terminal}.txt", 3 * 4 * len(devices))[0]
        for k in range(len(devices)):
            for i in range(4):
                column = 3 * (4 * k + i)
                current = -(table[column + 1] + 1j * table[column + 2])
                capacitances[k][i, j] = current.imag / omega
    return fits, capacitances


def monomials(order):
    """Exponents (a, b, c) of v_gs^a v_ds^b v_bs^c up to the given order, by rising order."""
    return [powers for total in range(order + 1)
            for powers in product(range(total + 1), repeat=3) if sum(powers) == total]


def taylor(coordinates, current, order=4):
    """Taylor coefficients {(a, b, c): K} of the drain current, kept to third order (K_000 is I_D)."""
    terms = monomials(order)
    points = np.asarray(coordinates) / STEP
    basis = np.stack([np.prod(points ** np.array(p), axis=1) for p in terms], axis=1)
    solution, *_ = np.linalg.lstsq(basis, current, rcond=None)
    return {p: solution[i] / STEP ** sum(p) for i, p in enumerate(terms) if sum(p) <= 3}


def channel_noise(folder, header, devices, voltages):
    """Drain current noise density of each replica, A^2/Hz, terminals held at AC ground."""
    block = "replica noise"
    lines = ["* channel noise of the transistor replicas", f".include {header}",
             *_replica_lines(devices, voltages)]
    for k in range(len(devices)):
        lines.append(f"h{k} sense{k} 0 vd{k} 1")
        lines.append(f"rsense{k} sense{k} 0 1g noisy=0")
    lines += [".control", "set num_threads=1", "alter @voffg[acmag] = 1"]
    for k in range(len(devices)):
        lines += [f"noise v(sense{k}) voffg lin 1 {ANALYSIS_FREQUENCY:g} {ANALYSIS_FREQUENCY:g}",
                  f"let density{k} = onoise_spectrum^2",
                  f'echo "density{k} = $&density{k}"']
    lines += [".endc", ".end"]
    log = spice.run(block, folder, "\n".join(lines) + "\n")
    values = spice.read_figures(block, log, [f"density{k}" for k in range(len(devices))])
    return [values[f"density{k}"] for k in range(len(devices))]


# Passives
def passives(folder, header, elements, voltages):
    """Small-signal values of the kit's resistors and capacitors at their bias.

    rppd and rsil are R between their ends with a capacitance from each end to the body;
    cap_cmim a series resistance and C; cparasitic a C.
    """
    block = "passives"
    chosen = [element for element in elements if element.kind in PASSIVES]
    lines = ["* kit passives at the operating point", f".include {header}"]
    for k, element in enumerate(chosen):
        for t, node in enumerate(element.nodes):
            lines.append(f"v{k}t{t} p{k}t{t} 0 dc {voltages[node]:.9g}")
        pins = " ".join(f"p{k}t{t}" for t in range(len(element.nodes)))
        lines.append(f"x{k} {pins} {element.kind} {element.text}")
    probes = " ".join(f"i(v{k}t{t})" for k, element in enumerate(chosen) for t in range(len(element.nodes)))
    count = sum(len(element.nodes) for element in chosen)
    lines += [".control", "set num_threads=1"]
    for end in (0, 1):
        sources = [f"v{k}t{end}" for k in range(len(chosen))]
        lines += [f"alter @{source}[acmag] = 1" for source in sources]
        lines += [f"ac lin 1 {ANALYSIS_FREQUENCY:g} {ANALYSIS_FREQUENCY:g}", f"wrdata end{end}.txt {probes}"]
        lines += [f"alter @{source}[acmag] = 0" for source in sources]
    lines += [".endc", ".end"]
    spice.run(block, folder, "\n".join(lines) + "\n")

    omega = 2 * np.pi * ANALYSIS_FREQUENCY
    rows = [spice.read_table(block, Path(folder) / f"end{end}.txt", 3 * count)[0] for end in (0, 1)]
    values = {}
    column = 0
    for element in chosen:
        admittance = []
        for end in (0, 1):
            row = rows[end]
            admittance.append([-(row[3 * (column + t) + 1] + 1j * row[3 * (column + t) + 2])
                               for t in range(len(element.nodes))])
        column += len(element.nodes)
        (y11, y21, *_), (y12, y22, *_) = admittance
        if element.kind in RESISTORS:
            values[element.name] = {"r": -1 / y21.real, "c1": y11.imag / omega - (-y21).imag / omega,
                                    "c2": y22.imag / omega - (-y12).imag / omega}
        elif element.kind == "cap_cmim":
            impedance = 1 / y11
            values[element.name] = {"r": impedance.real, "c": -1 / (omega * impedance.imag)}
        else:
            values[element.name] = {"c": y11.imag / omega}
    return values
