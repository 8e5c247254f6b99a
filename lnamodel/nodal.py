"""Modified nodal analysis of the small-signal circuit"""

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0


class Network:
    """A(jw) x = J with x the node voltages and the inductor and short-circuit currents.

    A = G + jw C. An inductor or a short adds a branch current to the unknowns,
    so the matrix stays regular at DC. A mutual inductance couples two of
    these branches.
    """

    def __init__(self):
        self.nodes = {}
        self.branches = []
        self.conductance = []
        self.capacitance = []
        self.multiports = []
        self.mutuals = []
        self.noise = []

    def node(self, name):
        if name == "0":
            return None
        return self.nodes.setdefault(name, len(self.nodes))

    # Elements
    def resistor(self, a, b, resistance, temperature=None, label=None):
        self.conductance.append((self.node(a), self.node(b), 1 / resistance))
        if temperature is not None:
            self.noise.append((a, b, 4 * BOLTZMANN * temperature / resistance, label or f"{a}/{b}"))

    def capacitor(self, a, b, capacitance):
        self.capacitance.append((self.node(a), self.node(b), capacitance))

    def inductor(self, a, b, inductance):
        """Add an inductor from a to b and return its branch."""
        self.branches.append((self.node(a), self.node(b), inductance))
        return len(self.branches) - 1

    def mutual(self, first, second, inductance):
        """Mutual inductance between two branches, positive when currents a to b in both add flux."""
        self.mutuals.append((first, second, inductance))

    def short(self, a, b):
        self.inductor(a, b, 0.0)

    def terminal_matrix(self, nodes, conductance, capacitance):
        """Y_ij = G_ij + jw C_ij, the current into terminal i per volt on terminal j."""
        self.multiports.append(([self.node(n) for n in nodes], np.asarray(conductance), np.asarray(capacitance)))

    def noise_current(self, a, b, density, label):
        """Uncorrelated noise current from a to b, A^2/Hz."""
        self.noise.append((a, b, density, label))

    # Matrices
    @property
    def size(self):
        return len(self.nodes) + len(self.branches)

    def matrices(self):
        size = self.size
        g = np.zeros((size, size))
        c = np.zeros((size, size))

        def two_terminal(matrix, a, b, value):
            for i, j, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                if i is not None and j is not None:
                    matrix[i, j] += sign * value

        for a, b, value in self.conductance:
            two_terminal(g, a, b, value)
        for a, b, value in self.capacitance:
            two_terminal(c, a, b, value)
        for nodes, conductance, capacitance in self.multiports:
            for i, row in enumerate(nodes):
                for j, column in enumerate(nodes):
                    if row is not None and column is not None:
                        g[row, column] += conductance[i, j]
                        c[row, column] += capacitance[i, j]
        for k, (a, b, inductance) in enumerate(self.branches):
            branch = len(self.nodes) + k
            if a is not None:
                g[a, branch] += 1
                g[branch, a] += 1
            if b is not None:
                g[b, branch] -= 1
                g[branch, b] -= 1
            c[branch, branch] -= inductance
        for first, second, inductance in self.mutuals:
            first, second = len(self.nodes) + first, len(self.nodes) + second
            c[first, second] -= inductance
            c[second, first] -= inductance
        return g, c

    def matrix(self, frequency):
        g, c = self.matrices()
        return g + 2j * np.pi * frequency * c

    def injection(self, currents):
        """Right-hand side from {node: current into the node}."""
        vector = np.zeros(self.size, dtype=complex)
        for name, current in currents.items():
            index = self.node(name)
            if index is not None:
                vector[index] += current
        return vector

    def voltage(self, solution, name):
        index = self.node(name)
        return 0.0 if index is None else solution[index]


def s_parameters(network, frequency, ports, reference=50.0):
    """S matrix of the ports (node names to ground), each terminated in the reference."""
    network = terminated(network, ports, reference)
    matrix = network.matrix(frequency)
    count = len(ports)
    s = np.zeros((count, count), dtype=complex)
    for j, driven in enumerate(ports):
        # a source E behind the reference impedance is a Norton current E/Z0
        solution = np.linalg.solve(matrix, network.injection({driven: 1 / reference}))
        for i, port in enumerate(ports):
            s[i, j] = 2 * network.voltage(solution, port) - (1 if i == j else 0)
    return s


def terminated(network, ports, reference):
    """Copy of the network with a noiseless reference resistor at each port."""
    copy = Network()
    copy.nodes = dict(network.nodes)
    copy.branches = list(network.branches)
    copy.conductance = list(network.conductance)
    copy.capacitance = list(network.capacitance)
    copy.multiports = list(network.multiports)
    copy.mutuals = list(network.mutuals)
    copy.noise = list(network.noise)
    for port in ports:
        copy.resistor(port, "0", reference)
    return copy


def noise_contributions(network, frequency, source, load, reference=50.0):
    """Each noise source's output power over the source's, by label; F = 1 + their sum."""
    network = terminated(network, (source, load), reference)
    matrix = network.matrix(frequency)

    # One transposed solve gives the transfer from every node to the output
    transfer = np.linalg.solve(matrix.T, network.injection({load: 1.0}))
    source_noise = 4 * BOLTZMANN * T0 / reference * abs(network.voltage(transfer, source)) ** 2
    shares = {}
    for a, b, density, label in network.noise:
        gain = network.voltage(transfer, a) - network.voltage(transfer, b)
        shares[label] = shares.get(label, 0.0) + density * abs(gain) ** 2 / source_noise
    return shares


def noise_figure(network, frequency, source, load, reference=50.0):
    """Noise figure in dB against a source at 290 K, the load noiseless."""
    return 10 * np.log10(1 + sum(noise_contributions(network, frequency, source, load, reference).values()))
