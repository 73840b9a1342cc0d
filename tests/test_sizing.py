"""Sizing evaluator"""

import math
import shutil
from pathlib import Path

import pytest

from inura import fit, networks, post, sizing

PROJECT = Path(__file__).resolve().parents[1]

# Meeting powers of the tt corner in dB from the top, as the front prints them
MEETINGS = {"meeting_low_offset_db": -8.1852, "meeting_high_offset_db": -1.13868}


def hold(offset: float, vgb: float) -> post.Hold:
    """A settled hold at OFFSET with VGB"""
    return post.Hold(0.0, sizing.POWER_HOLD, offset, vgb, 0.0, 0.0, 1e-4, 1e-2, 1.3)


def figures(code: int, error: float | None) -> post.Figures:
    """Figures of one code with a tracking error in mV"""
    return post.Figures(code, error, 0.9, 0.4, 1.5, None, 100.0, 1.36, 20.0)


def result(corner: str, code: int, error: float | None, holds: tuple[post.Hold, ...] = ()) -> sizing.CornerResult:
    """A corner of an evaluation, without a die"""
    line = fit.Line(0.04, 0.35, (0.45, 0.77), 20, 3)
    die = post.Die(line, [], [], 0.77, 0.54, 6.0, 11.1, -2.6)
    return sizing.CornerResult(corner, float(code), (code,), figures(code, error), holds, 1e-3, die)


def write_bench(folder: Path, code: int, offsets: list[float], voltages: list[float], error: float | None) -> Path:
    """A tracking run's run.log and post.log with these holds"""
    folder.mkdir(parents=True)
    run = [f"hold_count = {len(offsets)}"]
    for index, offset in enumerate(offsets, 1):
        run += [f"hold_stop{index} = {0.15e-6 * index:g}", f"hold_offset_db{index} = {offset:g}"]
    (folder / "run.log").write_text("\n".join(run) + "\n")
    printed = [f"vgb_hold{index} = {voltage:g}" for index, voltage in enumerate(voltages, 1)]
    if error is not None:
        printed.append(f"tracking_error_mv = {error:g}")
    printed.append(f"trim_code = {code}")
    (folder / "post.log").write_text("\n".join(printed) + "\n")
    return folder


def test_held_offsets_take_the_meetings_in_rising_order():
    offsets = sizing.held_offsets(MEETINGS)
    print(f"held offsets: {offsets}")
    assert offsets == sorted(offsets[:-1]) + [6.0]
    assert len(offsets) == networks.LEVELS + 3
    assert -8.1852 in offsets and -1.13868 in offsets


def test_held_offsets_hold_a_meeting_outside_the_range_at_its_end():
    offsets = sizing.held_offsets({"meeting_low_offset_db": -25.0, "meeting_high_offset_db": 0.117})
    print(f"held offsets: {offsets}")
    assert offsets == list(sizing.LEVEL_OFFSETS) + [6.0]


@pytest.mark.parametrize("values", [{"meeting_low_offset_db": math.nan, "meeting_high_offset_db": -1.0},
                                    {"meeting_high_offset_db": -1.0}], ids=["not finite", "missing"])
def test_held_offsets_refuse_a_garbled_or_missing_meeting(values):
    with pytest.raises(sizing.SizingError, match="meeting_low_offset_db"):
        sizing.held_offsets(values)


@pytest.mark.parametrize("first", [0, 2, 7])
def test_first_code_takes_the_rule_s_code(first):
    values = {"prediction_settled": 1, "candidate_first": first}
    assert sizing.first_code(values, "tt") == first


@pytest.mark.parametrize(
    "settled, first, message",
    [(0, 2, "did not settle"), (1, 2.5, "not a code"), (1, 8, "not a code"), (1, -1, "not a code")],
)
def test_first_code_refuses_an_unsettled_probe_or_a_garbled_code(settled, first, message):
    values = {"prediction_settled": settled, "candidate_first": first}
    with pytest.raises(sizing.SizingError, match=message):
        sizing.first_code(values, "tt")


