# Tests of the agreement sweep's comparison and verdict

import json
import math
import os
import shutil
import tomllib
from pathlib import Path

import pytest

from milliamp_sizer import cli, netlist, spec, sweep
from milliamp_sizer.sweep import SweepError

ROOT = Path(__file__).resolve().parents[1]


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


# Stamp of the inputs

@pytest.fixture
def quick_probes(monkeypatch):
    """Answer the Hdl21 venv and ngspice probes at once, as a fixed install would."""
    monkeypatch.setattr(netlist, "hdl21_status", lambda python: ({"hdl21": "7.0.0"}, ""))
    monkeypatch.setattr(sweep, "ngspice_version", lambda: "ngspice-45")


@pytest.fixture
def project(tmp_path, quick_probes):
    """Copy the package, the specification, its limits and the benches into a scratch project."""
    shutil.copytree(sweep.PACKAGE, tmp_path / "milliamp_sizer", ignore=shutil.ignore_patterns("__pycache__"))
    for relative in ("specs/ota_fc.toml", "signoff/ota_fc.limits.toml", "benches/loop.sp", "benches/noise.sp"):
        (tmp_path / relative).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / relative, tmp_path / relative)
    return tmp_path


def project_stamp(root):
    return sweep.stamp(sweep.inputs(root / "specs/ota_fc.toml", root, package=root / "milliamp_sizer"))


