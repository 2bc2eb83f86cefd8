"""Trim calculator on synthetic code tables."""

import subprocess
import sys
from pathlib import Path

import pytest

from wwb import trimcalc

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(CASES))

import trimcalc_tables  # noqa: E402


def table(name):
    return trimcalc.load_table(CASES / f"{name}.csv")


def test_cases_are_current():
    for name, lines in trimcalc_tables.tables().items():
        text = (CASES / f"{name}.csv").read_text()
        assert text.splitlines() == [trimcalc_tables.FIRST_LINE] + lines, name


def test_tables_load_as_written():
    linear = table("trimcalc_linear")
    assert len(linear) == 32
    assert linear[0] == pytest.approx(0.36, abs=1e-12)
    assert linear[31] == pytest.approx(0.825, abs=1e-12)
    curved = table("trimcalc_curved")
    assert curved[17] == pytest.approx(0.5938, abs=1e-12)
    assert curved[31] == pytest.approx(0.8402, abs=1e-12)


@pytest.mark.parametrize("target, code, error_mv", [
    # depth = 0.36 + 0.015 code, so -0.60 V is exactly code 16
    (-0.600, 16, 0.0),
    (-0.605, 16, +5.0),
    (-0.611, 17, -4.0),
    (-0.45, 6, 0.0),
    (-0.75, 26, 0.0),
    (-0.7463, 26, -3.7),
])
def test_linear_table(target, code, error_mv):
    choice = trimcalc.choose(table("trimcalc_linear"), target)
    assert choice.code == code
    assert choice.error * 1e3 == pytest.approx(error_mv, abs=1e-6)
    assert choice.step_shallower * 1e3 == pytest.approx(15.0, abs=1e-6)
    assert choice.step_deeper * 1e3 == pytest.approx(15.0, abs=1e-6)


@pytest.mark.parametrize("target, code, error_mv, shallower_mv, deeper_mv", [
    # code 17 at 0.5938 V and code 18 at 0.6088 V
    (-0.600, 17, +6.2, 14.6, 15.0),
    # code 23 at 0.6898 V and code 24 at 0.7072 V; a mean step of 14.2 mV would give code 21
    (-0.700, 24, -7.2, 17.4, 17.8),
    # code 5 at 0.4450 V and code 6 at 0.4552 V
    (-0.45, 5, +5.0, 9.8, 10.2),
])
def test_curved_table(target, code, error_mv, shallower_mv, deeper_mv):
    choice = trimcalc.choose(table("trimcalc_curved"), target)
    assert choice.code == code
    assert choice.error * 1e3 == pytest.approx(error_mv, abs=1e-6)
    assert choice.step_shallower * 1e3 == pytest.approx(shallower_mv, abs=1e-6)
    assert choice.step_deeper * 1e3 == pytest.approx(deeper_mv, abs=1e-6)


@pytest.mark.parametrize("name, target, code, error_mv", [
    # codes 16 and 17 of the linear table lie at 0.600 and 0.615 V
    ("trimcalc_linear", -0.6075, 16, +7.5),
    # codes 10 and 11 of the curved table lie at 0.5000 and 0.5122 V
    ("trimcalc_curved", -0.5061, 10, +6.1),
])
def test_halfway_goes_to_the_shallower_code(name, target, code, error_mv):
    choice = trimcalc.choose(table(name), target)
    assert choice.code == code
    assert choice.error * 1e3 == pytest.approx(error_mv, abs=1e-6)


def test_just_past_halfway_goes_deeper():
    choice = trimcalc.choose(table("trimcalc_linear"), -0.6076)
    assert choice.code == 17
    assert choice.error * 1e3 == pytest.approx(-7.4, abs=1e-6)


@pytest.mark.parametrize("target, code, error_mv", [
    # code 0 at 0.5000 V with a 3.6 mV step, code 31 at 0.7046 V with a 9.6 mV step
    (-0.4983, 0, -1.7),
    (-0.7093, 31, +4.7),
])
def test_edge_of_reach_is_accepted(target, code, error_mv):
    choice = trimcalc.choose(table("trimcalc_narrow"), target)
    assert choice.code == code
    assert choice.error * 1e3 == pytest.approx(error_mv, abs=1e-6)
    assert (choice.step_shallower is None) == (code == 0)
    assert (choice.step_deeper is None) == (code == 31)


@pytest.mark.parametrize("target, message", [
    (-0.47, "shallower than the table reaches"),
    (-0.4981, "shallower than the table reaches"),
    (-0.73, "deeper than the table reaches"),
    (-0.7095, "deeper than the table reaches"),
])
def test_target_beyond_reach_is_refused(target, message):
    with pytest.raises(trimcalc.TrimError, match=message):
        trimcalc.choose(table("trimcalc_narrow"), target)


