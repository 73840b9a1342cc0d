"""Batch ngspice runner tests"""

import math
import re
import time
from pathlib import Path

import pytest

from inura import cli, ngspice
from inura.ngspice import (
    KIT,
    Deck,
    NgspiceError,
    parse_output,
    read_deck,
    run_deck,
    run_decks,
)

CASES = Path(__file__).parent / "cases"

# Keep at most two ngspice processes at once, since others share the cores
WORKERS = 2

# Hold the step crossing to 1 % of tau, far tighter than a factor of 2
TAU_TOLERANCE = 0.01

# Bound the drain current of a 1 um by 0.13 um device at VGS 0.6 V
DRAIN_CURRENT_RANGE = (1e-6, 1e-3)


def case(name: str, expect=()) -> Deck:
    return read_deck(CASES / f"{name}.cir", expect)


def deck_parameters(name: str) -> dict[str, float]:
    """The plain numbers of a case's .param line"""
    text = (CASES / f"{name}.cir").read_text()
    line = next(line for line in text.splitlines() if line.startswith(".param"))
    return {key: float(value) for key, value in re.findall(r"(\w+)=(\S+)", line)}


def raised(deck: Deck, tmp_path: Path) -> NgspiceError:
    with pytest.raises(NgspiceError) as caught:
        run_deck(deck, root=tmp_path)
    print(caught.value)
    assert caught.value.deck == deck.name
    assert str(caught.value).startswith(f"{deck.name}: ")
    return caught.value


# Figures against hand calculation


def test_rc_step_crosses_one_over_e_at_tau(tmp_path):
    parameters = deck_parameters("rc_step")
    tau = parameters["res"] * parameters["cap"]

    values = run_deck(case("rc_step", ["t_tau"]), root=tmp_path)
    print(f"t_tau {values['t_tau']:.6g} s against tau {tau:.6g} s")
    assert abs(values["t_tau"] - tau) <= TAU_TOLERANCE * tau


def test_kit_nmos_runs_in_current_directory(tmp_path, monkeypatch):
    # Set a wrong PDK to show that the runner sets its own
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("PDK", "nokit")

    values = run_deck(case("nmos", ["id"]))
    print(f"id {values['id']:.4g} A")
    low, high = DRAIN_CURRENT_RANGE
    assert low < values["id"] < high

    folder = tmp_path / "build" / "runs" / "nmos"
    assert (folder / ".spiceinit").is_file()
    assert (folder / "nmos.cir").is_file()


def test_ngspice_runs_on_one_thread(tmp_path, monkeypatch):
    monkeypatch.setenv("OMP_NUM_THREADS", "4")
    values = run_deck(case("one_thread", ["omp_num_threads", "num_threads"]), root=tmp_path)
    assert values["omp_num_threads"] == 1
    assert values["num_threads"] == 1


def test_meas_line_value_is_first_number():
    line = "vgbm                =  6.511614e-01 from=  2.5e-06 to=  3e-06"
    assert parse_output("example", line + "\n", "", 0, ["vgbm"]) == {"vgbm": 0.6511614}


# Failures


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    error = raised(case("rc_step"), tmp_path)
    assert error.reason == "ngspice is not on PATH"


def test_error_line_raises(tmp_path):
    error = raised(case("error_line"), tmp_path)
    assert error.reason == "error in the output"
    assert error.line == "Error: argument out of range for divide"


def test_undefined_parameter_raises(tmp_path):
    error = raised(case("undefined_parameter", ["second"]), tmp_path)
    assert error.reason == "error in the output"
    assert error.line == "Undefined parameter [unknown]"


def test_falling_pwl_raises(tmp_path):
    error = raised(case("falling_pwl"), tmp_path)
    assert error.reason == "error in the output"
    assert "non-increasing PWL time points" in error.line


def test_index_out_of_range_raises(tmp_path):
    error = raised(case("index_out_of_range", ["value"]), tmp_path)
    assert error.reason == "error in the output"
    assert error.line.startswith("Warning: upper limit -1 should be 0")


def test_failed_measure_raises(tmp_path):
    error = raised(case("failed_measure"), tmp_path)
    assert error.reason == "failed measure"
    assert "t_high" in error.line


def test_missing_value_raises(tmp_path):
    error = raised(case("missing_value", ["v(out)", "gain"]), tmp_path)
    assert error.reason == "missing value, the deck printed no gain"


def test_nonzero_exit_raises(tmp_path):
    error = raised(case("nonzero_exit"), tmp_path)
    assert error.reason == "ngspice exited with code 3"


@pytest.mark.parametrize(
    "name, line",
    [
        ("garbled_text", "gain = high"),
        ("garbled_nan", "undefined = -nan"),
        ("garbled_inf", "level = -inf"),
        ("garbled_complex", "v(out)[10] = 7.169568e-01,-4.50477e-01"),
    ],
)
def test_garbled_value_raises(tmp_path, name, line):
    error = raised(case(name), tmp_path)
    assert error.reason.endswith("is not a finite real number")
    assert error.line == line


