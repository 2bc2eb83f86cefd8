"""Parameters of the real-number model from block runs."""

from dataclasses import dataclass, field

import numpy as np

from wwb import codetable, fixture, measure, spice

# code that biases the comparator in its own runs
BIAS_CODE = 13

# Well depths of the pump and well tables. The pump run with BOOST high at 0.55 V and ff
# stops on a time step too small near the first strong transfer, so the grid uses 0.50 V.
DEPTHS = (0.30, 0.45, 0.50, 0.60, 0.65, 0.75, 0.90)

# comparator runs: tap ramps at 1 mV/us, then 0.2 mV/us around each trip
FAST_RATE = 1e3
SLOW_RATE = 200.0
SLOW_SPAN = 6e-3

# Delay ramps: the tap falls about 1.7 mV with each weak transfer on 100 pF, two transfers a
# microsecond, so the stop delay is taken on a 4 mV/us ramp. The well relaxes at 0.25 mV/us of
# tap with 50 nA on 100 pF, so the restart delay is taken on that ramp.
STOP_RATE = 4e3
START_RATE = 250.0

# pump runs: charge counted over whole clock cycles once the phases run
PUMP_FROM = 2e-6
PUMP_CYCLES = 8

# sense runs: depths on either side of the trip, BOOST low and high
SLOPE_SPAN = 0.01
BOOST_GUESS = 0.06

# well runs: small-signal frequency for the capacitance, lowest leakage accepted
AC_FREQUENCY = 1e4
LEAKAGE_FLOOR = -0.1e-9


def run(setup, name, text):
    """One ngspice run whose every measure must have succeeded."""
    folder, found = spice.run(setup, name, text)
    failed = [line.strip() for line in (folder / f"{name}.log").read_text().splitlines()
              if line.strip().startswith("meas") and line.strip().endswith("failed!")]
    if failed:
        raise measure.MeasureError(f"{name}: {failed[0]}")
    return folder, found


@dataclass
class Comparator:
    trip_rise: float
    trip_fall: float
    delay_stop: float
    delay_start: float


@dataclass
class Sense:
    slope: float
    boost_offset: float
    hysteresis: float


@dataclass
class Pump:
    depths: list
    weak: list
    strong: list
    transfer_delay: float


@dataclass
class Well:
    depths: list
    capacitance: list
    leakage: list


@dataclass
class Parameters:
    """Model parameters at one temperature, each with the run it comes from."""
    temp: float
    vref: list
    trips: list
    comparator: Comparator
    sense: Sense
    pump: Pump
    well: Well
    sources: dict = field(default_factory=dict)


def tap_source(points):
    """PWL text of a tap waveform from (time, level) points."""
    return " ".join(f"{time:.4e} {level:.5f}" for time, level in points)


FAST_RAMP = [(0, 0.025), (5e-6, 0.025), (55e-6, -0.025), (60e-6, -0.025), (110e-6, 0.025)]

COMPARATOR_ON_TAP = [
    f"VTAP tap_src 0 pwl({tap_source(FAST_RAMP)})",
    "RTAP tap_src tap 100k",
    "XCU tap 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7",
    "XCD tap 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2",
    "CWVTAP tap 0 2f",
    "XCOMP tap ibn req vdd 0 wwb_comp",
    "XGATE 0 0 0 req step gate_boost gate_run vdd 0 wwb_clkgate",
    "CWREQ req 0 5f",
]


def comparator_body(vdd):
    """Reference for the bias, and the comparator on its tap through 100 kOhm and the divider's capacitors."""
    lines = ["VDD vdd 0 {vdd}"]
    lines += fixture.trim_drivers(BIAS_CODE)
    lines += ["XREF vdd 0 t4 t3 t2 t1 t0 vref ibn ref_ok wwb_ref"]
    lines += COMPARATOR_ON_TAP
    lines += [".control"] + comparator_steps(vdd) + [".endc"]
    return "\n".join(lines)


