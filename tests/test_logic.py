"""Log parsing and failure paths of the control logic bench driver."""

from pathlib import Path

import pytest

from wwb import logic, measure

BENCH_LOG = """logic bench: seed 1, plant parameters from tests/cases/model_parameters_tt.txt
case power_on_code13: started at 0.000 us
FAIL power_on_code13 at 74.000 us: READY rose without a pump stop with BOOST low 1.5 to 4 us before
case power_on_code13: READY 49.5 us after REF_OK, 0 moves, 1 failures
case step_deeper_1: started at 104.000 us
case step_deeper_1: READY 2174.5 us after TRIM, 1 moves, 2 failures
failures = 3
- benches/logic/wwb_ctrl_bench.sv:517: Verilog $finish
"""

RESET_LOG = """reset run 0 from unknown states: 640 samples, 12 unknown output bits
reset run 1 from random states: 640 samples, 0 unknown output bits
reset_unknowns = 12
"""


# figures

def test_figures_of_the_bench_and_reset_logs():
    # the per-case counts (1 and 2) are not the figure, the closing line is
    assert logic.figure(BENCH_LOG, "failures") == 3
    assert logic.figure(RESET_LOG, "reset_unknowns") == 12


def test_a_missing_figure_fails():
    cut = BENCH_LOG.replace("failures = 3\n", "")
    with pytest.raises(measure.MeasureError):
        logic.figure(cut, "failures")
    with pytest.raises(measure.MeasureError):
        logic.figure("", "reset_unknowns")


@pytest.mark.parametrize("value", ["three", "-1", "2.5", ""])
def test_a_garbled_figure_fails(value):
    with pytest.raises(measure.MeasureError):
        logic.figure(BENCH_LOG.replace("failures = 3", f"failures = {value}"), "failures")


def test_a_repeated_figure_fails():
    with pytest.raises(measure.MeasureError):
        logic.figure(BENCH_LOG + "failures = 0\n", "failures")


def test_report_keeps_cases_failures_and_reset_runs():
    lines = logic.report_lines(BENCH_LOG + RESET_LOG)
    assert lines[0].startswith("logic bench: seed 1")
    assert lines[1].startswith("FAIL power_on_code13 at 74.000 us")
    assert [line.split(":")[0] for line in lines[2:4]] == ["case power_on_code13", "case step_deeper_1"]
    assert lines[4:] == RESET_LOG.splitlines()[:2]
    assert not any("started at" in line or line.startswith("failures") for line in lines)


# set-up

def test_work_folder_under_signoff_or_build():
    assert logic.work_folder({"SIGNOFF_DIR": "/tmp/run"}) == Path("/tmp/run/logic")
    assert logic.work_folder({}) == Path("build/logic")


def test_a_kit_that_is_not_there_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.kit_files({})
    with pytest.raises(logic.LogicError):
        logic.kit_files({"PDK_ROOT": str(tmp_path / "nokit")})


def test_a_missing_tool_fails(monkeypatch, capsys):
    print("test_logic: the driver without iverilog", flush=True)
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None if tool == "iverilog" else "/bin/true")
    assert logic.main() == 1
    assert "iverilog is not on PATH" in capsys.readouterr().err


def test_a_failing_step_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.step("false", ["false"], tmp_path / "false.log")
    assert (tmp_path / "false.log").is_file()
