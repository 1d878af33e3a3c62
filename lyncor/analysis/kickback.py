"""Kickback figures"""
import numpy as np

from lyncor.analysis.waves import WaveError, interpolated_crossings

LSB = 0.125

# The level before an edge is read this long before CLK crosses VDD/2, while
# the tail switch is still off.
LEAD = 1e-9


class KickbackError(WaveError):
    pass


def value_at(waves, name, moment):
    if name not in waves:
        raise KickbackError(f"no waveform {name}")
    time = waves["time"]
    if not time[0] <= moment <= time[-1]:
        raise KickbackError(f"{name} has no value at {moment:.4g} s")
    return float(np.interp(moment, time, waves[name]))


def rising_edges(waves, clock, vdd):
    if clock not in waves:
        raise KickbackError(f"no waveform {clock}")
    edges = interpolated_crossings(waves["time"], waves[clock], vdd / 2, rising=True)
    if len(edges) == 0:
        raise KickbackError("the clock never rises")
    return edges


def settle_lsb(waves, taps, clock, vdd, lsb=LSB):
    """Worst tap error just before each rising edge after the first, against the level before the first."""
    edges = rising_edges(waves, clock, vdd)
    if len(edges) < 2:
        raise KickbackError("settling needs at least two rising edges")
    worst = 0.0
    for tap in taps:
        rest = value_at(waves, tap, edges[0] - LEAD)
        for edge in edges[1:]:
            worst = max(worst, abs(value_at(waves, tap, edge - LEAD) - rest))
    return worst / lsb


def decision(waves, set_node, reset_node, start, stop, vdd):
    """First moment after start at which S or R crosses VDD/2 upwards, before stop."""
    time = waves["time"]
    moments = []
    for node in (set_node, reset_node):
        if node not in waves:
            raise KickbackError(f"no waveform {node}")
        rises = interpolated_crossings(time, waves[node], vdd / 2, rising=True)
        rises = rises[(rises > start) & (rises < stop)]
        if len(rises):
            moments.append(rises[0])
    if not moments:
        raise KickbackError(f"the comparator did not decide between {start:.4g} s and {stop:.4g} s")
    return min(moments)


def differences(waves, vin, tap, set_node, reset_node, clock, vdd, skip):
    """VIN - tap just before each evaluate edge after the first skip, and at the comparator's decision."""
    edges = rising_edges(waves, clock, vdd)
    falls = interpolated_crossings(waves["time"], waves[clock], vdd / 2, rising=False)
    if len(edges) <= skip:
        raise KickbackError(f"{len(edges)} rising edges, more than {skip} needed")
    pairs = []
    for edge in edges[skip:]:
        later = falls[falls > edge]
        stop = later[0] if len(later) else waves["time"][-1]
        before = value_at(waves, vin, edge - LEAD) - value_at(waves, tap, edge - LEAD)
        moment = decision(waves, set_node, reset_node, edge, stop, vdd)
        pairs.append((before, value_at(waves, vin, moment) - value_at(waves, tap, moment)))
    return pairs


def vin_error_lsb(waves, vin, tap, set_node, reset_node, clock, vdd, skip=1, lsb=LSB):
    """Worst change of VIN - tap from just before an evaluate edge to the comparator's decision.

    The first skip edges are left out, because the inputs have not yet
    recovered from the operating point's first kick there.
    """
    pairs = differences(waves, vin, tap, set_node, reset_node, clock, vdd, skip)
    return max(abs(after - before) for before, after in pairs) / lsb


def input_error_lsb(waves, vin, tap, set_node, reset_node, clock, vdd, static, skip=1, lsb=LSB):
    """Worst distance of VIN - tap at the decision from its undisturbed value, residue of earlier kicks included."""
    pairs = differences(waves, vin, tap, set_node, reset_node, clock, vdd, skip)
    return max(abs(after - static) for _, after in pairs) / lsb
