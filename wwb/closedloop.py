"""Generator in regulation on the well lump, pre-charged near its level."""

from dataclasses import dataclass

import numpy as np

from wwb import fixture, measure, spice

NODES = ["well", "vdd", "request", "boost"]


@dataclass
class Regulation:
    mean: float
    ripple: float
    stops: int


def body(code, start_depth, stop_time, load=None):
    lines = ["VDD vdd 0 {vdd}"]
    lines += fixture.clock_and_enable()
    lines += fixture.trim_drivers(code)
    lines += fixture.generator(held=True) + [fixture.WELL_LUMP]
    if load:
        lines.append(f"ILOAD vwell 0 -{load:g}")
    lines += [
        f".ic v(vwell)={-start_depth:.4f}",
    ]
    lines += fixture.REGULATING
    lines += [
        ".control",
        "save v(vwell) v(vdd) v(xdut.pump_req) v(xdut.boost)",
        f"tran 10n {stop_time:.4e} 0 50n",
        "wrdata regulated.txt v(vwell) v(vdd) v(xdut.pump_req) v(xdut.boost)",
        ".endc",
    ]
    return "\n".join(lines)


def job(setup, name, code, start_depth, stop_time, temp=None, load=None):
    """(name, deck text) of one regulated run."""
    text = spice.deck(setup, f"regulated run at code {code}",
                      body(code, start_depth, stop_time, load), temp)
    return name, text


def cycle_estimate(folder, relax=0.012):
    """Run length that should hold a full limit cycle, from how fast the well relaxes after a stop.

    The well must rise by the comparator's hysteresis at the well, about 9 mV, before the
    pump restarts; the estimate asks for 12 mV from the first stop with BOOST low.
    """
    time, v = measure.read_wrdata(folder / "regulated.txt", NODES)
    level = 0.5 * float(v["vdd"][-1])
    depth = -v["well"]
    edges = measure.falling_edges(time, v["request"], level)
    boost = np.interp(edges, time, v["boost"]) if len(edges) else edges
    stops = edges[boost < level]
    if len(stops) == 0:
        raise measure.MeasureError(f"{folder.name}: the pump never stopped with BOOST low")
    tail = time >= stops[-1] + 0.5 * (time[-1] - stops[-1])
    if np.count_nonzero(tail) < 2:
        raise measure.MeasureError(f"{folder.name}: no relaxation after the last stop")
    slope = -np.polyfit(time[tail], depth[tail], 1)[0]
    if slope <= 0:
        raise measure.MeasureError(f"{folder.name}: the well does not relax after its stop")
    return float(stops[0] + relax / slope)


def regulation(folder):
    """Mean and ripple of the well depth over the first limit cycle after BOOST."""
    time, v = measure.read_wrdata(folder / "regulated.txt", NODES)
    level = 0.5 * float(v["vdd"][-1])
    depth = -v["well"]
    edges = measure.falling_edges(time, v["request"], level)
    boost = np.interp(edges, time, v["boost"]) if len(edges) else edges
    stops = edges[boost < level]
    if len(stops) < 2:
        raise measure.MeasureError(
            f"{folder.name}: {len(stops)} pump stops with BOOST low, 2 needed")
    mean = measure.mean(time, depth, stops[0], stops[1])
    inside = (time >= stops[0]) & (time <= stops[1])
    ripple = float(depth[inside].max() - depth[inside].min())
    return Regulation(mean=mean, ripple=ripple, stops=len(stops))
