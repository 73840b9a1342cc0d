"""Code sweep and knee line"""

import math
from collections.abc import Sequence
from dataclasses import dataclass
from pathlib import Path

from inura import block, driver, fit, headroom, networks, ngspice, post, trim

# Staircases of every code for the knee line
SWEEP_CODES = tuple(range(8))

# Read the drift over the 20 cycles this long before each hold's end
DRIFT_SHIFT = 60e-9

# Probe hold of the tracking bench at a_low, from the no-input point
# The hold is as long as a level, and node A may move by at most the
# level's 0.5 mV over its last 60 ns.
PROBE_HOLD = 0.15e-6
PROBE_SHIFT = 60e-9
PROBE_DRIFT_LIMIT = 0.5e-3

# Device figures of the headroom lines
CLAMP_CURRENT = "@n.xdut.xmcl6.nsg13_lv_pmos[ids]"
CONTROL_CURRENT = "@n.xdut.xm2.nsg13_lv_nmos[ids]"
DETECTOR_SATURATION = "@n.xdut.xdetector.xm1a.nsg13_lv_nmos[vdss]"


def sweep_holds(figures: driver.CornerFigures, load: float, top_dbm: float) -> list[tuple[float, float, float, float]]:
    """The holds of the code sweep as (offset from the top in dB, port amplitude, start, stop).

    The nine levels and the two powers where this corner's V_target meets
    V_low and V_high, in rising order, then 6 dB above the top, each held
    as the tracking bench holds a level.
    """
    offsets = [-networks.LEVEL_STEP_DB * (networks.LEVELS - 1 - index) for index in range(networks.LEVELS)]
    for voltage in (figures.lower, figures.upper):
        offset = figures.meeting_dbm(voltage, load) - top_dbm
        if not math.isfinite(offset):
            raise driver.CharacterisationError(f"the meeting power of {voltage:.4f} V at {figures.corner} is not finite")
        if offsets[0] < offset < 0:
            offsets.append(offset)
    offsets = sorted(offsets) + [networks.ABOVE_TOP_DB]
    holds = []
    start = 0.0
    for index, offset in enumerate(offsets):
        stop = start + (block.FIRST_HOLD if index == 0 else block.HOLD)
        holds.append((offset, networks.amplitude_at(top_dbm + offset), start, stop))
        start = stop
    return holds


def code_sweep_deck(
    root: Path, corner: str, code: int, network: str, holds: list[tuple[float, float, float, float]]
) -> ngspice.Deck:
    """The staircase of the code sweep at one code.

    It reads VGB, its drift and the floor clamp's injection over each hold,
    and the headroom figures of the top level.
    """
    drive = block.staircase_drive([(f"{amplitude:.6g}", start, stop) for _, amplitude, start, stop in holds])
    period = 1 / networks.CARRIER_HZ
    measures = []
    for index, (_, _, _, stop) in enumerate(holds, 1):
        tail = stop - block.WINDOW_CYCLES * period
        measures.append(f"meas tran vgb_hold{index} avg v(vgb) from={tail:.6g} to={stop:.6g}")
        measures.append(
            f"meas tran drift_hold{index} avg v(vgb) from={tail - DRIFT_SHIFT:.6g} to={stop - DRIFT_SHIFT:.6g}"
        )
        measures.append(f"meas tran clamp_hold{index} avg {CLAMP_CURRENT} from={tail:.6g} to={stop:.6g}")

    # Top level's figures
    tops = [stop for offset, _, _, stop in holds if offset == 0]
    if len(tops) != 1:
        raise driver.CharacterisationError(f"the code sweep at {corner} holds the top level {len(tops)} times, not once")
    stop = tops[0]
    tail = stop - block.WINDOW_CYCLES * period
    measures += [
        f"meas tran detector_margin min margin from={tail:.6g} to={stop:.6g}",
        f"meas tran control_current avg {CONTROL_CURRENT} from={tail:.6g} to={stop:.6g}",
        f"meas tran drain_source max drain_source from={tail:.6g} to={stop:.6g}",
        f"meas tran drain_gate max drain_gate from={tail:.6g} to={stop:.6g}",
        f"meas tran gate_source max gate_source from={tail:.6g} to={stop:.6g}",
        f"meas tran vdd_current avg vdd_current from={tail:.6g} to={stop:.6g}",
    ]
    control = f"""tran $tran_step {holds[-1][3]:.6g} 0 $tran_step

* Margin of one M1 unit above its degenerated source, and the voltages across MD
let margin = v(xdut.a) - v(xdut.detector_source) - {DETECTOR_SATURATION}
{block.DRIVER_VOLTAGES}
let vdd_current = -i(vdd)

* VGB over the last {block.WINDOW_CYCLES} cycles of each hold and {DRIFT_SHIFT * 1e9:g} ns before, the clamp's injection, and the top level's figures
""" + "\n".join(measures)
    extra = f"\n.save all {DETECTOR_SATURATION} {CONTROL_CURRENT} {CLAMP_CURRENT}"
    expect = tuple(f"{kind}_hold{index}" for kind in ("vgb", "drift", "clamp") for index in range(1, len(holds) + 1))
    expect += ("detector_margin", "control_current", "drain_source", "drain_gate", "gate_source", "vdd_current")
    return block.block_deck(
        f"characterise_sweep_{corner}_code{code}", f"code sweep staircase at code {code}", corner, root,
        network, drive, control, expect, code=code, extra=extra,
    )