def comparator_steps(vdd, delays=True):
    """Control lines for the trips on fast and slow tap ramps, then the delays."""
    lines = [
        "save v(tap) v(req)",
        f"let half = {0.5 * vdd:.4f}",
    ]

    # trips on the 1 mV/us ramps
    lines += [
        "tran 20n 110u 0 50n",
        "meas tran t_fall when v(req)=$&half fall=1",
        "meas tran t_rise when v(req)=$&half rise=1 td=56u",
        "meas tran fast_fall find v(tap) at=$&t_fall",
        "meas tran fast_rise find v(tap) at=$&t_rise",
        'echo "fast_fall_v = $&fast_fall"',
        'echo "fast_rise_v = $&fast_rise"',
    ]

    # static trips on the slow ramps, each entered from the far side
    slow = SLOW_SPAN / SLOW_RATE
    lines += [
        f"let a = fast_fall + {SLOW_SPAN:.4f}",
        f"let b = fast_fall - {SLOW_SPAN:.4f}",
        f"let c = fast_rise - {SLOW_SPAN:.4f}",
        f"let d = fast_rise + {SLOW_SPAN:.4f}",
        "alter @vtap[pwl] = [ 0 25m 5u 25m 6u $&a 10u $&a "
        f"{10e-6 + 2 * slow:.4e} $&b {11e-6 + 2 * slow:.4e} -25m {15e-6 + 2 * slow:.4e} -25m "
        f"{16e-6 + 2 * slow:.4e} $&c {20e-6 + 2 * slow:.4e} $&c {20e-6 + 4 * slow:.4e} $&d ]",
        f"tran 20n {20e-6 + 4 * slow:.4e} 0 50n",
        "meas tran t_fall when v(req)=$&half fall=1 td=10u",
        f"meas tran t_rise when v(req)=$&half rise=1 td={20e-6 + 2 * slow:.4e}",
        "meas tran static_fall find v(tap) at=$&t_fall",
        "meas tran static_rise find v(tap) at=$&t_rise",
        'echo "trip_fall_v = $&static_fall"',
        'echo "trip_rise_v = $&static_rise"',
        'set static_fall = "$&static_fall"',
        'set static_rise = "$&static_rise"',
    ]

    if not delays:
        return lines

    # delays from the static trip on ramps at the loop's own rates
    fall_time = 2 * SLOW_SPAN / STOP_RATE
    rise_time = 2 * SLOW_SPAN / START_RATE
    lines += [
        f"let a = static_fall + {SLOW_SPAN:.4f}",
        f"let b = static_fall - {SLOW_SPAN:.4f}",
        f"let c = static_rise - {SLOW_SPAN:.4f}",
        f"let d = static_rise + {SLOW_SPAN:.4f}",
        "alter @vtap[pwl] = [ 0 25m 5u 25m 6u $&a 10u $&a "
        f"{10e-6 + fall_time:.4e} $&b {11e-6 + fall_time:.4e} -25m {15e-6 + fall_time:.4e} -25m "
        f"{16e-6 + fall_time:.4e} $&c {20e-6 + fall_time:.4e} $&c "
        f"{20e-6 + fall_time + rise_time:.4e} $&d ]",
        f"tran 10n {20e-6 + fall_time + rise_time:.4e} 0 20n",
        "meas tran t_fall when v(req)=$&half fall=1 td=10u",
        "meas tran t_cross_fall when v(tap)=$static_fall fall=1 td=10u",
        f"meas tran t_rise when v(req)=$&half rise=1 td={20e-6 + fall_time:.4e}",
        f"meas tran t_cross_rise when v(tap)=$static_rise rise=1 td={20e-6 + fall_time:.4e}",
        "let delay_stop = t_fall - t_cross_fall",
        "let delay_start = t_rise - t_cross_rise",
        'echo "delay_stop_s = $&delay_stop"',
        'echo "delay_start_s = $&delay_start"',
    ]
    return lines


