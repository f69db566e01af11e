import re

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise ValueError(f"cannot read the number {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


class Instance:
    def __init__(self, name, nodes, model, params):
        self.name = name
        self.nodes = nodes
        self.model = model
        self.params = params

    def size_um(self, key, default=None):
        if key not in self.params:
            if default is None:
                raise ValueError(f"{self.name}: no {key}")
            return default
        return round(value(self.params[key]) * 1e6, 4)

    def count(self, key, default=1):
        return int(round(value(self.params[key]))) if key in self.params else default


def read(path, cell):
    lines = []
    for raw in open(path):
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())

    ports, instances, inside = None, [], False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and words[1] == cell:
            ports, inside = words[2:], True
        elif head == ".ends" and inside:
            break
        elif inside:
            if not head.startswith("x"):
                raise ValueError(f"{path}: {words[0]} is not a subcircuit instance")
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            instances.append(Instance(words[0], plain[:-1], plain[-1], params))
    if ports is None:
        raise ValueError(f"{path}: no subcircuit {cell}")
    return ports, instances