def probe_deck(root: Path, corner: str, code: int, network: str, amplitude: float) -> ngspice.Deck:
    """The tracking bench's probe hold at AMPLITUDE and one code, which reads node A and the floor clamp's injection under carrier"""
    drive = block.staircase_drive([(f"{amplitude:.6g}", 0.0, PROBE_HOLD)])
    tail = PROBE_HOLD - block.WINDOW_CYCLES / networks.CARRIER_HZ
    control = f"""tran $tran_step {PROBE_HOLD:g} 0 $tran_step

* Node A over the last {block.WINDOW_CYCLES} cycles and {PROBE_SHIFT * 1e9:g} ns before, and the clamp's injection
meas tran probe_a avg v(xdut.a) from={tail:.6g} to={PROBE_HOLD:.6g}
meas tran probe_early avg v(xdut.a) from={tail - PROBE_SHIFT:.6g} to={PROBE_HOLD - PROBE_SHIFT:.6g}
meas tran probe_clamp avg {CLAMP_CURRENT} from={tail:.6g} to={PROBE_HOLD:.6g}"""
    return block.block_deck(
        f"characterise_probe_{corner}_code{code}", f"probe hold at code {code}", corner, root, network, drive,
        control, ("probe_a", "probe_early", "probe_clamp"), code=code, extra=f"\n.save all {CLAMP_CURRENT}",
    )


def probe_readings(runs: dict[int, dict[str, float]], corner: str) -> dict[int, float]:
    """Node A under carrier by code, failing where a probe hold still moves"""
    readings = {}
    for code, values in sorted(runs.items()):
        drift = values["probe_a"] - values["probe_early"]
        if not (math.isfinite(values["probe_a"]) and math.isfinite(drift)) or abs(drift) > PROBE_DRIFT_LIMIT:
            raise driver.CharacterisationError(
                f"the probe hold at {corner}, code {code} moves node A by {drift * 1e3:.3f} mV over its last "
                f"{PROBE_SHIFT * 1e9:g} ns, against {PROBE_DRIFT_LIMIT * 1e3:g} mV"
            )
        readings[code] = values["probe_a"]
    return readings


def probe_injections(runs: dict[int, dict[str, float]], corner: str) -> dict[int, float]:
    """The floor clamp's injection under carrier by code, failing on a value that is not finite"""
    injections = {}
    for code, values in sorted(runs.items()):
        if not math.isfinite(values["probe_clamp"]):
            raise driver.CharacterisationError(f"the probe hold at {corner}, code {code} gives no finite clamp current")
        injections[code] = values["probe_clamp"]
    return injections


def knee_code(injections: dict[int, float]) -> float:
    """The code, taken as continuous, whose floor clamp injects KNEE_CURRENT_A at a_low.

    INJECTIONS hold the clamp's mean current of either sign under carrier
    at a_low by code. A higher code puts the knee at a smaller amplitude, so
    the injection falls with the code. The code is interpolated linearly in
    the current between the last code at or above the threshold and the
    first below it, as headroom.knee_amplitude does in amplitude.
    """
    codes = sorted(injections)
    if len(codes) < 2:
        raise driver.CharacterisationError("the knee code needs injections at two or more codes")
    if codes != list(range(codes[0], codes[0] + len(codes))):
        raise driver.CharacterisationError(f"the knee code needs injections at neighbouring codes, not at {codes}")
    if not all(math.isfinite(value) for value in injections.values()):
        raise driver.CharacterisationError("the knee code needs finite injections")
    magnitudes = [abs(injections[code]) for code in codes]
    if magnitudes[0] < headroom.KNEE_CURRENT_A:
        raise driver.CharacterisationError(
            f"the clamp injects {magnitudes[0] * 1e9:.2f} nA at a_low at code {codes[0]}, below "
            f"{headroom.KNEE_CURRENT_A * 1e9:g} nA, so the knee lies below a_low at every code"
        )
    for index in range(1, len(codes)):
        if magnitudes[index] < headroom.KNEE_CURRENT_A:
            high, low = magnitudes[index - 1], magnitudes[index]
            return codes[index - 1] + (high - headroom.KNEE_CURRENT_A) / (high - low)
    raise driver.CharacterisationError(
        f"the clamp injects {magnitudes[-1] * 1e9:.2f} nA at a_low at code {codes[-1]}, so the knee lies above a_low "
        "at every code"
    )


