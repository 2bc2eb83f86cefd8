"""Reference, sense stack and comparator of one mismatch sample, for the model."""

from types import SimpleNamespace

from wwb import codetable, extract, fixture, spice

# codes searched for each sample, around the nominal code 13
CODES = range(7, 20)


def netlist(vdd, with_sense=True):
    """Blocks of a sample in one fixed order.

    The kit draws its mismatch device by device in the order the netlist is read, so every
    run of a sample uses this text, and the comparator's runs only leave out the sense stack
    at its end. A transient with the stack on the held well ran ten times slower.
    """
    lines = ["VDD vdd 0 {vdd}", "VW vwell 0 -0.6"]
    lines += fixture.trim_drivers(extract.BIAS_CODE)
    lines += ["VBST bst0 0 {vdd}"]
    lines += fixture.inverter("BS", "boost", "bst0")
    lines += ["VRUN run0 0 0"]
    lines += fixture.inverter("RU", "run", "run0")
    lines += ["XREF vdd 0 t4 t3 t2 t1 t0 vref ibn ref_ok wwb_ref"]
    lines += extract.COMPARATOR_ON_TAP
    if with_sense:
        lines += ["XSENSE vref vtap vwell boost run vdd 0 wwb_sense"]
    return lines


def body(vdd, steps, with_sense=True):
    """Deck body: the sample's netlist and one control section."""
    lines = netlist(vdd, with_sense) + [".control", f"let vdd_value = {vdd}"] + steps + [".endc"]
    return "\n".join(lines)


def comparator(setup, temp, tag):
    """Static trips of the sample's comparator, biased at the nominal code."""
    steps = fixture.alter_code(extract.BIAS_CODE) + extract.comparator_steps(setup.vdd, delays=False)
    _, found = extract.run(setup, f"comparator{tag}",
                           spice.deck(setup, "sample comparator trips", body(setup.vdd, steps, False), temp))
    fall, rise = spice.require(found, "trip_fall_v", "trip_rise_v")
    if not rise > fall:
        raise spice.SpiceError(f"comparator{tag}: rising trip {rise:.4f} V is not above the falling trip {fall:.4f} V")
    return fall, rise


def table(setup, comparator_trip, temp, tag):
    """Trip depth and VREF of the searched codes, as in the code table."""
    codes = list(CODES)
    depths = {code: codetable.FIRST_DEPTH for code in codes}
    points = {code: [] for code in codes}
    trips = {}
    vref = {}
    for index in range(codetable.ROUNDS):
        steps = []
        for code in codes:
            steps += fixture.alter_code(code)
            steps += [f"alter vw dc = {-depths[code]:.6f}", "op",
                      f'echo "vref_{code} = $&v(vref)"', f'echo "tap_{code} = $&v(vtap)"']
        name = f"codetable{tag}_{index}"
        _, found = spice.run(setup, name, spice.deck(setup, "sample code table",
                                                     body(setup.vdd, steps), temp))
        for code in codes:
            tap, level = spice.require(found, f"tap_{code}", f"vref_{code}")
            points[code].append((depths[code], tap))
            if abs(tap - comparator_trip) < codetable.TOLERANCE:
                trips[code] = depths[code]
                vref[code] = level
        codes = [code for code in codes if code not in trips]
        if not codes:
            return trips, vref
        depths = {code: codetable.next_depth(points[code], comparator_trip) for code in codes}
    raise spice.SpiceError(f"sample code table left codes {codes} unresolved")


def sense(setup, code, trip, fall, rise, temp, tag):
    """Slope of the sample's tap, its BOOST offset and the hysteresis at the well."""
    low = (trip - extract.SLOPE_SPAN, trip + extract.SLOPE_SPAN)
    high = (trip - extract.BOOST_GUESS - extract.SLOPE_SPAN, trip - extract.BOOST_GUESS + extract.SLOPE_SPAN)
    steps = fixture.alter_code(code)
    for index, depth in enumerate(low):
        steps += [f"alter vw dc = {-depth:.6f}", "op", f'echo "tap_low_{index} = $&v(vtap)"']
    steps.append("alter vbst dc = 0")
    for index, depth in enumerate(high):
        steps += [f"alter vw dc = {-depth:.6f}", "op", f'echo "tap_high_{index} = $&v(vtap)"']
    _, found = extract.run(setup, f"sense{tag}",
                           spice.deck(setup, "sample sense tap", body(setup.vdd, steps), temp))
    taps_low = spice.require(found, "tap_low_0", "tap_low_1")
    taps_high = spice.require(found, "tap_high_0", "tap_high_1")
    return extract.sense_figures(low, taps_low, high, taps_high, trip,
                                 SimpleNamespace(trip_fall=fall, trip_rise=rise))


def figures(setup, temp):
    """Code table, BOOST offset and hysteresis of the sample at one temperature."""
    tag = f"_{temp:g}c"
    fall, rise = comparator(setup, temp, tag)
    trips, vref = table(setup, fall, temp, tag)
    code = min(trips, key=lambda c: abs(trips[c] - 0.60))
    result = sense(setup, code, trips[code], fall, rise, temp, tag)
    return {"trips": trips, "vref": vref, "boost_offset": result.boost_offset,
            "hysteresis": result.hysteresis}