def comparator(setup, temp=None, tag=""):
    """Static trips at the tap and the stop and restart delays."""
    name = f"comparator{tag}"
    _, found = run(setup, name, spice.deck(setup, "comparator trips and delays",
                                                 comparator_body(setup.vdd), temp))
    fall, rise, stop, start = spice.require(found, "trip_fall_v", "trip_rise_v", "delay_stop_s",
                                            "delay_start_s")
    result = Comparator(trip_rise=rise, trip_fall=fall, delay_stop=stop, delay_start=start)
    check_comparator(result)
    return name, result


def check_comparator(result):
    """Refuse trips and delays that a working comparator can't give."""
    if not result.trip_rise > result.trip_fall:
        raise measure.MeasureError(
            f"rising trip {result.trip_rise * 1e3:.2f} mV is not above the falling trip "
            f"{result.trip_fall * 1e3:.2f} mV")
    for label, delay in (("stop", result.delay_stop), ("restart", result.delay_start)):
        if not 0 < delay < 20e-6:
            raise measure.MeasureError(f"comparator {label} delay {delay:.3g} s is outside 0 to 20 us")


def sense_body(vdd, code, depths_low, depths_high):
    """Operating points of the tap at one code, BOOST low and then high."""
    lines = ["VDD vdd 0 {vdd}", "VW vwell 0 -0.6"]
    lines += fixture.reference_and_sense(code)
    lines += [
        "VCIN cin 0 0.05",
        "XCOMP cin ibn req vdd 0 wwb_comp",
        ".control",
    ]
    for index, depth in enumerate(depths_low):
        lines += [f"alter vw dc = {-depth:.6f}", "op", f'echo "tap_low_{index} = $&v(vtap)"']
    lines.append("alter vbst dc = 0")
    for index, depth in enumerate(depths_high):
        lines += [f"alter vw dc = {-depth:.6f}", "op", f'echo "tap_high_{index} = $&v(vtap)"']
    lines.append(".endc")
    return "\n".join(lines)


def depth_at(depths, taps, level):
    """Depth at which a straight line through two (depth, tap) points meets the level."""
    (d0, d1), (t0, t1) = depths, taps
    if t1 == t0:
        raise measure.MeasureError("the tap does not move with the well")
    return d0 + (level - t0) * (d1 - d0) / (t1 - t0)


def sense(setup, code, trip, result, temp=None, tag=""):
    """Tap slope at the trip, BOOST offset and the hysteresis referred to the well."""
    name = f"sense{tag}"
    low = (trip - SLOPE_SPAN, trip + SLOPE_SPAN)
    high = (trip - BOOST_GUESS - SLOPE_SPAN, trip - BOOST_GUESS + SLOPE_SPAN)
    _, found = run(setup, name, spice.deck(setup, "sense tap at one code",
                                                 sense_body(setup.vdd, code, low, high), temp))
    taps_low = spice.require(found, "tap_low_0", "tap_low_1")
    taps_high = spice.require(found, "tap_high_0", "tap_high_1")
    return name, sense_figures(low, taps_low, high, taps_high, trip, result)


def sense_figures(low, taps_low, high, taps_high, trip, result):
    """Sense figures from the tap at two depths with BOOST low and two with BOOST high."""
    slope = (taps_low[0] - taps_low[1]) / (low[1] - low[0])
    if slope <= 0:
        raise measure.MeasureError(f"the tap rises with the well depth (slope {-slope:.3f})")
    boost_trip = depth_at(high, taps_high, result.trip_fall)
    offset = trip - boost_trip
    if not 0 < offset < 0.2:
        raise measure.MeasureError(f"BOOST moves the trip {offset * 1e3:.1f} mV, outside 0 to 200 mV")
    hysteresis = (result.trip_rise - result.trip_fall) / slope
    return Sense(slope=slope, boost_offset=offset, hysteresis=hysteresis)


