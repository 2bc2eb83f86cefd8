"""Write-read and stress at the codes nearest the ends of the specified span."""

import sys
from pathlib import Path

import numpy as np

from wwb import codetable, fixture, measure, netlist, pattern, scan, spice
from wwb.trim import regulate

SHALLOW_TARGET = 0.45
DEEP_TARGET = 0.75

# power-on at the deep code, as the system bench
RAMP = 10e-6
POWER_ON_PATTERN = 180e-6
POWER_ON_WINDOW = 150e-6

# pre-charged at the shallow code, pattern, then the step to the deep code
PRECHARGE_SHALLOW = 0.02
STEP_PATTERN = 10e-6
STEP_TIME = 20e-6
STEP_END = 160e-6

# longest regulated run that gives each end's offset from trip to level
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
    lines += [".include $ROOT/cells/wwb_top.sp", fixture.TOP, fixture.ARRAY]
    lines += pattern.stimulus(t0, "xarr", "vdrv", "0", save_strobes=False)
    return lines


def scan_lines(folder, name, lines, forward_from):
    """Device scan of a circuit's every kit device, as control lines."""
    view = Path(folder) / f"{name}_scan_view.sp"
    view.parent.mkdir(parents=True, exist_ok=True)
    view.write_text(f"{name} scan view\n" + "\n".join(lines) + "\n.end\n")
    devices = netlist.flatten(view)
    return scan.control_lines(devices, forward_from)


def power_on_deck(setup, code):
    name = "power_on_deep"
    supply = [f"VDD vdd 0 pwl(0 0 {RAMP:.1e} {{vdd}})", f"VDRV vdrv 0 pwl(0 0 {RAMP:.1e} {{vdd}})"]
    lines = circuit(supply, fixture.trim_drivers(code), POWER_ON_PATTERN)
    scans = scan_lines(setup.folder / name, name, lines, 0.9 * RAMP)
    stop = POWER_ON_PATTERN + pattern.DURATION + 2e-6
    lines += [
        ".control",
        f"tran 10n {stop:.4e} 0 50n",
        f"wrdata {name}.txt {SAVED}",
    ]
    lines += pattern.check(POWER_ON_PATTERN, "xarr", "errors_deep")
    lines += scans + [".endc"]
    return name, spice.deck(setup, f"power-on at code {code}", "\n".join(lines))


def step_deck(setup, shallow, deep, start_depth):
    name = "step_shallow_deep"
    supply = ["VDD vdd 0 {vdd}", "VDRV vdrv 0 {vdd}"]
    lines = circuit(supply, trim_step_drivers(shallow, deep, STEP_TIME), STEP_PATTERN)
    scans = scan_lines(setup.folder / name, name, lines, 1e-6)
    lines += array_nodesets()
    lines += fixture.REGULATING
    lines += [
        f".ic v(vwell)={-start_depth:.4f}",
        ".control",
        f"tran 10n {STEP_END:.4e} 0 50n",
        f"wrdata {name}.txt {SAVED}",
    ]
    lines += pattern.check(STEP_PATTERN, "xarr", "errors_shallow")
    lines += scans + [".endc"]
    return name, spice.deck(setup, f"code {shallow} pre-charged, then code {deep}", "\n".join(lines))


def offset(setup, end, code, trip):
    """Regulated level less trip level at a code, or zero where the loop gives no limit cycle."""
    try:
        result = regulate(setup, f"regulated_{end}", code, trip, longest=OFFSET_RUN)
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


def report(power, power_folder, step, step_folder, deep_level):
    """Figures of the power-on run at the deep code and of the step run."""
    # power-on at the deep code
    (errors_deep,) = spice.require(power, "errors_deep")
    time, v = measure.read_wrdata(power_folder / "power_on_deep.txt", NODES)
    depth = -v["well"]
    spice.print_figure("errors_deep", errors_deep)
    spice.print_figure("deep_settled_v", measure.mean(time, depth, POWER_ON_WINDOW,
                                                      POWER_ON_PATTERN))
    spice.print_figure("deep_pattern_start_v", float(np.interp(POWER_ON_PATTERN, time, depth)))
    spice.print_figure("deep_floor_v", float(depth.max()))
    ramp_end = measure.supply_reached(time, v["vdd"], 0.999)
    spice.print_figure("ramp_well_max_v", float(v["well"][time <= ramp_end].max()))

    # shallow code, then the step
    (errors_shallow,) = spice.require(step, "errors_shallow")
    time, v = measure.read_wrdata(step_folder / "step_shallow_deep.txt", NODES)
    depth = -v["well"]
    spice.print_figure("errors_shallow", errors_shallow)
    spice.print_figure("shallow_pattern_start_v", float(np.interp(STEP_PATTERN, time, depth)))
    after = time >= STEP_TIME
    spice.print_figure("step_deepest_v", float(depth[after].max()))
    spice.print_figure("step_end_v", float(depth[-1]))
    if abs(depth[-1] - deep_level) > 0.05 * deep_level:
        spice.note(f"the step has not reached the deep code's level {deep_level:.4f} V "
                   f"within {(STEP_END - STEP_TIME) * 1e6:.0f} us")

    # stress over both runs
    runs = []
    for name, folder in (("power-on", power_folder / "power_on_deep.log"),
                         ("step", step_folder / "step_shallow_deep.log")):
        worst, count = scan.parse(folder.read_text(errors="replace"))
        spice.note(f"{name} run: {count} scanned pairs")
        runs.append((name, worst))
    for kind, figure in (("junction", "junction_max_v"), ("oxide", "oxide_max_v"),
                         ("forward", "fwd_max_v")):
        (value, plus, minus), run = worst_of(runs, kind)
        spice.note(f"{kind} worst {value:.4f} V from {plus} to {minus} in the {run} run")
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

        # both array runs side by side
        jobs = [power_on_deck(setup, deep),
                step_deck(setup, shallow, deep, shallow_level - PRECHARGE_SHALLOW)]
        (power_folder, power), (step_folder, step) = spice.run_all(setup, jobs, workers=2)

        report(power, power_folder, step, step_folder, deep_level)
    except (spice.SpiceError, measure.MeasureError, scan.ScanError,
            netlist.NetlistError) as error:
        return spice.fail(error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
