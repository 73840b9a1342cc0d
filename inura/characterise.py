"""Driver characterisation per corner"""

import datetime
import math
from dataclasses import dataclass, replace
from pathlib import Path

from inura import block, driver, equations, headroom, knee, mismatch, networks, ngspice, simulation, trim


def misses_text(result: "Characterisation") -> str:
    """A paragraph naming the gain and bias current checks that failed, or nothing"""
    if not result.misses:
        return ""
    return "A check fails, so this run ended with an error: " + "; ".join(result.misses) + ".\n\n"


@dataclass(frozen=True)
class TableCorner:
    """The operating points, staircases and headroom of one corner of the table"""

    operating: dict[str, float]
    runs: dict[int, dict[str, float]]
    lines: list[headroom.Headroom]
    terms: list[mismatch.Term]


@dataclass(frozen=True)
class Characterisation:
    """Every figure of the characterisation step"""

    corners: dict[str, driver.CornerFigures]
    network: networks.Network
    table: dict[str, TableCorner]
    replica: dict[str, dict[str, float]]
    sample_sigma_mv: float
    date: str
    misses: tuple[str, ...] = ()
    sweeps: dict[str, list[knee.CodeResult]] | None = None
    knee_line: knee.KneeLine | None = None
    probes: dict[str, dict[int, float]] | None = None
    injections: dict[str, dict[int, float]] | None = None
    sweep_corners: tuple[trim.SweepCorner, ...] = ()


