"""Write-read and stress at the codes nearest the ends of the specified span."""

import sys
from pathlib import Path

import numpy as np

from wwb import codetable, fixture, measure, netlist, pattern, post, scan, spice
from wwb.trim import regulate

SHALLOW_TARGET = 0.45
DEEP_TARGET = 0.75

# power-on at the deep code on the well lump, settled window as in the system bench
RAMP = 10e-6
POWER_ON_WINDOW = 150e-6
POWER_ON_END = 180e-6

# pre-charged just shallow of a code's level with the array, then the pattern
PRECHARGE = 0.02
PATTERN_START = 10e-6

# pre-charged at the shallow code on the well lump, then the step to the deep code
STEP_TIME = 20e-6
STEP_END = 160e-6

# first and longest regulated run that gives each end's offset from trip to level; at tt
# both ends close their first limit cycle within 50 us
OFFSET_FIRST = 100e-6
OFFSET_RUN = 600e-6

NODES = ["well", "vdd", "vref", "request", "boost"]
SAVED = "v(vwell) v(vdd) v(xdut.vref) v(xdut.pump_req) v(xdut.boost)"


def array_nodesets():
    """Stable start for every simulated cell, so that no cell sits at its metastable point."""
    cells = ["xa"] + [f"xr{i}" for i in range(1, 16)] + [f"xc{i}" for i in range(1, 16)]
    cells += ["xl0"]
    lines = [f".nodeset v(xarr.{cell}.q)=0 v(xarr.{cell}.qb)={{vdd}}" for cell in cells]
    lines.append(".nodeset v(xarr.xl1.q)={vdd} v(xarr.xl1.qb)=0")
    return lines


def trim_step_drivers(first, second, time):
    """Trim sources that change from one code to another at the given time."""
    lines = []
    for bit, (a, b) in enumerate(zip(fixture.code_bits(first), fixture.code_bits(second))):
        before = "0" if a else "{vdd}"
        after = "0" if b else "{vdd}"
        lines.append(f"VTB{bit} tb{bit} 0 pwl(0 {before} {time:.4e} {before} "
                     f"{time + 2e-9:.4e} {after})")
        lines += fixture.inverter(f"TB{bit}", f"t{bit}", f"tb{bit}")
    return lines


def circuit(supply_lines, trim_lines, t0):
    """Generator, array and pattern stimulus, without analysis."""
    lines = list(supply_lines)
    lines += fixture.clock_and_enable()
    lines += trim_lines
    lines += fixture.generator(held=True) + [fixture.ARRAY]
    lines += pattern.stimulus(t0, "xarr", "vdrv", "0", save_strobes=False)
    return lines


def scan_lines(folder, name, lines, forward_from):
    """Device scan of a circuit's every kit device, as control lines."""
    view = Path(folder) / f"{name}_scan_view.sp"
    view.parent.mkdir(parents=True, exist_ok=True)
    view.write_text(f"{name} scan view\n" + "\n".join(lines) + "\n.end\n")
    devices = netlist.flatten(view)
    return scan.control_lines(devices, forward_from)


def control(commands):
    """Control section that saves only the node voltages its commands read."""
    return [".control"] + scan.save_lines(commands) + commands + [".endc"]


def lump_circuit(supply_lines, trim_lines):
    """Generator on the well lump, without the array's cells and periphery."""
    lines = list(supply_lines)
    lines += fixture.clock_and_enable()
    lines += trim_lines
    lines += fixture.generator(held=True) + [fixture.WELL_LUMP]
    return lines


