"""Headroom, operating points and DC gains"""

import math
from dataclasses import dataclass
from pathlib import Path

from inura import block, driver, networks, ngspice, simulation

# Forcing sources on inner nodes, each through 1 Tohm until a run closes it to 1 mohm
FORCED_NODES = (("gate", "detector_gate"), ("b", "b"), ("t", "t"))
HELD_NODES = FORCED_NODES + (("floor", "floor"),)
FORCE_STEP = 1e-3
OPEN_OHM = "1T"
CLOSED_OHM = "1m"


def forcing_sources() -> str:
    """The open forcing sources of the operating-point deck"""
    lines = ["* Forcing sources on inner nodes, open"]
    for name, node in HELD_NODES:
        lines.append(f"vforce_{name} force_{name} 0 0")
        lines.append(f"rforce_{name} force_{name} xdut.{node} {OPEN_OHM}")
    return "\n".join(lines)


def forced_gain(name: str, node: str, prefix: str = "") -> str:
    """Control lines that print the DC gain from NODE to VGB as PREFIXgain_NAME"""
    return f"""
* DC gain from {node} to VGB
* Carry values across analyses in variables, since each op starts a plot
* that can't see the vectors of the one before.
let value = v(xdut.{node}) + {FORCE_STEP:g}
set above = $&value
let value = v(xdut.{node}) - {FORCE_STEP:g}
set below = $&value
alter rforce_{name} = {CLOSED_OHM}
alter vforce_{name} dc = $above
op
let value = v(vgb)
set high = $&value
alter vforce_{name} dc = $below
op
let gain = ($high - v(vgb)) / ($above - $below)
echo {prefix}gain_{name} = $&gain
alter rforce_{name} = {OPEN_OHM}
op"""


def operating_deck(root: Path, corner: str, network: str) -> ngspice.Deck:
    """The no-input operating points, the DC gains and the upper clamp"""
    supply = simulation.characterisation_corners()[corner].vdd
    nominal = block.trim_bits(block.NOMINAL_CODE, supply)
    gains = [forced_gain(name, node) for name, node in FORCED_NODES]
    held_gain = forced_gain("gate", "detector_gate", "held_")
    control = f"""* No-input operating point at every code
foreach code 0 1 2 3 4 5 6 7
{block.alter_code("code", supply)}
  op
  let value = v(vgb)
  echo vgb_code$code = $&value
  let value = v(xdut.a)
  echo a_code$code = $&value
  let value = v(xdut.detector_gate)
  echo gate_code$code = $&value
  let value = -i(vdd)
  echo vdd_current_code$code = $&value
end

* Code {block.NOMINAL_CODE} for the gains and the buffer
alter vtrim0 dc = {nominal["trim0"]:g}
alter vtrim1 dc = {nominal["trim1"]:g}
alter vtrim2 dc = {nominal["trim2"]:g}
op
let value = @n.xdut.xmbuf1.nsg13_lv_nmos[gm]
echo buffer_pair_gm = $&value
let value = @n.xdut.xmbuf3.nsg13_lv_pmos[gm]
echo buffer_mirror_gm = $&value
let value = @n.xdut.xdetector.xm1a.nsg13_lv_nmos[gm]
echo detector_unit_gm = $&value
let value = @n.xdut.xdetector.xm1a.nsg13_lv_nmos[ids]
echo detector_unit_current = $&value
{"".join(gains)}

* Gain from the gate and secant over the codes on each side of code {block.NOMINAL_CODE}, FLOOR held
* Hold FLOOR at its voltage at code {block.NOMINAL_CODE} for both, since the floor copy
* moves it with the code, and forcing the gate moves REFERENCE through RDB
* and so the copy too.
let value = v(xdut.floor)
set floor = $&value
alter rforce_floor = {CLOSED_OHM}
alter vforce_floor dc = $floor
{held_gain}
foreach code {block.NOMINAL_CODE - 1} {block.NOMINAL_CODE + 1}
{block.alter_code("code", supply)}
  op
  let value = v(vgb)
  echo held_vgb_code$code = $&value
  let value = v(xdut.detector_gate)
  echo held_gate_code$code = $&value
end
alter rforce_floor = {OPEN_OHM}
alter vtrim0 dc = {nominal["trim0"]:g}
alter vtrim1 dc = {nominal["trim1"]:g}
alter vtrim2 dc = {nominal["trim2"]:g}

* Clamp with M2 off
alter rforce_b = {CLOSED_OHM}
alter vforce_b dc = 0
op
let value = v(vgb)
echo clamp_vgb = $&value
let value = v(xdut.control)
echo clamp_control = $&value
let value = v(xdut.t)
echo clamp_t = $&value"""
    expect = (
        "vgb_code7", "a_code7", "gain_gate", "gain_b", "gain_t", "held_gain_gate", "held_vgb_code5", "clamp_vgb", "clamp_t",
        "buffer_mirror_gm",
    )
    drive = "* No input\nvport port 0 0"
    extra = f"\n{forcing_sources()}\n.save all " + " ".join(
        [
            "@n.xdut.xmbuf1.nsg13_lv_nmos[gm]",
            "@n.xdut.xmbuf3.nsg13_lv_pmos[gm]",
            "@n.xdut.xdetector.xm1a.nsg13_lv_nmos[gm]",
            "@n.xdut.xdetector.xm1a.nsg13_lv_nmos[ids]",
        ]
    )
    return block.block_deck(
        f"characterise_operating_{corner}", "operating points", corner, root, network, drive, control, expect,
        extra=extra,
    )


