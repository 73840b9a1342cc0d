"""Equations (1) and (2) and the bias limits"""

import math
from collections.abc import Sequence

from inura import units
from inura.units import number


def drain_current(output_watt: float, load_ohm: float) -> float:
    """Equation (1), the drain current I_D = sqrt(2 P_o / Z_opt) of a full swing"""
    output_watt = number(output_watt, "output power in watts")
    load_ohm = number(load_ohm, "Z_opt")
    if output_watt < 0 or load_ohm <= 0:
        raise ValueError(f"equation (1) needs P_o >= 0 and Z_opt > 0, not {output_watt} and {load_ohm}")
    return math.sqrt(2 * output_watt / load_ohm)


def output_watt(input_dbm: float, gain_db: float) -> float:
    """P_o in watts from P_in in dBm and the gain G in dB"""
    return units.dbm_to_watt(number(input_dbm, "P_in") + number(gain_db, "G"))


def gate_voltage(
    input_dbm: float, gain_db: float, load_ohm: float, transconductance: float, threshold: float
) -> float:
    """Equation (2), V_GS = sqrt(2 (P_in + G) / Z_opt) / G_m + V_i"""
    transconductance = number(transconductance, "G_m")
    if transconductance <= 0:
        raise ValueError(f"G_m must be positive, not {transconductance}")
    current = drain_current(output_watt(input_dbm, gain_db), load_ohm)
    return current / transconductance + number(threshold, "V_i")


def input_dbm_at(
    voltage: float, gain_db: float, load_ohm: float, transconductance: float, threshold: float
) -> float:
    """The input power in dBm at which equation (2) gives VOLTAGE"""
    voltage = number(voltage, "gate voltage")
    threshold = number(threshold, "V_i")
    transconductance = number(transconductance, "G_m")
    load_ohm = number(load_ohm, "Z_opt")
    if voltage <= threshold or transconductance <= 0 or load_ohm <= 0:
        raise ValueError(f"equation (2) reaches {voltage} V only above V_i {threshold} V, with G_m and Z_opt positive")
    current = transconductance * (voltage - threshold)
    return units.watt_to_dbm(current**2 * load_ohm / 2) - number(gain_db, "G")


def upper_limit(supply: float, threshold: float) -> float:
    """V_high = (VDD + V_i)/2"""
    return (number(supply, "VDD") + number(threshold, "V_i")) / 2


def gain_table(biases: Sequence[float], gains_db: Sequence[float]) -> tuple[list[float], list[float]]:
    """A checked table of gain against gate bias"""
    biases = [number(value, "bias") for value in biases]
    gains_db = [number(value, "gain") for value in gains_db]
    if len(biases) != len(gains_db) or len(biases) < 2:
        raise ValueError(f"a gain table needs two or more pairs, not {len(biases)} biases and {len(gains_db)} gains")
    if any(later <= earlier for earlier, later in zip(biases, biases[1:])):
        raise ValueError("the biases of a gain table must rise strictly")
    return biases, gains_db


def gain_at(biases: Sequence[float], gains_db: Sequence[float], bias: float) -> float:
    """The gain at BIAS, interpolated linearly in the table"""
    biases, gains_db = gain_table(biases, gains_db)
    bias = number(bias, "bias")
    if not biases[0] <= bias <= biases[-1]:
        raise ValueError(f"bias {bias} V lies outside the table, {biases[0]} to {biases[-1]} V")
    index = max(next(index for index, value in enumerate(biases) if value >= bias), 1)
    fraction = (bias - biases[index - 1]) / (biases[index] - biases[index - 1])
    return gains_db[index - 1] + fraction * (gains_db[index] - gains_db[index - 1])


def lower_limit(biases: Sequence[float], gains_db: Sequence[float], upper: float) -> float:
    """V_low, the gate bias below V_high where the gain is 1 dB below its value at V_high.

    The gain table is interpolated linearly. The search walks down from
    V_high and takes the first crossing, so a gain that peaks above V_high
    does not move V_low.
    """
    biases, gains_db = gain_table(biases, gains_db)
    upper = number(upper, "V_high")
    reference = gain_at(biases, gains_db, upper)
    edge = reference - 1

    # Walk down from V_high to the first crossing of the edge
    points = [(upper, reference)] + [(bias, gain) for bias, gain in zip(biases[::-1], gains_db[::-1]) if bias < upper]
    for (high_bias, high_gain), (low_bias, low_gain) in zip(points, points[1:]):
        if (low_gain - edge) * (high_gain - edge) <= 0:
            fraction = (edge - low_gain) / (high_gain - low_gain)
            return low_bias + fraction * (high_bias - low_bias)
    raise ValueError(f"the gain never falls 1 dB below its {reference:.3f} dB at V_high within the table")


def target(
    input_dbm: float,
    gain_db: float,
    load_ohm: float,
    transconductance: float,
    threshold: float,
    lower: float,
    upper: float,
) -> float:
    """V_target, equation (2) clamped between V_low and V_high"""
    lower = number(lower, "V_low")
    upper = number(upper, "V_high")
    if lower >= upper:
        raise ValueError(f"V_low {lower} V must lie below V_high {upper} V")
    voltage = gate_voltage(input_dbm, gain_db, load_ohm, transconductance, threshold)
    return min(max(voltage, lower), upper)
