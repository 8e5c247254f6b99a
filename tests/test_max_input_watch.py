"""Watched devices of the maximum-input bench"""

import re
from pathlib import Path

import pytest

from lnamodel import circuit

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "max_input.sp"
KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "cap_cmim": "mim"}


def subcircuits(text):
    """{name: (ports, [instance words])} of a SPICE file, parameters dropped."""
    found = {}
    circuit.read(text, found, {})
    return {name: (ports, [[word for word in line.split() if "=" not in word]
                           for line in lines if line.startswith("x")])
            for name, (ports, lines) in found.items()}


def watched(deck_text):
    """[(name, kind, nodes)] of the deck's table, fillers dropped."""
    table = []
    for match in re.finditer(r"(?m)^set watched = \( \$watched (.*) \)$", deck_text):
        name, kind, *nodes = match[1].split()
        if len(nodes) != 4:
            raise ValueError(f"watched device {name} has {len(nodes)} nodes, not 4")
        table.append((name, kind, [node for node in nodes if node != "none"]))
    if not table:
        raise ValueError("the deck holds no watched devices")
    return table


def core_devices(deck_text):
    """[(instance, kind, nodes)] of every kit MOS and MIM in the core, named as the deck probes them."""
    blocks = {}
    for path in sorted((ROOT / "netlist").glob("lna_*.spice")):
        blocks |= subcircuits(path.read_text())
    core_ports, core_lines = blocks["lna_core"]
    instance = re.search(r"(?im)^(xcore)\s+(.*?)\s+lna_core\s*$", deck_text)
    top = dict(zip(core_ports, instance[2].lower().split()))

    def in_core(net, prefix=""):
        return top.get(net) or f"xcore.{prefix}{net}"

    devices = []
    for words in core_lines:
        name, *nets, cell = words
        if cell in KINDS:
            devices.append((name, KINDS[cell], [in_core(net) for net in nets[:4 if KINDS[cell] != "mim" else 2]]))
            continue
        if cell not in blocks:
            continue
        ports, lines = blocks[cell]
        outer = dict(zip(ports, nets))
        for inner_name, *inner_nets, inner_cell in lines:
            if inner_cell not in KINDS:
                continue
            count = 2 if KINDS[inner_cell] == "mim" else 4
            nodes = [in_core(outer[net]) if net in outer else f"xcore.{name}.{net}" for net in inner_nets[:count]]
            devices.append((f"{name}.{inner_name}", KINDS[inner_cell], nodes))
    return devices


def same(kind, nodes, other):
    if kind == "mim":
        return nodes == other
    drain, gate, source, bulk = nodes
    return other in ([drain, gate, source, bulk], [source, gate, drain, bulk])


def test_every_core_device_is_watched():
    text = DECK.read_text()
    table = watched(text)
    devices = core_devices(text)
    print(f"max_input: {len(devices)} kit devices in the core, {len(table)} watched lines")
    assert len(devices) > 20
    missing = [name for name, kind, nodes in devices
               if len(set(nodes)) > 1 and not any(kind == entry_kind and same(kind, nodes, entry_nodes) for _, entry_kind, entry_nodes in table)]
    assert missing == [], f"not watched in benches/max_input.sp: {missing}"


def test_every_watched_line_is_a_core_device():
    text = DECK.read_text()
    devices = core_devices(text)
    stale = [name for name, kind, nodes in watched(text) if not any(kind == device_kind and same(kind, device_nodes, nodes) for _, device_kind, device_nodes in devices)]
    assert stale == [], f"watched lines that match no core device: {stale}"


def test_a_swapped_node_is_caught():
    text = DECK.read_text().replace("m2 nmos tank vdd xcore.xinput.cascode landing", "m2 nmos tank xcore.xinput.cascode vdd landing")
    devices = core_devices(text)
    assert any(not any(kind == entry_kind and same(kind, nodes, entry_nodes) for _, entry_kind, entry_nodes in watched(text))
               for _, kind, nodes in devices)


def test_a_short_line_fails():
    with pytest.raises(ValueError, match="has 3 nodes"):
        watched("set watched = ( $watched m1 nmos a b c )\n")