def run(root: Path, workers: int | None = None, report=ngspice.print_progress) -> Characterisation:
    """Characterise the driver and the block at every corner"""
    corners = simulation.characterisation_corners()

    # Fit the bare device and the stage
    report("characterise: gate sweeps of the bare MD and the stage")
    lines = driver.fit_lines(root, driver.CORNERS, workers)
    upper = {}
    current = {}
    for corner in driver.CORNERS:
        stage, voltages, currents = lines["stage", corner]
        upper[corner] = equations.upper_limit(corners[corner].vdd, stage.threshold)
        current[corner] = driver.current_at(voltages, currents, upper[corner])

    # Pick Z_opt and the output section
    load = driver.load_from_bound(current["ff"], corners["ff"].vdd)
    report(f"characterise: Z_opt {load:.2f} ohm from I_D(V_high) of {current['ff'] * 1e3:.2f} mA at ff")

    # Resonate the input at tt
    report("characterise: input impedance at tt")
    impedance = ngspice.run_deck(block.impedance_deck(root, load, upper["tt"]), root=root)
    match_h = -impedance["input_reactance"] / (2 * math.pi * networks.CARRIER_HZ)
    if match_h <= 0:
        raise driver.CharacterisationError(f"RF_IN presents {impedance['input_reactance']:.2f} ohm, not a capacitance")
    resistance, reactance = impedance["input_resistance"], impedance["input_reactance"]
    network = networks.Network(load, match_h, *networks.output_section(load), resistance, reactance, 0.0)
    report(f"characterise: series match {match_h * 1e9:.3f} nH")

    # Gain against gate bias
    report("characterise: gain against gate bias")
    decks = [block.gain_deck(root, corner, network.text()) for corner in driver.CORNERS]
    results = ngspice.run_decks(decks, root=root, workers=workers)
    figures = {}
    for corner, values in zip(driver.CORNERS, results):
        gains = [networks.transducer_gain(values[f"load_{round(bias * 1000):d}"]) for bias in block.GAIN_BIASES]
        figures[corner] = driver.CornerFigures(
            corner,
            corners[corner].vdd,
            lines["device", corner][0],
            lines["stage", corner][0],
            upper[corner],
            current[corner],
            equations.gain_at(block.GAIN_BIASES, gains, upper[corner]),
            equations.lower_limit(block.GAIN_BIASES, gains, upper[corner]),
        )

    # Set the top level
    top = driver.top_level([figures[corner].meeting_dbm(figures[corner].upper, load) for corner in driver.TABLE_CORNERS])
    network = networks.Network(load, match_h, *networks.output_section(load), resistance, reactance, top)
    report(f"characterise: top level {top:.1f} dBm")

    # Operating points, the threshold replica and mismatch samples
    report("characterise: operating points, threshold replica and mismatch samples")
    text = network.text()
    decks = [headroom.operating_deck(root, corner, text) for corner in driver.TABLE_CORNERS]
    decks += [headroom.replica_deck(root, corner, text) for corner in driver.CORNERS]
    decks += [mismatch.sample_deck(root, text, seed) for seed in range(mismatch.FIRST_SEED, mismatch.FIRST_SEED + mismatch.SAMPLES)]
    results = ngspice.run_decks(decks, root=root, workers=workers)
    operating = dict(zip(driver.TABLE_CORNERS, results))
    results = results[len(driver.TABLE_CORNERS) :]
    replica = dict(zip(driver.CORNERS, results))
    samples = [values["vgb"] for values in results[len(driver.CORNERS) :]]
    for corner in driver.CORNERS:
        offset = (replica[corner]["t"] - figures[corner].stage.threshold) * 1e3
        report(f"characterise: node T at {corner} {replica[corner]['t']:.4f} V, {offset:+.1f} mV from V_i")

    # Sweep every code through the tracking bench's holds, and probe it at a_low
    report("characterise: staircases and probe holds of every code for the knee line and the headroom")
    holds = {corner: knee.sweep_holds(figures[corner], load, top) for corner in driver.TABLE_CORNERS}
    lows = {
        corner: networks.amplitude_at(figures[corner].meeting_dbm(figures[corner].lower, load))
        for corner in driver.TABLE_CORNERS
    }
    jobs = [(corner, code) for corner in driver.TABLE_CORNERS for code in knee.SWEEP_CODES]
    decks = [knee.code_sweep_deck(root, corner, code, text, holds[corner]) for corner, code in jobs]
    decks += [knee.probe_deck(root, corner, code, text, lows[corner]) for corner, code in jobs]
    results = ngspice.run_decks(decks, root=root, workers=workers)
    probe_runs = {
        corner: {code: values for (name, code), values in zip(jobs, results[len(jobs) :]) if name == corner}
        for corner in driver.TABLE_CORNERS
    }
    probes = {corner: knee.probe_readings(probe_runs[corner], corner) for corner in driver.TABLE_CORNERS}
    injections = {corner: knee.probe_injections(probe_runs[corner], corner) for corner in driver.TABLE_CORNERS}
    results = results[: len(jobs)]

    # Read the headroom lines from the staircases
    table = {}
    for corner in driver.TABLE_CORNERS:
        staircases = {code: values for (name, code), values in zip(jobs, results) if name == corner}
        amplitudes = [amplitude for offset, amplitude, _, _ in holds[corner] if offset <= 0]
        found = headroom.headroom(staircases, amplitudes, lows[corner])
        for line in found:
            report(f"characterise: {corner}, {line.name}: {line.shown()}")
        table[corner] = TableCorner(
            operating[corner],
            staircases,
            found,
            mismatch.sigma_terms(root, ngspice.pdk_root(), operating[corner]),
        )

    # Find each corner's knee code and best code
    detectors = {
        corner: {code: operating[corner][f"a_code{code}"] for code in knee.SWEEP_CODES} for corner in driver.TABLE_CORNERS
    }
    points = []
    sweeps = {}
    for corner in driver.TABLE_CORNERS:
        sweeps[corner] = knee.sweep_results(figures[corner], load, top, holds[corner], table[corner].runs, operating[corner])
        code, error, best = knee.best_code(sweeps[corner], figures[corner].lower)
        knee_code = knee.knee_code(injections[corner])
        node_a = knee.at_code(detectors[corner], knee_code)
        carrier = knee.at_code(probes[corner], knee_code)
        points.append(knee.KneePoint(corner, lows[corner], code, error, best, knee_code, node_a, carrier))
        report(
            f"characterise: {corner}, least tracking error {error * 1e3:.1f} mV at code {code}, best code {best:.3f}, "
            f"knee code {knee_code:.3f}, node A {node_a:.4f} V at no input and {carrier:.4f} V under carrier there"
        )

    # Fit node A at the knee code against a_low, at no input and under carrier
    offset, slope = knee.knee_line([(point.low_amplitude, point.node_a) for point in points])
    carrier_offset, carrier_slope = knee.knee_line([(point.low_amplitude, point.carrier_a) for point in points])
    lines_fitted = (offset, slope, carrier_offset, carrier_slope)
    report(f"characterise: knee line, node A {offset * 1e3:.2f} mV + {slope * 1e3:.2f} mV/V x a_low")
    report(f"characterise: carrier line, node A {carrier_offset * 1e3:.2f} mV + {carrier_slope * 1e3:.2f} mV/V x a_low")

    # Offset from the deck's knee code to the best code at each corner
    first_codes = []
    for point in points:
        predicted = knee.deck_knee_code(detectors[point.corner], probes[point.corner], lines_fitted, point.low_amplitude)
        first = knee.FirstCode(
            point.corner, figures[point.corner].stage.threshold, predicted, point.best - predicted, point.best
        )
        first_codes.append(first)
        report(
            f"characterise: {point.corner}, the deck's knee code {predicted:.3f}, offset {first.offset:+.3f}, "
            f"first code {first.first:.3f} against the best code {point.best:.3f}"
        )
    knee.check_first_codes(first_codes)
    line = knee.KneeLine(offset, slope, carrier_offset, carrier_slope, tuple(points), tuple(first_codes))
    network = replace(network, knee_line=line.lines)

    # Keep the code sweep's VGB at every held power inside the range, for the local steps
    sweep_corners = tuple(
        knee.sweep_corner(first, holds[first.corner], table[first.corner].runs) for first in first_codes
    )

    # Check the forced gain against the trim, and the sigma formula against the samples
    sampled = mismatch.sample_sigma(samples) * 1e3
    report(f"characterise: sigma of VGB at tt {mismatch.combined_sigma(table['tt'].terms):.2f} mV by formula, {sampled:.2f} mV over the samples")
    misses = []
    for corner in driver.TABLE_CORNERS:
        forced = operating[corner]["held_gain_gate"]
        held = headroom.trim_secant(operating[corner], "held_")
        report(f"characterise: gain from the gate of M1 at {corner}, FLOOR held, {forced:.4f} forced, {held:.4f} over the codes")

        # Keep a gain check that fails, so that the page still states it
        try:
            headroom.check_gain(forced, held)
        except driver.CharacterisationError as error:
            misses.append(f"{corner}: {error}")
    mismatch.check_sigma(mismatch.combined_sigma(table["tt"].terms), sampled)

    # Check the bias current against its design target
    bias = table[headroom.BIAS_CORNER].runs[headroom.BIAS_CODE]["vdd_current"]
    report(f"characterise: VDD current at {headroom.BIAS_CORNER}, code {headroom.BIAS_CODE}, top level {bias * 1e6:.1f} uA")
    try:
        headroom.check_bias_current(bias)
    except driver.CharacterisationError as error:
        misses.append(f"{headroom.BIAS_CORNER}: {error}")
    return Characterisation(
        figures, network, table, replica, sampled, datetime.date.today().isoformat(), tuple(misses), sweeps, line,
        probes, injections, sweep_corners,
    )


