"""Simulation rate of the driver and the block"""

import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from inura import convergence, ngspice

# Driver bench conditions, from the starting sizes at tt
CARRIER_HZ = 2.4e9
GATE_BIAS_V = 0.79
GATE_AMPLITUDE_V = 0.39
LOAD_OHM = 11.0

# Two run lengths, so that start-up time cancels
SHORT_US = 0.05
LONG_US = 0.25

# Leaf cells that the block bench takes from extraction
LEAF_CELLS = ("driver_core", "detector_core")
EXTRACTED = Path("build", "extracted")
MIXED_BLOCK = Path("build", "rate", "adaptive_bias_driver_extracted_leaves.spice")

DRIVER_DECK = """Driver rate bench, {label}, {stop_us} us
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
tran $tran_step {stop_us}u 0 $tran_step
meas tran drain_current avg i(vdrain) from={window_start}u to={stop_us}u
meas tran drain_peak max v(drain) from={window_start}u to={stop_us}u
quit
.endc
.end
"""

# Block at code 4 with the convergence bench's networks and top level
BLOCK_DECK = """Block rate bench, {label}, {stop_us} us
.include {netlist}
.include {bench}
vsource port 0 dc 0 sin(0 {port} {carrier})
rsource port match 50
lmatch match rf_in {match}
xdut rf_in rf_out vgb trim0 trim1 trim2 vdd 0 adaptive_bias_driver

.control
tran $tran_step {stop_us}u 0 $tran_step
meas tran drain_current avg i(vdrain) from={window_start}u to={stop_us}u
meas tran drain_peak max v(rf_out) from={window_start}u to={stop_us}u
meas tran vgb avg v(vgb) from={window_start}u to={stop_us}u
quit
.endc
.end
"""


@dataclass(frozen=True)
class Bench:
    """One netlist to time, and the deck that drives it"""

    label: str
    netlist: Path
    deck: str


BENCHES = (
    Bench("driver_schematic", Path("cells", "driver_core.spice"), DRIVER_DECK),
    Bench("driver_extracted", EXTRACTED / "driver_core.spice", DRIVER_DECK),
    Bench("block_schematic", Path("cells", "adaptive_bias_driver.spice"), BLOCK_DECK),
    Bench("block_extracted_leaves", MIXED_BLOCK, BLOCK_DECK),
)

SUBCIRCUIT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\.ends\b", re.IGNORECASE)


def bench(item: Bench, root: Path, stop_us: float) -> ngspice.Deck:
    """The rate bench on one netlist for one run length"""
    text = item.deck.format(
        label=item.label,
        netlist=(root / item.netlist).resolve(),
        load=LOAD_OHM,
        bias=GATE_BIAS_V,
        amplitude=GATE_AMPLITUDE_V,
        bench=(root / convergence.BENCH).resolve(),
        port=convergence.TOP_V,
        match=convergence.MATCH_H,
        carrier=CARRIER_HZ,
        stop_us=stop_us,
        window_start=stop_us / 2,
    )
    name = f"rate_{item.label}_{int(round(stop_us * 1000))}ns"
    return ngspice.Deck(name, text, ("drain_current", "drain_peak"))


def top_subcircuit(text: str, name: str) -> str:
    """The one subcircuit NAME of a netlist, without the subcircuits that follow it"""
    kept, inside, found = [], False, False
    for line in text.splitlines():
        opening = SUBCIRCUIT.match(line.strip())
        if opening:
            inside = opening.group(1).lower() == name.lower()
            found = found or inside
        if inside:
            kept.append(line)
            if ENDS.match(line.strip()):
                inside = False
    if not found or not ENDS.match(kept[-1].strip()):
        raise ValueError(f"the netlist holds no closed subcircuit {name}")
    return "\n".join(kept) + "\n"


def mixed_block(root: Path) -> Path:
    """Write the block's schematic with its leaf cells from extraction"""
    parts = ["* adaptive_bias_driver with extracted leaf cells, written by inura rate\n"]
    block = (root / "cells" / "adaptive_bias_driver.spice").read_text()
    parts.append(top_subcircuit(block, "adaptive_bias_driver"))
    for cell in LEAF_CELLS:
        path = root / EXTRACTED / f"{cell}.spice"
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing; run make extract first")
        parts.append(top_subcircuit(path.read_text(), cell))
    target = root / MIXED_BLOCK
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(parts))
    return target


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


def measure(item: Bench, root: Path) -> dict[str, float]:
    """Time both run lengths on one netlist, one after the other"""
    netlist = root / item.netlist
    if not netlist.is_file():
        raise FileNotFoundError(f"{netlist} is missing; run make extract first")

    # Run each length alone, so that no other run shares its core
    seconds = {}
    values = {}
    for stop_us in (SHORT_US, LONG_US):
        print(f"rate: {item.label}, {stop_us} us of 2.4 GHz transient", flush=True)
        start = time.perf_counter()
        values = ngspice.run_deck(bench(item, root, stop_us), root=root)
        seconds[stop_us] = time.perf_counter() - start

    return {
        "short_s": seconds[SHORT_US],
        "long_s": seconds[LONG_US],
        "s_per_us": seconds_per_microsecond(seconds[SHORT_US], seconds[LONG_US]),
        "drain_current_ma": -1e3 * values["drain_current"],
        "drain_peak_v": values["drain_peak"],
        "vgb_v": values.get("vgb"),
    }


def report(root: Path) -> int:
    """Measure every netlist and print the table"""
    results = {}
    try:
        mixed_block(root)
        for item in BENCHES:
            results[item.label] = measure(item, root)
    except (ngspice.NgspiceError, FileNotFoundError, ValueError) as error:
        print(f"inura rate: {error}", file=sys.stderr)
        return 1

    # Print the table
    cores = ngspice.available_cores()
    print(f"\nRate, one ngspice thread a run, {cores} cores usable, {os.cpu_count()} on the machine")
    print("| netlist | 0.05 us run (s) | 0.25 us run (s) | s per us | mean drain current (mA) | drain peak (V) | VGB (V) |")
    print("|---|---|---|---|---|---|---|")
    for label, figures in results.items():
        vgb = "" if figures["vgb_v"] is None else f"{figures['vgb_v']:.4f}"
        print(
            f"| {label} | {figures['short_s']:.2f} | {figures['long_s']:.2f} | "
            f"{figures['s_per_us']:.1f} | {figures['drain_current_ma']:.2f} | {figures['drain_peak_v']:.3f} | {vgb} |"
        )
    for schematic, extracted in (("driver_schematic", "driver_extracted"), ("block_schematic", "block_extracted_leaves")):
        ratio = results[extracted]["s_per_us"] / results[schematic]["s_per_us"]
        print(f"{extracted} runs {ratio:.1f} times slower than {schematic}.")
    return 0