def pump_body(vdd, boost, depths):
    """Clock gate, non-overlap generator and pump stepping every edge, the well held by a source."""
    stop = PUMP_FROM + PUMP_CYCLES * 1e-6
    lines = ["VDD vdd 0 {vdd}"]
    lines += fixture.clock_and_enable()
    lines += ["VOK ok0 0 0"]
    lines += fixture.inverter("OK", "ref_ok", "ok0")
    lines += ["VRQ rq0 0 0"]
    lines += fixture.inverter("RQ", "req", "rq0")
    lines += [
        ".include $ROOT/cells/wwb_pump.sp",
        "XGATE clk en ref_ok req step boost run vdd 0 wwb_clkgate",
        "XNONOV step boost ph1w ph2w ph1s ph2s vdd 0 wwb_nonov",
        "XPUMP ph1w ph2w ph1s ph2s vwell 0 wwb_pump",
        "CWSTEP step 0 3f",
        "CWBST boost 0 8f",
        "CWP1W ph1w 0 10f",
        "CWP2W ph2w 0 10f",
        "CWP1S ph1s 0 10f",
        "CWP2S ph2s 0 10f",
        "CWWELL vwell 0 20f",
        "VW vwell 0 -0.6",
        ".ic v(xgate.dly)={vdd}",
    ]
    if boost:
        lines.append(".ic v(xgate.boosti)={vdd} v(xgate.boostb)=0")
    else:
        lines.append(".ic v(xgate.boosti)=0 v(xgate.boostb)={vdd}")
    lines += [".control", "save v(vwell) i(vw) v(clk) v(ph1w) v(ph2w) v(boost)", f"let half = {0.5 * vdd:.4f}"]
    for index, depth in enumerate(depths):
        lines += [
            f"alter vw dc = {-depth:.6f}",
            f"tran 5n {stop + 0.2e-6:.4e} 0 10n",
            f"meas tran charge integ i(vw) from={PUMP_FROM:.4e} to={stop:.4e}",
            f"meas tran boost_mean avg v(boost) from={PUMP_FROM:.4e} to={stop:.4e}",
            f'echo "charge_{index} = $&charge"',
            f'echo "boost_{index} = $&boost_mean"',
        ]
        if index == 0:
            lines += [
                f"meas tran t_clock when v(clk)=$&half rise=1 td={PUMP_FROM:.4e}",
                "meas tran t_first when v(ph1w)=$&half cross=1 td=$&t_clock",
                "meas tran t_second when v(ph2w)=$&half cross=1 td=$&t_clock",
                "let transfer_delay = t_first - t_clock",
                "if t_second < t_first",
                "  let transfer_delay = t_second - t_clock",
                "end",
                'echo "transfer_delay_s = $&transfer_delay"',
            ]
    lines.append(".endc")
    return "\n".join(lines)


def transfer_charges(charges, cycles=PUMP_CYCLES):
    """Charge out of the well per transfer from the source's integrated current, two transfers a cycle."""
    values = np.asarray(charges, dtype=float)
    if not np.all(np.isfinite(values)):
        raise measure.MeasureError("a pump charge is not finite")
    per_transfer = -values / (2 * cycles)
    if np.any(per_transfer <= 0):
        raise measure.MeasureError("the pump moves no charge out of the well at some depth")
    return per_transfer


