import re

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rhigh", "rppd")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise ValueError(f"unreadable value {text}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


class Device:
    def __init__(self, name, nodes, model, parameters):
        self.name, self.nodes, self.model, self.parameters = name, nodes, model, parameters

    def um(self, key):
        return round(value(self.parameters[key]) * 1e6, 4)

    def count(self, key):
        return int(round(value(self.parameters[key])))


def read_subckt(path, cell):
    """Ports, devices and the names of ideal elements of one subcircuit."""
    lines = []
    for raw in open(path).read().splitlines():
        # ngspice's inline comments
        line = re.split(r"\s[$;]", raw)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    ports, devices, ideal, inside = None, {}, [], False
    for line in lines:
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt" and tokens[1] == cell:
            ports, inside = tokens[2:], True
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x"):
            index = next(i for i, token in enumerate(tokens) if token in MODELS)
            parameters = dict(token.split("=", 1) for token in tokens[index + 1:])
            devices[tokens[0].upper()] = Device(tokens[0].upper(), tokens[1:index], tokens[index], parameters)
        elif inside:
            ideal.append(tokens[0])
    if ports is None:
        raise ValueError(f"no subcircuit {cell} in {path}")
    return ports, devices, ideal
