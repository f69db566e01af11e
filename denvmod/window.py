"""LO window and absolute maximum LO input from a sweep of the function and overdrive benches.

The least output of the 16 states at a level is the overdrive bench's state-0 output, at 2 ps
trapezoidal steps, plus the function bench's least level against state 0. The function bench's
own absolute level, at 4 ps steps, reads low."""

import re
import sys
import tomllib
from pathlib import Path

from denvmod import function, tone

CONFIG = Path("signoff/denvmod.toml")
OVERDRIVE_DECK = Path("benches/overdrive.sp")
FOLDER = re.compile(r"^(?P<corner>[a-z_]+?)_lo_dbm_(?P<level>-?\d+(\.\d+)?)$")
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
OUTPUT_FLOOR_DBM = -9.0
PHASE_LIMIT_DEG = 4.0
GAIN_ERROR_LIMIT_DB = 0.8
STATES = 16
FLOOR_CORNER = "slow_hot"


class WindowError(RuntimeError):
    pass


def overdrive_limits(config=CONFIG):
    """{figure: max} of the rows of the project configuration on the overdrive bench."""
    try:
        rows = tomllib.loads(Path(config).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise WindowError(f"unreadable configuration {config}: {error}") from error
    limits = {row["figure"].split(".", 1)[1]: row["max"] for row in rows
              if row.get("figure", "").startswith("overdrive.") and "max" in row}
    if not limits:
        raise WindowError(f"{config} has no overdrive rows")
    return limits


def absolute_maximum(deck=OVERDRIVE_DECK):
    """The datasheet's absolute maximum LO input, the level at which the overdrive deck runs."""
    try:
        found = re.findall(r"^\.param\s+lo_dbm\s*=\s*(-?[0-9.]+)\s*$", Path(deck).read_text(), re.M)
    except OSError as error:
        raise WindowError(f"unreadable deck {deck}: {error}") from error
    if len(found) != 1:
        raise WindowError(f"{deck} sets lo_dbm {len(found)} times")
    return float(found[0])


def least_level(run):
    """Least level of the 16 states against state 0 from the function_states.csv of a function run."""
    try:
        levels = [row["level_db"] for row in function.read_table(Path(run) / "function_states.csv").values()]
    except (tone.ToneError, KeyError, IndexError) as error:
        raise WindowError(f"{run}: no state table ({error})") from error
    if len(levels) < STATES:
        raise WindowError(f"{run}: {len(levels)} states in the state table")
    return min(levels)


def read_runs(folder, bench):
    """{(corner, level): {figure: value}} from the post logs of one bench of a signoff sim sweep, with
    the least relative level of the state table for the function bench."""
    runs = {}
    root = Path(folder) / "spec" / bench
    for run in sorted(root.glob("*")) if root.is_dir() else []:
        found = FOLDER.match(run.name)
        if not found:
            continue
        try:
            lines = (run / "post.log").read_text().splitlines()
        except OSError as error:
            raise WindowError(f"{run}: no post log ({error})") from error
        figures = {}
        for line in lines:
            match = FIGURE.match(line.strip())
            if match:
                figures[match.group(1)] = float(match.group(2))
        if not figures:
            raise WindowError(f"{run}: the post log holds no figure")
        if bench == "function":
            figures["level_min_db"] = least_level(run)
        runs[(found.group("corner"), float(found.group("level")))] = figures
    if not runs:
        raise WindowError(f"no {bench} runs of a lo_dbm sweep under {root}")
    return runs


def window(function_runs, overdrive_runs, limits, maximum_dbm):
    """Floor and top of the window on the swept grid, never above the absolute maximum, the greatest
    level up to which every rating and the supply row hold, and the table behind them."""
    levels = sorted({level for _, level in function_runs} | {level for _, level in overdrive_runs})
    function_corners = sorted({corner for corner, _ in function_runs})
    overdrive_corners = sorted({corner for corner, _ in overdrive_runs})
    if FLOOR_CORNER not in function_corners or FLOOR_CORNER not in overdrive_corners:
        raise WindowError(f"no function or no overdrive runs at {FLOOR_CORNER}")

    table = []
    for level in levels:
        row = {"lo_dbm": level}
        for corner in function_corners:
            figures = function_runs.get((corner, level))
            if figures is None:
                raise WindowError(f"no function run at {corner}, {level} dBm")
            row[f"{corner}_rms_phase_err_deg"] = figures["rms_phase_err_deg"]
            row[f"{corner}_rms_gain_err_db"] = figures["rms_gain_err_db"]
            row[f"{corner}_states_in_sector"] = figures["states_in_sector"]
            row[f"{corner}_phase_drift_deg"] = figures.get("phase_drift_deg", float("nan"))
            state_zero = overdrive_runs.get((corner, level))
            if state_zero is None:
                raise WindowError(f"no overdrive run at {corner}, {level} dBm")
            row[f"{corner}_out_min_dbm"] = state_zero["out_dbm"] + figures["level_min_db"]
        ratings, supply = True, True
        for corner in overdrive_corners:
            figures = overdrive_runs.get((corner, level))
            if figures is None:
                raise WindowError(f"no overdrive run at {corner}, {level} dBm")
            for name, limit in limits.items():
                row[f"{corner}_{name}"] = figures[name]
                within = figures[name] <= limit
                if name == "supply_ratio":
                    supply &= within
                else:
                    ratings &= within
        row["floor_met"] = row[f"{FLOOR_CORNER}_out_min_dbm"] >= OUTPUT_FLOOR_DBM
        row["phase_met"] = all(row[f"{corner}_rms_phase_err_deg"] <= PHASE_LIMIT_DEG
                               and row[f"{corner}_rms_gain_err_db"] <= GAIN_ERROR_LIMIT_DB
                               and row[f"{corner}_states_in_sector"] >= STATES for corner in function_corners)
        row["ratings_met"] = ratings
        row["supply_met"] = supply
        table.append(row)

    floor = next((row["lo_dbm"] for row in table if row["floor_met"]), None)
    top = None
    if floor is not None:
        for row in table:
            if row["lo_dbm"] < floor:
                continue
            if not (row["phase_met"] and row["ratings_met"]) or row["lo_dbm"] > maximum_dbm:
                break
            top = row["lo_dbm"]
    rated = None
    for row in table:
        if not (row["ratings_met"] and row["supply_met"]):
            break
        rated = row["lo_dbm"]
    if rated is not None and maximum_dbm > rated:
        raise WindowError(f"the absolute maximum of {maximum_dbm} dBm lies above {rated} dBm, "
                          f"the greatest swept level at which every rating holds")
    return {"floor_dbm": floor, "top_dbm": top, "rated_dbm": rated,
            "width_db": None if floor is None or top is None else top - floor}, table


def write_table(path, table):
    columns = list(table[0])
    lines = [",".join(columns)]
    for row in table:
        lines.append(",".join(str(int(value)) if isinstance(value, bool) else f"{value:.6g}"
                              for value in (row[column] for column in columns)))
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: python -m denvmod.window FUNCTION_SWEEP OVERDRIVE_SWEEP TABLE [OVERDRIVE_BENCH]",
              file=sys.stderr)
        return 2
    bench = argv[3] if len(argv) == 4 else "overdrive"
    try:
        result, table = window(read_runs(argv[0], "function"), read_runs(argv[1], bench), overdrive_limits(),
                               absolute_maximum())
    except (WindowError, KeyError) as error:
        print(f"window: {error}", file=sys.stderr)
        return 1
    write_table(argv[2], table)
    for name, value in result.items():
        print(f"{name} = {'none' if value is None else f'{value:.6g}'}")
    return 0 if None not in result.values() else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
