"""Control logic through the stock OpenROAD flow."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_DIR = ROOT / "flow"
DESIGN = "wwb_ctrl"
PLATFORM = "sky130hd"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORES = 2
NETLIST_NAME = "wwb_ctrl.v"
CLOCK_GATE = re.compile(r"^\s*sky130_fd_sc_hd__dlclkp_\d+\s+clock_gate\s*\(", re.MULTILINE)

# Liberty views for sign-off timing: the flow's two corners first, then the opposite temperatures
LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
    "slow_cold": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast_hot": "sky130_fd_sc_hd__ff_100C_1v95.lib",
}
TIMING_FIGURES = ["setup_slack_ns", "hold_slack_ns", "max_slew_violations",
                  "max_capacitance_violations", "max_fanout_violations", "unannotated_drivers"]


class FlowError(RuntimeError):
    """A flow step or report that can't give a figure."""


def note(text):
    print(f"flow: {text}", flush=True)


def figure(name, value):
    print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"can't read {path}: {error.strerror}") from error


# reports

def route_drc_count(text):
    """Violations in a detailed-routing DRC report; an empty report is clean."""
    count = 0
    open_block = False
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("violation type:"):
            if open_block:
                raise FlowError(f"DRC report line {number}: violation without a bbox before it")
            count += 1
            open_block = True
        elif line[:1].isspace() and stripped.startswith(("srcs:", "comment:")) and open_block:
            continue
        elif line[:1].isspace() and re.match(r"bbox = \(.*\) - \(.*\) on Layer \S+$", stripped) and open_block:
            open_block = False
        else:
            raise FlowError(f"DRC report line {number} not understood: {line!r}")
    if open_block:
        raise FlowError("DRC report ends inside a violation")
    return count


def last_match(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise FlowError(f"the route log has no {what}")
    return int(found[-1])


def route_log_counts(text):
    """Final DRC and antenna counts that the detailed-routing log states."""
    return {
        "drc": last_match(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text, "DRC count"),
        "antenna_nets": last_match(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text,
                                   "antenna net count"),
        "antenna_pins": last_match(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", text,
                                   "antenna pin count"),
    }


def timing_figures(text):
    """Figures that flow/timing.tcl prints, each exactly once and finite."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("figure "):
            continue
        match = re.fullmatch(r"figure (\w+) = (\S+)", line.strip())
        if not match:
            raise FlowError(f"timing line not understood: {line!r}")
        name, value = match.groups()
        if name in found:
            raise FlowError(f"timing figure {name} printed twice")
        try:
            number = float(value)
        except ValueError as error:
            raise FlowError(f"timing figure {name} is not a number: {value!r}") from error
        if not math.isfinite(number) or abs(number) > 1e20:
            raise FlowError(f"timing figure {name} is {value}: no constrained path")
        found[name] = number
    missing = [name for name in TIMING_FIGURES if name not in found]
    if missing:
        raise FlowError(f"timing printed no {', '.join(missing)}")
    return found


def cell_usage(netlist):
    """Instances of a structural Verilog netlist by cell type."""
    cells = Counter(re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s+\S+\s*\(", netlist, re.MULTILINE))
    if not cells:
        raise FlowError("the netlist holds no kit cells")
    return cells


def design_area(text):
    """Standard-cell area in um2 from the final report, fill excluded."""
    found = re.findall(r"^Design area ([\d.]+) um\^2 ([\d.]+)% utilization\.", text, re.MULTILINE)
    if not found:
        raise FlowError("the final report states no design area")
    area, utilization = found[-1]
    return float(area), float(utilization)


# tools

def run(command, log, cwd, environment=None):
    """Run a command into a log file, and fail with the log's tail."""
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, stdout=stream, stderr=subprocess.STDOUT,
                                env=environment)
    if result.returncode != 0:
        tail = "\n".join(read(log).splitlines()[-15:])
        raise FlowError(f"{command[0]} stopped with exit {result.returncode}, see {log}\n{tail}")


def environment_for_flow():
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ({flow_home or 'unset'}) holds no ORFS Makefile")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is unset")
    for tool in ["make", "yosys", "openroad", "sta", "klayout"]:
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    # Yosys's abc hangs with a long TMPDIR when TERM is unset or dumb.
    return dict(os.environ, TMPDIR="/tmp"), Path(flow_home)


def run_flow(work, flow_home, environment):
    """The stock flow, stage by stage, up to the final routed database."""
    # Start from empty folders, because make would keep stages that a changed setting affects.
    for folder in ["logs", "objects", "reports", "results"]:
        shutil.rmtree(work / folder, ignore_errors=True)

    for stage in STAGES:
        started = time.monotonic()
        note(f"{stage} started")
        run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
             f"WORK_HOME={work}", f"NUM_CORES={CORES}", stage],
            work / f"make_{stage}.log", cwd=work, environment=environment)
        note(f"{stage} done in {time.monotonic() - started:.0f} s")


