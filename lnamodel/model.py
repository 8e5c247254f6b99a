"""Model figures at one corner"""

import json
import math
import os
from pathlib import Path

import numpy as np

from lnamodel import amplifier, blocks, distortion, nodal

BAND = np.linspace(2.40e9, 2.48e9, 17)
CENTRE = 2.44e9
CHANNEL = 20e6
THERMAL_FLOOR_DBM_HZ = -174.0


def signoff_run():
    """The run folder, the corner's header and the extracted netlist that signoff gives a command bench."""
    try:
        return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise SystemExit(f"lnamodel: {error.args[0]} is not set; run this as a command bench of signoff") from None


def corner_from_environment():
    """The corner that signoff sets for a command bench."""
    try:
        return amplifier.Corner(
            name=os.environ["SIGNOFF_CORNER"],
            vdd=float(os.environ["SIGNOFF_VDD"]),
            temperature=float(os.environ["SIGNOFF_TEMP"]),
            tm2_rsheet=float(os.environ["SIGNOFF_TM2_RSHEET"]),
            sub_rho=float(os.environ["SIGNOFF_SUB_RHO"]),
        )
    except (KeyError, ValueError) as error:
        raise SystemExit(f"model: the corner's environment is incomplete ({error})") from None


def simulate_blocks(folder, header, netlist, root, corner, low_gain=False):
    """Every block simulation of the corner in one gain mode, as a plain record."""
    folder = Path(folder)
    elements = amplifier.read_circuit(Path(netlist), root)
    devices = blocks.transistors(elements)
    nodes = {node for element in elements
             if element.kind in blocks.TRANSISTORS + blocks.PASSIVES for node in element.nodes}
    voltages = blocks.operating_point(folder / "operating_point", header, netlist, root, nodes, low_gain)
    for device in devices:
        blocks.orient(device, voltages)
    fits, capacitances = blocks.replicas(folder / "replicas", header, devices, voltages)
    noise = blocks.channel_noise(folder / "replica_noise", header, devices, voltages)
    passives = blocks.passives(folder / "passives", header, elements, voltages)
    return {
        "voltages": voltages,
        "devices": [{"name": amplifier.device_name(device), "nodes": list(device.terminals),
                     "fingers": len(device.fingers),
                     "taylor": [[list(powers), value] for powers, value in fit.items()],
                     "capacitance": capacitance.tolist(), "drain_noise": density}
                    for device, fit, capacitance, density in zip(devices, fits, capacitances, noise)],
        "passives": passives,
        "corner": vars(corner),
        "low_gain": low_gain,
    }


def save(record, path):
    Path(path).write_text(json.dumps(record, indent=1, default=float) + "\n")


def load(path):
    return json.loads(Path(path).read_text())


def transistors(record):
    return [amplifier.Transistor(d["name"], tuple(d["nodes"]),
                                 {tuple(powers): value for powers, value in d["taylor"]},
                                 np.array(d["capacitance"]), d["drain_noise"])
            for d in record["devices"]]


class Model:
    """The amplifier's network at one corner, and its figures."""

    def __init__(self, record, netlist, root, corner):
        self.corner = corner
        self.low_gain = record.get("low_gain", False)
        self.stages = amplifier.LOW_GAIN_STAGES if self.low_gain else amplifier.STAGES
        self.devices = transistors(record)
        elements = amplifier.read_circuit(Path(netlist), root)
        self.network = amplifier.build(elements, self.devices, record["passives"], corner, root)

    def stage(self, name):
        members = self.stages[name]
        found = [device for device in self.devices if device.name in members]
        if len(found) != len(members):
            raise SystemExit(f"model: the {name} stage needs {', '.join(members)}, found "
                             f"{', '.join(d.name for d in found) or 'none'}")
        return found

    def s_parameters(self, frequency):
        return nodal.s_parameters(self.network, frequency, amplifier.PORTS)

    def s21_db(self, frequency=CENTRE):
        return 20 * math.log10(abs(self.s_parameters(frequency)[1, 0]))

    def nf_db(self, frequency):
        return float(nodal.noise_figure(self.network, frequency, *amplifier.PORTS))

    def noise_contributions(self, frequency=CENTRE):
        return nodal.noise_contributions(self.network, frequency, *amplifier.PORTS)

    def intercepts(self):
        """IIP3 of each stage at the source, and of the stages cascaded."""
        stages = {name: distortion.input_intercept(self.network, self.stage(name))[0] for name in self.stages}
        return stages, distortion.cascade(*stages.values())

    def two_tone(self, powers_dbm, iip3_dbm):
        """Output power per tone of the fundamental and of IM3 against input power per tone.

        IM3 follows the cascaded intercept with a slope of 3. The fundamental
        carries the third-order compression of every stage together, which
        holds up to about the 1 dB point.
        """
        amplitude = 1e-3
        devices = [device for name in self.stages for device in self.stage(name)]
        _, result = distortion.input_intercept(self.network, devices, amplitude=amplitude)
        reference = distortion.dbm(distortion.available_power(amplitude))
        gain = self.s21_db()
        rows = []
        for power in powers_dbm:
            x = 10 ** ((power - reference) / 10)
            compression = np.mean([20 * math.log10(abs(1 + r * x)) for r in result["compression"].values()])
            rows.append((power, power + gain + compression, 3 * power - 2 * iip3_dbm + gain))
        return rows, distortion.compression_point(result, amplitude)


def sfdr_db(iip3_dbm, nf_db, bandwidth):
    """Spurious-free dynamic range: two thirds of IIP3 over the noise floor in the bandwidth."""
    floor = THERMAL_FLOOR_DBM_HZ + nf_db + 10 * math.log10(bandwidth)
    return 2 / 3 * (iip3_dbm - floor)
