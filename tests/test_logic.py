from pathlib import Path

import pytest

from denvmod import logic, model

CASES = Path(__file__).parent / "cases" / "logic"


def test_passing_bench():
    assert logic.parse_bench(logic.read_log(CASES / "bench_pass.log")) == (0, 23648, 5092)


def test_failures_are_counted():
    assert logic.parse_bench(logic.read_log(CASES / "bench_fail.log"))[0] == 3


@pytest.mark.parametrize("name", ["bench_cut.log", "bench_garbled.log", "reset_pass.log"])
def test_bad_bench_output_fails(name):
    with pytest.raises(logic.LogicError):
        logic.parse_bench(logic.read_log(CASES / name))


def test_reset_counts():
    assert logic.parse_reset(logic.read_log(CASES / "reset_pass.log")) == (0, 21)
    assert logic.parse_reset(logic.read_log(CASES / "reset_unknown.log")) == (12, 21)


@pytest.mark.parametrize("name", ["reset_twice.log", "bench_pass.log"])
def test_bad_reset_output_fails(name):
    with pytest.raises(logic.LogicError):
        logic.parse_reset(logic.read_log(CASES / name))


def test_missing_log_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="no simulation log"):
        logic.read_log(tmp_path / "steer_ctrl_tb_rtl.log")


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None)
    with pytest.raises(logic.LogicError, match="not on PATH"):
        logic.simulate(logic.BENCH, "rtl", tmp_path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="no state table"):
        logic.figures(tmp_path, tmp_path / "state_table.txt")


# the two tests below run the bench in Icarus on the RTL
def test_wrong_table_row_is_caught(tmp_path):
    rows = model.table_text().splitlines()
    rows[5], rows[6] = rows[5][:-18] + rows[6][-18:], rows[6][:-18] + rows[5][-18:]
    table = tmp_path / "state_table.txt"
    table.write_text("\n".join(rows) + "\n")
    failures, _, _ = logic.parse_bench(logic.simulate(logic.BENCH, "rtl", tmp_path, [f"+table={table}"]))
    assert failures > 0


def test_short_table_stops_the_bench(tmp_path):
    table = tmp_path / "state_table.txt"
    table.write_text("\n".join(model.table_text().splitlines()[:-1]) + "\n")
    with pytest.raises(logic.LogicError, match="exited"):
        logic.simulate(logic.BENCH, "rtl", tmp_path, [f"+table={table}"])
