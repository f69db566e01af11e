"""Polyphase stage R, C and time constants at every corner, from the kit models."""

import csv
import math
import re
import sys
from pathlib import Path

import kit

CELL = Path(__file__).resolve().parent.parent / "cells" / "ppf.spice"
CENTRE_HZ = 24.125e9
STAGES = {"1": ("xr1_0", "xc1_0"), "2": ("xr2_0", "xc2_0")}


def geometry(instance):
    """w and l of one instance in the ppf cell, as written there."""
    for line in CELL.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == instance:
            sizes = dict(re.findall(r"(\w+)=(\S+)", line))
            return sizes["w"], sizes["l"]
    raise RuntimeError(f"{instance} not found in {CELL}")


def deck(corner):
    lines = ["ppf stage elements", kit.header(corner).rstrip()]
    for stage, (resistor, capacitor) in STAGES.items():
        width, length = geometry(resistor)
        lines.append(f"vr{stage} r{stage} 0 1")
        lines.append(f"xr{stage} r{stage} 0 0 rsil w={width} l={length}")
        width, length = geometry(capacitor)
        lines.append(f"vc{stage} c{stage} 0 dc 0 ac 1")
        lines.append(f"xc{stage} c{stage} 0 cap_cmim w={width} l={length}")
    lines += [".control", "op"]
    for stage in STAGES:
        lines += [f"let r{stage} = -1/i(vr{stage})", f'echo "r{stage} = $&r{stage}"']
    lines.append(f"ac lin 1 {CENTRE_HZ} {CENTRE_HZ}")
    for stage in STAGES:
        lines += [f"let c{stage} = real(imag(-i(vc{stage}))/(2*pi*{CENTRE_HZ}))", f'echo "c{stage} = $&c{stage}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    tau_centre = 1 / (2 * math.pi * CENTRE_HZ)
    rows = []
    typical_tau = {}
    for corner in ["typical"] + [name for name in kit.CORNERS if name != "typical"]:
        figures = kit.run(deck(corner))
        row = {"corner": corner, "temp_c": kit.CORNERS[corner]["temp"]}
        for stage in STAGES:
            resistance, capacitance = figures[f"r{stage}"], figures[f"c{stage}"]
            tau = resistance * capacitance
            if corner == "typical":
                typical_tau[stage] = tau
            row[f"r{stage}_ohm"] = f"{resistance:.2f}"
            row[f"c{stage}_ff"] = f"{capacitance * 1e15:.2f}"
            row[f"tau{stage}_ps"] = f"{tau * 1e12:.3f}"
            row[f"tau{stage}_over_centre"] = f"{tau / tau_centre:.3f}"
            row[f"tau{stage}_over_typical"] = f"{tau / typical_tau[stage]:.3f}"
            row[f"f{stage}_ghz"] = f"{1 / (2 * math.pi * tau) / 1e9:.2f}"
        rows.append(row)
    with open(folder / "ppf_rc.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: ppf.py OUTPUT_FOLDER")
    main(sys.argv[1])