# Node T follows the stage's V_i within this at tt, ss and ff
REPLICA_WINDOW_V = 3e-3


def replica_deck(root: Path, corner: str, network: str) -> ngspice.Deck:
    """Node T, CONTROL and VGB with M2 off, the upper-clamp state"""
    control = """op
let value = v(xdut.t)
echo t = $&value
let value = v(xdut.control)
echo control = $&value
let value = v(vgb)
echo vgb = $&value"""
    drive = "* No input, node B held at 0 V so that M2 is off\nvport port 0 0\nvforce_b xdut.b 0 0"
    return block.block_deck(
        f"characterise_replica_{corner}", "threshold replica with M2 off", corner, root, network, drive, control,
        ("t", "control", "vgb"),
    )


# The forced DC gain and the secant over the trim codes around code 4 agree within this fraction
GAIN_AGREEMENT = 0.1


def trim_secant(operating: dict[str, float], prefix: str = "") -> float:
    """The gain from the gate of M1 to VGB between the codes on each side of code 4.

    PREFIX "held_" takes the run with FLOOR held at its voltage at code 4,
    and no prefix the free run, where the floor copy moves FLOOR too.
    """
    below, above = block.NOMINAL_CODE - 1, block.NOMINAL_CODE + 1
    names = [f"{prefix}{kind}_code{code}" for kind in ("vgb", "gate") for code in (below, above)]
    missing = [name for name in names if name not in operating]
    if missing:
        raise driver.CharacterisationError(f"the operating points printed no {', '.join(missing)}")
    rise = operating[f"{prefix}vgb_code{above}"] - operating[f"{prefix}vgb_code{below}"]
    step = operating[f"{prefix}gate_code{above}"] - operating[f"{prefix}gate_code{below}"]
    if step == 0:
        raise driver.CharacterisationError(f"codes {below} and {above} leave the gate of M1 at one voltage")
    return rise / step


def check_gain(forced: float, secant: float) -> float:
    """The secant over the forced gain, which must lie within GAIN_AGREEMENT of 1"""
    if not (math.isfinite(forced) and math.isfinite(secant)) or forced == 0:
        raise driver.CharacterisationError(f"a forced gain of {forced} and a secant of {secant} can't be compared")
    ratio = secant / forced
    if abs(ratio - 1) > GAIN_AGREEMENT:
        raise driver.CharacterisationError(
            f"the DC gain from the gate of M1 is {forced:.3f} forced and {secant:.3f} over the trim codes with FLOOR held, "
            f"{abs(ratio - 1) * 100:.1f}% apart"
        )
    return ratio


# Headroom lines of the plan
KNEE_CURRENT_A = 10e-9
DETECTOR_MARGIN_V = 0.1
CONTROL_CURRENT_A = 1e-6
STRESS_LIMIT_V = 1.5


UNITS = {"V": 1.0, "mV": 1e3, "uA": 1e6}


@dataclass(frozen=True)
class Headroom:
    """One line of the headroom table at one corner, its value in SI units"""

    name: str
    value: float
    unit: str
    limit: str
    holds: bool
    code: int | None
    detail: str = ""

    def shown(self) -> str:
        """The value in its unit and the code, or the detail, and the verdict"""
        verdict = "holds" if self.holds else "misses"
        if self.detail:
            return f"{self.detail}, {verdict}"
        digits = {"V": 3, "mV": 1, "uA": 2}[self.unit]
        return f"{self.value * UNITS[self.unit]:.{digits}f} {self.unit}, code {self.code}, {verdict}"


@dataclass(frozen=True)
class Knee:
    """The port amplitude where VGB leaves the floor, or why there is none"""

    amplitude: float | None
    reason: str = ""

    def shown(self) -> str:
        """The amplitude in V, or the reason"""
        return f"{self.amplitude:.4f} V" if self.amplitude is not None else self.reason


