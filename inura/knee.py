"""Code sweep and knee line"""

import math
from collections.abc import Sequence
from dataclasses import dataclass
from pathlib import Path

from inura import block, driver, fit, networks, ngspice, post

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
    """The tracking bench's probe hold at AMPLITUDE and one code, which reads node A under carrier"""
    drive = block.staircase_drive([(f"{amplitude:.6g}", 0.0, PROBE_HOLD)])
    tail = PROBE_HOLD - block.WINDOW_CYCLES / networks.CARRIER_HZ
    control = f"""tran $tran_step {PROBE_HOLD:g} 0 $tran_step

* Node A over the last {block.WINDOW_CYCLES} cycles and {PROBE_SHIFT * 1e9:g} ns before
meas tran probe_a avg v(xdut.a) from={tail:.6g} to={PROBE_HOLD:.6g}
meas tran probe_early avg v(xdut.a) from={tail - PROBE_SHIFT:.6g} to={PROBE_HOLD - PROBE_SHIFT:.6g}"""
    return block.block_deck(
        f"characterise_probe_{corner}_code{code}", f"probe hold at code {code}", corner, root, network, drive,
        control, ("probe_a", "probe_early"), code=code,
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


def carrier_at(results: Sequence["CodeResult"], readings: dict[int, float], node_a: float) -> float:
    """Node A under carrier at the point where node A at no input reads NODE_A.

    Both are interpolated linearly between the two codes whose no-input
    node A brackets NODE_A, so a fractional optimum between codes keeps
    its place.
    """
    points = sorted((result.node_a, readings[result.code]) for result in results if result.code in readings)
    if len(points) < 2:
        raise driver.CharacterisationError("the carrier reading needs two or more codes")
    for (low, low_reading), (high, high_reading) in zip(points, points[1:]):
        if low <= node_a <= high:
            if high == low:
                return low_reading
            return low_reading + (node_a - low) / (high - low) * (high_reading - low_reading)
    raise driver.CharacterisationError(
        f"node A at no input of {node_a:.4f} V lies outside the codes, {points[0][0]:.4f} to {points[-1][0]:.4f} V"
    )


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


@dataclass(frozen=True)
class KneePoint:
    """The best placed knee at one corner, as node A at no input and under carrier against a_low"""

    corner: str
    low_amplitude: float
    code: int
    error: float
    node_a: float
    carrier_a: float


def best_node_a(results: Sequence[CodeResult], lower: float) -> tuple[int, float, float]:
    """The code with the least tracking error, that error and node A at the optimum.

    Only codes whose curve settles and stays at or above V_low count. Where
    both neighbours of the best code count too, node A is the vertex of the
    parabola through the three errors, kept between the neighbours, since
    the best placement of the knee lies between codes.
    """
    usable = {result.code: result for result in results if result.usable(lower)}
    if not usable:
        raise driver.CharacterisationError("no code of the sweep settles and stays at or above V_low")
    best = min(usable.values(), key=lambda result: (result.error, result.code))
    low, high = usable.get(best.code - 1), usable.get(best.code + 1)
    if low is None or high is None:
        return best.code, best.error, best.node_a

    # Vertex of the parabola through the three codes
    xs = (low.node_a, best.node_a, high.node_a)
    ys = (low.error, best.error, high.error)
    denominator = (xs[0] - xs[1]) * (xs[0] - xs[2]) * (xs[1] - xs[2])
    if denominator == 0:
        raise driver.CharacterisationError(f"codes {low.code} to {high.code} share a node A voltage")
    a = (xs[2] * (ys[1] - ys[0]) + xs[1] * (ys[0] - ys[2]) + xs[0] * (ys[2] - ys[1])) / denominator
    b = (xs[2] ** 2 * (ys[0] - ys[1]) + xs[1] ** 2 * (ys[2] - ys[0]) + xs[0] ** 2 * (ys[1] - ys[2])) / denominator
    vertex = -b / (2 * a) if a > 0 else best.node_a
    return best.code, best.error, min(max(vertex, min(xs[0], xs[2])), max(xs[0], xs[2]))


@dataclass(frozen=True)
class KneeLine:
    """The lines of node A at no input and under carrier against a_low, and their points"""

    offset: float
    slope: float
    carrier_offset: float
    carrier_slope: float
    points: tuple[KneePoint, ...]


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
