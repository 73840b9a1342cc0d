"""Shared settings and corners"""

import re
from pathlib import Path

import pytest

from inura import simulation
from inura.ngspice import Deck, NgspiceError, read_deck, run_deck, run_folder
from inura.simulation import Settings, SettingsError

CASES = Path(__file__).parent / "cases"
PROJECT = Path(__file__).resolve().parents[1]

# Decks that sweep the tolerance and step themselves
OWN_STEP = {"doc/tolerance_driver.sp", "doc/tolerance_block.sp"}


# Settings as a deck sees them


def test_deck_runs_with_shared_settings(tmp_path):
    settings = simulation.load_settings()
    values = run_deck(read_deck(CASES / "settings_probe.cir", ["step"]), root=tmp_path)
    stdout = (run_folder("settings_probe", tmp_path) / "stdout.txt").read_text()
    reltol = re.search(r"^reltol\s+\(current\)\s*=\s*(\S+)", stdout, re.MULTILINE)
    solver = re.search(r"^Using (\S+).* as Direct Linear Solver", stdout, re.MULTILINE)
    print(f"step {values['step']:g} s, reltol {reltol.group(1)}, solver {solver.group(1)}")

    assert values["step"] == pytest.approx(settings.tran_step, rel=1e-9)
    assert float(reltol.group(1)) == pytest.approx(float(settings.option("reltol")), rel=1e-9)
    assert (solver.group(1) == "KLU") == ("klu" in settings.options.lower().split())


def test_every_transient_takes_shared_step():
    decks = sorted(PROJECT.glob("doc/*.sp")) + sorted(PROJECT.glob("benches/*.sp"))
    checked = 0
    for path in decks:
        name = str(path.relative_to(PROJECT))
        for line in path.read_text().splitlines():
            if line.strip().startswith("tran ") and name not in OWN_STEP:
                print(f"{name}: {line.strip()}")
                words = line.split()
                assert words[1] == "$tran_step" and words[-1] == "$tran_step", name
                checked += 1
    assert checked > 0


def test_step_of_shared_settings_is_a_32nd_of_the_carrier_period():
    # One period at 2.4 GHz is 416.67 ps, a 32nd is 13.02 ps
    assert simulation.load_settings().tran_step == pytest.approx(13.0208e-12, rel=1e-4)


# Corners


def test_corners_change_the_models(tmp_path):
    currents = {}
    for corner in ("ss", "tt", "ff"):
        deck = Deck(f"nmos_{corner}", (CASES / "nmos.cir").read_text(), ["id"], corner)
        currents[corner] = run_deck(deck, root=tmp_path)["id"]
    print(currents)
    assert currents["ss"] < currents["tt"] < currents["ff"]


def test_unknown_corner_raises(tmp_path):
    deck = Deck("nmos", (CASES / "nmos.cir").read_text(), ["id"], "hot")
    with pytest.raises(NgspiceError, match="unknown corner hot"):
        run_deck(deck, root=tmp_path)


def test_corner_header_names_kit_sections():
    corners = simulation.load_corners()
    assert set(corners) == {"tt", "ss", "ff"}
    header = corners["ss"].header()
    print(header)
    assert ".lib cornerMOSlv.lib mos_ss" in header
    assert ".lib cornerRES.lib res_wcs" in header
    assert ".lib cornerCAP.lib cap_wcs" in header
    assert ".lib cornerRES.lib res_typ" in corners["tt"].header()


def test_cross_corners_have_typical_passives():
    corners = simulation.characterisation_corners()
    assert list(corners) == ["tt", "ss", "ff", "sf", "fs"]
    header = corners["sf"].header()
    print(header)
    assert ".lib cornerMOSlv.lib mos_sf" in header
    assert ".lib cornerRES.lib res_typ" in header
    assert ".lib cornerCAP.lib cap_typ" in header
    assert corners["fs"].vdd == corners["tt"].vdd and corners["fs"].temp == corners["tt"].temp


def test_cross_corner_runs(tmp_path):
    currents = {}
    for corner in ("sf", "fs"):
        deck = Deck(f"nmos_{corner}", (CASES / "nmos.cir").read_text(), ["id"], corner)
        currents[corner] = run_deck(deck, root=tmp_path)["id"]
    print(currents)
    assert currents["fs"] > currents["sf"]


def test_mismatch_sample_repeats_its_seed(tmp_path):
    print("mismatch header:", simulation.load_corners()["tt"].header(7).replace("\n", ", "))
    currents = []
    for index, seed in enumerate((7, 8, 7)):
        deck = Deck(f"nmos_seed_{index}", (CASES / "nmos.cir").read_text(), ["id"], "tt", seed=seed)
        currents.append(run_deck(deck, root=tmp_path)["id"])
    nominal = run_deck(Deck("nmos", (CASES / "nmos.cir").read_text(), ["id"]), root=tmp_path)["id"]
    print(f"seeds 7, 8, 7: {currents}, no mismatch: {nominal}")
    assert currents[0] == currents[2]
    assert currents[0] != currents[1]
    assert nominal not in currents


def test_corner_without_process_raises(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nvdd = 1.2\ntemp = 27\n')
    with pytest.raises(SettingsError, match="lacks a usable 'process'"):
        simulation.load_corners(path)


# Garbled settings


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "has no \\[spice\\] table"),
        ("[spice\n", "cannot parse"),
        ('[spice]\noptions = 3\n', "options must be a string"),
        ('[spice]\ninit = ["set other = 1"]\n', "set tran_step 0 times"),
        ('[spice]\ninit = ["set tran_step = 1e-11", "set tran_step = 2e-11"]\n', "set tran_step 2 times"),
        ('[spice]\ninit = ["set tran_step = 35p"]\n', "not a plain number"),
        ('[spice]\ninit = ["set tran_step = -1e-11"]\n', "not a positive time"),
    ],
)
def test_garbled_settings_raise(tmp_path, text, message):
    path = tmp_path / "simulation.toml"
    path.write_text(text)
    with pytest.raises(SettingsError, match=message):
        simulation.load_settings(path)


def test_missing_settings_file_raises(tmp_path):
    with pytest.raises(SettingsError, match="cannot read"):
        simulation.load_settings(tmp_path / "simulation.toml")


def test_option_reads_one_value():
    settings = Settings("reltol=3e-5 klu", ("set tran_step = 1e-11",))
    assert settings.option("reltol") == "3e-5"
    assert settings.option("abstol") is None
