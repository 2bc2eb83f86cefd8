"""Model parameter measurements and the model itself on synthetic parameters."""

import shutil
import subprocess
from pathlib import Path

import pytest

from wwb import extract, measure, model, records, sample

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def comparator(rise=0.002, fall=-0.002, stop=1.2e-6, start=1.5e-6):
    return extract.Comparator(trip_rise=rise, trip_fall=fall, delay_stop=stop, delay_start=start)


# sense figures

def test_sense_figures_of_a_straight_tap():
    # tap = -0.5 * (depth - 0.6), and BOOST moves the line 55 mV shallow
    low = (0.59, 0.61)
    taps_low = (0.005, -0.005)
    high = (0.53, 0.55)
    taps_high = (-0.5 * (0.53 - 0.545), -0.5 * (0.55 - 0.545))
    result = extract.sense_figures(low, taps_low, high, taps_high, 0.6,
                                   comparator(rise=0.004, fall=0.0))
    assert result.slope == pytest.approx(0.5)
    assert result.boost_offset == pytest.approx(0.055, abs=1e-9)
    # 4 mV of hysteresis at the tap is 8 mV at the well, not 4 or 16
    assert result.hysteresis == pytest.approx(0.008)


def test_sense_refuses_a_tap_that_rises_with_depth():
    with pytest.raises(measure.MeasureError):
        extract.sense_figures((0.59, 0.61), (-0.005, 0.005), (0.53, 0.55), (0.0, 0.0), 0.6,
                              comparator(fall=0.0))


def test_sense_refuses_boost_that_moves_the_trip_deep():
    # the BOOST line crosses the trip deeper than the trip itself
    with pytest.raises(measure.MeasureError):
        extract.sense_figures((0.59, 0.61), (0.005, -0.005), (0.63, 0.65), (0.005, -0.005), 0.6,
                              comparator(fall=0.0))


def test_depth_at_either_order():
    assert extract.depth_at((0.5, 0.7), (0.05, -0.05), 0.0) == pytest.approx(0.6)
    assert extract.depth_at((0.7, 0.5), (-0.05, 0.05), 0.0) == pytest.approx(0.6)
    with pytest.raises(measure.MeasureError):
        extract.depth_at((0.5, 0.7), (0.01, 0.01), 0.0)


# comparator

def test_comparator_with_swapped_trips_fails():
    extract.check_comparator(comparator())
    with pytest.raises(measure.MeasureError):
        extract.check_comparator(comparator(rise=-0.002, fall=0.002))


def test_comparator_delay_out_of_range_fails():
    with pytest.raises(measure.MeasureError):
        extract.check_comparator(comparator(stop=-1e-7))
    with pytest.raises(measure.MeasureError):
        extract.check_comparator(comparator(start=50e-6))


# pump

def test_transfer_charge_per_transfer():
    # 8 cycles of 16 transfers of 0.25 pC leave the source as -4 pC
    charges = extract.transfer_charges([-4e-12, -2e-12], cycles=8)
    assert charges[0] == pytest.approx(0.25e-12)
    assert charges[1] == pytest.approx(0.125e-12)


def test_transfer_charge_of_wrong_sign_fails():
    with pytest.raises(measure.MeasureError):
        extract.transfer_charges([4e-12, -2e-12], cycles=8)


def test_transfer_charge_not_finite_fails():
    with pytest.raises(measure.MeasureError):
        extract.transfer_charges([float("nan")], cycles=8)


# well

def test_well_checks():
    extract.check_well([100e-12, 90e-12], [1e-9, 2e-9])
    with pytest.raises(measure.MeasureError):
        extract.check_well([-100e-12, 90e-12], [1e-9, 2e-9])
    with pytest.raises(measure.MeasureError):
        extract.check_well([100e-12, 90e-12], [-1e-9, 2e-9])


# model log and figures

def test_parse_model_log():
    text = "model: code 13\nmean_depth_v = 0.6012\n- model/wwb_model.sv:1: Verilog $finish\nstops = 4\n"
    found = model.parse(text)
    assert found == {"mean_depth_v": 0.6012, "stops": 4.0}


def test_parse_garbled_figure_fails():
    with pytest.raises(measure.MeasureError):
        model.parse("mean_depth_v = 0.60x\n")


