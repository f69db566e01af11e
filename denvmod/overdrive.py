"""Post step of the overdrive bench: greatest device voltages and mean supply current under drive."""

import re
import sys
from pathlib import Path

import numpy as np

from denvmod import post, tone

FREQUENCY_HZ = 24.125e9
CYCLES = 24
RISE_LIMIT = 0.01
LOAD_OHM = 100
MOS_PAIRS = (("d", "g"), ("d", "s"), ("g", "s"), ("d", "b"), ("g", "b"), ("s", "b"))
LISTING_LINE = re.compile(r"^\s*\d+\s*:\s*(\S+)\s+(.*)$")


def read_raw(path):
    """{vector name: array} from an ngspice binary raw file of one real plot."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise post.PostError(f"unreadable raw file {path}: {error}") from error
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise post.PostError(f"{path} is not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    counts = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            fields = line.split()
            if len(fields) >= 3 and fields[0].isdigit():
                names.append(fields[1].lower())
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            counts[key.strip()] = value.strip()
        if line.startswith("Flags:") and "complex" in line:
            raise post.PostError(f"{path} holds a complex plot")
    try:
        variables, points = int(counts["No. Variables"]), int(counts["No. Points"])
    except (KeyError, ValueError) as error:
        raise post.PostError(f"{path}: no variable or point count") from error
    if len(names) != variables:
        raise post.PostError(f"{path}: {len(names)} names for {variables} variables")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * variables * points:
        raise post.PostError(f"{path}: {len(body)} bytes for {points} points of {variables} variables")
    table = np.frombuffer(body, dtype="<f8").reshape(points, variables)
    return {name: table[:, index] for index, name in enumerate(names)}


def read_devices(path):
    """npn13G2 as (name, c, b, e) and sg13_lv MOS as (name, d, g, s, b) from ngspice's expanded listing."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise post.PostError(f"unreadable listing {path}: {error}") from error
    npn, mos = [], []
    for line in lines:
        found = LISTING_LINE.match(line)
        if not found or found.group(1)[:2] not in ("q.", "n."):
            continue
        name, tokens = found.group(1).lower(), found.group(2).lower().split()
        first_parameter = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
        if first_parameter < 1:
            raise post.PostError(f"listing line without a model: {line[:120]}")
        model, nodes = tokens[first_parameter - 1], tokens[:first_parameter - 1]
        if name.startswith("q.") and "npn13g2" in model:
            npn.append((name, *nodes[:3]))
        elif name.startswith("n.") and re.search(r"lv_[np]mos", model):
            if len(nodes) != 4:
                raise post.PostError(f"{name} has {len(nodes)} terminals")
            mos.append((name, *nodes))
    if not npn or not mos:
        raise post.PostError(f"{path} lists {len(npn)} npn13G2 and {len(mos)} MOS devices")
    return npn, mos


def node_voltage(wave, node):
    if node in ("0", "gnd"):
        return np.zeros_like(wave["time"])
    try:
        return wave[f"v({node})"]
    except KeyError as error:
        raise post.PostError(f"no voltage of node {node} in the raw file") from error


def device_maxima(wave, npn, mos):
    """One row a device: its greatest V_CE, V_CB and V_EB (npn13G2), or greatest voltage across
    any terminal pair and the pair (MOS)."""
    rows = []
    for name, collector, base, emitter in npn:
        c, b, e = (node_voltage(wave, node) for node in (collector, base, emitter))
        rows.append({"device": name, "kind": "npn13G2", "vce_v": float(np.max(c - e)),
                     "vcb_v": float(np.max(c - b)), "veb_v": float(np.max(e - b))})
    for name, *nodes in mos:
        voltages = dict(zip("dgsb", (node_voltage(wave, node) for node in nodes)))
        pairs = {f"{x}{y}": float(np.max(np.abs(voltages[x] - voltages[y]))) for x, y in MOS_PAIRS}
        worst = max(pairs, key=pairs.get)
        rows.append({"device": name, "kind": "mos", "pair": worst, "pair_v": pairs[worst]})
    return rows


def whole_cycle_window(time, cycles):
    """Start of the last window of whole LO cycles, and of the one before it."""
    last = np.floor(time[-1] * FREQUENCY_HZ * (1 + 1e-12))
    starts = [(last - cycles) / FREQUENCY_HZ, (last - 2 * cycles) / FREQUENCY_HZ]
    if starts[1] < time[0]:
        raise tone.ToneError(f"the saved waveform holds fewer than {2 * cycles} cycles")
    return starts


def mean_over(time, value, start, cycles):
    stop = start + cycles / FREQUENCY_HZ
    grid = np.linspace(start, stop, 64 * cycles, endpoint=False)
    return float(np.mean(np.interp(grid, time, value)))


def figures(folder):
    folder = Path(folder)
    wave = read_raw(folder / "overdrive.raw")
    post.waveform(wave, ["i(vdd)", "v(out_p)", "v(out_n)"])
    npn, mos = read_devices(folder / "listing.txt")
    rows = device_maxima(wave, npn, mos)
    write_devices(folder / "overdrive_devices.csv", rows)

    time = wave["time"]
    last, before = whole_cycle_window(time, CYCLES)
    supply = -wave["i(vdd)"] * 1e3
    supply_last = mean_over(time, supply, last, CYCLES)
    supply_before = mean_over(time, supply, before, CYCLES)
    supply_ss = post.printed(folder, "supply_ss_ma")
    if supply_ss <= 0:
        raise post.PostError(f"small-signal supply current of {supply_ss} mA")
    # a current that still falls leaves the figures on the safe side, one that rises does not
    if supply_last > supply_before * (1 + RISE_LIMIT):
        raise post.PostError(f"the supply current rose {100 * (supply_last / supply_before - 1):.2f}% "
                             f"between the last two windows, so the run ends before it settles")
    out = tone.tone(time, wave["v(out_p)"] - wave["v(out_n)"], FREQUENCY_HZ, last, CYCLES)
    npn_rows = [row for row in rows if row["kind"] == "npn13G2"]
    mos_rows = [row for row in rows if row["kind"] == "mos"]
    return {"npn_devices": len(npn_rows), "mos_devices": len(mos_rows),
            "vce_max_v": max(row["vce_v"] for row in npn_rows),
            "vcb_max_v": max(row["vcb_v"] for row in npn_rows),
            "veb_max_v": max(row["veb_v"] for row in npn_rows),
            "mos_pair_max_v": max(row["pair_v"] for row in mos_rows),
            "supply_mean_ma": supply_last, "supply_ratio": supply_last / supply_ss,
            "supply_window_change": supply_last / supply_before - 1,
            "out_dbm": 10 * np.log10(abs(out) ** 2 / (2 * LOAD_OHM) / 1e-3)}


def write_devices(path, rows):
    lines = ["device,kind,vce_v,vcb_v,veb_v,pair,pair_v"]
    for row in sorted(rows, key=lambda row: -max(row.get("vce_v", 0), row.get("pair_v", 0))):
        lines.append(",".join([row["device"], row["kind"]]
                              + [f"{row[key]:.4f}" if key in row else "" for key in ("vce_v", "vcb_v", "veb_v")]
                              + [row.get("pair", ""), f"{row['pair_v']:.4f}" if "pair_v" in row else ""]))
    Path(path).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    sys.exit(post.main("overdrive", figures, (tone.ToneError,)))
