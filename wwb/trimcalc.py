"""Trim code from a measured code table."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from wwb import fixture

HEADER = ("code", "depth_v")

# specified span, well volts
SHALLOWEST_TARGET = -0.45
DEEPEST_TARGET = -0.75

# Distances that differ by less than a nanovolt count as equal, so that a target typed
# exactly halfway between two levels, or exactly at the edge of the reach, is not
# decided by floating-point rounding.
TIE = 1e-9


class TrimError(ValueError):
    """A table or target from which no code can be chosen."""


@dataclass
class Choice:
    code: int
    depth: float
    target: float
    step_shallower: float | None
    step_deeper: float | None

    @property
    def bits(self):
        """TRIM[4:0], most significant bit first."""
        return format(self.code, f"0{fixture.BITS}b")

    @property
    def level(self):
        """Tabulated well voltage of the code."""
        return -self.depth

    @property
    def error(self):
        """Tabulated well voltage minus the target, volts; negative means deeper."""
        return self.level - self.target

    def lines(self):
        def step(value, code, end):
            if value is None:
                return f"none (code {self.code} is the {end})"
            return f"{value * 1e3:.2f} mV (to code {code})"

        return [
            f"code = {self.code}",
            f"TRIM[4:0] = {self.bits}",
            f"level = {self.level:+.4f} V (depth {self.depth:.4f} V)",
            f"target = {self.target:+.4f} V",
            f"error = {self.error * 1e3:+.2f} mV (level minus target, negative is deeper)",
            f"step shallower = {step(self.step_shallower, self.code - 1, 'shallowest')}",
            f"step deeper = {step(self.step_deeper, self.code + 1, 'deepest')}",
        ]


def check_depths(depths, name="table"):
    """Depths of every code as floats, or a TrimError."""
    try:
        depths = [float(depth) for depth in depths]
    except (TypeError, ValueError) as error:
        raise TrimError(f"{name}: a depth is not a number ({error})") from None
    if len(depths) != fixture.CODES:
        raise TrimError(f"{name}: {len(depths)} codes, expected {fixture.CODES}")
    for code, depth in enumerate(depths):
        if not math.isfinite(depth):
            raise TrimError(f"{name}: depth of code {code} is not finite ({depth})")
        if depth <= 0:
            raise TrimError(f"{name}: depth of code {code} is {depth:g} V, and a depth "
                            "must be positive (depth is -V(VWELL))")
    for code in range(1, fixture.CODES):
        if depths[code] <= depths[code - 1]:
            raise TrimError(f"{name}: code {code} ({depths[code]:.6f} V) is not deeper than "
                            f"code {code - 1} ({depths[code - 1]:.6f} V)")
    return depths


def parse_table(text, name="table"):
    """Depths of codes 0 to 31 from the text of a code table."""
    rows = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if line and not line.startswith("#"):
            rows.append((number, line))
    if not rows:
        raise TrimError(f"{name} holds no table (no header and no rows)")

    # check the header
    number, line = rows[0]
    fields = tuple(field.strip() for field in line.split(","))
    if fields != HEADER:
        raise TrimError(f"{name} line {number}: the header must be '{','.join(HEADER)}', "
                        f"found '{line}'")

    # read the rows
    depths = {}
    first_line = {}
    for number, line in rows[1:]:
        where = f"{name} line {number}"
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(HEADER):
            raise TrimError(f"{where}: expected two fields (code,depth_v), found '{line}'")
        text_code, text_depth = fields
        try:
            code = int(text_code)
        except ValueError:
            raise TrimError(f"{where}: code '{text_code}' is not an integer") from None
        if not 0 <= code < fixture.CODES:
            raise TrimError(f"{where}: code {code} is outside 0 to {fixture.CODES - 1}")
        if code in depths:
            raise TrimError(f"{where}: code {code} appears again (first on line "
                            f"{first_line[code]})")
        try:
            depth = float(text_depth)
        except ValueError:
            depth = None
        if depth is None:
            raise TrimError(f"{where}: depth '{text_depth}' of code {code} is not a number")
        if not math.isfinite(depth):
            raise TrimError(f"{where}: depth '{text_depth}' of code {code} is not finite")
        depths[code] = depth
        first_line[code] = number

    # check that every code is there
    missing = [code for code in range(fixture.CODES) if code not in depths]
    if missing:
        listed = ", ".join(str(code) for code in missing)
        raise TrimError(f"{name}: code{'s' if len(missing) > 1 else ''} {listed} missing")
    return check_depths([depths[code] for code in range(fixture.CODES)], name)


def load_table(path):
    """Depths of codes 0 to 31 from a code table file."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8-sig")
    except (OSError, UnicodeDecodeError) as error:
        raise TrimError(f"can't read {path}: {error}") from None
    return parse_table(text, str(path))


def choose(depths, target):
    """Code whose tabulated level lies nearest the target well voltage."""
    target = float(target)
    if not math.isfinite(target):
        raise TrimError(f"target {target} V is not a number")
    if not DEEPEST_TARGET <= target <= SHALLOWEST_TARGET:
        hint = ", and it is a well voltage, so negative" if target > 0 else ""
        raise TrimError(f"target {target:+.4f} V is outside the specified span "
                        f"{SHALLOWEST_TARGET:.2f} to {DEEPEST_TARGET:.2f} V{hint}")
    depths = check_depths(depths)
    wanted = -target
    last = fixture.CODES - 1

    # find the table's reach
    shallow_edge = depths[0] - 0.5 * (depths[1] - depths[0])
    deep_edge = depths[last] + 0.5 * (depths[last] - depths[last - 1])
    if wanted < shallow_edge - TIE:
        raise TrimError(f"target {target:+.4f} V is shallower than the table reaches "
                        f"({-shallow_edge:+.4f} V, half a step beyond code 0)")
    if wanted > deep_edge + TIE:
        raise TrimError(f"target {target:+.4f} V is deeper than the table reaches "
                        f"({-deep_edge:+.4f} V, half a step beyond code {last})")

    # A tie goes to the shallower code, because the deep end of the span is where the
    # array's junctions are closest to their 2.8 V limit.
    code = 0
    for candidate in range(1, fixture.CODES):
        if abs(depths[candidate] - wanted) < abs(depths[code] - wanted) - TIE:
            code = candidate

    shallower = depths[code] - depths[code - 1] if code > 0 else None
    deeper = depths[code + 1] - depths[code] if code < last else None
    return Choice(code=code, depth=depths[code], target=target,
                  step_shallower=shallower, step_deeper=deeper)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Choose the trim code nearest a target well voltage from a code table "
                    "measured at 27 C.")
    parser.add_argument("table", help="CSV file with the header code,depth_v and codes 0 to 31")
    parser.add_argument("--target", type=float, required=True,
                        help="target well voltage in volts, -0.45 to -0.75 (for example -0.60)")
    arguments = parser.parse_args(argv)
    try:
        choice = choose(load_table(arguments.table), arguments.target)
    except TrimError as error:
        print(f"trimcalc: {error}", file=sys.stderr)
        return 2
    print("\n".join(choice.lines()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
