"""Bench networks and levels"""

import dataclasses

import pytest

from inura import networks, ngspice


# Networks and levels


def test_output_section_presents_z_opt():
    for load in (11.1, 25.0):
        output_h, output_f = networks.output_section(load)
        network = networks.Network(load, 5e-9, output_h, output_f, 6.0, -80.0, -2.5)
        impedance = networks.drain_impedance(network)
        print(f"Z_opt {load} ohm: drain sees {impedance:.4f} ohm")
        assert impedance.real == pytest.approx(load, rel=1e-9)
        assert abs(impedance.imag) < 1e-9


def test_output_section_against_ngspice(tmp_path):
    # Drive the drain with a unit AC current and read the impedance
    network = networks.Network(11.1, 5e-9, *networks.output_section(11.1), 6.0, -80.0, -2.5)
    deck = ngspice.Deck(
        "network_impedance",
        "Drain impedance of the output network\n"
        + networks.OUTPUT.format(
            choke=networks.CHOKE_H,
            block=networks.BLOCK_F,
            output_h=network.output_h,
            output_f=network.output_f,
            load_port=networks.LOAD_OHM,
        )
        + "idrive 0 rf_out dc 0 ac 1\n.control\nac lin 1 2.4g 2.4g\nlet resistance = real(v(rf_out))\n"
        "let reactance = imag(v(rf_out))\necho resistance = $&resistance\necho reactance = $&reactance\nquit\n.endc\n.end\n",
        ("resistance", "reactance"),
    )
    values = ngspice.run_deck(deck, root=tmp_path)
    print(f"ngspice: {values['resistance']:.4f} {values['reactance']:+.4f}j ohm")
    assert values["resistance"] == pytest.approx(11.1, rel=1e-3)
    assert abs(values["reactance"]) < 0.02


def test_port_amplitudes_hand_point():
    # -2.5 dBm is 0.5623 mW, and a 50 ohm port makes E^2/400 available, so E = 0.4743 V
    amplitudes = networks.port_amplitudes(-2.5)
    print(f"amplitudes {[round(value, 4) for value in amplitudes]}")
    assert len(amplitudes) == 10
    assert amplitudes[8] == pytest.approx(0.4743, abs=1e-4)
    assert amplitudes[7] / amplitudes[8] == pytest.approx(0.74989, rel=1e-4)
    assert amplitudes[9] / amplitudes[8] == pytest.approx(1.99526, rel=1e-4)


def test_transducer_gain_hand_point():
    # 1 V at the 50 ohm load is 10 mW, against 2.5 mW available: 6.02 dB
    assert networks.transducer_gain(1.0) == pytest.approx(6.0206, abs=1e-4)


def test_amplitude_at_hand_point():
    # -2.5 dBm is 0.5623 mW, and sqrt(400 x 0.5623 mW) is 0.4743 V
    assert networks.amplitude_at(-2.5) == pytest.approx(0.4743, abs=1e-4)


def test_network_carries_the_knee_line():
    network = networks.Network(11.1, 5e-9, 1e-9, 2e-12, 6.0, -80.0, -2.5)
    assert "knee_line" not in network.text() and "carrier_line" not in network.text()
    lines = dataclasses.replace(network, knee_line=(0.75, 1.5, 0.7, 0.5)).text().splitlines()
    assert ".param knee_line_offset=0.75" in lines
    assert ".param knee_line_slope=1.5" in lines
    assert ".param carrier_line_offset=0.7" in lines
    assert ".param carrier_line_slope=0.5" in lines
