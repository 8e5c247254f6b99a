"""Third-order distortion by nonlinear currents"""

import math

import numpy as np

from lnamodel import nodal

# Tones 2.44 and 2.46 GHz on a 20 MHz grid. 1024 samples of one 50 ns beat
# hold every product up to third order (bin 369) without aliasing.
BEAT = 20e6
LOWER, UPPER = 122, 123
SAMPLES = 1024
REFERENCE = 50.0


def dbm(power):
    return 10 * math.log10(power * 1e3)


def synthesize(phasors):
    """Samples of Re sum V_k exp(j 2 pi k n / N) for {bin: phasor}."""
    time = np.arange(SAMPLES) / SAMPLES
    signal = np.zeros(SAMPLES)
    for k, phasor in phasors.items():
        signal += np.real(phasor * np.exp(2j * np.pi * k * time))
    return signal


def analyse(signal, bins):
    """{bin: phasor} of a sampled period, the inverse of synthesize."""
    spectrum = np.fft.fft(signal) / SAMPLES
    return {k: spectrum[k] * (1 if k == 0 else 2) for k in bins}


def order_part(taylor, order, voltages):
    """Sum of K_abc v_gs^a v_ds^b v_bs^c over a + b + c = order."""
    total = np.zeros_like(voltages[0])
    for (a, b, c), coefficient in taylor.items():
        if a + b + c == order:
            total = total + coefficient * voltages[0] ** a * voltages[1] ** b * voltages[2] ** c
    return total


def controls(network, solutions, device):
    """v_gs, v_ds and v_bs of a device as sampled signals."""
    drain, gate, source, bulk = device.nodes

    def node(name):
        return synthesize({k: network.voltage(solution, name) for k, solution in solutions.items()})

    vs = node(source)
    return (node(gate) - vs, node(drain) - vs, node(bulk) - vs)


def respond(network, matrices, currents, devices):
    """Node solutions for each bin of the devices' drain currents {bin: [phasor per device]}."""
    solutions = {}
    for k, phasors in currents.items():
        injection = {}
        for device, current in zip(devices, phasors):
            # the drain current leaves the drain node and enters the source node
            injection[device.nodes[0]] = injection.get(device.nodes[0], 0) - current
            injection[device.nodes[2]] = injection.get(device.nodes[2], 0) + current
        solutions[k] = np.linalg.solve(matrices[k], network.injection(injection))
    return solutions


def intermodulation(network, devices, source, load, amplitude):
    """Fundamental and IM3 output phasors for two tones of the given EMF amplitude each.

    Only the listed devices are nonlinear. The second-order currents at DC,
    the beat and the second harmonics flow through the whole network and mix
    again with the fundamentals in the third-order currents.
    """
    network = nodal.terminated(network, (source, load), REFERENCE)
    second_bins = (0, UPPER - LOWER, 2 * LOWER, LOWER + UPPER, 2 * UPPER)
    third_bins = (2 * LOWER - UPPER, LOWER, UPPER, 2 * UPPER - LOWER)
    matrices = {k: network.matrix(k * BEAT) for k in (LOWER, UPPER, *second_bins, *third_bins)}

    # First order
    drive = network.injection({source: amplitude / REFERENCE})
    first = {k: np.linalg.solve(matrices[k], drive) for k in (LOWER, UPPER)}
    u1 = [controls(network, first, device) for device in devices]

    # Second order
    currents = [analyse(order_part(device.taylor, 2, u), second_bins) for device, u in zip(devices, u1)]
    second = respond(network, matrices, {k: [c[k] for c in currents] for k in second_bins}, devices)
    u2 = [controls(network, second, device) for device in devices]

    # Third order: the cubic terms, and the quadratic terms across first and second order
    currents = []
    for device, a, b in zip(devices, u1, u2):
        both = tuple(x + y for x, y in zip(a, b))
        mixed = order_part(device.taylor, 2, both) - order_part(device.taylor, 2, a) - order_part(device.taylor, 2, b)
        currents.append(analyse(order_part(device.taylor, 3, a) + mixed, third_bins))
    third = respond(network, matrices, {k: [c[k] for c in currents] for k in third_bins}, devices)

    output = {k: network.voltage(first[k], load) for k in (LOWER, UPPER)}
    return {
        "fundamental": output,
        "im3": {k: network.voltage(third[k], load) for k in (2 * LOWER - UPPER, 2 * UPPER - LOWER)},
        "compression": {k: network.voltage(third[k], load) / output[k] for k in (LOWER, UPPER)},
    }


def available_power(amplitude):
    """Available power of a source of EMF amplitude E behind the reference, E^2/(8 R)."""
    return amplitude ** 2 / (8 * REFERENCE)


def output_power(phasor):
    return abs(phasor) ** 2 / (2 * REFERENCE)


def intercept(p_in_dbm, p_fund_dbm, p_im3_dbm):
    """IIP3 in dBm from the input power per tone, the mean of the two
    fundamentals and the worse (larger) IM3 product, all per tone in dBm.
    The last axis holds the two tones; the model and the transistor two-tone
    both take their intercept from here."""
    fundamental = np.mean(np.asarray(p_fund_dbm, dtype=float), axis=-1)
    product = np.max(np.asarray(p_im3_dbm, dtype=float), axis=-1)
    return np.asarray(p_in_dbm, dtype=float) + (fundamental - product) / 2


def input_intercept(network, devices, source="rfin", load="rfout", amplitude=1e-3):
    """IIP3 in dBm, per tone of available power, from the larger IM3 product."""
    result = intermodulation(network, devices, source, load, amplitude)
    p_in = dbm(available_power(amplitude))
    fundamentals = [dbm(output_power(v)) for v in result["fundamental"].values()]
    products = [dbm(output_power(v)) for v in result["im3"].values()]
    return float(intercept(p_in, fundamentals, products)), result


def compression_point(result, amplitude):
    """Input power per tone, dBm, where each tone's gain has fallen by 1 dB, or None.

    The third-order term grows as the square of the input, so
    |1 + r x| = 10^(-1/20) is solved for x, the power relative to the
    reference amplitude, with r the smaller-signal ratio there.
    """
    target = 10 ** (-1 / 10)
    best = None
    for ratio in result["compression"].values():
        a, b, c = abs(ratio) ** 2, 2 * ratio.real, 1 - target
        discriminant = b * b - 4 * a * c
        if a == 0 or discriminant < 0:
            continue
        roots = [(-b - math.sqrt(discriminant)) / (2 * a), (-b + math.sqrt(discriminant)) / (2 * a)]
        positive = [x for x in roots if x > 0]
        if positive:
            x = min(positive)
            best = x if best is None else min(best, x)
    if best is None:
        return None
    return dbm(available_power(amplitude)) + 10 * math.log10(best)


def cascade(*intercepts_dbm):
    """Stages referred to the same input add as 1/A^2 = sum 1/A_k^2."""
    return -10 * math.log10(sum(10 ** (-p / 10) for p in intercepts_dbm))