def test_missing_figure_fails():
    run = model.ModelRun(figures={"stops": 1.0}, log="")
    with pytest.raises(measure.MeasureError):
        run.figure("mean_depth_v")


def test_error_in_both_orders():
    assert model.error_mv(0.610, 0.600) == pytest.approx(10.0)
    assert model.error_mv(0.600, 0.610) == pytest.approx(10.0)


def test_nearest_code_in_both_orders():
    assert model.nearest([0.55, 0.59, 0.62], 0.60) == 1
    assert model.nearest([0.62, 0.59, 0.55], 0.60) == 1


# the model on synthetic parameters

def synthetic(tmp_path, charge=0.0, leakage=1e-9, trip=0.9, hysteresis=0.008, delay=1e-6):
    """One-temperature parameter file with flat tables."""
    lines = ["temps 1 test", "temp_0 27 test", "depths 2 test", "depth_0 0 test", "depth_1 1 test",
             f"vref_13_0 0.6 test", f"trip_13_0 {trip} test", "boost_offset_0 0.05 test",
             f"hysteresis_0 {hysteresis} test", f"delay_stop_0 {delay} test",
             f"delay_start_0 {delay} test", "transfer_delay_0 5e-8 test"]
    for k in range(2):
        lines += [f"charge_weak_{k}_0 {charge} test", f"charge_strong_{k}_0 0 test",
                  f"capacitance_{k}_0 1e-10 test", f"leakage_{k}_0 {leakage} test"]
    path = tmp_path / "parameters.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def executable(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on PATH")
    folder = tmp_path_factory.mktemp("model")
    print("test_model: building the model", flush=True)
    result = subprocess.run(["verilator", "--binary", "--timing", "-O2", "-Wno-ZERODLY",
                             "--top-module", "wwb_model", "--Mdir", str(folder / "obj"),
                             "-o", "../wwb_model", str(ROOT / "model" / "wwb_model.sv"),
                             str(ROOT / "model" / "wwb_plant.sv")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "wwb_model"


def test_model_relaxes_at_current_over_capacitance(executable, tmp_path):
    # 1 nA on 100 pF for 1 ms is 10 mV; the trip lies far deeper, so the pump moves nothing
    run = model.run(executable, synthetic(tmp_path), 13, 27, 0.5, duration_us=1000, cycles=0)
    assert run.figure("final_depth_v") == pytest.approx(0.490, abs=1e-5)
    run = model.run(executable, synthetic(tmp_path), 13, 27, 0.5, load=1e-9, duration_us=1000,
                    cycles=0)
    assert run.figure("final_depth_v") == pytest.approx(0.480, abs=1e-5)


def test_model_transfers_move_n_charges(executable, tmp_path):
    # no leakage: each of N transfers of 0.1 pC moves the 100 pF well by 1 mV
    run = model.run(executable, synthetic(tmp_path, charge=1e-13, leakage=1e-30), 13, 27, 0.3,
                    duration_us=100, cycles=0)
    transfers = run.figure("transfers")
    assert transfers == pytest.approx(199, abs=1)
    assert run.figure("final_depth_v") == pytest.approx(0.3 + transfers * 1e-3, abs=1e-6)


def test_model_limit_cycle_without_delay(executable, tmp_path):
    # 1 mV transfers up to a 0.6 V stop, 10 mV of hysteresis, 10 nA on 100 pF: each cycle relaxes
    # 10 mV and its last step's overshoot over about 110 us, so the mean is near 0.595 V
    run = model.run(executable, synthetic(tmp_path, charge=1e-13, leakage=1e-8, trip=0.6,
                                          hysteresis=0.010, delay=1e-9),
                    13, 27, 0.58, duration_us=2000, cycles=5)
    assert run.figure("mean_depth_v") == pytest.approx(0.5951, abs=0.0015)
    assert run.figure("ripple_mv") == pytest.approx(11.0, abs=1.5)
    assert 105 < run.figure("period_us") < 117


def test_model_missing_parameter_fails(executable, tmp_path):
    path = synthetic(tmp_path)
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if not line.startswith("hysteresis")) + "\n")
    with pytest.raises(measure.MeasureError):
        model.run(executable, path, 13, 27, 0.5, duration_us=10)