def write_netlist(results, target, environment):
    """Routed netlist with power pins and every fill, tap and decap cell."""
    script = target.with_suffix(".tcl")
    script.write_text(f"read_db {results / '6_final.odb'}\n"
                      f"write_verilog -include_pwr_gnd {target}\n")
    run(["openroad", "-exit", "-no_splash", str(script)], target.with_suffix(".log"),
        cwd=target.parent, environment=environment)
    if not target.is_file():
        raise FlowError(f"openroad wrote no {target}")


def time_view(view, results, work, environment):
    liberty = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / LIBERTY[view]
    if not liberty.is_file():
        raise FlowError(f"{liberty} is missing")
    environment = dict(environment, WWB_LIBERTY=str(liberty),
                       WWB_NETLIST=str(results / "6_final.v"),
                       WWB_SPEF=str(results / "6_final.spef"),
                       WWB_SDC=str(FLOW_DIR / "wwb_ctrl.sdc"))
    log = work / f"timing_{view}.log"
    run(["sta", "-no_splash", "-exit", str(FLOW_DIR / "timing.tcl")], log, cwd=work,
        environment=environment)
    return timing_figures(read(log))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", required=True, type=Path, help="folder for the flow's work")
    arguments = parser.parse_args(argv)
    started = time.monotonic()
    try:
        environment, flow_home = environment_for_flow()
        work = arguments.work.resolve()
        work.mkdir(parents=True, exist_ok=True)
        results = work / "results" / PLATFORM / DESIGN / "base"
        reports = work / "reports" / PLATFORM / DESIGN / "base"
        logs = work / "logs" / PLATFORM / DESIGN / "base"

        # flow
        final = work / NETLIST_NAME
        final.unlink(missing_ok=True)
        run_flow(work, flow_home, environment)

        # netlist and clock gate
        netlist = results / "6_final_all_cells.v"
        write_netlist(results, netlist, environment)
        text = read(netlist)
        if not CLOCK_GATE.search(text):
            raise FlowError("the kit clock gate instance clock_gate is not in the routed netlist")
        cells = cell_usage(text)
        for name, count in sorted(cells.items()):
            note(f"cell {name.removeprefix('sky130_fd_sc_hd__')} {count}")
        area, utilization = design_area(read(logs / "6_report.log"))
        note(f"netlist {netlist.name}, {sum(cells.values())} instances with fill and taps, "
             f"{area:g} um2 of cells at {utilization:g}% utilization")

        # routing and antennas
        drc = route_drc_count(read(reports / "5_route_drc.rpt"))
        stated = route_log_counts(read(logs / "5_2_route.log"))
        if stated["drc"] != drc:
            raise FlowError(f"the route log states {stated['drc']} DRC violations, the report {drc}")
        antennas = stated["antenna_nets"]
        note(f"routing DRC violations {drc}, antenna violations {antennas} nets "
             f"({stated['antenna_pins']} pins)")

        # timing at each view
        electrical = 0
        slacks = {}
        for view in LIBERTY:
            found = time_view(view, results, work, environment)
            if found["unannotated_drivers"]:
                raise FlowError(f"{view}: {found['unannotated_drivers']:g} loaded drivers have no "
                                f"parasitics, see timing_{view}.log")
            count = int(found["max_slew_violations"] + found["max_capacitance_violations"]
                        + found["max_fanout_violations"])
            electrical += count
            slacks[view] = found
            note(f"{view} ({LIBERTY[view]}): setup {found['setup_slack_ns']:g} ns, "
                 f"hold {found['hold_slack_ns']:g} ns, slew, capacitance and fanout violations {count}")

        # figures
        figure("violations", drc + antennas + electrical)
        figure("drc_violations", drc)
        figure("antenna_violations", antennas)
        figure("electrical_violations", electrical)
        figure("setup_slack_ns", min(found["setup_slack_ns"] for found in slacks.values()))
        figure("hold_slack_ns", min(found["hold_slack_ns"] for found in slacks.values()))
        for view, found in slacks.items():
            figure(f"setup_slack_{view}_ns", found["setup_slack_ns"])
            figure(f"hold_slack_{view}_ns", found["hold_slack_ns"])
        figure("cells", sum(count for name, count in cells.items()
                            if not re.search(r"__(fill|tapvpwrvgnd|decap)_", name)))
        figure("area_um2", area)

        # Copy the netlist out last, so that make never takes a failed run's netlist as built.
        shutil.copyfile(netlist, final)
        note(f"routed netlist in {final}")
        note(f"finished in {time.monotonic() - started:.0f} s")
    except FlowError as error:
        print(f"flow: failed: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