def at_code(values: dict[int, float], code: float) -> float:
    """VALUES by code at a continuous CODE, interpolated linearly between the codes around it"""
    codes = sorted(values)
    if len(codes) < 2 or not codes[0] <= code <= codes[-1]:
        raise driver.CharacterisationError(f"code {code:.3f} lies outside the codes {codes}")
    below = min(max(math.floor(code), codes[0]), codes[-2])
    if below not in values or below + 1 not in values:
        raise driver.CharacterisationError(f"code {code:.3f} needs values at codes {below} and {below + 1}")
    fraction = code - below
    return values[below] + fraction * (values[below + 1] - values[below])


def deck_knee_code(
    detector: dict[int, float], carrier: dict[int, float], line: tuple[float, float, float, float], low_amplitude: float
) -> float:
    """The knee code that the tracking bench predicts from its probes, by its own rule.

    DETECTOR is node A at no input and CARRIER node A under carrier at
    a_low, by code, and LINE the knee line's and the carrier line's offset
    and slope. As benches/probe_codes.control does, the probes are the
    first code whose node A at no input lies at or above the knee line's
    value and the next code, or the end pair. As benches/prediction.control
    does, the code whose reading meets the carrier line's value is
    interpolated, or extrapolated, between the two probes' readings.
    """
    offset, slope, carrier_offset, carrier_slope = line
    if sorted(detector) != list(SWEEP_CODES) or not set(SWEEP_CODES) <= set(carrier):
        raise driver.CharacterisationError("the deck's knee code needs node A at no input and under carrier at every code")
    target = offset + slope * low_amplitude
    first = next((code for code in SWEEP_CODES[:-1] if detector[code] >= target > detector[code + 1]), None)
    if first is None:
        first = 0 if target > detector[0] else len(SWEEP_CODES) - 2
    reading_first, reading_second = carrier[first], carrier[first + 1]
    if reading_first <= reading_second:
        raise driver.CharacterisationError(f"node A under carrier does not fall from code {first} to code {first + 1}")
    carrier_target = carrier_offset + carrier_slope * low_amplitude
    return first + (reading_first - carrier_target) / (reading_first - reading_second)


@dataclass(frozen=True)
class CodeResult:
    """The tracking error of one code at one corner, None where a level is unsettled"""

    code: int
    node_a: float
    error: float | None
    lowest: float

    def usable(self, lower: float) -> bool:
        """A settled curve that never falls below V_low, so the gain row holds"""
        return self.error is not None and self.lowest >= lower


def sweep_results(
    figures: driver.CornerFigures, load: float, top_dbm: float, holds: list[tuple[float, float, float, float]],
    runs: dict[int, dict[str, float]], operating: dict[str, float],
) -> list[CodeResult]:
    """The tracking error of each code from its staircase, by the post script's own rule"""
    die = post.Die(figures.stage, [], [], figures.upper, figures.lower, figures.gain, load, top_dbm)
    results = []
    for code in sorted(runs):
        values = runs[code]
        held = []
        for index, (offset, _, start, stop) in enumerate(holds, 1):
            vgb, drift = values[f"vgb_hold{index}"], values[f"drift_hold{index}"]
            held.append(post.Hold(start, stop, offset, vgb, abs(vgb - drift), 0.0, 0.0, 0.0, 0.0))
        error = post.tracking_error(die, held)
        lowest = min(hold.vgb for hold in held if hold.offset_db <= 0)
        results.append(CodeResult(code, operating[f"a_code{code}"], error, lowest))
    return results