# Files that the step writes
REPORT_FILE = Path("doc", "characterisation.md")
FIGURES_FILE = Path("benches", "characterisation.toml")


def settings_words() -> str:
    """The shared settings in words"""
    settings = simulation.load_settings()
    steps = round(1 / (networks.CARRIER_HZ * settings.tran_step))
    solver = "KLU" if "klu" in settings.options.lower().split() else "the default solver"
    ordinal = {1: "st", 2: "nd", 3: "rd"}.get(steps % 10 if steps % 100 not in (11, 12, 13) else 0, "th")
    return f"reltol {settings.option('reltol')}, {solver} and a step of one {steps}{ordinal} of the carrier period"


def fitted_knee_line(result: Characterisation) -> knee.KneeLine:
    """The knee line of the result, which every written file needs"""
    if result.knee_line is None or result.network.knee_line is None:
        raise driver.CharacterisationError("the result holds no knee line, so the benches would lack its constants")
    return result.knee_line


def figures_text(result: Characterisation) -> str:
    """The per-corner figures that later steps read"""
    line = fitted_knee_line(result)
    lines = [
        "# Driver figures per corner",
        f"# Generated by inura characterise on {result.date}, do not edit.",
        "",
        f"z_opt = {result.network.load:.2f}",
        f"input_top_dbm = {result.network.top_dbm:.1f}",
        f"knee_line_offset = {line.offset:.6g}",
        f"knee_line_slope = {line.slope:.6g}",
        f"carrier_line_offset = {line.carrier_offset:.6g}",
        f"carrier_line_slope = {line.carrier_slope:.6g}",
    ]
    for corner, figures in result.corners.items():
        lines += [
            "",
            f"[corner.{corner}]",
            f"device_gm = {figures.device.transconductance:.6g}",
            f"device_vi = {figures.device.threshold:.6g}",
            f"stage_gm = {figures.stage.transconductance:.6g}",
            f"stage_vi = {figures.stage.threshold:.6g}",
            f"v_high = {figures.upper:.6g}",
            f"v_low = {figures.lower:.6g}",
            f"gain_db = {figures.gain:.6g}",
        ]
    return "\n".join(lines) + "\n"