def test_front_deck_stops_before_the_staircase():
    deck = sizing.front_deck(PROJECT, "tt")
    print(deck.text[-200:])
    assert "staircase.control" not in deck.text
    assert "prediction.control" in deck.text
    assert deck.text.rstrip().endswith("quit\n.endc\n.end")
    assert "hold_count" not in deck.expect and "candidate_first" in deck.expect


def test_front_deck_refuses_a_deck_without_its_marker(tmp_path):
    (tmp_path / "benches").mkdir()
    text = (PROJECT / "benches" / "tracking.sp").read_text().replace(sizing.FRONT_END, "* Order the holds")
    (tmp_path / "benches" / "tracking.sp").write_text(text)
    with pytest.raises(sizing.SizingError, match="0 times"):
        sizing.front_deck(tmp_path, "tt")


def test_front_deck_refuses_a_missing_deck(tmp_path):
    with pytest.raises(sizing.SizingError, match="cannot read"):
        sizing.front_deck(tmp_path, "tt")


def test_power_deck_holds_the_port_amplitude_by_hand():
    # 10 dB below a top of -2.6 dBm is -12.6 dBm, and E = sqrt(400 P) = 0.148262 V
    deck = sizing.power_deck(PROJECT, "tt", 2, 5, -10.0, -2.6)
    by_hand = math.sqrt(400 * 10 ** ((-12.6 - 30) / 10))
    print(f"amplitude by hand {by_hand:.6f} V")
    assert f"{by_hand:.6f}" == "0.148262"
    assert f"0, {by_hand:.9g}, 3e-07, {by_hand:.9g}" in deck.text
    assert "echo hold_stop5 = 3e-07" in deck.text
    assert "echo hold_offset_db5 = -10" in deck.text
    assert "vdd_current_code2_hold5" in deck.expect
    assert "vtrim1 trim1 0 1.2" in deck.text and "vtrim0 trim0 0 0" in deck.text


@pytest.mark.parametrize("errors, worst", [((25.0, 26.4, 27.4), 27.4), ((27.4, 26.4, 25.0), 27.4)])
def test_worst_error_takes_the_largest_in_either_order(errors, worst):
    evaluation = sizing.Evaluation(tuple(result(corner, 0, error) for corner, error in zip("abc", errors)), (1.0,))
    assert evaluation.worst_error_mv == worst


def test_worst_error_has_no_value_where_a_corner_has_none():
    evaluation = sizing.Evaluation((result("tt", 2, 25.0), result("ss", 4, None)), (1.0,))
    assert evaluation.worst_error_mv is None


@pytest.mark.parametrize("voltages, worst, at", [((0.540, 0.770), 3e-3, 0.0), ((0.545, 0.767), 5e-3, -20.0)])
def test_agreement_takes_the_largest_vgb_difference_in_either_order(tmp_path, voltages, worst, at):
    bench = write_bench(tmp_path / "tt", 2, [-20.0, 0.0], [0.540, 0.767], 24.0)
    found = sizing.agreement(result("tt", 2, 25.0, tuple(hold(o, v) for o, v in zip((-20.0, 0.0), voltages))), bench)
    print(found)
    assert found.worst_vgb == pytest.approx(worst)
    assert found.worst_offset_db == at
    assert found.error_difference_mv == pytest.approx(1.0)


def test_agreement_takes_the_last_hold_of_a_power(tmp_path):
    bench = write_bench(tmp_path / "tt", 2, [-10.0, 0.0, -10.0], [0.500, 0.767, 0.550], 24.0)
    found = sizing.agreement(result("tt", 2, 24.0, (hold(-10.0, 0.550), hold(0.0, 0.767))), bench)
    assert found.worst_vgb == pytest.approx(0.0)


