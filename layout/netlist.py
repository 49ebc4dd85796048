import re
from dataclasses import dataclass, field


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    value = float(match.group(1))
    suffix = match.group(2).lower()
    if suffix:
        value *= scale[suffix[0]]
    return value


def read(path):
    lines = []
    with open(path) as handle:
        for raw in handle:
            text = raw.split(";")[0].rstrip()
            if not text or text.lstrip().startswith("*"):
                continue
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:]
            else:
                lines.append(text)

    circuits = {}
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = Subcircuit(words[1], words[2:])
            circuits[current.name] = current
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] == "x":
            params = {}
            plain = []
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    params[key.lower()] = number(value)
                else:
                    plain.append(word)
            current.devices.append(Device(words[0], plain[:-1], plain[-1], params))
        elif current is not None:
            raise ValueError(f"{path}: unexpected line in {current.name}: {line}")
    if not circuits:
        raise ValueError(f"{path}: no subcircuit")
    return circuits