def table_rows(header: list[str], rows: list[list[str]]) -> str:
    """A Markdown table"""
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def line_section(result: Characterisation) -> str:
    """The driver's line, limits and gain at every corner"""
    corners = simulation.characterisation_corners()
    header = [
        "Corner", "Models", "Device G_m (mS)", "Device V_i (V)", "Stage G_m (mS)", "Stage V_i (V)",
        "V_high (V)", "V_low (V)", "G (dB)",
    ]
    rows = []
    for name, figures in result.corners.items():
        rows.append([
            name,
            ", ".join(section for _, section in corners[name].libraries),
            f"{figures.device.transconductance * 1e3:.1f}",
            f"{figures.device.threshold:.4f}",
            f"{figures.stage.transconductance * 1e3:.2f}",
            f"{figures.stage.threshold:.4f}",
            f"{figures.upper:.4f}",
            f"{figures.lower:.4f}",
            f"{figures.gain:.2f}",
        ])
    return f"""## The driver's line and limits

The fit follows the plan's section The target curve. It takes I_D against the gate voltage with the drain at VDD, starts from the gate voltage at 100 nA times W/L, and fits a least-squares line over V_i + 0.1 V to V_high until V_i moves by less than 0.1 mV. The bare device is MD alone at the schematic's geometry, and the stage is MD with RS, which defines the target. V_high is (VDD + V_i)/2 of the stage. G is the transducer gain from the 50 ohm port to the 50 ohm load at V_high, and V_low is the gate bias below V_high where that gain is 1 dB lower, both with the networks below and VGB forced.

{table_rows(header, rows)}

The sf and fs corners take the typical resistors and capacitors, since the specification's table pairs passive corners with tt, ss and ff only. `tests/test_direct_sweep.py` computes the same line in ngspice's control language at every corner and holds it to this fit."""


def network_section(result: Characterisation) -> str:
    """Z_opt, the networks and the input levels"""
    network = result.network
    load = network.load
    top_amplitude = networks.port_amplitudes(network.top_dbm)[networks.LEVELS - 1]
    rows = []
    for name in driver.TABLE_CORNERS:
        figures = result.corners[name]
        rows.append([
            name,
            f"{figures.current_at_upper * 1e3:.2f}",
            f"{figures.meeting_dbm(figures.lower, load):.2f}",
            f"{figures.meeting_dbm(figures.upper, load):.2f}",
        ])
    header = ["Corner", "I_D(V_high) (mA)", "Equation (2) meets V_low (dBm)", "Equation (2) meets V_high (dBm)"]
    return f"""## Networks and input levels

Z_opt comes from the stress bound of the plan's section Why the output swing is bounded. At ff, I_D(V_high) is {result.corners['ff'].current_at_upper * 1e3:.2f} mA, so VDD + I_D Z_opt reaches 1.45 V at Z_opt = {load:.2f} ohm, rounded down to 0.01 ohm.

| Element | Value |
|---|---|
| Z_opt | {load:.2f} ohm |
| RF_IN at tt with VGB at V_high | {network.input_resistance:.2f} {network.input_reactance:+.2f}j ohm |
| series match `lmatch` | {network.match_h * 1e9:.3f} nH |
| choke `lchoke` and blocking capacitor `cblock` | {networks.CHOKE_H * 1e9:g} nH and {networks.BLOCK_F * 1e9:g} nF |
| output L-section, `loutput` and `coutput` | {network.output_h * 1e9:.3f} nH and {network.output_f * 1e12:.3f} pF |
| load | {networks.LOAD_OHM:g} ohm |
| top input level | {network.top_dbm:.1f} dBm available, {top_amplitude:.4f} V open-circuit amplitude |

The output L-section also cancels the choke's admittance and the blocking capacitor's reactance, so the drain sees Z_opt alone at 2.4 GHz. The top level is the highest power over tt, ss and ff at which equation (2) meets V_high, rounded up to 0.1 dB, so the range of nine levels 2.5 dB apart holds the upper clamp at every corner.

{table_rows(header, rows)}"""


def stress_section(result: Characterisation) -> str:
    """The stress bound beside the staircases' peaks"""
    rows = []
    for name in driver.TABLE_CORNERS:
        figures = result.corners[name]
        peak = max(values["drain_source"] for values in result.table[name].runs.values())
        rows.append([
            name,
            f"{figures.current_at_upper * 1e3:.2f}",
            f"{figures.supply + figures.current_at_upper * result.network.load:.3f}",
            f"{headroom.STRESS_LIMIT_V:g}",
            f"{peak:.3f}",
        ])
    header = ["Corner", "I_D(V_high) (mA)", "VDD + I_D Z_opt (V)", "Limit (V)", "Peak V_DS, staircase (V)"]
    return f"""## Driver stress (review finding R4)

The hand figure VDD + I_D(V_high) Z_opt stands beside the largest drain-source peak at the top level over the staircases of all eight codes.

{table_rows(header, rows)}"""


