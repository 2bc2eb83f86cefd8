"""Regulated level at 0, 27 and 70 C with the code trimmed at 27 C."""

import sys

from wwb import closedloop, codetable, measure, spice
from wwb.trim import RUN_TIMES, START_SHALLOW

TARGET = 0.60
TRIM_TEMP = 27.0
TEMPS = (0.0, 27.0, 70.0)


def run_at(setup, code, start_depth, temp):
    """Regulated mean at one temperature, lengthened once for a slow limit cycle."""
    for stop_time in RUN_TIMES:
        name = f"code{code}_{temp:g}c_{stop_time * 1e6:.0f}us"
        folder, _ = spice.run(setup, name, closedloop.job(
            setup, name, code, start_depth, stop_time, temp)[1])
        try:
            return closedloop.regulation(folder)
        except measure.MeasureError as error:
            spice.note(f"{name}: {error}")
    raise measure.MeasureError(
        f"code {code} at {temp:g} C: no full limit cycle within {RUN_TIMES[-1] * 1e6:.0f} us")


def main():
    try:
        setup = spice.Setup.from_environment()

        # code search at 27 C
        table = codetable.build(setup, temp=TRIM_TEMP)
        spice.note("trip depths at 27 C " + " ".join(f"{d:.4f}" for d in table.trips))
        first = table.nearest(TARGET)
        start = table.trips[first] - START_SHALLOW
        result = run_at(setup, first, start, TRIM_TEMP)
        offset = result.mean - table.trips[first]
        code = table.nearest(TARGET, offset)
        levels = {TRIM_TEMP: result.mean} if code == first else {}
        spice.note(f"code {first} regulates at {result.mean:.4f} V at 27 C; trimmed code {code}")
        spice.print_figure("trimmed_code", code)

        # regulated mean at each temperature
        start = table.trips[code] + offset - START_SHALLOW
        pending = [temp for temp in TEMPS if temp not in levels]
        runs = spice.parallel([(run_at, (setup, code, start, temp)) for temp in pending])
        levels.update({temp: run.mean for temp, run in zip(pending, runs)})
        for temp in TEMPS:
            spice.print_figure(f"depth_{temp:g}c_v", levels[temp])
        error = max(abs(level - TARGET) for level in levels.values())
        spice.print_figure("error_mv", error * 1e3)
    except (spice.SpiceError, measure.MeasureError) as error:
        return spice.fail(error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
