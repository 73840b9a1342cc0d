# VGB against input power
#
# Run from the project root as .venv/bin/python doc/shape_plot.py.
# The script simulates the block at tt, ss and ff for trim codes 0, 4 and 7
# and writes doc/shape.png, a generated file that is committed with this script.

import math
import time
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from inura import equations, ngspice

ROOT = Path(__file__).resolve().parents[1]
FIGURES_FILE = ROOT / "benches" / "characterisation.toml"
PICTURE = ROOT / "doc" / "shape.png"

# Keep the run folders under build/shape, clear of the benches' runs
SCRATCH = ROOT / "build" / "shape"

CORNERS = ("tt", "ss", "ff")
CODES = (0, 4, 7)
COLOURS = {0: "tab:blue", 4: "tab:orange", 7: "tab:green"}

# Staircase
CARRIER = 2.4e9
SPAN_DB = 20.0
STEP_DB = 1.25
ABOVE_DB = 6.0
FIRST_HOLD = 0.3e-6
HOLD = 0.15e-6
EDGE = 1e-9
AVERAGED_CYCLES = 20
WORKERS = 6


def powers(top_dbm):
    """The held available powers in dBm, rising, with the one above the top"""
    steps = int(round(SPAN_DB / STEP_DB))
    return [top_dbm - SPAN_DB + STEP_DB * index for index in range(steps + 1)] + [top_dbm + ABOVE_DB]


def amplitude(power_dbm):
    """Open-circuit amplitude of the 50 ohm port at an available power"""
    return math.sqrt(400 * 10 ** ((power_dbm - 30) / 10))


def deck(corner, code, held):
    """The block's deck for one corner and code, and the end time of each hold"""

    # Build the staircase, each step rising over one edge after the last hold
    points, stops, start = [], [], 0.0
    for index, power in enumerate(held):
        level = amplitude(power)
        stop = start + (FIRST_HOLD if index == 0 else HOLD)
        begin = start if index == 0 else start + EDGE
        points.append(f"{begin:.6g}, {level:.6g}, {stop:.6g}, {level:.6g}")
        stops.append(stop)
        start = stop

    # Average VGB over the last carrier cycles of each hold
    window = AVERAGED_CYCLES / CARRIER
    measures = [
        f"meas tran vgb_{index} avg v(vgb) from={stop - window:.6g} to={stop:.6g}"
        for index, stop in enumerate(stops)
    ]

    # Set the trim bits, TRIM2 the most significant
    bits = ["{vdd}" if (code >> bit) & 1 else "0" for bit in range(3)]

    text = f"""VGB shape {corner} code {code}
.include {ROOT}/cells/adaptive_bias_driver.spice
.include {ROOT}/benches/network.inc
vdd vdd 0 {{vdd}}
vtrim0 trim0 0 {bits[0]}
vtrim1 trim1 0 {bits[1]}
vtrim2 trim2 0 {bits[2]}
bport port 0 v = pwl(time, {", ".join(points)}) * sin(2*pi*{CARRIER:g}*time)
xdut rf_in rf_out vgb trim0 trim1 trim2 vdd 0 adaptive_bias_driver
.control
tran $tran_step {stops[-1]:.6g} 0 $tran_step
{chr(10).join(measures)}
quit
.endc
.end
"""
    names = tuple(f"vgb_{index}" for index in range(len(stops)))
    return ngspice.Deck(f"shape_{corner}_code{code}", text, expect=names, corner=corner)


def target(figures, corner, power_dbm):
    """V_target of equation (2) at a corner"""
    driver = figures["corner"][corner]
    return equations.target(
        power_dbm,
        driver["gain_db"],
        figures["z_opt"],
        driver["stage_gm"],
        driver["stage_vi"],
        driver["v_low"],
        driver["v_high"],
    )


def simulate(figures, corners=CORNERS, codes=CODES):
    """VGB at every held power, keyed by corner and code"""
    held = powers(figures["input_top_dbm"])
    jobs = [(corner, code) for corner in corners for code in codes]
    decks = [deck(corner, code, held) for corner, code in jobs]
    print(f"shape: running {len(decks)} decks of {len(held)} holds, {WORKERS} at a time", flush=True)
    results = ngspice.run_decks(decks, root=SCRATCH, workers=WORKERS)
    curves = {}
    for job, values in zip(jobs, results):
        curves[job] = [values[f"vgb_{index}"] for index in range(len(held))]
    return held, curves


def table(figures, held, curves):
    """Print the worst distance of VGB from V_target over the held powers"""
    print("corner  code  worst |VGB - V_target| (mV)")
    for (corner, code), voltages in curves.items():
        worst = max(abs(voltage - target(figures, corner, power)) for power, voltage in zip(held, voltages))
        print(f"{corner:<6}  {code:>4}  {worst * 1e3:8.1f}")


def draw(figures, held, curves, path, corners=CORNERS, codes=CODES):
    """Draw one panel a corner and write the picture"""
    figure, axes = plt.subplots(1, len(corners), figsize=(9, 3), dpi=100, sharey=True)
    axes = [axes] if len(corners) == 1 else list(axes)
    fine = [held[0] + 0.05 * index for index in range(int(round((held[-1] - held[0]) / 0.05)) + 1)]
    for axis, corner in zip(axes, corners):
        axis.plot(fine, [target(figures, corner, power) for power in fine], "k--", linewidth=1, label="V_target")
        for code in codes:
            axis.plot(held, curves[(corner, code)], "o-", color=COLOURS[code], markersize=2.5, linewidth=1, label=f"code {code}")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("available input power (dBm)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(linewidth=0.3)
    axes[0].set_ylabel("VGB (V)", fontsize=8)
    axes[0].legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"shape: wrote {path.relative_to(ROOT)}, {path.stat().st_size // 1024} kB", flush=True)


def main():
    started = time.monotonic()
    figures = tomllib.loads(FIGURES_FILE.read_text())
    held, curves = simulate(figures)
    table(figures, held, curves)
    draw(figures, held, curves, PICTURE)
    print(f"shape: done in {time.monotonic() - started:.0f} s", flush=True)


if __name__ == "__main__":
    main()