def headroom_section(result: Characterisation) -> str:
    """The plan's headroom table at tt, ss and ff"""
    rows = []
    for index, line in enumerate(result.table["tt"].lines):
        rows.append([line.name, line.limit] + [result.table[corner].lines[index].shown() for corner in driver.TABLE_CORNERS])

    # Add the clamp, which has no condition of its own
    clamp = []
    for corner in driver.TABLE_CORNERS:
        offset = result.table[corner].operating["clamp_vgb"] - result.corners[corner].upper
        clamp.append(f"{offset * 1e3:+.1f} mV")
    rows.append(["upper clamp, VGB with M2 off less V_high", "shown for review finding R8"] + clamp)
    return f"""## Headroom

The headroom lines come from the staircases of the code sweep below, which hold the nine levels and the corner's two meeting powers in rising order, and then 6 dB above the top. The lowest level holds for {block.FIRST_HOLD * 1e6:g} us from the no-input operating point and each other hold for {block.HOLD * 1e6:g} us, and each figure is read over the last {block.WINDOW_CYCLES} carrier cycles of its hold. The staircases run at all eight codes, and each line gives the worst of them. The last line comes from the operating points of the clamp below.

{table_rows(["Line", "Condition", "tt", "ss", "ff"], rows)}

The first line places the knee of the floor clamp. At low input the clamp holds VGB at FLOOR by injecting current through XMCL6 into CONTROL_SOURCE, and VGB leaves the floor where that injection falls below {headroom.KNEE_CURRENT_A * 1e9:g} nA. The knee of a code is the port's open-circuit amplitude at that point, interpolated linearly between the two holds around the fall, over every hold up to the top level. a_low is the amplitude sqrt(400 P) at the power where equation (2) meets V_low. The line holds when a_low lies between the knees of codes 7 and 0, so that some code puts the knee at a_low. The plan's condition also asks for that with the 6 sigma mismatch of VGB, and this page does not check that part.

The M1 margin is the drain of one M1 unit less its degenerated source and its V_DSsat."""


