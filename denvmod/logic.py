"""Logic bench of steer_ctrl: the self-checking bench and the reset test in Icarus, on RTL and gates."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STDCELL_VERILOG = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
TABLE = ROOT / "build" / "model" / "state_table.txt"
VIEWS = {
    "rtl": [ROOT / "rtl" / "steer_ctrl.sv"],
    "gate": [ROOT / "build" / "logic" / "steer_ctrl.v", STDCELL_VERILOG / "sg13g2_stdcell.v", STDCELL_VERILOG / "sg13g2_udp.v"],
}
BENCH = ROOT / "benches" / "steer_ctrl_tb.sv"
RESET = ROOT / "benches" / "steer_ctrl_reset_tb.sv"
BENCH_END = "steer_ctrl bench done"
RESET_END = "steer_ctrl reset test done"
TIMEOUT_S = 600


class LogicError(RuntimeError):
    pass


def read_log(path):
    path = Path(path)
    if not path.is_file():
        raise LogicError(f"no simulation log {path}")
    return path.read_text()


def summary(text, pattern, end, what):
    """The integers of the one summary line, after checking that the bench reached its end marker."""
    if not re.search(rf"^{re.escape(end)}$", text, re.M):
        raise LogicError(f"the {what} stopped before its end marker '{end}'")
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise LogicError(f"the {what} printed {len(found)} summary lines, one expected")
    return [int(value) for value in found[0]]


def parse_bench(text):
    """(failures, checks, loads) from the output of the self-checking bench."""
    failures, checks, loads = summary(text, r"^failures (\d+) checks (\d+) loads (\d+)$", BENCH_END, "logic bench")
    if checks == 0 or loads == 0:
        raise LogicError(f"the logic bench made {checks} checks and {loads} loads")
    listed = len(re.findall(r"^FAIL ", text, re.M))
    if listed > failures or (failures > 0 and listed == 0):
        raise LogicError(f"the logic bench counts {failures} failures but lists {listed}")
    return failures, checks, loads


def parse_reset(text):
    """(unknown outputs, samples) from the output of the reset test."""
    unknowns, samples = summary(text, r"^reset_unknowns (\d+) samples (\d+) lines [01]{18}$", RESET_END, "reset test")
    if samples == 0:
        raise LogicError("the reset test took no sample")
    return unknowns, samples


def simulate(bench, view, folder, plusargs=()):
    """Compiles one bench on one view with iverilog -g2012, runs it in vvp and returns its output."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not on PATH")
    sources = [bench, *VIEWS[view]]
    for source in sources:
        if not source.is_file():
            raise LogicError(f"missing source {source}")

    image = folder / f"{bench.stem}_{view}.vvp"
    log = folder / f"{bench.stem}_{view}.log"
    # stderr is not judged: the kit's cell models draw 'sorry' notes on ifnone paths, which are timing only
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
                              capture_output=True, text=True, timeout=TIMEOUT_S)
    if compiled.returncode != 0:
        raise LogicError(f"iverilog failed on {bench.name} ({view}):\n{compiled.stderr[-2000:]}")

    try:
        run = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True,
                             timeout=TIMEOUT_S, cwd=folder)
    except subprocess.TimeoutExpired as error:
        raise LogicError(f"{bench.name} ({view}) ran past {TIMEOUT_S} s") from error
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise LogicError(f"vvp exited with {run.returncode} on {bench.name} ({view}), see {log}")
    return read_log(log)


def figures(folder, table=TABLE):
    if not Path(table).is_file():
        raise LogicError(f"no state table {table} (make table)")
    folder.mkdir(parents=True, exist_ok=True)
    failures = unknowns = 0
    for view in VIEWS:
        failed, checks, loads = parse_bench(simulate(BENCH, view, folder, [f"+table={Path(table).resolve()}"]))
        unknown, samples = parse_reset(simulate(RESET, view, folder))
        print(f"{view}: {failed} failures in {checks} checks over {loads} loads, "
              f"{unknown} outputs unknown in {samples} reset samples")
        failures += failed
        unknowns += unknown
    return {"failures": failures, "reset_unknowns": unknowns}


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR") or (argv[1] if len(argv) > 1 else ROOT / "build" / "logic_bench"))
    try:
        result = figures(folder.resolve())
    except (LogicError, OSError, subprocess.SubprocessError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
