"""The amplifier's small-signal circuit at one corner"""

from dataclasses import dataclass

import numpy as np

from lnamodel import blocks, circuit, nodal
from mazecoil import coupling, process, strap
from mazecoil.coilfile import load as load_coils
from mazecoil.emit import COUPLED, coupled_ports
from mazecoil.spiral import Coil

PORTS = ("rfin", "rfout")
KELVIN = 273.15

# Devices by the core's net on their gate, as the extracted netlist names it
SWITCH_GATE = "lgb"
DEVICE_NAMES = {"xinput_gate": "m1", "xbuffer_gate": "m5", "vb6": "m6", SWITCH_GATE: "mlg"}
CASCODE_DRAIN = "tank"
STAGES = {"input": ("m1", "m2"), "follower": ("m5", "m6")}

# In low gain the switch conducts in triode with the tank's swing across it
LOW_GAIN_STAGES = {**STAGES, "switch": ("mlg",)}


@dataclass
class Corner:
    name: str
    vdd: float
    temperature: float
    tm2_rsheet: float
    sub_rho: float

    @property
    def kelvin(self):
        return self.temperature + KELVIN


def read_circuit(netlist, root):
    """Flat elements of the sparam bench's circuit with the extracted core."""
    subcircuits, parameters = {}, {}
    for path in (netlist, root / "netlist/lna.spice", root / "benches/board.spice"):
        circuit.read(path.read_text(), subcircuits, parameters)
    top = circuit.read((root / "benches/sparam.sp").read_text(), {}, {}, deck=True)
    return circuit.flatten(top, subcircuits, parameters)


def device_name(device):
    local = device.gate.rsplit(".", 1)[-1]
    if local in DEVICE_NAMES:
        return DEVICE_NAMES[local]
    if device.drain.endswith(CASCODE_DRAIN) and local == "vdd":
        return "m2"
    return "bias " + "/".join(node.rsplit(".", 1)[-1] for node in device.terminals[:3])


@dataclass
class Transistor:
    """Small-signal and Taylor values of one device at the corner."""
    name: str
    nodes: tuple
    taylor: dict
    capacitance: np.ndarray
    drain_noise: float

    @property
    def current(self):
        return self.taylor[(0, 0, 0)]

    @property
    def gm(self):
        return self.taylor[(1, 0, 0)]

    @property
    def gds(self):
        return self.taylor[(0, 1, 0)]

    @property
    def gmb(self):
        return self.taylor[(0, 0, 1)]

    def conductance(self):
        """Terminal conductances (d, g, s, b) of i_d = gm v_gs + gds v_ds + gmb v_bs."""
        row = np.array([self.gds, self.gm, -(self.gm + self.gds + self.gmb), self.gmb])
        return np.array([row, np.zeros(4), -row, np.zeros(4)])


def nets(element):
    """Local names of an element's first two nets, for labels."""
    return "/".join(node.rsplit(".", 1)[-1] for node in element.nodes[:2])


def add_element(network, kind, first, second, value, corner, label):
    """One R, L or C of a coil or strap subcircuit, by its SPICE letter; an L returns its branch."""
    if kind == "r":
        network.resistor(first, second, value, corner.kelvin, label)
    elif kind == "l":
        return network.inductor(first, second, value)
    else:
        network.capacitor(first, second, value)
    return None


def add_coil(network, element, coil, corner, ports=None, prefix=None):
    """The calculator's equivalent circuit of the coil at the corner, as its subcircuit holds it.

    ports maps P1, P2 and SUB to nets, by default the instance's own nodes,
    and the coil's inner nodes take the prefix, by default the instance's
    name. Returns the branch of each inductor by its element name.
    """
    values = coil.elements(corner.tm2_rsheet, corner.sub_rho, corner.temperature)
    ports = ports or dict(zip(("P1", "P2", "SUB"), element.nodes))
    prefix = prefix or f"{element.name}."
    node = lambda name: ports.get(name, prefix + name)
    inductors = {}
    for _, branches in coil.circuit:
        for name, first, second, key, share in branches:
            branch = add_element(network, name[0].lower(), node(first), node(second), values[key] * share, corner,
                                 coil.geometry.name)
            if branch is not None:
                inductors[name] = branch
    return inductors


