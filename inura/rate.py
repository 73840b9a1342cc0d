"""Simulation rate of the driver"""

import os
import sys
import time
from pathlib import Path

from inura import ngspice

# Bench conditions, from the starting sizes at tt
CARRIER_HZ = 2.4e9
STEPS_PER_PERIOD = 16
GATE_BIAS_V = 0.79
GATE_AMPLITUDE_V = 0.39
LOAD_OHM = 11.0

# Two run lengths, so that start-up time cancels
SHORT_US = 0.05
LONG_US = 0.25

NETLISTS = {
    "schematic": Path("cells", "driver_core.spice"),
    "extracted": Path("build", "extracted", "driver_core.spice"),
}

DECK = """Driver rate bench, {label}, {stop_us} us
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include {netlist}

* Ideal choke, blocking capacitor and Z_opt load
vdrain supply 0 1.2
lchoke supply drain 1u
cblock drain load 100p
rload load 0 {load}

* Gate at the upper bias limit with the top-level swing
vgate gate 0 dc {bias} sin({bias} {amplitude} {carrier})
xdut drain gate 0 driver_core

.control
tran {step} {stop_us}u 0 {step}
meas tran drain_current avg i(vdrain) from={window_start}u to={stop_us}u
meas tran drain_peak max v(drain) from={window_start}u to={stop_us}u
quit
.endc
.end
"""


def bench(label: str, netlist: Path, stop_us: float) -> ngspice.Deck:
    """The rate bench on one netlist for one run length"""
    step = 1.0 / CARRIER_HZ / STEPS_PER_PERIOD
    text = DECK.format(
        label=label,
        netlist=netlist.resolve(),
        load=LOAD_OHM,
        bias=GATE_BIAS_V,
        amplitude=GATE_AMPLITUDE_V,
        carrier=CARRIER_HZ,
        step=f"{step:.6e}",
        stop_us=stop_us,
        window_start=stop_us / 2,
    )
    name = f"rate_{label}_{int(round(stop_us * 1000))}ns"
    return ngspice.Deck(name, text, ("drain_current", "drain_peak"))


def seconds_per_microsecond(short_seconds: float, long_seconds: float) -> float:
    """Wall seconds per simulated microsecond from the two run lengths"""
    for seconds in (short_seconds, long_seconds):
        if not seconds > 0:
            raise ValueError(f"wall time {seconds!r} s is not a positive time")
    if long_seconds <= short_seconds:
        raise ValueError(
            f"the {LONG_US} us run took {long_seconds:.2f} s, no longer than "
            f"the {SHORT_US} us run at {short_seconds:.2f} s, so no rate can be read"
        )
    return (long_seconds - short_seconds) / (LONG_US - SHORT_US)


def measure(label: str, netlist: Path, root: Path) -> dict[str, float]:
    """Time both run lengths on one netlist, one after the other"""
    if not netlist.is_file():
        raise FileNotFoundError(f"{netlist} is missing; run make extract first")

    # Run each length alone, so that no other run shares its core
    seconds = {}
    values = {}
    for stop_us in (SHORT_US, LONG_US):
        print(f"rate: {label}, {stop_us} us of 2.4 GHz transient", flush=True)
        start = time.perf_counter()
        values = ngspice.run_deck(bench(label, netlist, stop_us), root=root)
        seconds[stop_us] = time.perf_counter() - start

    return {
        "short_s": seconds[SHORT_US],
        "long_s": seconds[LONG_US],
        "s_per_us": seconds_per_microsecond(seconds[SHORT_US], seconds[LONG_US]),
        "drain_current_ma": -1e3 * values["drain_current"],
        "drain_peak_v": values["drain_peak"],
    }


def report(root: Path) -> int:
    """Measure both netlists and print the table"""
    results = {}
    for label, netlist in NETLISTS.items():
        try:
            results[label] = measure(label, root / netlist, root)
        except (ngspice.NgspiceError, FileNotFoundError, ValueError) as error:
            print(f"inura rate: {error}", file=sys.stderr)
            return 1

    # Print the table
    cores = ngspice.available_cores()
    print(f"\nDriver rate, one ngspice thread a run, {cores} cores usable, {os.cpu_count()} on the machine")
    print("| netlist | 0.05 us run (s) | 0.25 us run (s) | s per us | mean drain current (mA) | drain peak (V) |")
    print("|---|---|---|---|---|---|")
    for label, figures in results.items():
        print(
            f"| {label} | {figures['short_s']:.2f} | {figures['long_s']:.2f} | "
            f"{figures['s_per_us']:.1f} | {figures['drain_current_ma']:.2f} | {figures['drain_peak_v']:.3f} |"
        )
    ratio = results["extracted"]["s_per_us"] / results["schematic"]["s_per_us"]
    print(f"\nThe extracted driver runs {ratio:.1f} times slower than its schematic.")
    return 0