def power_on_deck(setup, code):
    """Power-on at the deep code on the well lump.

    The system bench holds the array through power-on at the nominal code. Here the
    array's cells, which add well under 1 pF to the well's 100 pF, are left out; their
    junctions see the depth of the lump's, and the pre-charged pattern run at the same
    code scans them at the regulated level.
    """
    name = "power_on_deep"
    lines = lump_circuit([f"VDD vdd 0 pwl(0 0 {RAMP:.1e} {{vdd}})"], fixture.trim_drivers(code))
    scans = scan_lines(setup.folder / name, name, lines, 0.9 * RAMP)
    lines += control([f"tran 10n {POWER_ON_END:.4e} 0 50n", f"wrdata {name}.txt {SAVED}"]
                     + scans)
    return name, spice.deck(setup, f"power-on at code {code} on the well lump", "\n".join(lines))


def pattern_deck(setup, end, code, level):
    """Array and generator pre-charged just shallow of a code's level, then the pattern."""
    name = f"pattern_{end}"
    supply = ["VDD vdd 0 {vdd}", "VDRV vdrv 0 {vdd}"]
    lines = circuit(supply, fixture.trim_drivers(code), PATTERN_START)
    scans = scan_lines(setup.folder / name, name, lines, 1e-6)
    lines += array_nodesets()
    lines += fixture.REGULATING
    stop = PATTERN_START + pattern.DURATION + 1e-6
    lines.append(f".ic v(vwell)={-(level - PRECHARGE):.4f}")
    lines += control([f"tran 10n {stop:.4e} 0 50n", f"wrdata {name}.txt {SAVED}"]
                     + pattern.check(PATTERN_START, "xarr", f"errors_{end}") + scans)
    return name, spice.deck(setup, f"code {code} pre-charged, then the pattern", "\n".join(lines))


def step_deck(setup, shallow, deep, level):
    """Generator on the well lump regulating at the shallow code, then a step to the deep code."""
    name = "step_shallow_deep"
    lines = lump_circuit(["VDD vdd 0 {vdd}"], trim_step_drivers(shallow, deep, STEP_TIME))
    scans = scan_lines(setup.folder / name, name, lines, 1e-6)
    lines += fixture.REGULATING
    lines.append(f".ic v(vwell)={-(level - PRECHARGE):.4f}")
    lines += control([f"tran 10n {STEP_END:.4e} 0 50n", f"wrdata {name}.txt {SAVED}"] + scans)
    return name, spice.deck(setup, f"code {shallow} pre-charged on the well lump, then code {deep}",
                            "\n".join(lines))


def offset(setup, end, code, trip):
    """Regulated level less trip level at a code, or zero where the loop gives no limit cycle."""
    try:
        result = regulate(setup, f"regulated_{end}", code, trip, longest=OFFSET_RUN,
                          first=OFFSET_FIRST)
    except measure.MeasureError as error:
        spice.note(f"{error}; the {end} code is chosen by its trip level alone")
        return 0.0
    spice.note(f"code {code} regulates at {result.mean:.4f} V with the well lump")
    return result.mean - trip


def worst_of(runs, kind):
    """Largest (value, plus, minus) of one kind over several runs' scans, with the run's name."""
    if not runs:
        raise scan.ScanError("no scanned runs")
    return max(((worst[kind], name) for name, worst in runs), key=lambda item: item[0][0])


