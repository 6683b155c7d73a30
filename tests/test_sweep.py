# Tests of the agreement sweep's comparison and verdict

import math

import pytest

from milliamp_sizer import sweep
from milliamp_sizer.sweep import SweepError


def rows_with(within_count, total=30, figure="noise", fraction=0.3):
    """Return rows that agree on every figure except figure, which agrees on within_count points."""
    rows = []
    for index in range(total):
        figures = {name: (1.0, 1.0) for name in sweep.FIGURES}
        if index >= within_count:
            figures[figure] = (1.0 + fraction, 1.0)
        rows.append({"name": f"p{index}", "figures": figures})
    return rows


# Single comparisons

@pytest.mark.parametrize("predicted, expected", [(1.2499, True), (1.2501, False), (0.7501, True), (0.7499, False)])
def test_within_just_inside_and_past_the_tolerance(predicted, expected):
    print(f"predicted {predicted} against a simulated 1.0")
    assert sweep.within(predicted, 1.0) is expected


def test_difference_is_relative_to_the_simulation():
    # Take the simulation as the reference, so that the two orders differ
    assert sweep.difference(1.25, 1.0) == pytest.approx(0.25)
    assert sweep.difference(1.0, 1.25) == pytest.approx(-0.2)
    assert sweep.difference(-9.0, -10.0) == pytest.approx(0.1)


@pytest.mark.parametrize("predicted, simulated", [(float("nan"), 1.0), (1.0, float("inf")), (1.0, None),
                                                  ("1.0", 1.0), (1.0, 0.0), (True, 1.0)])
def test_garbled_values_are_refused(predicted, simulated):
    with pytest.raises(SweepError):
        sweep.difference(predicted, simulated)


# Verdict

def test_twenty_four_points_pass_and_twenty_three_fail():
    print("judging 24 and then 23 agreeing points of 30")
    passed = sweep.judge(rows_with(24))
    assert passed["passed"] and passed["figures"]["noise"]["within"] == 24
    failed = sweep.judge(rows_with(23))
    assert not failed["passed"] and failed["figures"]["noise"]["within"] == 23
    assert len(failed["figures"]["noise"]["misses"]) == 7


def test_every_figure_needs_its_own_count():
    rows = rows_with(30)
    for row in rows[:7]:
        row["figures"]["ugf"] = (2.0, 1.0)
    summary = sweep.judge(rows)
    assert summary["figures"]["noise"]["within"] == 30
    assert summary["figures"]["ugf"]["within"] == 23
    assert not summary["passed"]


@pytest.mark.parametrize("order", [(1.4, 1.9), (1.9, 1.4)])
def test_worst_miss_is_the_largest_in_either_order(order):
    rows = rows_with(30)
    rows[3]["figures"]["gm1"] = (order[0], 1.0)
    rows[8]["figures"]["gm1"] = (order[1], 1.0)
    entry = sweep.judge(rows)["figures"]["gm1"]
    worst = entry["worst"]
    print(f"worst miss {worst}")
    assert worst[0] == ("p8" if order[1] > order[0] else "p3")
    assert worst[3] == pytest.approx(0.9)
    assert entry["largest"] == worst


@pytest.mark.parametrize("order", [(1.1, 0.85), (0.85, 1.1)])
def test_largest_difference_is_kept_when_nothing_misses(order):
    rows = rows_with(30)
    rows[4]["figures"]["noise"] = (order[0], 1.0)
    rows[9]["figures"]["noise"] = (order[1], 1.0)
    entry = sweep.judge(rows)["figures"]["noise"]
    assert entry["worst"] is None and entry["within"] == 30
    assert entry["largest"][0] == ("p4" if order[0] == 0.85 else "p9")
    assert entry["largest"][3] == pytest.approx(-0.15)


def test_a_larger_miss_below_the_simulation_is_the_worst():
    rows = rows_with(30)
    rows[1]["figures"]["excess_phase"] = (13.0, 10.0)
    rows[2]["figures"]["excess_phase"] = (5.0, 10.0)
    worst = sweep.judge(rows)["figures"]["excess_phase"]["worst"]
    assert worst[0] == "p2" and worst[3] == pytest.approx(-0.5)


def test_a_failed_point_fails_the_sweep_and_never_agrees():
    print("judging 30 agreeing points with one whose simulation failed")
    rows = rows_with(30)
    rows[5] = {"name": "p5", "error": "SimError: loop at tt printed no figure"}
    summary = sweep.judge(rows)
    assert not summary["passed"]
    assert summary["figures"]["noise"]["within"] == 29
    assert summary["broken"] == [("p5", "SimError: loop at tt printed no figure")]


@pytest.mark.parametrize("figures", [{"gm1": (1.0, 1.0)}, {name: (1.0, math.nan) for name in sweep.FIGURES},
                                     {name: "garbled" for name in sweep.FIGURES}])
def test_a_missing_or_garbled_figure_fails_the_sweep(figures):
    rows = rows_with(30)
    rows[0]["figures"] = figures
    summary = sweep.judge(rows)
    assert not summary["passed"]
    assert summary["broken"], "a figure that cannot be compared must be listed"


# Grid and report

def test_grid_spans_the_fold_ratios_and_budgets():
    points = sweep.grid()
    names = [name for name, _ in points]
    assert len(points) == 30 and len(set(names)) == 30
    folds = sorted({settings["topology.fold_ratio"] for _, settings in points})
    assert folds[0] == 1.2 and folds[-1] == 3.0
    assert len({settings["budget.current"] for _, settings in points}) == 3
    assert len({settings["load.capacitance"] for _, settings in points}) == 2


def test_report_lists_every_point_and_every_miss():
    rows = rows_with(24)
    rows[29] = {"name": "p29", "error": "SizingError: no room"}
    text = sweep.markdown(rows, sweep.judge(rows))
    for index in range(29):
        assert f"| p{index} |" in text
    assert "| p29 | failed" in text
    assert text.count("- noise at p") == 5
    assert "p29 could not be compared" in text
    assert text.rstrip().endswith("The sweep failed.")
