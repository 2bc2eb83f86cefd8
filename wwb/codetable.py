"""Falling trip level of every trim code through reference, sense stack and comparator."""

from dataclasses import dataclass

from wwb import fixture, measure, spice

# comparator input ramp, tap volts
RAMP_FROM = 0.02
RAMP_TO = -0.02
RAMP_START = 5e-6
RAMP_RATE = 1e3

# secant search for the well depth at which the tap meets the comparator's trip
FIRST_DEPTH = 0.6
ROUNDS = 14
MAX_STEP = 0.1
TOLERANCE = 1e-4


@dataclass
class CodeTable:
    vref: list
    trips: list
    comparator_trip: float

    def nearest(self, target, offset=0.0):
        """Code whose trip plus the offset lies nearest the target depth."""
        return min(range(len(self.trips)), key=lambda code: abs(self.trips[code] + offset - target))

    def steps(self):
        return list(measure.step_sizes(self.trips))


def comparator_body(code, vdd):
    """Reference for the bias, and the comparator with its tap ramped down through zero."""
    ramp_end = RAMP_START + (RAMP_FROM - RAMP_TO) / RAMP_RATE
    lines = ["VDD vdd 0 {vdd}"]
    lines += fixture.trim_drivers(code)
    lines += [
        "XREF vdd 0 t4 t3 t2 t1 t0 vref ibn ref_ok wwb_ref",
        f"VTAP tap 0 pwl(0 {RAMP_FROM} {RAMP_START:.3e} {RAMP_FROM} {ramp_end:.3e} {RAMP_TO})",
        "XCOMP tap ibn req vdd 0 wwb_comp",
    ]
    lines += fixture.inverter("LD", "reqb", "req")
    lines += [
        ".control",
        "save v(tap) v(req) v(vref)",
        f"tran 20n {ramp_end + 5e-6:.3e} 0 50n",
        f"meas tran stop_time when v(req)={0.5 * vdd:.4f} fall=1",
        "meas tran comparator_trip_v find v(tap) at=stop_time",
        'echo "comparator_trip_v = $&comparator_trip_v"',
        ".endc",
    ]
    return "\n".join(lines)


def round_body(vdd, depths):
    """Operating point of every code with the well at its given depth.

    The comparator loads IBN as in the generator, but its input sits at a fixed
    level, because its hysteresis would fold the search.
    """
    lines = ["VDD vdd 0 {vdd}", "VW vwell 0 -0.6"]
    lines += fixture.reference_and_sense(0)
    lines += [
        "VCIN cin 0 0.05",
        "XCOMP cin ibn req vdd 0 wwb_comp",
        ".control",
        f"let vdd_value = {vdd}",
    ]
    for code, depth in depths.items():
        lines += fixture.alter_code(code)
        lines += [
            f"alter vw dc = {-depth:.6f}",
            "op",
            f'echo "vref_{code} = $&v(vref)"',
            f'echo "tap_{code} = $&v(vtap)"',
        ]
    lines.append(".endc")
    return "\n".join(lines)


def next_depth(points, target):
    """Next depth of a code from its (depth, tap) points so far.

    The tap falls about half as fast as the depth rises, except at the shallow
    codes of the cold corners, where junction leakage competes with the stack
    current and bends the curve. A secant step that leaves the bracket found so
    far is replaced by bisection, and steps are limited before a bracket exists.
    """
    shallower = [d for d, tap in points if tap > target]
    deeper = [d for d, tap in points if tap <= target]
    low = max(shallower) if shallower else None
    high = min(deeper) if deeper else None
    depth, tap = points[-1]
    step = 2.0 * (tap - target)
    if len(points) > 1:
        (d0, t0), (d1, t1) = points[-2], points[-1]
        if t1 < t0 and d1 != d0:
            step = (target - t1) * (d1 - d0) / (t1 - t0)
    step = max(-MAX_STEP, min(MAX_STEP, step))
    candidate = depth + step
    if low is not None and high is not None and not low < candidate < high:
        candidate = 0.5 * (low + high)
    return candidate


def search(setup, comparator_trip, temp=None, tag=""):
    """Trip depth and VREF of every code by a safeguarded secant search over operating points."""
    codes = list(range(fixture.CODES))
    depths = {code: FIRST_DEPTH for code in codes}
    points = {code: [] for code in codes}
    vref = {}
    done = {}
    folder = None
    for index in range(ROUNDS):
        name = f"codetable{tag}_{index}"
        folder, found = spice.run(setup, name, spice.deck(
            setup, "code table", round_body(setup.vdd, {c: depths[c] for c in codes}), temp))
        for code in codes:
            tap, level = spice.require(found, f"tap_{code}", f"vref_{code}")
            points[code].append((depths[code], tap))
            if abs(tap - comparator_trip) < TOLERANCE:
                done[code] = depths[code]
                vref[code] = level
        codes = [code for code in codes if code not in done]
        print(f"codetable: round {index}, {len(codes)} codes still searching", flush=True)
        if not codes:
            order = range(fixture.CODES)
            return folder, [done[c] for c in order], [vref[c] for c in order]
        depths = {code: next_depth(points[code], comparator_trip) for code in codes}
    raise spice.SpiceError(f"code table search left codes {codes} unresolved after {ROUNDS} rounds")


def build(setup, temp=None, code=14):
    """Code table at the setup's corner, or at another temperature."""
    tag = "" if temp is None else f"_{temp:g}c"
    _, found = spice.run(setup, f"comparator{tag}",
                         spice.deck(setup, "comparator trip", comparator_body(code, setup.vdd),
                                    temp))
    (comparator_trip,) = spice.require(found, "comparator_trip_v")
    folder, trips, vref = search(setup, comparator_trip, temp, tag)
    rows = ["code,vref_v,trip_depth_v"]
    rows += [f"{c},{v:.6f},{t:.6f}" for c, (v, t) in enumerate(zip(vref, trips))]
    (folder / "codetable.csv").write_text("\n".join(rows) + "\n")
    return CodeTable(vref=vref, trips=trips, comparator_trip=comparator_trip)