@pytest.mark.parametrize("apart, matches", [(0.9e-3, True), (1.1e-3, False)])
def test_agreement_matches_powers_within_their_agreement(tmp_path, apart, matches):
    bench = write_bench(tmp_path / "tt", 2, [-8.1852, 0.0], [0.56, 0.76], 24.0)
    ours = result("tt", 2, 24.0, (hold(-8.1852 + apart, 0.56), hold(0.0, 0.76)))
    if matches:
        assert sizing.agreement(ours, bench).worst_vgb == pytest.approx(0.0)
    else:
        with pytest.raises(sizing.SizingError, match="0 powers"):
            sizing.agreement(ours, bench)


def test_agreement_refuses_another_code(tmp_path):
    bench = write_bench(tmp_path / "ss", 5, [0.0, -20.0], [0.79, 0.58], 26.0)
    with pytest.raises(sizing.SizingError, match="code 5 and the evaluator code 4"):
        sizing.agreement(result("ss", 4, 26.0, (hold(0.0, 0.79),)), bench)


def test_agreement_refuses_a_missing_hold_voltage(tmp_path):
    bench = write_bench(tmp_path / "tt", 2, [-20.0, 0.0], [0.54], 24.0)
    with pytest.raises(sizing.SizingError, match="no vgb_hold2"):
        sizing.agreement(result("tt", 2, 24.0, (hold(-20.0, 0.54),)), bench)


def test_agreement_refuses_a_missing_post_log(tmp_path):
    bench = write_bench(tmp_path / "tt", 2, [-20.0, 0.0], [0.54, 0.76], 24.0)
    (bench / "post.log").unlink()
    with pytest.raises(post.PostError, match="cannot read"):
        sizing.agreement(result("tt", 2, 24.0, (hold(-20.0, 0.54),)), bench)


def test_agreement_has_no_error_difference_where_the_bench_has_none(tmp_path):
    bench = write_bench(tmp_path / "tt", 2, [-20.0, 0.0], [0.54, 0.76], None)
    found = sizing.agreement(result("tt", 2, 24.0, (hold(-20.0, 0.54), hold(0.0, 0.76))), bench)
    assert found.error_difference_mv is None


def test_report_names_every_corner_and_the_cost():
    holds = (hold(-20.0, 0.54), hold(0.0, 0.76), hold(6.0, 0.77))
    evaluation = sizing.Evaluation((result("tt", 2, 25.0, holds), result("ss", 4, None, holds)), (10.0, 30.5))
    text = sizing.report(evaluation)
    print(text)
    assert "| tt | 2.00 | 2 | 2 | 25.00 |" in text
    assert "| ss | 4.00 | 4 | 4 | none |" in text
    assert "above the range" in text
    assert "2 ngspice runs took 40.5 core-seconds, the longest 30.5 s." in text


# Search on a cheap function


def bowl(target_a: float, target_b: float, calls: list[dict[str, float]] | None = None):
    """A measure whose objective is least at the two target sizes, with b in um as a figure"""

    def measure(sizes):
        if calls is not None:
            calls.append(sizes)
        objective = math.log10(sizes["a"] / target_a) ** 2 + math.log10(sizes["b"] / target_b) ** 2
        return objective, {"b_um": sizes["b"] * 1e6}, ""

    return measure


VARIABLES = (
    sizing.Variable("a", "xschem/x.sch", (("R1", "l"),), 1e-6, 1e-4),
    sizing.Variable("b", "xschem/x.sch", (("R2", "l"),), 1e-6, 1e-4),
)
START = {"a": 3e-6, "b": 5e-5}
COUNT = 80


def quiet(message: str) -> None:
    """Keep a search's progress lines out of the test's output"""


def test_search_finds_the_least_point_within_its_count():
    calls: list[dict[str, float]] = []
    found = sizing.Search(VARIABLES, (), bowl(1e-5, 3e-5, calls), COUNT, 7, print).run(START)
    print(f"found {found.sizes} after {len(calls)} evaluations")
    assert len(calls) <= COUNT
    assert found.sizes["a"] == pytest.approx(1e-5, rel=0.02)
    assert found.sizes["b"] == pytest.approx(3e-5, rel=0.02)