def best_code(results: Sequence[CodeResult], lower: float) -> tuple[int, float, float]:
    """The code with the least tracking error, that error and the best code taken as continuous.

    Only codes whose curve settles and stays at or above V_low count. Where
    both neighbours of the best code count too, the continuous code is the
    vertex of the parabola through the three errors against the code, which
    lies within half a code of the best one. Elsewhere it is the best code.
    """
    usable = {result.code: result for result in results if result.usable(lower)}
    if not usable:
        raise driver.CharacterisationError("no code of the sweep settles and stays at or above V_low")
    best = min(usable.values(), key=lambda result: (result.error, result.code))
    low, high = usable.get(best.code - 1), usable.get(best.code + 1)
    if low is None or high is None:
        return best.code, best.error, float(best.code)

    # Vertex of the parabola through the three codes, one code apart
    curvature = low.error - 2 * best.error + high.error
    if curvature <= 0:
        return best.code, best.error, float(best.code)
    return best.code, best.error, best.code - (high.error - low.error) / (2 * curvature)


@dataclass(frozen=True)
class KneePoint:
    """The knee and the best code at one corner.

    The knee code is the code, taken as continuous, whose floor clamp
    injects the knee current at a_low under carrier. NODE_A and CARRIER_A
    are node A at no input and under carrier at that code. The best code is
    the sweep's, with its error and its continuous value.
    """

    corner: str
    low_amplitude: float
    code: int
    error: float
    best: float
    knee: float
    node_a: float
    carrier_a: float


@dataclass(frozen=True)
class FirstCode:
    """The tracking bench's first code at one corner: its knee code by the deck's rule, and the offset to the best code"""

    corner: str
    threshold: float
    predicted_knee: float
    offset: float
    best: float

    @property
    def first(self) -> float:
        """The knee code plus the offset, as continuous"""
        return self.predicted_knee + self.offset


# The first code lands this close to the best code at each corner of the sweep
FIRST_CODE_AGREEMENT = 0.15


def check_first_codes(first_codes: Sequence[FirstCode]) -> None:
    """Fail where a corner's knee code plus its offset lies more than FIRST_CODE_AGREEMENT from its best code"""
    for first in first_codes:
        if not (math.isfinite(first.first) and abs(first.first - first.best) <= FIRST_CODE_AGREEMENT):
            raise driver.CharacterisationError(
                f"at {first.corner} the knee code {first.predicted_knee:.3f} plus the offset {first.offset:+.3f} gives "
                f"{first.first:.3f}, {abs(first.first - first.best):.3f} of a code from the best code {first.best:.3f}"
            )


def sweep_corner(
    first: FirstCode, holds: Sequence[tuple[float, float, float, float]], runs: dict[int, dict[str, float]]
) -> trim.SweepCorner:
    """The code sweep of one corner for the tracking bench's local steps: VGB of every code at each held power inside the range"""
    inside = [(index, offset) for index, (offset, _, _, _) in enumerate(holds, 1) if offset <= 0]
    missing = [code for code in SWEEP_CODES if code not in runs]
    if missing:
        raise driver.CharacterisationError(f"the code sweep at {first.corner} lacks codes {missing}")
    rows = tuple(tuple(runs[code][f"vgb_hold{index}"] for index, _ in inside) for code in SWEEP_CODES)
    try:
        return trim.SweepCorner(
            first.corner, first.threshold, first.offset, tuple(offset for _, offset in inside), rows
        )
    except trim.TrimError as error:
        raise driver.CharacterisationError(str(error)) from None


@dataclass(frozen=True)
class KneeLine:
    """The lines of node A at no input and under carrier against a_low at the knee code, their points and the first codes"""

    offset: float
    slope: float
    carrier_offset: float
    carrier_slope: float
    points: tuple[KneePoint, ...]
    first_codes: tuple[FirstCode, ...] = ()

    @property
    def lines(self) -> tuple[float, float, float, float]:
        """The two lines' offsets and slopes, as the network include carries them"""
        return self.offset, self.slope, self.carrier_offset, self.carrier_slope


def knee_line(points: Sequence[tuple[float, float]]) -> tuple[float, float]:
    """Offset in V and slope in V/V of the least-squares line through (a_low, node A) points"""
    if len(points) < 3:
        raise driver.CharacterisationError(f"the knee line needs three or more points, not {len(points)}")
    if not all(math.isfinite(value) for point in points for value in point):
        raise driver.CharacterisationError("the knee line needs finite amplitudes and voltages")
    amplitudes = [amplitude for amplitude, _ in points]
    if len(set(amplitudes)) < 2:
        raise driver.CharacterisationError("the knee line needs two or more amplitudes")
    slope, offset = fit.least_squares(amplitudes, [voltage for _, voltage in points])
    return offset, slope