def test_unknown_kit_raises(tmp_path):
    with pytest.raises(NgspiceError, match=f"unknown kit nokit, Inura knows only {KIT}"):
        run_deck(case("rc_step"), kit="nokit", root=tmp_path)
    with pytest.raises(NgspiceError, match="unknown kit nokit"):
        run_decks([case("rc_step")], kit="nokit", root=tmp_path, workers=WORKERS)
    assert not (tmp_path / "build").exists()


# Parallel runs


def test_parallel_runs_keep_order_and_folders(tmp_path):
    rc_step = case("rc_step", ["t_tau"])
    decks = [rc_step, case("nmos", ["id"]), Deck("rc_step_again", rc_step.text, ["t_tau"])]
    progress: list[str] = []

    results = run_decks(decks, root=tmp_path, workers=WORKERS, report=progress.append)
    print("\n".join(progress))
    assert len(progress) == len(decks)
    assert all(line.endswith(" done") for line in progress)
    assert results[0]["t_tau"] == results[2]["t_tau"]
    assert math.isfinite(results[1]["id"])
    for deck in decks:
        assert (tmp_path / "build" / "runs" / deck.name / f"{deck.name}.cir").is_file()


def test_parallel_runs_time_each_deck_in_order(tmp_path, monkeypatch):
    # Stand in for ngspice with runs of unequal length, the longer first
    lengths = {"long": 0.2, "short": 0.05}

    def sleeper(deck, kit, root):
        time.sleep(lengths[deck.name])
        return {"t_tau": 1.0}

    monkeypatch.setattr(ngspice, "run_deck", sleeper)
    monkeypatch.setattr(ngspice, "kit_spiceinit", lambda kit, deck="": tmp_path)
    seconds: list[float] = []
    run_decks([Deck("long", "", []), Deck("short", "", [])], root=tmp_path, workers=2, seconds=seconds)
    print(f"seconds {seconds}")
    assert len(seconds) == 2
    assert seconds[0] >= 0.2 and 0.05 <= seconds[1] < 0.2


def test_parallel_failure_raises(tmp_path):
    decks = [case("rc_step", ["t_tau"]), case("failed_measure")]
    progress: list[str] = []

    with pytest.raises(NgspiceError, match="failed_measure: failed measure"):
        run_decks(decks, root=tmp_path, workers=WORKERS, report=progress.append)
    print("\n".join(progress))
    assert any(line.endswith("failed_measure failed") for line in progress)


# Command line


def test_cli_run_prints_values(tmp_path, capsys):
    status = cli.main(
        ["run", str(CASES / "rc_step.cir"), "--expect", "t_tau", "--root", str(tmp_path)]
    )
    output = capsys.readouterr().out
    print(output)
    assert status == 0
    assert re.fullmatch(r"t_tau = \S+\n", output)


def test_cli_run_reports_failure(tmp_path, capsys):
    status = cli.main(["run", str(CASES / "missing_value.cir"), "--expect", "gain", "--root", str(tmp_path)])
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert error == "inura: missing_value: missing value, the deck printed no gain\n"


def test_cli_run_at_several_corners(tmp_path, capsys):
    status = cli.main(
        ["run", str(CASES / "nmos.cir"), "--expect", "id", "--corner", "ff", "ss",
         "--workers", str(WORKERS), "--root", str(tmp_path)]
    )
    output = capsys.readouterr().out
    print(output)
    assert status == 0
    found = re.fullmatch(r"corner ff\nid = (\S+)\ncorner ss\nid = (\S+)\n", output)
    assert found
    fast, slow = (float(value) for value in found.groups())
    assert slow < fast
    for corner in ("ff", "ss"):
        assert (tmp_path / "build" / "runs" / f"nmos_{corner}" / f"nmos_{corner}.cir").is_file()


def test_cli_run_fails_on_one_unknown_corner(tmp_path, capsys):
    status = cli.main(
        ["run", str(CASES / "nmos.cir"), "--corner", "tt", "hot", "--root", str(tmp_path)]
    )
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert "unknown corner hot" in error


# $ROOT, as sign-off puts it in place


def root_deck(control: str) -> Deck:
    return Deck("root_path", f"Root path\nr1 a 0 1\nv1 a 0 1\n.control\n{control}\nquit\n.endc\n.end\n", ("value",))


def test_root_in_the_deck_s_own_text_names_the_project(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "value.control").write_text("*ng_script\n.control\nlet value = 7\necho value = $&value\n.endc\n")
    values = run_deck(root_deck("set benches = $ROOT/benches\nsource $benches/value.control"), root=tmp_path)
    print(values)
    assert values["value"] == 7


def test_root_in_a_sourced_file_fails(tmp_path):
    # A file that the deck sources sees no $ROOT, in sign-off as here
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "value.control").write_text("*ng_script\n.control\nlet value = 7\necho value = $&value\n.endc\n")
    (tmp_path / "benches" / "outer.control").write_text("*ng_script\n.control\nsource $ROOT/benches/value.control\n.endc\n")
    with pytest.raises(NgspiceError) as caught:
        run_deck(root_deck("source $ROOT/benches/outer.control"), root=tmp_path)
    print(caught.value)