def report(runs, levels):
    """Figures of the power-on run, the two pattern runs and the step run.

    runs maps each run's name to (folder, figures).
    """
    # power-on at the deep code
    folder, _ = runs["power_on_deep"]
    time, v = measure.read_wrdata(folder / "power_on_deep.txt", NODES)
    depth = -v["well"]
    spice.print_figure("deep_settled_v", measure.mean(time, depth, POWER_ON_WINDOW, POWER_ON_END))
    spice.print_figure("deep_floor_v", float(depth.max()))
    ramp_end = measure.supply_reached(time, v["vdd"], 0.999)
    spice.print_figure("ramp_well_max_v", float(v["well"][time <= ramp_end].max()))

    # the pattern at each end, the well pre-charged
    for end in ("shallow", "deep"):
        folder, found = runs[f"pattern_{end}"]
        (errors,) = spice.require(found, f"errors_{end}")
        time, v = measure.read_wrdata(folder / f"pattern_{end}.txt", NODES)
        spice.print_figure(f"errors_{end}", errors)
        at_start = float(np.interp(PATTERN_START, time, -v["well"]))
        spice.print_figure(f"{end}_pattern_start_v", at_start)
        spice.print_figure(f"{end}_pattern_error_pct", post.pattern_error(at_start, levels[end]))

    # the step on the well lump
    folder, _ = runs["step_shallow_deep"]
    time, v = measure.read_wrdata(folder / "step_shallow_deep.txt", NODES)
    depth = -v["well"]
    after = time >= STEP_TIME
    spice.print_figure("step_deepest_v", float(depth[after].max()))
    spice.print_figure("step_end_v", float(depth[-1]))
    if abs(depth[-1] - levels["deep"]) > 0.05 * levels["deep"]:
        spice.note(f"the step has not reached the deep code's level {levels['deep']:.4f} V "
                   f"within {(STEP_END - STEP_TIME) * 1e6:.0f} us")

    # stress over the four runs, the load's forward bias apart
    texts = []
    for name in ("power_on_deep", "pattern_shallow", "pattern_deep", "step_shallow_deep"):
        folder, _ = runs[name]
        texts.append((name, (folder / f"{name}.log").read_text(errors="replace")))
    scanned = []
    for name, text in texts:
        worst, count = scan.parse(text)
        spice.note(f"{name} run: {count} scanned pairs")
        scanned.append((name, worst))
    for kind, figure in (("junction", "junction_max_v"), ("oxide", "oxide_max_v")):
        (value, plus, minus), run = worst_of(scanned, kind)
        spice.note(f"{kind} worst {value:.4f} V from {plus} to {minus} in the {run} run")
        spice.print_figure(figure, value)
    parts = (("generator and well", scan.in_generator, "fwd_max_v"),
             ("load and drivers", lambda plus, minus: not scan.in_generator(plus, minus),
              "fwd_load_max_v"))
    for label, keep, figure in parts:
        kept = [(name, scan.parse(text, keep)[0]) for name, text in texts]
        (value, plus, minus), run = worst_of(kept, "forward")
        spice.note(f"forward worst {value:.4f} V of the {label} from {plus} to {minus} "
                   f"in the {run} run")
        spice.print_figure(figure, value)


def main():
    try:
        setup = spice.Setup.from_environment()
        table = codetable.build(setup)
        spice.note("trip depths " + " ".join(f"{depth:.4f}" for depth in table.trips))

        # codes by trip, then by regulated level
        first = {"shallow": table.nearest(SHALLOW_TARGET), "deep": table.nearest(DEEP_TARGET)}
        ends = list(first)
        found = spice.parallel([(offset, (setup, end, first[end], table.trips[first[end]]))
                                for end in ends])
        offsets = dict(zip(ends, found))
        shallow = table.nearest(SHALLOW_TARGET, offsets["shallow"])
        deep = table.nearest(DEEP_TARGET, offsets["deep"])
        deep_level = table.trips[deep] + offsets["deep"]
        shallow_level = table.trips[shallow] + offsets["shallow"]
        spice.print_figure("code_shallow", shallow)
        spice.print_figure("code_deep", deep)
        spice.print_figure("level_shallow_v", shallow_level)
        spice.print_figure("level_deep_v", deep_level)

        # the four runs, two at a time
        jobs = [power_on_deck(setup, deep), pattern_deck(setup, "shallow", shallow, shallow_level),
                pattern_deck(setup, "deep", deep, deep_level),
                step_deck(setup, shallow, deep, shallow_level)]
        done = spice.run_all(setup, jobs, workers=2)
        report({name: result for (name, _), result in zip(jobs, done)},
               {"shallow": shallow_level, "deep": deep_level})
    except (spice.SpiceError, measure.MeasureError, scan.ScanError,
            netlist.NetlistError) as error:
        return spice.fail(error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