def flip_byte(path):
    """Change one byte of a file in place."""
    data = bytearray(path.read_bytes())
    data[len(data) // 2] ^= 0x01
    path.write_bytes(bytes(data))


def test_stamp_is_equal_while_nothing_changes(project):
    print("stamping an unchanged scratch project twice")
    assert project_stamp(project) == project_stamp(project)


@pytest.mark.parametrize("relative", ["milliamp_sizer/model.py", "milliamp_sizer/netlist/ota_fc.spice.j2",
                                      "specs/ota_fc.toml", "signoff/ota_fc.limits.toml", "benches/noise.sp"])
def test_stamp_changes_with_one_byte_of_an_input(project, relative):
    print(f"changing one byte of {relative}")
    before = project_stamp(project)
    flip_byte(project / relative)
    assert project_stamp(project) != before


def test_stamp_changes_with_the_spec_and_the_hdl21_venv(project, monkeypatch):
    print("setting the budget in the specification, then breaking the Hdl21 venv")
    before = project_stamp(project)
    path = project / "specs/ota_fc.toml"
    text = path.read_text()
    assert "current = 247.981e-6" in text
    path.write_text(text.replace("current = 247.981e-6", "current = 249e-6"))
    changed = project_stamp(project)
    assert changed != before
    monkeypatch.setattr(netlist, "hdl21_status", lambda python: (None, "No module named 'hdl21'"))
    assert project_stamp(project) != changed


def test_stamp_ignores_files_other_than_py_and_j2(project):
    print("adding a cache file to the package")
    before = project_stamp(project)
    (project / "milliamp_sizer/notes.txt").write_text("scratch\n")
    assert project_stamp(project) == before


def test_stamp_digests_the_limits_beside_the_specification(project, monkeypatch):
    print("stamping the scratch project from the repository's working folder")
    monkeypatch.chdir(ROOT)
    limits = project / "signoff/ota_fc.limits.toml"
    assert sweep.limits_path(project / "specs/ota_fc.toml").resolve() == limits.resolve()
    parts = sweep.inputs(project / "specs/ota_fc.toml", project, package=project / "milliamp_sizer")
    assert parts["limits"] == sweep.file_digest(limits)


# A point written to its own folder

def test_point_folder_reaches_the_specification_s_limits(tmp_path):
    case = ROOT / "tests" / "cases" / "spec_vicm09" / "ota_fc_lvt.toml"
    folder = tmp_path / "runs" / "p0"
    print(f"sizing and netlisting {case.name} in {folder}")
    data = spec.with_settings(spec.read_data(case), {"budget.current": 220e-6})
    parsed, design, spice = sweep.size_and_netlist(data, folder, path="jinja2")
    written = tomllib.loads((folder / "ota_fc.toml").read_text())["limits"]
    assert written == os.path.relpath(case.parent / "limits.toml", folder)
    assert parsed.limits.resolve() == (case.parent / "limits.toml").resolve()
    assert spec.recorded(folder / "sizing.json").path == folder / "ota_fc.toml"
    assert spice.is_file() and design["rows"]["supply_current"]["worst"] < 240


# Reading a stored result back

class FakeSimulation:
    """Stand in for the sizing and ngspice runs of a point, and count the points it runs."""

    def __init__(self, failing=False):
        self.calls = 0
        self.failing = failing

    def __call__(self, name, settings, default, root, folder):
        self.calls += 1
        figures = {figure: (1.0, 1.0) for figure in sweep.FIGURES}

        # Miss the noise on the ten points at the least budget, which leaves it 20 of 30
        if self.failing and settings["budget.current"] == sweep.BUDGETS[0]:
            figures["noise"] = (1.4, 1.0)
        return figures


@pytest.fixture
def sweep_in(tmp_path, monkeypatch, quick_probes):
    """Run msizer sweep from the project root into a scratch folder, with a fake simulation."""
    monkeypatch.chdir(ROOT)
    out = tmp_path / "sweep"

    def run_sweep(*extra, simulation=None):
        simulation = simulation or FakeSimulation()
        monkeypatch.setattr(sweep, "run_point", simulation)
        code = cli.main(["sweep", "--out", str(out), "--jobs", "2", *extra])
        return code, simulation.calls

    return out, run_sweep


def test_a_stored_pass_is_read_back_without_simulating(sweep_in, capsys):
    print("running the sweep, then running it again with nothing changed")
    out, run_sweep = sweep_in
    assert run_sweep() == (0, 30)
    first = capsys.readouterr().out
    assert run_sweep() == (0, 0)
    second = capsys.readouterr().out
    assert f"msizer sweep: inputs unchanged since {out / 'sweep.json'}; reading its result" in second

    # Print the same summary and verdict as the whole run
    summary = [line for line in first.splitlines() if line.startswith("  ")]
    assert len(summary) == len(sweep.FIGURES)
    assert summary == [line for line in second.splitlines() if line.startswith("  ")]
    assert (out / "sweep.md").is_file()


def test_a_stored_failure_still_fails(sweep_in, capsys):
    print("running a failing sweep, then reading it back")
    out, run_sweep = sweep_in
    assert run_sweep(simulation=FakeSimulation(failing=True)) == (1, 30)
    assert "msizer sweep: agreement failed" in capsys.readouterr().out
    assert run_sweep() == (1, 0)
    printed = capsys.readouterr().out
    assert "reading its result" in printed
    assert "msizer sweep: agreement failed: under 24 points within for noise" in printed


def test_a_stored_verdict_is_never_trusted(sweep_in, capsys):
    print("marking a stored failure as passed and reading it back")
    out, run_sweep = sweep_in
    assert run_sweep(simulation=FakeSimulation(failing=True))[0] == 1
    path = out / "sweep.json"
    data = json.loads(path.read_text())
    data["summary"]["passed"] = True
    path.write_text(json.dumps(data))
    assert run_sweep() == (1, 0)
    assert "msizer sweep: agreement failed" in capsys.readouterr().out


def garble(data, path):
    path.write_text('{"stamp": "')


def drop_stamp(data, path):
    del data["stamp"]
    path.write_text(json.dumps(data))


def change_stamp(data, path):
    data["stamp"] = "0" * 64
    path.write_text(json.dumps(data))


def drop_point(data, path):
    data["rows"].pop()
    path.write_text(json.dumps(data))


@pytest.mark.parametrize("spoil", [garble, drop_stamp, change_stamp, drop_point], ids=lambda spoil: spoil.__name__)
def test_a_spoiled_result_runs_the_sweep_whole(sweep_in, capsys, spoil):
    print(f"spoiling the stored result: {spoil.__name__}")
    out, run_sweep = sweep_in
    assert run_sweep() == (0, 30)
    path = out / "sweep.json"
    spoil(json.loads(path.read_text()), path)
    assert run_sweep() == (0, 30)
    assert "running every point" in capsys.readouterr().out
    assert json.loads(path.read_text())["stamp"] == sweep.stamp(json.loads(path.read_text())["inputs"])


def test_a_changed_input_runs_the_sweep_whole(sweep_in, capsys, monkeypatch):
    print("changing the ngspice version between two runs")
    out, run_sweep = sweep_in
    assert run_sweep() == (0, 30)
    monkeypatch.setattr(sweep, "ngspice_version", lambda: "ngspice-46")
    assert run_sweep() == (0, 30)
    assert f"inputs changed since {out / 'sweep.json'} (ngspice)" in capsys.readouterr().out


def test_force_runs_the_sweep_whole(sweep_in, capsys):
    print("running the sweep, then again with --force")
    out, run_sweep = sweep_in
    assert run_sweep() == (0, 30)
    assert run_sweep("--force") == (0, 30)
    assert "--force asks for a whole run; running every point" in capsys.readouterr().out
