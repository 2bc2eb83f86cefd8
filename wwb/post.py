"""Figures of a bench run from the files its deck wrote."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from wwb import ctrlstate, measure, scan

SYSTEM_NODES = ["well", "vdd", "vref", "ref_ok", "boost", "request", "tap"]
REGULATED_NODES = ["well", "vdd", "request", "idd"]


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def print_figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def scan_figures(folder, load_apart=False):
    """Largest oxide, junction and forward-bias voltage from the run's log.

    With load_apart, the forward bias of the generator and the well's junctions is
    fwd_max_v, and that of the load's periphery and the bench's drivers fwd_load_max_v.
    """
    log = folder / "run.log"
    if not log.is_file():
        raise measure.MeasureError(f"{log} is missing")
    text = log.read_text(errors="replace")
    worst, count = scan.parse(text)
    kinds = [("oxide", "oxide_max_v"), ("junction", "junction_max_v")]
    if not load_apart:
        kinds.append(("forward", "fwd_max_v"))
    for kind, name in kinds:
        value, plus, minus = worst[kind]
        print(f"note: {kind} worst {value:.4f} V from {plus} to {minus} over {count} pairs",
              flush=True)
        print_figure(name, value)
    if not load_apart:
        return
    parts = (("generator and well", scan.in_generator, "fwd_max_v"),
             ("load and drivers", lambda plus, minus: not scan.in_generator(plus, minus),
              "fwd_load_max_v"))
    for label, keep, name in parts:
        found, pairs = scan.parse(text, keep)
        value, plus, minus = found["forward"]
        print(f"note: forward worst {value:.4f} V from {plus} to {minus} over {pairs} pairs "
              f"of the {label}", flush=True)
        print_figure(name, value)


def settled_or_none(time, value, start, final, tolerance, stop):
    """Settle time, or None when the waveform is still outside its band at the end."""
    try:
        return measure.settle_time(time, value, start, final, tolerance, stop)
    except measure.MeasureError:
        return None


def bound(label, start, stop, why="is still outside its band"):
    """The whole run as a lower bound of a settle time that the run never reached.

    The mean of the settled window is then no final value, so the bound is printed
    with a note and fails any row that it is held to.
    """
    print(f"note: {label} {why} at {stop * 1e6:.0f} us; "
          "its settle time is printed as a lower bound", flush=True)
    return stop - start


def settled_or_bound(label, time, value, start, final, tolerance, stop):
    """Settle time, or the whole run as a lower bound when the waveform never settled."""
    found = settled_or_none(time, value, start, final, tolerance, stop)
    return bound(label, start, stop) if found is None else found


def pattern_error(depth_at_start, level):
    """Distance of the well at the pattern's start from its regulated level, in percent."""
    if not level > 0:
        raise measure.MeasureError(f"regulated level {level} is not a depth")
    return 100.0 * abs(depth_at_start - level) / level


def ref_ok_figures(time, v, t90, vref):
    """Time at which REF_OK rises, from VDD at 90%, and VREF's error at that moment."""
    level = 0.5 * float(v["vdd"][-1])
    above = np.nonzero(v["ref_ok"] > level)[0]
    if above.size == 0:
        raise measure.MeasureError("REF_OK never rises")
    rise = float(time[above[0]])
    error = 100.0 * abs(float(np.interp(rise, time, v["vref"])) - vref) / abs(vref)
    print_figure("refok_us", 1e6 * (rise - t90))
    print_figure("refok_error_pct", error)