def add_coupled_coils(network, element, coils, corner):
    """Every coil of the coupled subcircuit on its ports, then the mutual inductance of each pair.

    M comes from the placed windings, so it is the same at every corner.
    """
    ports = coupled_ports(list(coils))
    if len(element.nodes) != len(ports):
        raise circuit.NetlistError(f"{element.name}: {len(element.nodes)} nodes for {COUPLED}'s {len(ports)} ports")
    nodes = dict(zip(ports, element.nodes))
    inductors = {}
    for name, coil in coils.items():
        own = {"P1": nodes[f"{name}_p1"], "P2": nodes[f"{name}_p2"], "SUB": nodes["SUB"]}
        inductors[name] = add_coil(network, element, coil, corner, own, f"{element.name}.{name}_")
    for pair in coupling.pairs(list(coils.values())):
        network.mutual(inductors[pair.first]["LS0"], inductors[pair.second]["LS0"], pair.mutual)


def add_strap(network, element, pieces, corner):
    """TopMetal2 bars in series, each its resistance and partial self inductance."""
    heat = 1 + process.TM2_TC1 * (corner.temperature - process.TNOM)
    ports = dict(zip(("P1", "P2"), element.nodes))
    node = lambda name: ports.get(name, f"{element.name}.{name}")
    for _, _, _, (_, first, middle, squares), (_, _, end, inductance) in strap.elements(pieces):
        add_element(network, "r", node(first), node(middle), corner.tm2_rsheet * squares * heat, corner,
                    element.kind)
        add_element(network, "l", node(middle), node(end), inductance, corner, element.kind)


def build(elements, transistors, passives, corner, root):
    """Network of every element of the bench's circuit at RF."""
    network = nodal.Network()
    coils = {geometry.name: Coil(geometry) for geometry in load_coils(root / "coils/coils.toml")}
    straps = strap.load(root / "coils/straps.toml")
    temperature = corner.kelvin
    for element in elements:
        kind = element.kind
        a, b = element.nodes[:2]
        if kind == "r":
            network.resistor(a, b, element.value, temperature, element.name)
        elif kind == "l":
            network.inductor(a, b, element.value)
        elif kind == "c":
            network.capacitor(a, b, element.value)
        elif kind == "v":
            if a not in PORTS:
                network.short(a, b)
        elif kind == "i":
            continue
        elif kind == "cparasitic":
            network.capacitor(a, b, passives[element.name]["c"])
        elif kind == "cap_cmim":
            middle = element.name + ".plate"
            network.resistor(a, middle, passives[element.name]["r"], temperature, "cap_cmim " + nets(element))
            network.capacitor(middle, b, passives[element.name]["c"])
        elif kind in blocks.RESISTORS:
            values = passives[element.name]
            body = element.nodes[2]
            network.resistor(a, b, values["r"], temperature, f"{kind} " + nets(element))
            network.capacitor(a, body, values["c1"])
            network.capacitor(b, body, values["c2"])
        elif kind in coils:
            add_coil(network, element, coils[kind], corner)
        elif kind == COUPLED:
            add_coupled_coils(network, element, coils, corner)
        elif kind in straps:
            add_strap(network, element, straps[kind], corner)
        elif kind in blocks.TRANSISTORS:
            continue
        else:
            raise circuit.NetlistError(f"{element.name}: {kind} is not modelled")
    for device in transistors:
        network.terminal_matrix(device.nodes, device.conductance(), device.capacitance)
        network.noise_current(device.nodes[0], device.nodes[2], device.drain_noise, device.name)
    return network