def knee_line_section(result: Characterisation) -> str:
    """The knee code, the first code and the local steps of the tracking bench, and the code sweep behind them"""
    line = fitted_knee_line(result)

    # Refuse a result without the whole sweep and its probes
    if result.sweeps is None or any(len(result.sweeps.get(corner, [])) != len(knee.SWEEP_CODES) for corner in driver.TABLE_CORNERS):
        raise driver.CharacterisationError("the result lacks the code sweep behind the knee line")
    for readings in (result.probes, result.injections):
        if readings is None or any(len(readings.get(corner, {})) != len(knee.SWEEP_CODES) for corner in driver.TABLE_CORNERS):
            raise driver.CharacterisationError("the result lacks the probe holds behind the carrier line")
    if len(line.first_codes) != len(driver.TABLE_CORNERS) or len(result.sweep_corners) != len(driver.TABLE_CORNERS):
        raise driver.CharacterisationError("the result lacks the first codes and the local steps of the corners")

    # Knee and first code of each corner
    firsts = {first.corner: first for first in line.first_codes}
    rows = []
    for point in line.points:
        first = firsts[point.corner]
        rows.append([
            point.corner, f"{point.low_amplitude:.4f}", f"{point.knee:.3f}", f"{point.node_a:.4f}", f"{point.carrier_a:.4f}",
            f"{first.predicted_knee:.3f}", f"{first.offset:+.3f}", f"{first.first:.3f}", f"{point.best:.3f}",
            f"{point.code}, {point.error * 1e3:.1f} mV",
        ])
    header = [
        "Corner", "a_low (V)", "Knee code", "Node A at no input there (V)", "Node A under carrier there (V)",
        "The deck's knee code", "Offset", "First code", "Best code", "Best whole code, its error",
    ]

    # Code sweep and probes
    by_code = {corner: {entry.code: entry for entry in result.sweeps[corner]} for corner in driver.TABLE_CORNERS}
    sweep_rows = []
    for code in knee.SWEEP_CODES:
        row = [str(code)]
        for corner in driver.TABLE_CORNERS:
            item = by_code[corner][code]
            error = "unsettled" if item.error is None else f"{item.error * 1e3:.1f}"
            if item.error is not None and not item.usable(result.corners[corner].lower):
                error += ", below V_low"
            row += [
                f"{item.node_a:.4f}", f"{result.probes[corner][code]:.4f}",
                f"{result.injections[corner][code] * 1e9:.2f}", error,
            ]
        sweep_rows.append(row)
    sweep_header = ["Code"] + [
        f"{name} {corner}" for corner in driver.TABLE_CORNERS
        for name in ("Node A (V)", "under carrier (V)", "injection (nA)", "error (mV)")
    ]

    # Local steps at the two meeting powers
    sweeps = {corner.name: corner for corner in result.sweep_corners}
    step_rows = []
    for code in knee.SWEEP_CODES[:-1]:
        row = [f"{code} to {code + 1}"]
        for name in driver.TABLE_CORNERS:
            figures = result.corners[name]
            for voltage in (figures.lower, figures.upper):
                offset = figures.meeting_dbm(voltage, result.network.load) - result.network.top_dbm
                step = sweeps[name].vgb_at(code + 1, offset) - sweeps[name].vgb_at(code, offset)
                row.append(f"{step * 1e3:.2f}")
        step_rows.append(row)
    step_header = ["Codes"] + [f"{corner}, V_{limit} meeting" for corner in driver.TABLE_CORNERS for limit in ("low", "high")]
    return f"""## Knee code, first code and local steps (staircase codes)

The floor clamp holds VGB near its floor at no input, so VGB alone tells the trim codes apart poorly. The knee of a code is set by the detector's current under carrier, which node A shows as the drop across R1. A lower node A, from a higher code, leaves the floor at a smaller amplitude. Node A at no input can't see the gate swing of the detector, which capacitance at DETECTOR_GATE changes, so the tracking bench reads node A under carrier at the die's own a_low.

The step runs the tracking bench's staircase at every code at tt, ss and ff, with the nine levels, the corner's two meeting powers and the level 6 dB above the top, and computes each code's tracking error with the post script's own rule. A code counts where every level settles and VGB never falls below V_low, so that the gain row holds. The best code is the one with the least error. Where both of its neighbours count, the best code taken as continuous is the vertex of the parabola through the three errors against the code, and elsewhere it is the best whole code.

The step also holds the corner's a_low for {knee.PROBE_HOLD * 1e6:g} us from the no-input point at every code, as the tracking bench does, and reads node A and the floor clamp's injection through XMCL6 over the last {block.WINDOW_CYCLES} cycles. A hold whose node A moves by more than {knee.PROBE_DRIFT_LIMIT * 1e3:g} mV over its last {knee.PROBE_SHIFT * 1e9:g} ns ends the step with an error. The knee code is the code, taken as continuous, at which the injection falls to {headroom.KNEE_CURRENT_A * 1e9:g} nA, interpolated linearly in the current between the two codes around it. That code places the knee at a_low. Node A at no input and under carrier are interpolated there.

Two least-squares lines through the three corners follow, each as offset + slope x a_low. The knee line gives node A at no input at the knee code, and the carrier line node A under carrier. `benches/network.inc` carries both.

| Parameter | Value |
|---|---|
| `knee_line_offset` | {line.offset * 1e3:.2f} mV |
| `knee_line_slope` | {line.slope * 1e3:.2f} mV/V |
| `carrier_line_offset` | {line.carrier_offset * 1e3:.2f} mV |
| `carrier_line_slope` | {line.carrier_slope * 1e3:.2f} mV/V |

The knee code is not the best code, since the error where the target meets V_high moves with the code too (review finding M1). The step therefore finds at each corner the knee code that the tracking bench's own rule gives from these probes, and the offset from it to the best code, so that the knee code plus the offset lands on the best code. The check fails where it lands more than {knee.FIRST_CODE_AGREEMENT:g} of a code away. `benches/code_sweep.control` carries each corner's offset with the stage's V_i. The tracking bench weighs the corners' offsets linearly in its own fitted V_i between the two corners around it, or takes the end corner beyond them, and runs first the nearest code to its knee code plus that offset.

{table_rows(header, rows)}

The code sweep and the probe holds behind the lines are below.

{table_rows(sweep_header, sweep_rows)}

`benches/code_sweep.control` also carries VGB of every code at every held power inside the range, at each corner. After its first staircase the tracking bench takes the step of VGB between neighbouring codes at each of its own held powers, interpolated linearly in dB between the sweep's powers and weighed over the corners as the offset is. With the staircase's own VGB it predicts the curve of each code next to the first, and the tracking error and lowest level of that curve by the post script's rule. Where the first code's lowest level lies below V_low, it runs a second staircase for the gain row (review finding M3), at the first code above whose lowest level the local steps predict at or above V_low, or at code 7 where none does. Else it runs a second staircase at a code predicted better by more than {trim.NEIGHBOUR_THRESHOLD * 1e3:g} mV whose predicted lowest level holds V_low, the larger gain of two. The steps are not constant in code (review finding M2). Those at the two meeting powers follow, in mV.

{table_rows(step_header, step_rows)}"""