def power_on(folder, name, start, stop, pattern_at=None, from_supply=False, ref_ok=False):
    """Settled depth, settle time, floor, reference start and ramp figures.

    The well's level follows VREF, so while VREF is still outside its band the well has
    not reached its regulated level either, however flat it looks in the window: its
    settle time is then the same lower bound.
    """
    time, v = measure.read_wrdata(folder / f"{name}.txt", SYSTEM_NODES)
    t90 = measure.supply_reached(time, v["vdd"])
    if from_supply:
        start, stop = start + t90, stop + t90
    if stop > time[-1] * (1 + 1e-9):
        raise measure.MeasureError(f"the run ends at {time[-1] * 1e6:.1f} us, before the "
                                   f"settled window's end at {stop * 1e6:.1f} us")
    depth = -v["well"]
    settled = measure.mean(time, depth, start, stop)
    vref = measure.mean(time, v["vref"], start, stop)
    ref_start = settled_or_none(time, v["vref"], t90, vref, 0.02 * abs(vref), stop)
    well_settle = settled_or_none(time, depth, t90, settled, 0.05 * abs(settled), stop)
    if ref_start is None:
        well_settle = bound("well", t90, stop, "follows VREF, which is still outside its band,")
    elif well_settle is None:
        well_settle = bound("well", t90, stop)
    if ref_start is None:
        ref_start = bound("VREF", t90, stop)
    print_figure("depth_v", settled)
    print_figure("settle_us", 1e6 * well_settle)
    print_figure("deepest_v", float(depth[time <= stop].max()))
    print_figure("vref_v", vref)
    print_figure("ref_start_us", 1e6 * ref_start)
    ramp_end = measure.supply_reached(time, v["vdd"], 0.999)
    print_figure("ramp_well_max_v", float(v["well"][time <= ramp_end].max()))
    if pattern_at is not None:
        # VREF at the end of the run is the level that the loop regulates the well to
        level = float(v["vref"][-1])
        at_start = float(np.interp(pattern_at, time, depth))
        print_figure("pattern_start_v", at_start)
        print_figure("pattern_error_pct", pattern_error(at_start, level))
    if ref_ok:
        ref_ok_figures(time, v, t90, vref)


def regulated(folder, name, stops):
    """Mean depth, ripple and supply current after the pump's stops."""
    time, v = measure.read_wrdata(folder / f"{name}.txt", REGULATED_NODES)
    level = 0.5 * float(v["vdd"][-1])
    depth = -v["well"]
    print_figure("depth_v", measure.regulated_mean(time, depth, v["request"], level, stops))
    print_figure("pp_mv", 1e3 * measure.ripple(time, depth, v["request"], level, stops))
    edges = measure.falling_edges(time, v["request"], level)
    idd = -measure.mean(time, v["idd"], edges[0], edges[stops - 1])
    print_figure("idd_ua", idd * 1e6)


def first_stop(folder, name):
    """Depth at which the loop first stops the pump with BOOST low."""
    time, v = measure.read_wrdata(folder / f"{name}.txt", ["well", "vdd", "request", "boost"])
    level = 0.5 * float(v["vdd"][-1])
    for edge in measure.falling_edges(time, v["request"], level):
        index = int(np.searchsorted(time, edge))
        if v["boost"][index] < level:
            print_figure("depth_v", float(-v["well"][index]))
            return
    raise measure.MeasureError("the pump never stopped with BOOST low")


CYCLE = 1e-6
DWELL = 16


