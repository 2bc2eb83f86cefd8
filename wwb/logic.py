"""Control logic benches: the self-checking bench around the model and the reset test."""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from wwb import measure

KIT_VERILOG = Path("sky130A/libs.ref/sky130_fd_sc_hd/verilog")
KIT_FILES = ("primitives.v", "sky130_fd_sc_hd.v")
DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY="]
RTL = Path("rtl/wwb_ctrl.sv")
PLANT = Path("model/wwb_plant.sv")
BENCH = Path("benches/logic/wwb_ctrl_bench.sv")
RESET = Path("benches/logic/wwb_ctrl_reset.sv")
PARAMETERS = Path("tests/cases/model_parameters_tt.txt")
SEEDS = (1, 2, 3)
TOOLS = ("verilator", "iverilog", "vvp")
REPORTED = ("logic bench:", "case ", "FAIL ", "reset run ")


class LogicError(RuntimeError):
    """A logic bench that can't be built or run."""


def figure(text, name):
    """The one whole-number figure printed as 'name = N'; a missing, repeated or garbled line fails."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{re.escape(name)}\s*=", line)]
    if not lines:
        raise measure.MeasureError(f"no {name} line in the log")
    if len(lines) > 1:
        raise measure.MeasureError(f"{len(lines)} {name} lines in the log")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[0])
    if not match:
        raise measure.MeasureError(f"unreadable line: {lines[0]}")
    return int(match.group(1))


def report_lines(text):
    """The lines of a bench log that name a case, a failure or a reset run."""
    return [line for line in text.splitlines()
            if line.startswith(REPORTED) and " started at " not in line]


def kit_files(environment=os.environ):
    """The kit's Verilog models of the standard cells."""
    root = environment.get("PDK_ROOT")
    if not root:
        raise LogicError("PDK_ROOT is not set")
    paths = [Path(root) / KIT_VERILOG / name for name in KIT_FILES]
    for path in paths:
        if not path.is_file():
            raise LogicError(f"{path} is missing")
    return paths


def require_tools():
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not on PATH")


def work_folder(environment=os.environ):
    """Own folder under the bench's signoff folder, or build/logic when run by hand."""
    base = environment.get("SIGNOFF_DIR")
    return Path(base) / "logic" if base else Path("build") / "logic"


def step(what, command, log):
    """Run one build or simulation, keep its log and return its output with the seconds it took."""
    print(f"logic: {what} started", flush=True)
    start = time.monotonic()
    try:
        result = subprocess.run([str(part) for part in command], capture_output=True, text=True)
    except OSError as error:
        raise LogicError(f"{what}: {error}") from error
    seconds = time.monotonic() - start
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        tail = "\n".join(output.strip().splitlines()[-15:])
        raise LogicError(f"{what} failed with exit {result.returncode} (log in {log}):\n{tail}")
    print(f"logic: {what} done in {seconds:.1f} s", flush=True)
    return output


def main():
    try:
        require_tools()
        kit = kit_files()
        sources = [RTL, PLANT, BENCH, RESET, PARAMETERS]
        missing = [str(path) for path in sources if not path.is_file()]
        if missing:
            raise LogicError(f"missing {', '.join(missing)}")
        folder = work_folder().resolve()
        folder.mkdir(parents=True, exist_ok=True)

        # bench around the model, under Verilator
        step("bench build", ["verilator", "--binary", "--timing", "-O2", "--build-jobs", "1",
                             "-Wno-ZERODLY", *DEFINES, "--top-module", "wwb_ctrl_bench",
                             "--Mdir", folder / "bench", "-o", "../wwb_ctrl_bench",
                             *kit, RTL, PLANT, BENCH], folder / "bench_build.log")
        failures = 0
        for seed in SEEDS:
            output = step(f"bench run, seed {seed}",
                          [folder / "wwb_ctrl_bench", f"+params={PARAMETERS.resolve()}", f"+seed={seed}"],
                          folder / f"bench_seed{seed}.log")
            for line in report_lines(output):
                print(line, flush=True)
            failures += figure(output, "failures")

        # reset test, under Icarus
        step("reset test build", ["iverilog", "-g2012", *DEFINES, "-o", folder / "wwb_ctrl_reset.vvp",
                                  "-s", "wwb_ctrl_reset", *kit, RTL, RESET], folder / "reset_build.log")
        output = step("reset test run", ["vvp", "-n", folder / "wwb_ctrl_reset.vvp"], folder / "reset.log")
        for line in report_lines(output):
            print(line, flush=True)
        unknowns = figure(output, "reset_unknowns")
    except (LogicError, measure.MeasureError) as error:
        print(f"logic: {error}", file=sys.stderr, flush=True)
        return 1

    print(f"failures = {failures}", flush=True)
    print(f"reset_unknowns = {unknowns}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
