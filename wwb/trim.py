"""Code table of the generator: trip level of every code and its regulated offset."""

import sys

from wwb import closedloop, codetable, measure, spice

NOMINAL_DEPTH = 0.60
START_SHALLOW = 0.02
RUN_TIMES = (200e-6, 600e-6)


def regulate(setup, name, code, trip, temp=None, load=None, run_times=RUN_TIMES):
    """Regulated run at a code, lengthened once when the limit cycle outlasts it."""
    for stop_time in run_times:
        tag = f"{name}_{stop_time * 1e6:.0f}us"
        folder, _ = spice.run(setup, tag, closedloop.job(
            setup, tag, code, trip - START_SHALLOW, stop_time, temp, load)[1])
        try:
            return closedloop.regulation(folder)
        except measure.MeasureError as error:
            spice.note(f"{tag}: {error}")
    raise measure.MeasureError(f"{name}: no full limit cycle within {run_times[-1] * 1e6:.0f} us")


def main():
    try:
        setup = spice.Setup.from_environment()
        table = codetable.build(setup)
        spice.note("trip depths " + " ".join(f"{depth:.4f}" for depth in table.trips))
        spice.print_figure("comparator_trip_mv", table.comparator_trip * 1e3)

        code = table.nearest(NOMINAL_DEPTH)
        result = regulate(setup, f"regulated_code{code}", code, table.trips[code])
        offset = result.mean - table.trips[code]
        spice.note(f"code {code} regulates at {result.mean:.4f} V, {offset * 1e3:+.2f} mV "
                   "from its trip; the same offset is applied to every code")
        spice.print_figure("offset_mv", offset * 1e3)

        levels = [trip + offset for trip in table.trips]
        steps = table.steps()
        spice.print_figure("shallowest_v", levels[0])
        spice.print_figure("deepest_v", levels[-1])
        spice.print_figure("step_max_mv", max(steps) * 1e3)
        spice.print_figure("step_min_mv", min(steps) * 1e3)
        spice.print_figure("nominal_code", code)
    except (spice.SpiceError, measure.MeasureError) as error:
        return spice.fail(error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
