"""Netlist reader for the model"""

import re
from dataclasses import dataclass, field

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


class NetlistError(Exception):
    pass


@dataclass
class Element:
    name: str
    kind: str
    nodes: tuple
    params: dict = field(default_factory=dict)
    value: float | None = None
    text: str = ""


def number(text, params=None):
    """SPICE number with its scale suffix, or a {parameter} from params."""
    token = text.strip().lower()
    if token.startswith("{") and token.endswith("}"):
        token = token[1:-1].strip()
        if params is not None and token in params:
            return params[token]
    match = NUMBER.match(token)
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def logical_lines(text, lower=True):
    """Lines with continuations joined and comments removed, in lower case as
    ngspice reads them unless lower is False (a path or a port's spelling)."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines] if lower else lines


def read(text, subcircuits, params, deck=False):
    """Collect .subckt definitions and .param values, and return the top-level lines.

    A deck's first line is its title.
    """
    if deck:
        text = text.split("\n", 1)[1] if "\n" in text else ""
    top = []
    current = None
    skipping = False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0]
        if keyword == ".control":
            skipping = True
        elif keyword == ".endc":
            skipping = False
        elif skipping:
            continue
        elif keyword == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1], ports, [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif keyword == ".param":
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[len(".param"):]):
                params[name] = number(value, params)
        elif keyword.startswith("."):
            continue
        elif current is not None:
            current[2].append(line)
        else:
            top.append(line)
    if current is not None:
        raise NetlistError(f".subckt {current[0]} has no .ends")
    return top


def _split_instance(words):
    """x line: (nodes, subcircuit, {param: text})."""
    assignments = {}
    positional = []
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            assignments[key] = value
        else:
            positional.append(word)
    return positional[:-1], positional[-1], assignments


def flatten(lines, subcircuits, params, prefix="", mapping=None):
    """Elements of the top-level lines with every defined subcircuit expanded.

    Node and element names follow ngspice (xdut.xcore.net). A subcircuit that
    is not defined here (a kit device, a coil) stays one element whose kind is
    its name.
    """
    mapping = {} if mapping is None else mapping
    elements = []

    def node(name):
        if name == "0" or name == "gnd":
            return "0"
        if name in mapping:
            return mapping[name]
        return prefix + name

    for line in lines:
        words = line.split()
        name = prefix + words[0]
        letter = words[0][0]
        if letter == "x":
            nodes, subcircuit, assignments = _split_instance(words)
            if subcircuit in subcircuits:
                ports, body = subcircuits[subcircuit]
                if len(ports) != len(nodes):
                    raise NetlistError(f"{name}: {len(nodes)} nodes for {subcircuit}'s {len(ports)} ports")
                inner = dict(zip(ports, (node(n) for n in nodes)))
                elements += flatten(body, subcircuits, params, name + ".", inner)
            else:
                values = {key: number(value, params) for key, value in assignments.items()}
                text = " ".join(f"{key}={value}" for key, value in assignments.items())
                elements.append(Element(name, subcircuit, tuple(node(n) for n in nodes), values, text=text))
        elif letter in "rlc":
            value = words[3]
            if value.startswith("r=") or value.startswith("c="):
                value = value[2:]
            elements.append(Element(name, letter, (node(words[1]), node(words[2])), value=number(value, params)))
        elif letter in "vi":
            elements.append(Element(name, letter, (node(words[1]), node(words[2])), {"line": line}))
        else:
            raise NetlistError(f"{name}: element type {letter} is not modelled")
    return elements
