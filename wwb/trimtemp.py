"""Regulated level at 0, 27 and 70 C with the code trimmed at 27 C."""

import sys

from wwb import codetable, measure, spice
from wwb.trim import regulate

TARGET = 0.60
TRIM_TEMP = 27.0
TEMPS = (0.0, 27.0, 70.0)
# At ss and 0 C the well leaks well under a nanoampere, so one limit cycle lasts about 3 ms
# (3015 and 3256 us in the clean-clone runs of .ci/run at a85a85f and b263c9f); a run may last
# 4 ms so that the cycle fits with some margin.
LONGEST_RUN = 4e-3


def main():
    try:
        setup = spice.Setup.from_environment()

        # code search at 27 C
        table = codetable.build(setup, temp=TRIM_TEMP)
        spice.note("trip depths at 27 C " + " ".join(f"{d:.4f}" for d in table.trips))
        first = table.nearest(TARGET)
        result = regulate(setup, f"code{first}_27c", first, table.trips[first], TRIM_TEMP,
                          longest=LONGEST_RUN)
        offset = result.mean - table.trips[first]
        code = table.nearest(TARGET, offset)
        levels = {TRIM_TEMP: result.mean} if code == first else {}
        spice.note(f"code {first} regulates at {result.mean:.4f} V at 27 C; trimmed code {code}")
        spice.print_figure("trimmed_code", code)

        # regulated mean at each temperature
        level = table.trips[code] + offset
        pending = [temp for temp in TEMPS if temp not in levels]
        runs = spice.parallel([(regulate, (setup, f"code{code}_{temp:g}c", code, level, temp,
                                           None, LONGEST_RUN))
                               for temp in pending])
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
