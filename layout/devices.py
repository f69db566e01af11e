import re

from netlist import read

TAP = {"w": "1u", "l": "1u"}


def tag(number):
    return f"{number:g}".replace(".", "p")


def mos_cell(instance):
    kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}[instance.model]
    w, l, ng = instance.size_um("w"), instance.size_um("l"), instance.count("ng")
    if w / ng < 0.3 and round(w / ng * 100) != w / ng * 100:
        raise ValueError(f"{instance.name}: a finger of {w / ng:g} um under 0.3 um must be a multiple of 10 nm")
    name = f"{kind}_w{tag(w)}_l{tag(l)}_ng{ng}"
    return name, (kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)})


def npn_cell(instance):
    nx = instance.count("Nx")
    if not 1 <= nx <= 4:
        raise ValueError(f"{instance.name}: Nx={nx} is outside the drawn range 1 to 4")
    return f"npn13G2_nx{nx}", ("npn13G2", {"Nx": nx})


class Design:
    """the vga netlist sorted into transconductors, unit cascodes, loads and line drivers"""

    def __init__(self, path, cell="vga"):
        self.ports, instances = read(path, cell)
        self.npns, self.cascodes, self.loads, self.drivers = [], {}, {}, {}
        for instance in instances:
            self.place(instance)

        self.cols = sorted({npn.nodes[0] for npn in self.npns})
        if len(self.cols) != 2:
            raise ValueError(f"expected two transconductor collectors, found {self.cols}")
        count = {col: sum(npn.nodes[0] == col for npn in self.npns) for col in self.cols}
        if len(set(count.values())) != 1:
            raise ValueError(f"the transconductors hold different npn13G2 counts: {count}")
        if any(n.count("Nx") != self.npns[0].count("Nx") for n in self.npns):
            raise ValueError("npn13G2 instances differ in Nx")
        self.sides = sorted({key[0] for key in self.cascodes})
        self.side_col = {}
        self.side_out = {}
        self.units = {}
        for side in self.sides:
            indices = sorted({key[2] for key in self.cascodes if key[0] == side})
            units = []
            for index in indices:
                unit = {role: self.cascodes.get((side, role, index)) for role in ("pos", "neg", "dump")}
                unit["load"] = self.loads.get((side, index))
                missing = [role for role, part in unit.items() if part is None]
                if missing:
                    raise ValueError(f"unit {side}{index} has no {', '.join(missing)} device")
                units.append(unit)
            self.units[side] = units
            self.side_col[side], self.side_out[side] = self.check_units(side, units)
        if len(self.units[self.sides[0]]) != len(self.units[self.sides[-1]]):
            raise ValueError("the two sides have different unit counts")
        self.lines = sorted({self.group_of(u["pos"])[1] for u in self.units[self.sides[0]]})

    def place(self, instance):
        name = instance.name.lower()
        if instance.model == "npn13G2":
            self.npns.append(instance)
            return
        match = re.fullmatch(r"xm([a-z])_(pos|neg|dump|load)(\d+)", name)
        if match and instance.model == "sg13_lv_nmos":
            side, role, index = match.group(1), match.group(2), int(match.group(3))
            if role == "load":
                self.loads[(side, index)] = instance
            else:
                self.cascodes[(side, role, index)] = instance
            return
        match = re.fullmatch(r"x([np])([12])_([a-z]+\d+)", name)
        if match and instance.model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            self.drivers.setdefault(match.group(3), {})[match.group(1) + match.group(2)] = instance
            return
        raise ValueError(f"cannot place {instance.name} ({instance.model}): not a transconductor npn13G2, "
                         "a unit cascode or load xm<side>_<role><n>, or a line driver x<n|p><1|2>_<line>")

    @staticmethod
    def group_of(cascode):
        match = re.fullmatch(r"gate_([a-z]+)(\d+)", cascode.nodes[1])
        if not match:
            raise ValueError(f"{cascode.name}: gate {cascode.nodes[1]} is not a steering line gate_<role><group>")
        return int(match.group(2)), match.group(1) + match.group(2)

    def check_units(self, side, units):
        cols, outs = set(), set()
        for unit in units:
            for role in ("pos", "neg", "dump"):
                device = unit[role]
                drain, gate, source, body = device.nodes
                if body != "vss":
                    raise ValueError(f"{device.name}: body on {body}, not vss")
                col = drain if drain in self.cols else source if source in self.cols else None
                if col is None:
                    raise ValueError(f"{device.name}: neither drain nor source on a collector")
                cols.add(col)
                other = source if col == drain else drain
                if role == "dump" and other != "sink":
                    raise ValueError(f"{device.name}: dump cascode not on sink")
                outs.add((role, other))
                if not gate.startswith(f"gate_{role}"):
                    raise ValueError(f"{device.name}: gate {gate} is not a {role} line")
            load = unit["load"]
            drain, gate, source, body = load.nodes
            if gate != source or gate != unit["dump"].nodes[1] or body != "vss":
                raise ValueError(f"{load.name}: a replica load has gate and source on its unit's dump line")
            if ("pos", drain) not in outs:
                raise ValueError(f"{load.name}: drain {drain} is not its unit's pos output")
            if len({self.group_of(unit[r])[0] for r in ("pos", "neg", "dump")}) != 1:
                raise ValueError(f"unit of {unit['pos'].name}: its cascodes are on different groups")
        if len(cols) != 1 or len(outs) != 3:
            raise ValueError(f"side {side}: units differ in their collector or outputs")
        return cols.pop(), {role: net for role, net in outs}


def needed(path):
    design = Design(path)
    cells = {}
    for instance in design.npns:
        name, spec = npn_cell(instance)
        cells[name] = spec
    for side in design.sides:
        for unit in design.units[side]:
            for device in unit.values():
                name, spec = mos_cell(device)
                cells[name] = spec
    for parts in design.drivers.values():
        for device in parts.values():
            name, spec = mos_cell(device)
            cells[name] = spec
    cells["ptap1"] = ("ptap1", dict(TAP))
    cells["ntap1"] = ("ntap1", dict(TAP))
    return cells
