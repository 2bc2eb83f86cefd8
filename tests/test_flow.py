"""Report readers of the control logic's flow script."""

from pathlib import Path

import pytest

from wwb import flow

CASES = Path(__file__).resolve().parent / "cases"


# detailed-routing DRC report

def test_drc_report_counts_each_violation():
    assert flow.route_drc_count((CASES / "flow_route_drc.rpt").read_text()) == 3


def test_empty_drc_report_is_clean():
    assert flow.route_drc_count("") == 0


def test_drc_report_with_a_stray_line_fails():
    text = (CASES / "flow_route_drc.rpt").read_text() + "Total violations 3\n"
    with pytest.raises(flow.FlowError, match="not understood"):
        flow.route_drc_count(text)


def test_drc_report_cut_inside_a_violation_fails():
    text = "violation type: Short\n\tsrcs: net:a net:b\n"
    with pytest.raises(flow.FlowError, match="ends inside"):
        flow.route_drc_count(text)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="can't read"):
        flow.read(tmp_path / "5_route_drc.rpt")


# route log

def test_route_log_gives_the_last_counts():
    counts = flow.route_log_counts((CASES / "flow_route.log").read_text())
    assert counts == {"drc": 0, "antenna_nets": 0, "antenna_pins": 0}


def test_route_log_takes_the_final_antenna_check():
    text = ("[INFO DRT-0199]   Number of violations = 4.\n"
            "[INFO DRT-0199]   Number of violations = 2.\n"
            "[INFO ANT-0002] Found 5 net violations.\n"
            "[INFO ANT-0001] Found 7 pin violations.\n"
            "[INFO ANT-0002] Found 1 net violations.\n"
            "[INFO ANT-0001] Found 3 pin violations.\n")
    assert flow.route_log_counts(text) == {"drc": 2, "antenna_nets": 1, "antenna_pins": 3}


def test_route_log_without_antenna_check_fails():
    text = (CASES / "flow_route.log").read_text().replace("ANT-0002", "ANT-9999")
    with pytest.raises(flow.FlowError, match="antenna net count"):
        flow.route_log_counts(text)


# timing figures

def test_timing_figures_known_answer():
    found = flow.timing_figures((CASES / "flow_timing.log").read_text())
    assert found["setup_slack_ns"] == pytest.approx(797.2987)
    assert found["hold_slack_ns"] == pytest.approx(0.1412)
    assert found["max_fanout_violations"] == 0


def test_negative_slack_is_read_with_its_sign():
    text = (CASES / "flow_timing.log").read_text().replace("= 0.1412", "= -0.1412")
    assert flow.timing_figures(text)["hold_slack_ns"] == pytest.approx(-0.1412)


def test_missing_timing_figure_fails():
    text = (CASES / "flow_timing.log").read_text().replace("figure hold_slack_ns", "hold")
    with pytest.raises(flow.FlowError, match="hold_slack_ns"):
        flow.timing_figures(text)


def test_garbled_timing_figure_fails():
    text = (CASES / "flow_timing.log").read_text().replace("= 0.1412", "= 0.14.12")
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.timing_figures(text)


def test_unconstrained_slack_fails():
    # OpenSTA gives a huge slack when no path is constrained
    text = (CASES / "flow_timing.log").read_text().replace("= 797.2987", "= 1e+30")
    with pytest.raises(flow.FlowError, match="no constrained path"):
        flow.timing_figures(text)


# netlist and final report

def test_cell_usage_counts_each_type():
    netlist = (" sky130_fd_sc_hd__dfrtp_1 \\loaded$_DFF_PN0_  (.CLK(clk),\n"
               " sky130_fd_sc_hd__dfrtp_1 \\ready$_DFF_PN0_  (.CLK(clk),\n"
               " sky130_fd_sc_hd__dlclkp_1 clock_gate (.CLK(clk),\n"
               " sky130_fd_sc_hd__fill_1 FILLER_0_1 ();\n")
    assert flow.cell_usage(netlist) == {"sky130_fd_sc_hd__dfrtp_1": 2,
                                        "sky130_fd_sc_hd__dlclkp_1": 1,
                                        "sky130_fd_sc_hd__fill_1": 1}
    assert flow.CLOCK_GATE.search(netlist)


def test_empty_netlist_fails():
    with pytest.raises(flow.FlowError, match="no kit cells"):
        flow.cell_usage("module wwb_ctrl ();\nendmodule\n")


def test_design_area_takes_the_last_report():
    text = "Design area 1475 um^2 58% utilization.\nDesign area 1745 um^2 69% utilization.\n"
    assert flow.design_area(text) == (1745.0, 69.0)


def test_report_without_area_fails():
    with pytest.raises(flow.FlowError, match="no design area"):
        flow.design_area("Design area unknown\n")