def test_search_holds_a_limit_at_its_bound():
    limit = sizing.Limit("b_um", 20.0, most=True)
    found = sizing.Search(VARIABLES, (limit,), bowl(1e-5, 3e-5), COUNT, 7, quiet).run(START)
    print(f"found {found.sizes}, b margin {found.margins['b_um']:+.5f}")
    assert found.feasible
    assert found.sizes["b"] == pytest.approx(2e-5, rel=0.02)
    assert found.sizes["b"] <= 2e-5


def test_search_gives_the_same_answer_twice_with_one_seed():
    first = sizing.Search(VARIABLES, (), bowl(1e-5, 3e-5), 30, 11, quiet).run(START)
    second = sizing.Search(VARIABLES, (), bowl(1e-5, 3e-5), 30, 11, quiet).run(START)
    assert first.sizes == second.sizes and first.count == second.count


def test_search_stops_at_its_count():
    calls: list[dict[str, float]] = []
    search = sizing.Search(VARIABLES, (), bowl(1e-5, 3e-5, calls), 5, 7, quiet)
    search.run(START)
    assert len(calls) == 5 and len(search.points) == 5


@pytest.mark.parametrize("value, feasible", [(19.99, True), (20.01, False)])
def test_a_figure_just_past_its_limit_marks_the_point_infeasible(value, feasible):
    search = sizing.Search(VARIABLES, (sizing.Limit("b_um", 20.0, most=True),), lambda sizes: (1.0, {"b_um": value}, ""),
                           1, 7, quiet)
    point = search.evaluate([0.5, 0.5])
    assert point.feasible is feasible


@pytest.mark.parametrize("value, feasible", [(2.01, True), (1.99, False)])
def test_a_lower_limit_marks_the_point_infeasible_just_below_it(value, feasible):
    limit = sizing.Limit("step_mv", 2.0, most=False)
    assert (limit.margin(value) >= 0) is feasible


@pytest.mark.parametrize("value", [None, math.nan])
def test_a_figure_without_a_value_marks_the_point_infeasible(value):
    assert sizing.Limit("residue_mv", 3.0, most=True).margin(value) == -math.inf


@pytest.mark.parametrize("margins, binding", [({"x": 0.2, "y": -0.1}, "y"), ({"x": -0.1, "y": 0.2}, "x")])
def test_binding_limit_is_the_least_margin_in_either_order(margins, binding):
    assert sizing.Point(1, {}, 1.0, margins, "").binding == binding


def test_a_measure_that_fails_gives_an_infeasible_point_and_the_search_goes_on():
    def measure(sizes):
        if sizes["a"] > 2e-5:
            raise sizing.SizingError("a probe did not settle")
        return bowl(1e-5, 3e-5)(sizes)

    search = sizing.Search(VARIABLES, (), measure, 20, 7, quiet)
    found = search.run({"a": 1.5e-5, "b": 3e-5})
    failed = [point for point in search.points if not point.feasible]
    print(f"{len(failed)} failed points, found {found.sizes}")
    assert all("did not settle" in point.note for point in failed)
    assert found.feasible


def test_a_search_without_a_feasible_point_fails():
    limit = sizing.Limit("b_um", 0.5, most=True)
    with pytest.raises(sizing.SizingError, match="no point of 12 met every limit"):
        sizing.Search(VARIABLES, (limit,), bowl(1e-5, 3e-5), 12, 7, quiet).run(START)


def test_a_start_outside_the_bounds_fails():
    with pytest.raises(sizing.SizingError, match="outside its bounds"):
        sizing.Search(VARIABLES, (), bowl(1e-5, 3e-5), 12, 7, quiet).run({"a": 2e-4, "b": 3e-5})


@pytest.mark.parametrize("lower, upper", [(0.0, 1e-6), (2e-6, 1e-6), (1e-6, 1e-6)])
def test_a_variable_refuses_bounds_out_of_order(lower, upper):
    with pytest.raises(sizing.SizingError, match="not 0 < lower < upper"):
        sizing.Variable("a", "xschem/x.sch", (("R1", "l"),), lower, upper)


