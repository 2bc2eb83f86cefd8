"""Code table of the generator: trip level of every code and its regulated offset."""

import sys

from wwb import closedloop, codetable, measure, spice

NOMINAL_DEPTH = 0.60
START_SHALLOW = 0.02
FIRST_RUN = 250e-6
LONGEST_RUN = 3e-3


def regulate(setup, name, code, level, temp=None, load=None, longest=LONGEST_RUN,
             first=FIRST_RUN):
    """Regulated run at a code, pre-charged just shallow of its expected level.

    At a cold corner well under a nanoampere relaxes the well, so a limit cycle can last
    milliseconds. A run that holds no full cycle is repeated for as long as its own
    relaxation says a cycle needs.
    """
    stop_time = first
    while True:
        tag = f"{name}_{stop_time * 1e6:.0f}us"
        folder, _ = spice.run(setup, tag, closedloop.job(
            setup, tag, code, level - START_SHALLOW, stop_time, temp, load)[1])
        try:
            return closedloop.regulation(folder)
        except measure.MeasureError as error:
            spice.note(f"{tag}: {error}")
        if stop_time >= longest:
            raise measure.MeasureError(f"{name}: no full limit cycle within {longest * 1e6:.0f} us")
        needed = closedloop.cycle_estimate(folder)
        if needed > longest:
            raise measure.MeasureError(
                f"{name}: the limit cycle needs about {needed * 1e6:.0f} us, more than "
                f"{longest * 1e6:.0f} us")
        stop_time = min(max(needed, 2 * stop_time), longest)


def main():
    try:
        setup = spice.Setup.from_environment()
        table = codetable.build(setup)
        spice.note("trip depths " + " ".join(f"{depth:.4f}" for depth in table.trips))
        spice.print_figure("comparator_trip_mv", table.comparator_trip * 1e3)
        steps = table.steps()
        spice.print_figure("step_max_mv", max(steps) * 1e3)
        spice.print_figure("step_min_mv", min(steps) * 1e3)

        # offset from trip to regulated mean, applied to every code
        code = table.nearest(NOMINAL_DEPTH)
        spice.print_figure("nominal_code", code)
        try:
            result = regulate(setup, f"regulated_code{code}", code, table.trips[code])
        except measure.MeasureError as error:
            spice.note(f"{error}; the regulated levels of the code table are not printed")
            return 0
        offset = result.mean - table.trips[code]
        spice.note(f"code {code} regulates at {result.mean:.4f} V, {offset * 1e3:+.2f} mV "
                   "from its trip")
        spice.print_figure("offset_mv", offset * 1e3)
        spice.print_figure("shallowest_v", table.trips[0] + offset)
        spice.print_figure("deepest_v", table.trips[-1] + offset)
    except (spice.SpiceError, measure.MeasureError) as error:
        return spice.fail(error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
