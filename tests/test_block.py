"""Decks of the block"""

from pathlib import Path

import pytest

from inura import block, driver, equations, networks, ngspice

PROJECT = Path(__file__).resolve().parents[1]


# Lower limit against a second simulation


def test_lower_limit_against_a_second_simulation(tmp_path):
    # Read the gain at V_low and V_high of the tt table again with two AC runs
    # of their own, which must be 1 dB apart
    network = (PROJECT / networks.NETWORK_FILE).read_text()
    table = ngspice.run_deck(block.gain_deck(PROJECT, "tt", network), root=tmp_path)
    gains = [networks.transducer_gain(table[f"load_{round(bias * 1000):d}"]) for bias in block.GAIN_BIASES]
    sweep = driver.fit_lines(PROJECT, ("tt",))["stage", "tt"][0]
    upper = equations.upper_limit(1.2, sweep.threshold)
    lower = equations.lower_limit(block.GAIN_BIASES, gains, upper)
    control = "\n".join(
        f"alter vforce dc = {bias:.6f}\nac lin 1 2.4g 2.4g\nlet magnitude = mag(v(load))\necho load_{name} = $&magnitude"
        for name, bias in (("low", lower), ("high", upper))
    )
    deck = block.block_deck(
        "lower_limit_check", "gain at the two limits", "tt", PROJECT, network,
        "vport port 0 dc 0 ac 1\nvforce force 0 0.6\nrforce force vgb 1m", control, ("load_low", "load_high"),
    )
    values = ngspice.run_deck(deck, root=tmp_path)
    drop = networks.transducer_gain(values["load_high"]) - networks.transducer_gain(values["load_low"])
    print(f"V_low {lower:.4f} V, V_high {upper:.4f} V, gain drop {drop:.4f} dB")
    assert drop == pytest.approx(1.0, abs=0.02)
