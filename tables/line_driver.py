"""Delay and R x C of each vga steering line driver into its own gate load, taken from cells/vga.spice."""

import csv
import re
import sys
from pathlib import Path

import kit

CELL = Path(__file__).resolve().parent.parent / "cells" / "vga.spice"
LINES = ["pos0", "neg0", "dump0", "pos1", "neg1", "dump1", "pos2", "neg2", "dump2"]
UNITS = {"0": 1, "1": 4, "2": 8}
CORNERS = ["typical", "slow_cold", "fast_hot"]
EDGE = 30e-12

COLUMNS = ["corner", "line", "units", "delay_rise_ps", "delay_fall_ps", "rise_10_90_ps", "fall_90_10_ps",
           "rc_ns", "collector_v"]


def line_netlist(line):
    """Every device and wire load of the cell that touches one steering line, with the rest mapped to bench nodes."""
    nodes = {line: "pin", f"mid_{line}": "mid", f"gate_{line}": "gate",
             "col_a": "col", "col_b": "col", "out_p": "vdd", "out_n": "vdd", "sink": "vdd", "vdd": "vdd", "vss": "0"}
    body = []
    for text in CELL.read_text().splitlines():
        fields = text.split()
        if not fields or fields[0][0] not in "xc" or fields[0] == ".subckt":
            continue
        count = 4 if fields[0][0] == "x" else 2
        terminals = fields[1:1 + count]
        if not any(name in (line, f"mid_{line}", f"gate_{line}") for name in terminals):
            continue
        if any(name not in nodes for name in terminals):
            raise RuntimeError(f"unexpected node on line {line}: {text}")
        body.append(" ".join([fields[0]] + [nodes[name] for name in terminals] + fields[1 + count:]))
    if not body:
        raise RuntimeError(f"no devices on line {line} in {CELL}")
    return body


def deck(corner, line, collector):
    return "\n".join([
        f"line driver {line}",
        kit.header(corner),
        "vsupply vdd 0 {vdd}",
        f"vcollector col 0 {collector}",
        f"vpin pin 0 pwl(0 0 100p 0 {100e-12 + EDGE} {{vdd}} 600p {{vdd}} {600e-12 + EDGE} 0)",
        *line_netlist(line),
        ".control",
        "tran 1p 1.1n",
        "let level = 0.1 * v(vdd)[0]",
        "set low = \"$&level\"",
        "let level = 0.5 * v(vdd)[0]",
        "set middle = \"$&level\"",
        "let level = 0.9 * v(vdd)[0]",
        "set high = \"$&level\"",
        "meas tran delay_rise trig v(pin) val=$middle rise=1 targ v(gate) val=$middle rise=1",
        "meas tran delay_fall trig v(pin) val=$middle fall=1 targ v(gate) val=$middle fall=1",
        "meas tran rise trig v(gate) val=$low rise=1 targ v(gate) val=$high rise=1",
        "meas tran fall trig v(gate) val=$high fall=1 targ v(gate) val=$low fall=1",
        "echo \"delay_rise = $&delay_rise\"",
        "echo \"delay_fall = $&delay_fall\"",
        "echo \"rise = $&rise\"",
        "echo \"fall = $&fall\"",
        ".endc",
        ".end",
        "",
    ])


def main(folder):
    out = Path(folder)
    out.mkdir(parents=True, exist_ok=True)
    # transconductor collector with all units on, from the vga block bench
    collectors = {"typical": 0.54, "slow_cold": 0.40, "fast_hot": 0.70}
    with open(out / "line_driver.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for corner in CORNERS:
            for line in LINES:
                figures = kit.run(deck(corner, line, collectors[corner]))
                missing = [name for name in ("delay_rise", "delay_fall", "rise", "fall") if name not in figures]
                if missing:
                    raise RuntimeError(f"{corner} {line}: no {', '.join(missing)}")
                slowest = max(figures["rise"], figures["fall"])
                writer.writerow({
                    "corner": corner,
                    "line": line,
                    "units": UNITS[re.sub(r"\D", "", line)],
                    "delay_rise_ps": f"{figures['delay_rise'] * 1e12:.1f}",
                    "delay_fall_ps": f"{figures['delay_fall'] * 1e12:.1f}",
                    "rise_10_90_ps": f"{figures['rise'] * 1e12:.1f}",
                    "fall_90_10_ps": f"{figures['fall'] * 1e12:.1f}",
                    # single-pole edge: t(10-90) = 2.2 R C
                    "rc_ns": f"{slowest / 2.2 * 1e9:.4f}",
                    "collector_v": collectors[corner],
                })


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: line_driver.py OUTPUT_FOLDER")
    main(sys.argv[1])