@pytest.mark.parametrize("target", [-0.40, -0.4499, -0.7501, -0.80, 0.60, float("nan")])
def test_target_outside_span_is_refused(target):
    with pytest.raises(trimcalc.TrimError, match="outside the specified span|not a number"):
        trimcalc.choose(table("trimcalc_linear"), target)


def test_positive_target_gets_a_hint():
    with pytest.raises(trimcalc.TrimError, match="well voltage, so negative"):
        trimcalc.choose(table("trimcalc_linear"), 0.60)


@pytest.mark.parametrize("name, message", [
    ("trimcalc_missing_code", "code 13 missing"),
    ("trimcalc_duplicate_code", r"line 17: code 13 appears again \(first on line 16\)"),
    ("trimcalc_code_outside", "line 35: code 32 is outside 0 to 31"),
    ("trimcalc_code_text", "line 10: code '7a' is not an integer"),
    ("trimcalc_depth_text", "line 12: depth '0.495V' of code 9 is not a number"),
    ("trimcalc_depth_nan", "line 8: depth 'nan' of code 5 is not finite"),
    ("trimcalc_depth_inf", "line 34: depth 'inf' of code 31 is not finite"),
    ("trimcalc_depth_empty", "line 15: depth '' of code 12 is not a number"),
    ("trimcalc_short_row", "line 15: expected two fields"),
    ("trimcalc_not_rising", r"code 21 \(0.660000 V\) is not deeper than code 20 \(0.675000 V\)"),
    ("trimcalc_flat", r"code 21 \(0.660000 V\) is not deeper than code 20 \(0.660000 V\)"),
    ("trimcalc_well_voltage", "depth of code 0 is -0.36 V, and a depth must be positive"),
    ("trimcalc_wrong_header", "line 2: the header must be 'code,depth_v', found 'code,vwell_v'"),
    ("trimcalc_no_header", "line 2: the header must be 'code,depth_v', found '0,0.360000'"),
    ("trimcalc_empty", "holds no table"),
])
def test_garbled_table_is_rejected(name, message):
    with pytest.raises(trimcalc.TrimError, match=message):
        table(name)


def test_empty_and_missing_files_are_rejected(tmp_path):
    empty = tmp_path / "empty.csv"
    empty.write_text("")
    with pytest.raises(trimcalc.TrimError, match="holds no table"):
        trimcalc.load_table(empty)
    with pytest.raises(trimcalc.TrimError, match="can't read"):
        trimcalc.load_table(tmp_path / "absent.csv")


def test_depth_list_from_a_bench():
    depths = [0.36 + 0.015 * code for code in range(32)]
    assert trimcalc.choose(depths, -0.605).code == 16
    with pytest.raises(trimcalc.TrimError, match="31 codes, expected 32"):
        trimcalc.choose(depths[:31], -0.60)
    message = r"code 5 \(0.400000 V\) is not deeper than code 4"
    with pytest.raises(trimcalc.TrimError, match=message):
        trimcalc.choose(depths[:5] + [0.40] + depths[6:], -0.60)


def test_bits_are_most_significant_first():
    choice = trimcalc.choose(table("trimcalc_curved"), -0.60)
    assert choice.bits == "10001"
    choice = trimcalc.choose(table("trimcalc_linear"), -0.4650)
    assert choice.code == 7
    assert choice.bits == "00111"


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "wwb.trimcalc", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_command_line_on_a_good_table():
    result = run("tests/cases/trimcalc_curved.csv", "--target", "-0.60")
    print(result.stdout, end="")
    assert result.returncode == 0
    assert result.stderr == ""
    lines = result.stdout.splitlines()
    assert lines[0] == "code = 17"
    assert "TRIM[4:0] = 10001" in lines
    assert "error = +6.20 mV (level minus target, negative is deeper)" in lines
    assert "step shallower = 14.60 mV (to code 16)" in lines
    assert "step deeper = 15.00 mV (to code 18)" in lines


def test_command_line_on_a_garbled_table():
    result = run("tests/cases/trimcalc_duplicate_code.csv", "--target", "-0.60")
    print(result.stderr, end="")
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.count("\n") == 1
    assert result.stderr.startswith("trimcalc: ")
    assert "code 13 appears again" in result.stderr


def test_command_line_outside_the_span():
    result = run("tests/cases/trimcalc_linear.csv", "--target=-0.80")
    assert result.returncode == 2
    assert result.stdout == ""
    assert "outside the specified span -0.45 to -0.75 V" in result.stderr