def bias_section(result: Characterisation) -> str:
    """The VDD current against its design target"""
    current = result.table[headroom.BIAS_CORNER].runs[headroom.BIAS_CODE]["vdd_current"]
    verdict = "holds" if current <= headroom.BIAS_CURRENT_A else "misses"
    row = [headroom.BIAS_CORNER, str(headroom.BIAS_CODE), f"{current * 1e6:.1f}", f"at most {headroom.BIAS_CURRENT_A * 1e6:g}", verdict]
    return f"""## Bias current

The block's VDD current must stay within its design target at the ff corner and code 7. The figure is the mean over the last {block.WINDOW_CYCLES} carrier cycles of the top level in the code sweep's staircase at code 7. A miss ends the run with an error.

{table_rows(["Corner", "Code", "VDD current, top level (uA)", "Target (uA)", "Verdict"], [row])}"""


def clamp_section(result: Characterisation) -> str:
    """The upper clamp against V_high, and the threshold replica against V_i"""
    rows = []
    for name in driver.TABLE_CORNERS:
        operating = result.table[name].operating
        figures = result.corners[name]
        rows.append([
            name,
            f"{figures.stage.threshold:.4f}",
            f"{operating['clamp_t']:.4f}",
            f"{operating['clamp_control']:.4f}",
            f"{operating['clamp_vgb']:.4f}",
            f"{figures.upper:.4f}",
            f"{(operating['clamp_vgb'] - figures.upper) * 1e3:+.1f}",
        ])
    header = ["Corner", "Stage V_i (V)", "Node T (V)", "CONTROL (V)", "VGB (V)", "V_high (V)", "VGB - V_high (mV)"]

    # Replica against the stage at every corner
    replica = []
    misses = []
    for name in driver.CORNERS:
        threshold = result.corners[name].stage.threshold
        offset = result.replica[name]["t"] - threshold
        replica.append([name, f"{threshold:.4f}", f"{result.replica[name]['t']:.4f}", f"{offset * 1e3:+.1f}"])
        if name in driver.TABLE_CORNERS and abs(offset) > headroom.REPLICA_WINDOW_V:
            misses.append(name)
    if misses:
        verdict = f"It misses at {', '.join(misses)}."
    else:
        verdict = "It does at all three."
    return f"""## Upper clamp (review finding R8)

With M2 off, CONTROL sits at (VDD + V_T)/2 and the buffer copies it to VGB. The runs hold node B at 0 V and read node T, CONTROL and VGB.

{table_rows(header, rows)}

## Threshold replica

Node T is the gate of XMREPLICA, a diode at the driver's length fed from VDD through XRFEEDHIGH and XRFEED. It stands in for the stage's V_i in the upper clamp. The runs hold node B at 0 V, the upper-clamp state, at every corner. The plan's sizing constraint asks node T to follow V_i within {headroom.REPLICA_WINDOW_V * 1e3:g} mV at tt, ss and ff. {verdict}

{table_rows(["Corner", "Stage V_i (V)", "Node T (V)", "T - V_i (mV)"], replica)}"""


