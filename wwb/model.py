"""Agreement of the real-number model with the transistors in regulation."""

import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from wwb import extract, measure, spice
from wwb.trim import START_SHALLOW, regulate

TARGET = 0.60
LOAD = 50e-9
UNLOADED_LONGEST = 1e-3
BINARY = Path("build/model/wwb_model")
SOURCES = [Path("model/wwb_model.sv"), Path("model/wwb_plant.sv")]


@dataclass
class ModelRun:
    figures: dict
    log: str

    def figure(self, name):
        if name not in self.figures:
            raise measure.MeasureError(f"the model printed no {name}")
        return self.figures[name]


def binary(root=Path(".")):
    """The model built by make model, refused when older than its source."""
    path = root / BINARY
    if not path.is_file():
        raise spice.SpiceError(f"{path} is missing: run make model")
    built = path.stat().st_mtime
    stale = [str(source) for source in SOURCES if (root / source).stat().st_mtime > built]
    if stale:
        raise spice.SpiceError(f"{path} is older than {', '.join(stale)}: run make model")
    return path


def parse(text):
    """Figures of a model log; a line that looks like a figure but has no number fails."""
    found = {}
    for line in text.splitlines():
        if " = " not in line or line.startswith(("-", "model:", "[")):
            continue
        name, _, value = line.partition(" = ")
        try:
            found[name.strip()] = float(value)
        except ValueError as error:
            raise measure.MeasureError(f"unreadable model line: {line}") from error
    return found


def run(executable, parameters, code, temp, start, load=0.0, boost=False, duration_us=2000.0,
        cycles=1, wave=None, step_ns=10.0):
    """Run the model once and return its figures."""
    arguments = [str(executable), f"+params={parameters}", f"+code={code}", f"+temp={temp:g}",
                 f"+load={load:g}", f"+start={start:.6f}", f"+boost={int(boost)}",
                 f"+duration={duration_us:g}", f"+cycles={cycles}", f"+step={step_ns:g}"]
    if wave is not None:
        arguments.append(f"+wave={wave}")
    result = subprocess.run(arguments, capture_output=True, text=True)
    log = result.stdout + result.stderr
    if result.returncode != 0:
        raise measure.MeasureError(f"the model stopped with exit {result.returncode}: {log.strip()[-400:]}")
    return ModelRun(figures=parse(log), log=log)


def nearest(levels, target):
    """Index of the level nearest the target."""
    if not levels:
        raise measure.MeasureError("no levels to choose from")
    return min(range(len(levels)), key=lambda index: abs(levels[index] - target))


def error_mv(model_mean, transistor_mean):
    return abs(model_mean - transistor_mean) * 1e3


def main():
    try:
        setup = spice.Setup.from_environment()
        executable = binary(setup.root).resolve()

        # parameters from block runs
        parameters = extract.extract(setup)
        path = setup.folder / "model_parameters.txt"
        path.write_text(extract.lines([parameters], setup.corner))
        spice.note(f"parameters in {path}")
        code = nearest(parameters.trips, TARGET)
        level = parameters.trips[code]
        spice.print_figure("code", code)
        spice.print_figure("trip_v", level)
        spice.print_figure("hysteresis_mv", parameters.sense.hysteresis * 1e3)
        spice.print_figure("boost_offset_mv", parameters.sense.boost_offset * 1e3)
        spice.print_figure("delay_stop_us", parameters.comparator.delay_stop * 1e6)
        spice.print_figure("delay_start_us", parameters.comparator.delay_start * 1e6)
        spice.print_figure("charge_weak_pc", parameters.pump.weak[extract.DEPTHS.index(0.60)] * 1e12)
        spice.print_figure("capacitance_pf", parameters.well.capacitance[extract.DEPTHS.index(0.60)] * 1e12)
        spice.print_figure("leakage_na", parameters.well.leakage[extract.DEPTHS.index(0.60)] * 1e9)

        # transistors in regulation, with 50 nA added and without
        def unloaded():
            try:
                return regulate(setup, f"regulated_code{code}", code, level,
                                longest=UNLOADED_LONGEST)
            except measure.MeasureError as error:
                spice.note(f"unloaded run not compared: {error}")
                return None

        loaded_run, unloaded_run = spice.parallel([
            (regulate, (setup, f"regulated_code{code}_50na", code, level, None, LOAD)),
            (unloaded, ())], workers=2)

        # model in the same conditions
        start = level - START_SHALLOW
        model_loaded = run(executable, path, code, setup.temp, start, load=LOAD,
                           wave=setup.folder / "model_50na.csv")
        mean = model_loaded.figure("mean_depth_v")
        spice.print_figure("transistor_mean_v", loaded_run.mean)
        spice.print_figure("model_mean_v", mean)
        spice.print_figure("transistor_ripple_mv", loaded_run.ripple * 1e3)
        spice.print_figure("model_ripple_mv", model_loaded.figure("ripple_mv"))
        spice.print_figure("error_mv", error_mv(mean, loaded_run.mean))
        if unloaded_run is not None:
            model_unloaded = run(executable, path, code, setup.temp, start, duration_us=20000.0,
                                 wave=setup.folder / "model_unloaded.csv")
            mean = model_unloaded.figure("mean_depth_v")
            spice.print_figure("transistor_unloaded_mean_v", unloaded_run.mean)
            spice.print_figure("model_unloaded_mean_v", mean)
            spice.print_figure("error_unloaded_mv", error_mv(mean, unloaded_run.mean))
    except (spice.SpiceError, measure.MeasureError) as error:
        return spice.fail(error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
