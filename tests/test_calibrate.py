"""Forced-code study and sign-off's tracking runs"""

import os
from pathlib import Path

import pytest

from inura import calibrate, post

PROJECT = Path(__file__).resolve().parents[1]


# Forced decks


def test_forced_deck_sets_the_code_and_the_threshold():
    deck = calibrate.tracking_deck(PROJECT, "forced", "ss", seed=3, forced=5)
    print([line for line in deck.text.splitlines() if "first_code_forced" in line or "neighbour_threshold" in line])
    assert ".csparam first_code_forced = 5" in deck.text and calibrate.FORCED_LINE not in deck.text
    assert ".csparam neighbour_threshold = 1" in deck.text and calibrate.THRESHOLD_LINE not in deck.text
    assert (deck.corner, deck.seed) == ("ss", 3)
    plain = calibrate.tracking_deck(PROJECT, "plain", "tt")
    assert calibrate.FORCED_LINE in plain.text and calibrate.THRESHOLD_LINE in plain.text


def test_forced_deck_without_its_line_fails(tmp_path):
    (tmp_path / "benches").mkdir()
    text = (PROJECT / "benches" / "tracking.sp").read_text().replace(calibrate.FORCED_LINE, "")
    (tmp_path / "benches" / "tracking.sp").write_text(text)
    with pytest.raises(calibrate.CalibrateError, match="0 times"):
        calibrate.tracking_deck(tmp_path, "forced", "tt", forced=3)
    calibrate.tracking_deck(tmp_path, "plain", "tt")
    with pytest.raises(calibrate.CalibrateError, match="cannot read"):
        calibrate.tracking_deck(tmp_path / "missing", "plain", "tt")


# Neighbours of a first code


def run(first, predicted, measured, forced=None, corner="tt"):
    values = {"candidate_first": first}
    values.update({f"predicted_error_code{code}_mv": value for code, value in predicted.items()})
    figures = {f"candidate_error_code{code}_mv": value for code, value in measured.items()}
    return calibrate.Run(corner, None, forced, values, figures)


def test_neighbours_take_the_second_staircase_or_the_forced_run():
    # Code 2 ran as the second staircase, and code 0 only in its forced run
    first = run(1, {0: 30.4, 2: 26.9}, {1: 24.3, 2: 26.8})
    forced = {0: run(0, {}, {0: 30.5}, forced=0)}
    rows = calibrate.neighbours(first, forced)
    print(rows)
    assert [(row.code, row.predicted, row.measured) for row in rows] == [(0, 30.4, 30.5), (2, 26.9, 26.8)]
    assert rows[0].source == "calibrate_tt_code0" and rows[1].source.startswith("second staircase")
    assert rows[0].first_measured == 24.3


def test_neighbours_at_the_end_of_the_range_and_by_code():
    first = run(0, {1: 30.2}, {0: 24.2})
    assert [row.code for row in calibrate.neighbours(first, {1: run(1, {}, {1: 30.2}, forced=1)})] == [1]
    pair = run(3, {2: 30.0, 4: 46.4}, {3: 34.7}, forced=3)
    rows = calibrate.neighbours(pair, {4: run(4, {}, {4: 46.4}, forced=4)}, codes=(4,))
    assert [row.code for row in rows] == [4]


def test_neighbour_without_a_run_fails():
    with pytest.raises(calibrate.CalibrateError, match="no run measures code 2"):
        calibrate.neighbours(run(1, {0: 30.4, 2: 26.9}, {1: 24.3}), {0: run(0, {}, {0: 30.5}, forced=0)})


def test_table_shows_the_difference_and_a_missing_figure():
    rows = [
        calibrate.Neighbour("tt", None, 1, 24.28, 0, 30.37, 30.47, "calibrate_tt_code0"),
        calibrate.Neighbour("tt", 3, 3, 31.17, 4, 42.73, None, "calibrate_tt_seed3_code4"),
    ]
    text = calibrate.table(rows)
    print(text)
    assert "| tt | nominal | 1 | 24.28 | 0 | 30.37 | 30.47 | 0.10 | `calibrate_tt_code0` |" in text
    assert "| tt | 3 | 3 | 31.17 | 4 | 42.73 | no value | no value |" in text


# Sign-off's run folders


RULE = {
    "supply": 1.2, "input_top_dbm": -2.6, "z_opt": 11.1, "meeting_low_offset_db": -8.07,
    "meeting_high_offset_db": -1.02, "gate_0": 0.0, "current_0": 1e-8, "bias_0": 0.3, "load_0": 0.5,
    "vgb_no_input_code7": 0.56, "low_amplitude": 0.184, "prediction_settled": 1, "knee_code": 3.36,
    "code_offset": -2.32, "first_code_predicted": 1.05, "first_code_forced": -1, "hold_count": 13,
    "first_error_mv": 24.3, "predicted_gain_mv": 0.0,
}


def signoff_folder(tmp_path, name, first, second, reason, seconds, error="24.28"):
    folder = tmp_path / name
    folder.mkdir()
    values = dict(RULE, candidate_first=first, candidate_second=second, staircase_reason=reason)
    values["staircase_count"] = 1 if second < 0 else 2
    (folder / "run.sp").write_text("* deck\n")
    (folder / "run.log").write_text("".join(f"{key} = {value}\n" for key, value in values.items()) + "ngspice-45 done\n")
    lines = [f"trim_code = {first if second < 0 else second}", "gain_deviation_db = 0.9857"]
    if error is not None:
        lines.append(f"tracking_error_mv = {error}")
    (folder / "post.log").write_text("\n".join(lines) + "\n")
    start = 1_800_000_000
    os.utime(folder / "run.sp", (start, start))
    os.utime(folder / "run.log", (start + seconds, start + seconds))
    return folder


def test_signoff_runs_counted_and_timed_in_either_order(tmp_path):
    signoff_folder(tmp_path, "tt", 1, -1, 1, 140)
    signoff_folder(tmp_path, "tt_sample_1", 1, 2, 2, 290)
    signoff_folder(tmp_path, "tt_sample_2", 1, 2, 3, 310, error=None)
    signoff_folder(tmp_path, "tt_sample_3", 1, -1, 1, 160)
    runs = [calibrate.signoff_run(folder) for folder in sorted(tmp_path.iterdir())]
    for ordered in (runs, runs[::-1]):
        text = calibrate.signoff_table(ordered)
        print(text)
        assert "2 of 4 runs ran a second staircase. A run took 150 s with one staircase and 300 s with two, on average." in text
    assert "| tt_sample_2 | 3.36 | 1.05 | 1 | 2 | 3, the first code's lowest level below V_low | 0.00 | 2 | no value |" in text


def test_signoff_run_without_its_post_log_or_rule_fails(tmp_path):
    folder = signoff_folder(tmp_path, "tt", 1, -1, 1, 140)
    (folder / "post.log").unlink()
    with pytest.raises(post.PostError):
        calibrate.signoff_run(folder)
    other = signoff_folder(tmp_path, "ss", 4, -1, 1, 140)
    text = (other / "run.log").read_text()
    (other / "run.log").write_text(text.replace("candidate_second = -1\n", ""))
    with pytest.raises(post.PostError):
        calibrate.signoff_run(other)
    empty = tmp_path / "empty"
    empty.mkdir()
    assert calibrate.signoff_study(empty) == 1
