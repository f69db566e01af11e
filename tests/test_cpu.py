import json
import os

import pytest

from denvmod import cpu


def fake_process(proc, pid, parent, seconds, folder=None, start=100, name="ngspice"):
    entry = proc / str(pid)
    entry.mkdir(parents=True)
    ticks = int(round(seconds * cpu.TICKS))
    fields = ["S", str(parent), "1", "1", "0", "-1", "0", "0", "0", "0", "0",
              str(ticks // 2), str(ticks - ticks // 2), "0", "0", "20", "0", "1", "0", str(start), "0", "0"]
    (entry / "stat").write_text(f"{pid} ({name}) " + " ".join(fields) + "\n")
    os.symlink(folder if folder is not None else "/", entry / "cwd")


@pytest.fixture
def tree(tmp_path):
    proc = tmp_path / "proc"
    root = tmp_path / "out"
    for where in ("states/typical", "states/slow_hot", "startup/typical"):
        (root / "spec" / where).mkdir(parents=True)
    fake_process(proc, 10, 1, 5.0, tmp_path)
    fake_process(proc, 11, 10, 30.0, root / "spec/states/typical")
    fake_process(proc, 12, 10, 90.0, root / "spec/states/slow_hot")
    # a child that works elsewhere is charged to its parent's bench
    fake_process(proc, 13, 12, 6.0, tmp_path)
    fake_process(proc, 14, 10, 12.0, root / "spec/startup/typical", name="odd name) (x")
    fake_process(proc, 15, 1, 400.0, tmp_path)
    return proc, root


def test_known_totals(tree):
    proc, root = tree
    processes, known = {}, {}
    cpu.sample(proc, root, processes, known)
    result = cpu.totals([{"group": g, "bench": b, "where": w, "cpu_s": s} for g, b, w, s in processes.values()])
    assert result[("spec", "states")] == (2, pytest.approx(126.0))
    assert result[("spec", "startup")] == (1, pytest.approx(12.0))
    # the sampler itself and processes outside the run folders are charged to nothing
    assert len(result) == 2


def test_last_sample_kept(tree, tmp_path):
    proc, root = tree
    processes, known = {}, {}
    cpu.sample(proc, root, processes, known)
    (proc / "11").rename(tmp_path / "gone")
    fake_process(proc, 11, 10, 45.0, root / "spec/states/typical")
    cpu.sample(proc, root, processes, known)
    assert processes[(11, 100)][3] == pytest.approx(45.0)
    # the process ends: its time stays at the last sample
    (proc / "11").rename(tmp_path / "gone2")
    cpu.sample(proc, root, processes, known)
    assert processes[(11, 100)][3] == pytest.approx(45.0)


@pytest.mark.parametrize("first, second", [(30.0, 90.0), (90.0, 30.0)])
def test_table_orders_by_time(tmp_path, first, second):
    records = [{"group": "spec", "bench": "states", "where": "typical", "cpu_s": first},
               {"group": "spec", "bench": "function", "where": "typical", "cpu_s": second}]
    path = tmp_path / "cpu.json"
    path.write_text(json.dumps({"period_s": 0.5, "processes": records}))
    lines = cpu.table([path]).splitlines()
    slow = "states" if first > second else "function"
    assert slow in lines[1]
    assert lines[-1].split()[-1] == "2.0"


def test_garbled_stat_fails(tmp_path):
    proc = tmp_path / "proc"
    (proc / "7").mkdir(parents=True)
    (proc / "7" / "stat").write_text("7 (ngspice) S 1 2\n")
    with pytest.raises(cpu.CpuError):
        cpu.read_stat(proc, 7)


@pytest.mark.parametrize("content", [None, "not json", json.dumps({"processes": []}),
                                     json.dumps({"processes": [{"group": "spec", "bench": "x", "where": "t"}]})])
def test_missing_or_garbled_record_fails(tmp_path, content):
    path = tmp_path / "cpu.json"
    if content is not None:
        path.write_text(content)
    with pytest.raises(cpu.CpuError):
        cpu.table([path])


def test_other_work_under_root_is_listed(tmp_path):
    proc = tmp_path / "proc"
    root = tmp_path / "out"
    (root / "cells" / "vga").mkdir(parents=True)
    (root / "drc").mkdir()
    fake_process(proc, 20, 1, 8.0, root / "cells" / "vga")
    fake_process(proc, 21, 1, 3.0, root / "drc")
    processes, known = {}, {}
    cpu.sample(proc, root, processes, known)
    found = {(group, bench): seconds for group, bench, _, seconds in processes.values()}
    assert found == {("cells", "vga"): pytest.approx(8.0), ("other", "drc"): pytest.approx(3.0)}


def test_command_bench_found_by_its_environment(tmp_path):
    proc = tmp_path / "proc"
    root = tmp_path / "out"
    (root / "spec" / "flow" / "typical").mkdir(parents=True)
    # a command bench runs from the project root; its children carry SIGNOFF_DIR
    fake_process(proc, 30, 1, 2.0, tmp_path)
    (proc / "30" / "environ").write_bytes(b"HOME=/x\0SIGNOFF_DIR=" + bytes(root / "spec/flow/typical") + b"\0")
    fake_process(proc, 31, 1, 1.0, tmp_path)
    (proc / "31" / "environ").write_bytes(b"SIGNOFF_DIR=/elsewhere/spec/flow/typical\0")
    processes, known = {}, {}
    cpu.sample(proc, root, processes, known)
    found = {(group, bench, where): seconds for group, bench, where, seconds in processes.values()}
    assert found == {("spec", "flow", "typical"): pytest.approx(2.0)}