def mismatch_section(result: Characterisation) -> str:
    """The DC gains and the sigma of VGB"""
    rows = []
    for name in driver.TABLE_CORNERS:
        corner = result.table[name]
        rows.append([
            name,
            f"{corner.operating['held_gain_gate']:.4f}",
            f"{headroom.trim_secant(corner.operating, 'held_'):.4f}",
            f"{corner.operating['gain_gate']:.3f}",
            f"{headroom.trim_secant(corner.operating):.3f}",
            f"{corner.operating['gain_b']:.3f}",
            f"{corner.operating['gain_t']:.3f}",
            f"{mismatch.combined_sigma(corner.terms):.2f}",
        ])
    header = [
        "Corner", "Gate of M1, forced, FLOOR held", "Secant, FLOOR held", "Gate of M1, forced", "Secant", "Gain from node B",
        "Gain from node T", "Sigma of VGB (mV)",
    ]
    terms = [
        [term.name, f"{term.area_um2:g}", f"{term.device_mv:.3f}", f"{term.gain:.3f}", f"{term.vgb_mv:.2f}"]
        for term in result.table["tt"].terms
    ]
    terms_header = ["Device", "Gate area (um2)", "Sigma of one device (mV)", "Gain to VGB", "Share of VGB (mV)"]
    formula = mismatch.combined_sigma(result.table["tt"].terms)
    return f"""## DC gain and mismatch at no input

The DC gains come from the no-input operating point at code {block.NOMINAL_CODE}, with the node forced 1 mV above and below its operating value through a source that is otherwise open. The gain from the gate of M1 has a second figure, the secant of VGB against the gate of M1 between codes {block.NOMINAL_CODE - 1} and {block.NOMINAL_CODE + 1}. The step compares the two with FLOOR held at its voltage at code {block.NOMINAL_CODE} and fails if they differ by more than {headroom.GAIN_AGREEMENT * 100:g}%.

FLOOR is held because the trim reaches it by a second path. The floor copy XMCOPY takes its gate from REFERENCE, so the code raises FLOOR with the reference current, and forcing the gate of M1 also moves REFERENCE through RDB and so FLOOR. With FLOOR free both figures hold part of that path, in different shares, and they are shown beside the held ones. The sigma of VGB combines the kit's mismatch parameters (delvto and factuo over the square root of the gate area) with these gains. The budget of the plan's section Trim and mismatch is 14 mV at code 4.

{table_rows(header, rows)}

The shares at tt are below. The detector pair's terms take the forced gain with FLOOR free. The formula counts the detector pair M1 and M1R, M2, the threshold replica XMREPLICA through the gain from node T, and the buffer's pair and mirror. It leaves out the floor clamp, XMCL1 to XMCL7, and every resistor. A pair counts both of its devices. The buffer's mirror is referred to its input pair by the ratio of their transconductances.

{table_rows(terms_header, terms)}

As a second simulation, {mismatch.SAMPLES} mismatch samples at tt (seeds {mismatch.FIRST_SEED} to {mismatch.FIRST_SEED + mismatch.SAMPLES - 1}, with the kit's mismatch sections of the transistors, resistors and capacitors) give a sigma of VGB of {result.sample_sigma_mv:.2f} mV at code {block.NOMINAL_CODE}, against {formula:.2f} mV by the formula. The step fails if the ratio leaves {mismatch.SIGMA_RATIO[0]} to {mismatch.SIGMA_RATIO[1]}."""


def operating_section(result: Characterisation) -> str:
    """VGB and the VDD current at no input for every code"""
    rows = []
    for code in range(8):
        row = [str(code)]
        row += [f"{result.table[name].operating[f'vgb_code{code}']:.4f}" for name in driver.TABLE_CORNERS]
        row += [f"{result.table[name].operating[f'vdd_current_code{code}'] * 1e6:.1f}" for name in driver.TABLE_CORNERS]
        rows.append(row)
    header = ["Code", "VGB tt (V)", "VGB ss (V)", "VGB ff (V)", "VDD current tt (uA)", "ss (uA)", "ff (uA)"]
    return f"""## Operating points at no input

{table_rows(header, rows)}"""


def report_text(result: Characterisation) -> str:
    """doc/characterisation.md"""
    introduction = f"""# Characterisation

This page gives the driver's large-signal line, its bias limits and gain at every corner of the kit's cornerMOSlv library, the ideal networks of the benches, and the headroom of the block at tt, ss and ff. `inura characterise` writes it, together with `benches/network.inc`, `benches/code_sweep.control` and `benches/characterisation.toml`, so do not edit it by hand. Run the command again after you change a schematic.

The figures below come from `inura characterise` run on {result.date} on the schematics in `cells/`, with the shared settings ({settings_words()}).

{misses_text(result)}""".rstrip()
    sections = [
        introduction,
        line_section(result),
        network_section(result),
        stress_section(result),
        headroom_section(result),
        knee_line_section(result),
        bias_section(result),
        clamp_section(result),
        mismatch_section(result),
        operating_section(result),
    ]
    return "\n\n".join(sections) + "\n"


def write(result: Characterisation, root: Path) -> list[Path]:
    """Write the network include, the code sweep, the figures and the report"""
    fitted_knee_line(result)
    if not result.sweep_corners:
        raise driver.CharacterisationError("the result holds no code sweep, so the tracking bench would lack its local steps")
    written = []
    for relative, text in (
        (networks.NETWORK_FILE, result.network.text()),
        (trim.SWEEP_FILE, trim.sweep_text(result.sweep_corners, result.date)),
        (FIGURES_FILE, figures_text(result)),
        (REPORT_FILE, report_text(result)),
    ):
        path = root / relative
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        written.append(path)
    return written