def code_step(folder, name, start_code, final_code):
    """The applied code's path, its dwell and READY through a deeper TRIM step.

    The code is sampled half a cycle after each rising edge of CLK (whole microseconds), so
    every sample sees settled flops. Each move must be one LSB toward the request, moves
    DWELL cycles apart, and READY low from the first move until the last dwell has run out.
    """
    time, v = measure.read_wrdata(folder / "ctrl.txt", ctrlstate.STATE_NODES)
    step_time, w = measure.read_wrdata(folder / f"{name}.txt",
                                       ["well", "vdd", "request", "boost", "trim1"])
    level = 0.5 * float(v["vdd"][-1])
    rises = measure.falling_edges(step_time, -w["trim1"], -level)
    if len(rises) != 1:
        raise measure.MeasureError(f"TRIM1 rises {len(rises)} times, once expected")
    change = float(rises[0])
    samples = np.arange(0.5 * CYCLE, time[-1], CYCLE)
    bits = {f"code{bit}": np.interp(samples, time, v[f"code{bit}"]) for bit in range(5)}
    codes = np.array([ctrlstate.applied_code(bits, i, level) for i in range(len(samples))])
    ready = np.interp(samples, time, v["ready"]) > level
    moves = [i for i in range(1, len(codes)) if codes[i] != codes[i - 1]]
    off_path = int(np.count_nonzero(codes[samples < change] != start_code))
    off_path += sum(1 for i in moves if codes[i] != codes[i - 1] + (1 if final_code > start_code else -1))
    off_path += int(np.count_nonzero((codes < min(start_code, final_code))
                                     | (codes > max(start_code, final_code))))
    print(f"note: applied code {' '.join(f'{codes[i]} at {samples[i] * 1e6:.1f} us' for i in moves)}",
          flush=True)
    if not moves or codes[-1] != final_code:
        raise measure.MeasureError(f"the applied code ends at {codes[-1]}, not {final_code}")
    print_figure("codes_off_path", off_path)
    gaps = [round((samples[b] - samples[a]) / CYCLE) for a, b in zip(moves, moves[1:])]
    print_figure("dwell_min_cycles", min(gaps) if gaps else DWELL)
    busy_end = samples[moves[-1]] + DWELL * CYCLE
    busy = (samples >= samples[moves[0]]) & (samples < busy_end)
    print_figure("ready_early", int(np.count_nonzero(ready & busy)))
    after = np.nonzero(ready & (samples >= busy_end))[0]
    if len(after) == 0:
        raise measure.MeasureError(f"READY did not rise again by {time[-1] * 1e6:.1f} us")
    print_figure("ready_rise_us", (samples[after[0]] - change) * 1e6)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="kind", required=True)
    one = sub.add_parser("power_on", help="a run from power-on")
    one.add_argument("name", help="wrdata file stem")
    one.add_argument("--window", nargs=2, type=float, required=True,
                     metavar=("START", "STOP"), help="settled window in s")
    one.add_argument("--scan", action="store_true", help="also read the device scan")
    one.add_argument("--pattern-at", type=float, help="start of the write-read pattern in s")
    one.add_argument("--from-supply", action="store_true",
                     help="the window counts from VDD at 90%% of its final value")
    one.add_argument("--ref-ok", action="store_true", help="also time REF_OK against VREF")
    one.add_argument("--load-apart", action="store_true",
                     help="print the load's forward bias apart from the generator's")
    two = sub.add_parser("regulated", help="a run from a pre-charged well")
    two.add_argument("name", help="wrdata file stem")
    two.add_argument("--stops", type=int, default=2, help="pump stops to wait for")
    two.add_argument("--scan", action="store_true", help="also read the device scan")
    three = sub.add_parser("first_stop", help="the level of the first pump stop")
    three.add_argument("name", help="wrdata file stem")
    four = sub.add_parser("code_step", help="the applied code and READY through a TRIM step")
    four.add_argument("name", help="wrdata file stem")
    four.add_argument("--start", type=int, required=True, help="code before the step")
    four.add_argument("--final", type=int, required=True, help="code that TRIM requests")
    for parser_of_run in (two, three, four):
        parser_of_run.add_argument("--code", type=int,
                                   help="code that the logic must apply from the start (ctrl.txt)")
    sub.add_parser("scan", help="only the device scan")
    args = parser.parse_args(argv)

    try:
        folder = run_folder()
        if getattr(args, "code", None) is not None:
            ctrlstate.check_start(folder / "ctrl.txt", args.code)
        if args.kind == "power_on":
            power_on(folder, args.name, *args.window, pattern_at=args.pattern_at,
                     from_supply=args.from_supply, ref_ok=args.ref_ok)
        elif args.kind == "regulated":
            regulated(folder, args.name, args.stops)
        elif args.kind == "first_stop":
            first_stop(folder, args.name)
        elif args.kind == "code_step":
            code_step(folder, args.name, args.start, args.final)
        if args.kind == "scan" or getattr(args, "scan", False):
            scan_figures(folder, getattr(args, "load_apart", False))
    except (measure.MeasureError, scan.ScanError, ctrlstate.StateError) as error:
        print(f"post: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