def pump(setup, temp=None, tag=""):
    """Charge of a weak transfer and of a strong one against well depth."""
    names = [f"pump_weak{tag}", f"pump_boost{tag}"]
    jobs = [(names[0], spice.deck(setup, "pump charge, weak half", pump_body(setup.vdd, False, DEPTHS), temp)),
            (names[1], spice.deck(setup, "pump charge, both halves", pump_body(setup.vdd, True, DEPTHS), temp))]
    results = [run(setup, name, text)[1] for name, text in jobs]
    count = len(DEPTHS)
    weak_found, boost_found = results
    for found, wanted in ((weak_found, False), (boost_found, True)):
        levels = spice.require(found, *[f"boost_{i}" for i in range(count)])
        if any((level > 0.5 * setup.vdd) != wanted for level in levels):
            raise measure.MeasureError(f"BOOST was not held {'high' if wanted else 'low'} in a pump run")
    weak = transfer_charges(spice.require(weak_found, *[f"charge_{i}" for i in range(count)]))
    both = transfer_charges(spice.require(boost_found, *[f"charge_{i}" for i in range(count)]))
    strong = both - weak
    (delay,) = spice.require(weak_found, "transfer_delay_s")
    if not 0 < delay < 0.5e-6:
        raise measure.MeasureError(f"plate edge {delay:.3g} s after the clock edge")
    return names, Pump(depths=list(DEPTHS), weak=list(weak), strong=list(strong), transfer_delay=delay)


def well_body(vdd, code, depths):
    """Sense stack, comparator, clamp and the well lump; the well held by a source.

    The idle pump is left out: its cross-coupled flying nodes have no defined operating
    point, and an op lands on a state that draws up to 10 nA from the well at one depth
    and not at its neighbours. Its charge per transfer comes from the pump runs.
    """
    lines = ["VDD vdd 0 {vdd}"]
    lines += fixture.reference_and_sense(code)
    lines += [
        "XCOMP vtap ibn req vdd 0 wwb_comp",
        "XCLAMP run run vwell vdd 0 wwb_clamp",
        "CWWELL vwell 0 20f",
        fixture.WELL_LUMP,
        "VW vwell 0 dc -0.6 ac 1",
        ".control",
    ]
    for index, depth in enumerate(depths):
        lines += [
            f"alter vw dc = {-depth:.6f}",
            "op",
            f'echo "leakage_{index} = $&i(vw)"',
            f'echo "clamp_gate_{index} = $&v(xclamp.gate)"',
            f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
            f"let capacitance = -imag(i(vw)) / (2 * pi * {AC_FREQUENCY:g})",
            f'echo "capacitance_{index} = $&capacitance"',
            "destroy all",
        ]
    lines.append(".endc")
    return "\n".join(lines)


def well(setup, code, temp=None, tag=""):
    """Capacitance and leakage of the well against depth, with every block on it in regulation."""
    name = f"well{tag}"
    _, found = run(setup, name, spice.deck(setup, "well capacitance and leakage",
                                                 well_body(setup.vdd, code, DEPTHS), temp))
    count = len(DEPTHS)
    leakage = spice.require(found, *[f"leakage_{i}" for i in range(count)])
    capacitance = spice.require(found, *[f"capacitance_{i}" for i in range(count)])
    gates = spice.require(found, *[f"clamp_gate_{i}" for i in range(count)])
    for depth, gate in zip(DEPTHS, gates):
        if gate > -depth + 0.2:
            raise measure.MeasureError(
                f"the well clamp's gate sits {gate + depth:.2f} V above the well at {depth} V")
    check_well(capacitance, leakage)
    return name, Well(depths=list(DEPTHS), capacitance=list(capacitance), leakage=list(leakage))


def check_well(capacitance, leakage):
    """Refuse a well whose capacitance or leakage can't be right."""
    if not all(10e-12 < value < 1e-9 for value in capacitance):
        raise measure.MeasureError("well capacitance outside 10 pF to 1 nF: "
                                   + " ".join(f"{value:.3g}" for value in capacitance))
    # At ss and 0 C some tens of pA flow into the well at its shallow end, so a small
    # negative leakage is allowed there.
    if not all(LEAKAGE_FLOOR < value < 1e-6 for value in leakage):
        raise measure.MeasureError("well leakage outside -0.1 nA to 1 uA: "
                                   + " ".join(f"{value:.3g}" for value in leakage))


SOURCE_ORDER = ("vref", "trip", "boost_offset", "hysteresis", "delay_stop", "delay_start",
                "transfer_delay", "charge_weak", "charge_strong", "capacitance", "leakage")