def knee_amplitude(amplitudes: list[float], currents: list[float]) -> Knee:
    """The amplitude where the floor clamp's injection falls below KNEE_CURRENT_A.

    AMPLITUDES are the open-circuit port amplitudes of the holds, rising, and
    CURRENTS the clamp's mean current over each hold, of either sign. The
    knee is interpolated linearly in amplitude between the two holds around
    the fall.
    """
    if len(amplitudes) != len(currents) or len(amplitudes) < 2:
        raise driver.CharacterisationError(f"a knee needs two or more holds, not {len(amplitudes)} amplitudes and {len(currents)} currents")
    if not all(math.isfinite(value) for value in list(amplitudes) + list(currents)):
        raise driver.CharacterisationError("a knee needs finite amplitudes and currents")
    if any(later <= earlier for earlier, later in zip(amplitudes, amplitudes[1:])):
        raise driver.CharacterisationError("the amplitudes of a knee must rise")

    # Find the first hold below the threshold
    magnitudes = [abs(current) for current in currents]
    if magnitudes[0] < KNEE_CURRENT_A:
        return Knee(None, f"below {KNEE_CURRENT_A * 1e9:g} nA at the lowest level")
    for index in range(1, len(magnitudes)):
        if magnitudes[index] < KNEE_CURRENT_A:
            high, low = magnitudes[index - 1], magnitudes[index]
            fraction = (high - KNEE_CURRENT_A) / (high - low)
            return Knee(amplitudes[index - 1] + fraction * (amplitudes[index] - amplitudes[index - 1]))
    return Knee(None, f"no fall below {KNEE_CURRENT_A * 1e9:g} nA")


def headroom(runs: dict[int, dict[str, float]], amplitudes: list[float], low_amplitude: float) -> list[Headroom]:
    """The plan's headroom lines at one corner from the code sweep's staircases.

    RUNS holds the staircase figures by code, and each line over several
    codes takes the worst of them. AMPLITUDES are the port's amplitudes of
    the holds up to the top level, rising, and one more hold 6 dB above the
    top follows them. LOW_AMPLITUDE is a_low, where equation (2) meets V_low.
    """
    if not runs:
        raise driver.CharacterisationError("no staircase to read the headroom from")
    missing = [str(code) for code in (0, 7) if code not in runs]
    if missing:
        raise driver.CharacterisationError(f"the knee needs the staircases at codes 0 and 7, not at {', '.join(missing)}")
    if len(amplitudes) < networks.LEVELS or not math.isfinite(low_amplitude):
        raise driver.CharacterisationError(f"the knee needs {networks.LEVELS} or more holds and a finite a_low")

    # Knee of the floor clamp at the two ends of the trim
    knees = {
        code: knee_amplitude(amplitudes, [runs[code][f"clamp_hold{index}"] for index in range(1, len(amplitudes) + 1)])
        for code in (0, 7)
    }
    covered = (
        knees[0].amplitude is not None
        and knees[7].amplitude is not None
        and knees[7].amplitude <= low_amplitude <= knees[0].amplitude
    )
    detail = f"code 7 {knees[7].shown()}, code 0 {knees[0].shown()}, a_low {low_amplitude:.4f} V"
    lines = [
        Headroom(
            "over the trim span, the amplitude at which VGB leaves the floor covers a_low", low_amplitude, "V",
            "knee at code 7 <= a_low <= knee at code 0", covered, None, detail,
        )
    ]

    # Figures of each staircase
    margins = {code: figures["detector_margin"] for code, figures in runs.items()}
    currents = {code: figures["control_current"] for code, figures in runs.items()}
    rises = {}
    peaks = {}
    for code, figures in runs.items():
        levels = [figures[f"vgb_hold{index}"] for index in range(1, len(amplitudes) + 2)]
        rises[code] = min(later - earlier for earlier, later in zip(levels, levels[1:]))
        peaks[code] = max(figures["drain_source"], figures["drain_gate"], figures["gate_source"])

    # Worst code of each
    code = min(margins, key=margins.get)
    lines.append(
        Headroom(
            "M1 margin above V_DSsat at the crest, top level", margins[code], "mV",
            f"at least {DETECTOR_MARGIN_V * 1e3:g} mV", margins[code] >= DETECTOR_MARGIN_V, code,
        )
    )
    code = max(currents, key=currents.get)
    lines.append(
        Headroom(
            "M2 current at the top level", currents[code], "uA",
            f"below {CONTROL_CURRENT_A * 1e6:g} uA", currents[code] < CONTROL_CURRENT_A, code,
        )
    )
    code = min(rises, key=rises.get)
    lines.append(
        Headroom(
            "least rise of VGB from a level to the next, through 6 dB above the top", rises[code], "mV",
            "above 0", rises[code] > 0, code,
        )
    )
    code = max(peaks, key=peaks.get)
    lines.append(
        Headroom(
            "MD peak V_DS, V_DG or V_GS at the top level", peaks[code], "V",
            f"at most {STRESS_LIMIT_V:g} V", peaks[code] <= STRESS_LIMIT_V, code,
        )
    )
    return lines


# Design target of the bias current, at ff and code 7 at the top level
BIAS_CURRENT_A = 150e-6
BIAS_CORNER = "ff"
BIAS_CODE = 7


def check_bias_current(current: float) -> float:
    """The VDD current at the top level, which must be positive and at most BIAS_CURRENT_A"""
    if not math.isfinite(current) or current <= 0:
        raise driver.CharacterisationError(f"a VDD current of {current} A can't be checked")
    if current > BIAS_CURRENT_A:
        raise driver.CharacterisationError(
            f"the VDD current at code {BIAS_CODE} and the top level is {current * 1e6:.1f} uA, "
            f"above the design target of {BIAS_CURRENT_A * 1e6:g} uA"
        )
    return current
