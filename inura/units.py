"""Power and decibel conversions"""

import math


def number(value, name: str) -> float:
    """VALUE as a finite float, or an error that names it"""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TypeError(f"{name} must be a number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, not {value}")
    return value


def dbm_to_watt(power_dbm: float) -> float:
    """Watts from dBm, P_W = 10^((P_dBm - 30)/10)"""
    return 10 ** ((number(power_dbm, "power in dBm") - 30) / 10)


def watt_to_dbm(power_watt: float) -> float:
    """dBm from watts, the inverse of dbm_to_watt"""
    power_watt = number(power_watt, "power in watts")
    if power_watt <= 0:
        raise ValueError(f"power in watts must be positive, not {power_watt}")
    return 10 * math.log10(power_watt) + 30


def db_to_ratio(gain_db: float) -> float:
    """Power ratio from decibels"""
    return 10 ** (number(gain_db, "gain in dB") / 10)


def ratio_to_db(ratio: float) -> float:
    """Decibels from a power ratio"""
    ratio = number(ratio, "power ratio")
    if ratio <= 0:
        raise ValueError(f"power ratio must be positive, not {ratio}")
    return 10 * math.log10(ratio)