def extract(setup, temp=None, workers=2):
    """Every model parameter at the setup's corner, or at another temperature.

    Two chains run side by side: comparator, code table and sense stack, then the pump
    and the well.
    """
    tag = "" if temp is None else f"_{temp:g}c"

    def front():
        _, comparator_result = comparator(setup, temp, tag)
        _, trips, vref = codetable.search(setup, comparator_result.trip_fall, temp, tag)
        code = min(range(len(trips)), key=lambda c: abs(trips[c] - 0.60))
        _, sense_result = sense(setup, code, trips[code], comparator_result, temp, tag)
        return comparator_result, trips, vref, sense_result, code

    def back():
        _, pump_result = pump(setup, temp, tag)
        _, well_result = well(setup, BIAS_CODE, temp, tag)
        return pump_result, well_result

    (comparator_result, trips, vref, sense_result, code), (pump_result, well_result) = \
        spice.parallel([(front, ()), (back, ())], workers)
    sources = {
        "vref": "codetable (reference, sense stack and comparator bias, last round of operating points)",
        "trip": "codetable (well depth where the tap meets the comparator's static falling trip)",
        "boost_offset": f"sense (tap at code {code}, BOOST low and high)",
        "hysteresis": "comparator and sense (static trips over the tap slope)",
        "delay_stop": "comparator (4 mV/us falling tap ramp)",
        "delay_start": "comparator (0.25 mV/us rising tap ramp)",
        "transfer_delay": "pump_weak (clock edge to weak plate edge)",
        "charge_weak": "pump_weak (clock gate, non-overlap generator and pump, BOOST low)",
        "charge_strong": "pump_boost less pump_weak (BOOST high)",
        "capacitance": f"well (small signal at {AC_FREQUENCY:g} Hz)",
        "leakage": "well (operating points, pump left out)",
    }
    return Parameters(temp=setup.temp if temp is None else temp, vref=vref, trips=trips,
                      comparator=comparator_result, sense=sense_result, pump=pump_result,
                      well=well_result, sources=sources)


def lines(parameter_sets, corner, origin="schematic block runs, pump core extracted"):
    """Parameter file text: one source line for each parameter, then its values by temperature index."""
    ordered = sorted(parameter_sets, key=lambda p: p.temp)
    sources = ordered[0].sources
    text = [f"# model parameters at {corner}, from {origin}"]
    text += [f"# source {name}: {sources[name]}" for name in SOURCE_ORDER]
    text += [f"temps {len(ordered)}", f"depths {len(DEPTHS)}"]
    text += [f"depth_{k} {depth:.4f}" for k, depth in enumerate(DEPTHS)]
    for index, p in enumerate(ordered):
        text.append(f"temp_{index} {p.temp:g}")
        for code, (vref, trip) in enumerate(zip(p.vref, p.trips)):
            text.append(f"vref_{code}_{index} {vref:.6f}")
            text.append(f"trip_{code}_{index} {trip:.6f}")
        text.append(f"boost_offset_{index} {p.sense.boost_offset:.6f}")
        text.append(f"hysteresis_{index} {p.sense.hysteresis:.6f}")
        text.append(f"delay_stop_{index} {p.comparator.delay_stop:.4e}")
        text.append(f"delay_start_{index} {p.comparator.delay_start:.4e}")
        text.append(f"transfer_delay_{index} {p.pump.transfer_delay:.4e}")
        for k in range(len(DEPTHS)):
            text.append(f"charge_weak_{k}_{index} {p.pump.weak[k]:.5e}")
            text.append(f"charge_strong_{k}_{index} {p.pump.strong[k]:.5e}")
            text.append(f"capacitance_{k}_{index} {p.well.capacitance[k]:.5e}")
            text.append(f"leakage_{k}_{index} {p.well.leakage[k]:.5e}")
    return "\n".join(text) + "\n"