def test_model_garbled_parameter_fails(executable, tmp_path):
    path = synthetic(tmp_path)
    path.write_text(path.read_text().replace("hysteresis_0 0.008", "hysteresis_0 eight"))
    with pytest.raises(measure.MeasureError):
        model.run(executable, path, 13, 27, 0.5, duration_us=10)


# the model on the fixed case in tests/cases

CASE = CASES / "model_synthetic.txt"


def test_case_interpolates_between_temperatures(executable):
    # trip 0.59 V at 0 C and 0.61 V at 70 C; leakage 10 and 40 nA on a log scale gives 20 nA
    run = model.run(executable, CASE, 13, 35, 0.5, duration_us=10)
    assert run.figure("trip_v") == pytest.approx(0.600, abs=1e-6)
    assert run.figure("vref_v") == pytest.approx(0.590, abs=1e-6)
    assert run.figure("leakage_na") == pytest.approx(20.0, rel=1e-4)


def test_case_mean_lies_between_start_and_stop(executable):
    # 1 mV transfers, 10 mV hysteresis, no delay: the well spends every cycle between the
    # restart level and one transfer past the stop level
    run = model.run(executable, CASE, 13, 35, 0.58, duration_us=3000, cycles=0)
    mean = run.figure("mean_depth_v")
    print(f"test_model: mean {mean:.4f} V over {run.figure('cycles'):.0f} cycles", flush=True)
    assert run.figure("cycles") >= 10
    assert 0.600 - 0.010 < mean < 0.600 + 0.001
    assert run.figure("ripple_mv") == pytest.approx(11.0, abs=1.5)


def test_case_boost_stops_shallow_then_weak_half_regulates(executable):
    # BOOST adds 4 mV to each 1 mV transfer and moves the stop 50 mV shallow
    run = model.run(executable, CASE, 13, 35, 0.30, boost=True, duration_us=1000, cycles=0)
    assert 0.550 <= run.figure("boost_stop_v") < 0.550 + 0.0051
    assert 0.600 <= run.figure("first_stop_v") < 0.600 + 0.0011


def test_case_without_a_parameter_line_stops(executable, tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text("\n".join(line for line in CASE.read_text().splitlines()
                              if not line.startswith("delay_start_1")) + "\n")
    result = subprocess.run([str(executable), f"+params={path}", "+code=13", "+temp=35",
                             "+duration=10"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "delay_start_1" in result.stdout + result.stderr


# parameter files of the records

def test_record_parameter_file_trips_by_temperature():
    parameters = records.ParameterFile(CASE)
    assert parameters.trips(0.0) == {13: pytest.approx(0.59)}
    assert parameters.trips(70.0) == {13: pytest.approx(0.61)}
    with pytest.raises(measure.MeasureError):
        parameters.trips(27.0)


def test_record_parameter_file_garbled_line_fails(tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text(CASE.read_text().replace("trip_13_1 0.61", "trip_13_1"))
    with pytest.raises(measure.MeasureError):
        records.ParameterFile(path)


def test_record_nearest_code_in_both_orders():
    assert records.nearest_code({12: 0.585, 13: 0.598, 14: 0.613}) == 13
    assert records.nearest_code({12: 0.613, 13: 0.598, 14: 0.585}) == 13


def test_record_covers_only_the_block_run_range(tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text("# missing 90 C: no pump transfer\n" + CASE.read_text())
    parameters = records.ParameterFile(path)
    assert records.covered(parameters, range(-10, 100, 10)) == [0, 10, 20, 30, 40, 50, 60, 70]
    assert parameters.missing() == ["missing 90 C: no pump transfer"]
    assert "tt missing 90 C" in records.gaps({"tt": path})
    assert records.gaps({"tt": CASE}) == ""


def test_sample_comparator_netlist_is_a_prefix_of_the_full_one():
    # the kit draws mismatch in netlist order, so the comparator's runs share every draw
    # with the code table and sense runs only if their netlist is a prefix of the full one
    full = sample.netlist(1.8)
    short = sample.netlist(1.8, with_sense=False)
    assert full[:len(short)] == short
    assert [line.split()[0] for line in full[len(short):]] == ["XSENSE"]