def test_a_variable_places_its_sizes_on_a_log_scale():
    variable = VARIABLES[0]
    assert variable.position(1e-5) == pytest.approx(0.5)
    assert variable.size(0.5) == pytest.approx(1e-5)
    assert variable.size(1.2) == pytest.approx(1e-4) and variable.size(-0.1) == pytest.approx(1e-6)


# The block's search


def test_start_sizes_read_every_variable_from_the_schematics():
    sizes = sizing.start_sizes(PROJECT, sizing.BLOCK_VARIABLES)
    print({name: f"{size * 1e6:.3f} um" for name, size in sizes.items()})
    assert sizes["detector_width"] == pytest.approx(8.11e-6)
    assert sizes["trim_base"] == pytest.approx(1186.643e-6)
    for variable in sizing.BLOCK_VARIABLES:
        assert 0 <= variable.position(sizes[variable.name]) <= 1, variable.name


def test_start_sizes_refuse_instances_of_one_variable_that_differ(tmp_path):
    (tmp_path / "xschem").mkdir()
    text = (PROJECT / "tests" / "cases" / "block_schematic_23c0154.sch").read_text()
    (tmp_path / "xschem" / "adaptive_bias_driver.sch").write_text(
        text.replace("name=RS1R w=0.5e-6 l=22.808e-6", "name=RS1R w=0.5e-6 l=12.000e-6")
    )
    variable = next(variable for variable in sizing.BLOCK_VARIABLES if variable.name == "detector_degeneration")
    with pytest.raises(sizing.SizingError, match="detector_degeneration has the sizes"):
        sizing.start_sizes(tmp_path, [variable])


def test_block_problem_writes_sizes_into_its_work_copy_and_netlists(tmp_path):
    for name in ("xschem", "cells", "benches"):
        shutil.copytree(PROJECT / name, tmp_path / name)
    shutil.copyfile(PROJECT / "Makefile", tmp_path / "Makefile")
    problem = sizing.BlockProblem(tmp_path, sizing.BLOCK_VARIABLES)
    problem.prepare()
    sizes = sizing.start_sizes(tmp_path, sizing.BLOCK_VARIABLES)
    sizes["detector_load"] = 100.5e-6
    sizes["detector_width"] = 12e-6
    problem.build(sizes)
    block = (problem.work / "cells" / "adaptive_bias_driver.spice").read_text()
    detector = (problem.work / "cells" / "detector_core.spice").read_text()
    assert "XR1 " in block and "l=100.500e-6" in block
    assert detector.count("w=12.000u") == 6
    assert (tmp_path / "cells" / "adaptive_bias_driver.spice").read_text() == (
        PROJECT / "cells" / "adaptive_bias_driver.spice"
    ).read_text()


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_figures_take_the_worst_corner_in_either_order(order):
    first = result("tt", 2, 25.0)
    second = sizing.CornerResult(
        "ss", 4.0, (4,), post.Figures(4, 26.0, 0.95, 0.45, 2.5, None, 90.0, 1.40, 20.0), (), 0.5e-3, first.die,
        (0.570, 0.5725, 0.575),
    )
    first = sizing.CornerResult(
        "tt", 2.0, (2,), first.figures, (), 1e-3, first.die, (0.530, 0.533, 0.536)
    )
    corners = (first, second)
    evaluation = sizing.Evaluation(tuple(corners[index] for index in order), (1.0,), 140.0)
    worst = sizing.worst_figures(evaluation)
    print(worst)
    assert worst["gain_deviation_db"] == 0.95 and worst["current_ratio"] == 0.45
    assert worst["residue_mv"] == 2.5 and worst["stress_v"] == 1.40
    assert worst["trim_step_mv"] == pytest.approx(2.5) and worst["least_rise_mv"] == pytest.approx(0.5)
    assert worst["top_current_ua"] == 140.0


def test_evaluate_refuses_the_top_current_without_ff():
    with pytest.raises(sizing.SizingError, match="needs the corner ff"):
        sizing.evaluate(PROJECT, ("tt", "ss"), top_current=True)
