# Design-space search tests

import json
import math
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import pytest

from milliamp_sizer import cells, cli, explore, layout, netlist, op, sizing, spec
from milliamp_sizer.explore import ExploreError

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "ota_fc.toml"
VICM09 = ROOT / "tests" / "cases" / "spec_vicm09" / "ota_fc.toml"
CORNERS = ("tt", "ss_hot")
GOOD = {"gain_db": 62.0, "ugf": 25e6, "pm_deg": 70.0, "noise_100k": 20e-9, "supply": 300e-6, "swing": 1.1}


@pytest.fixture(scope="module")
def rows():
    return spec.read_spec(SPEC).rows


def predictions(**changes):
    """Return predictions at two corners under both resistor models, with changes as (corner, model): figures."""
    result = {corner: {name: dict(GOOD) for name in sizing.RESISTOR_MODELS} for corner in CORNERS}
    for where, figures in changes.items():
        corner, name = where.split("__")
        result[corner][name].update(figures)
    return result


def point(index, margins):
    worst = explore.score(margins)
    return {"index": index, "settings": {}, "margins": margins, "score": worst[0], "binding": [worst[1], worst[2]]}


# Margins and ranking

def test_margins_are_relative_to_each_limit(rows):
    margins = explore.relative_margins(predictions(ss_hot__silicon={"swing": 0.95, "gain_db": 61.2}), rows)

    # Take swing 50 mV short of 1 V as -5 percent, and 1.2 dB over 60 dB as +2 percent
    assert margins["output_swing"]["ss_hot"]["relative"] == pytest.approx(-0.05)
    assert margins["output_swing"]["ss_hot"]["model"] == "silicon"
    assert margins["dc_gain"]["ss_hot"]["relative"] == pytest.approx(0.02)
    assert margins["input_noise"]["tt"]["relative"] == pytest.approx(0.2)
    assert margins["supply_current"]["tt"]["relative"] == pytest.approx(0.25)
    worst = explore.score(margins)
    print(f"worst {worst}")
    assert worst[1:] == ("output_swing", "ss_hot")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_ranking_takes_the_larger_worst_margin_in_either_order(rows, order):
    weak = point(0, explore.relative_margins(predictions(tt__ngspice={"pm_deg": 66.0}), rows))
    strong = point(1, explore.relative_margins(predictions(ss_hot__ngspice={"noise_100k": 23e-9}), rows))
    failed = {"index": 2, "settings": {}, "error": "ugf at tt: no room"}
    points = [(weak, strong)[order[0]], failed, (weak, strong)[order[1]]]
    ranked = explore.rank(points)
    print(f"order {[entry['index'] for entry in ranked]}, scores {weak['score']:.4f} and {strong['score']:.4f}")
    assert [entry["index"] for entry in ranked] == [1, 0, 2]

    # Take the worse resistor model at a corner in either order
    for first, second in (("ngspice", "silicon"), ("silicon", "ngspice")):
        margins = explore.relative_margins(predictions(**{f"tt__{first}": {"ugf": 21e6},
                                                          f"tt__{second}": {"ugf": 22e6}}), rows)
        assert margins["ugf"]["tt"]["model"] == first


def test_point_just_past_a_limit_is_ranked_as_missing_it(rows):
    under = point(0, explore.relative_margins(predictions(ss_hot__silicon={"swing": 0.9995}), rows))
    over = point(1, explore.relative_margins(predictions(ss_hot__silicon={"swing": 1.0005}), rows))
    assert under["score"] < 0 < over["score"]
    assert [entry["index"] for entry in explore.rank([under, over])] == [1, 0]
    assert set(explore.unmet_rows([under], rows)) == {"output_swing"}
    assert explore.unmet_rows([under, over], rows) == {}

    # Keep the supply row's sense: 400.2 uA misses and 399.8 uA holds
    high = point(2, explore.relative_margins(predictions(tt__ngspice={"supply": 400.2e-6}), rows))
    low = point(3, explore.relative_margins(predictions(tt__ngspice={"supply": 399.8e-6}), rows))
    assert high["score"] < 0 < low["score"]


@pytest.mark.parametrize("figures", [{"swing": math.nan}, {"gain_db": math.inf}])
def test_figure_that_is_not_finite_fails(rows, figures):
    with pytest.raises(ExploreError, match="is"):
        explore.relative_margins(predictions(tt__ngspice=figures), rows)


def test_front_keeps_only_unbeaten_points(rows):
    wide = point(0, explore.relative_margins(predictions(ss_hot__ngspice={"swing": 1.02, "gain_db": 58.0}), rows))
    gainy = point(1, explore.relative_margins(predictions(ss_hot__ngspice={"swing": 0.95, "gain_db": 61.0}), rows))
    beaten = point(2, explore.relative_margins(predictions(ss_hot__ngspice={"swing": 0.94, "gain_db": 60.5}), rows))
    assert [entry["index"] for entry in explore.front([beaten, gainy, wide])] == [1, 0]


def test_simulated_margins_refuse_a_missing_bench_or_figure(rows):
    runs = {"loop": {"tt": {"gain_db": 61.0, "ugf_mhz": 25.0, "pm_deg": 70.0}},
            "noise": {"tt": {"vn_100k_nv": 20.0}}, "dc": {"tt": {"idd_ua": 300.0}}}
    with pytest.raises(ExploreError, match="swing bench did not run"):
        explore.simulated_margins(runs, rows)
    runs["swing"] = {"tt": {"swing_low_v": 0.3}}
    with pytest.raises(ExploreError, match="printed no swing_v"):
        explore.simulated_margins(runs, rows)
    runs["swing"] = {"tt": {"swing_v": 1.1}}
    margins = explore.simulated_margins(runs, rows)
    assert margins["output_swing"]["tt"]["relative"] == pytest.approx(0.1)


# The search

def test_count_bounds_the_search_and_the_seed_fixes_it():
    first = explore.search(SPEC, count=6, seed=3, jobs=2)
    second = explore.search(SPEC, count=6, seed=3, jobs=2)
    print(f"scores {[entry.get('score') for entry in first]}")
    assert sorted(entry["index"] for entry in first) == list(range(6))
    assert [entry["settings"] for entry in first] == [entry["settings"] for entry in second]
    assert len({json.dumps(entry["settings"], sort_keys=True) for entry in first}) == 6

    # Hold the base point, which the search sizes first, to the sizer's own prediction
    base = next(entry for entry in first if entry["index"] == 0)
    design = sizing.size(spec.read_spec(SPEC))
    assert base["margins"]["output_swing"]["ss_hot"]["value"] == pytest.approx(design["rows"]["output_swing"]["worst"],
                                                                               abs=1e-9)


@pytest.mark.parametrize("count", [0, -2, 1.5, True])
def test_count_that_is_not_a_positive_whole_number_fails(count):
    with pytest.raises(ExploreError, match="count"):
        explore.search(SPEC, count=count)


def test_garbled_spec_fails(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("limits = [\n")
    with pytest.raises(ExploreError, match="cannot be read"):
        explore.search(garbled, count=2)


def test_budget_that_meets_no_row_names_the_row_and_corner(tmp_path):
    command = [sys.executable, "-m", "milliamp_sizer.cli", "explore", str(SPEC), "--count", "6", "--jobs", "2",
               "--budget-min", "40e-6", "--budget-max", "45e-6", "--out", str(tmp_path)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    print(result.stdout + result.stderr)
    assert result.returncode == 1
    assert result.stderr.startswith("msizer: error: ")
    assert re.search(r"ugf at ss_(hot|cold): no point of the search meets it; the best, point \d+, reads [\d.]+ MHz",
                     result.stderr)
    assert (tmp_path / "ranked.md").is_file()


# A search whose own point cannot be sized

def test_search_keeps_an_own_point_that_cannot_be_sized_and_searches_on(capsys):
    print("searching 64 points from the standard input pair at vicm 0.9 V")
    start = time.monotonic()
    points = explore.search(VICM09, count=64, seed=1, jobs=2)
    printed = capsys.readouterr().out
    sized = [point for point in points if not point.get("error")]
    print(f"{len(sized)} of {len(points)} points sized in {time.monotonic() - start:.1f} s")
    assert ("the largest budget is the supply_current limit of 400.0 uA, because the specification's own point "
            "cannot be sized (headroom at tt: the tail has -0.035 V across it)") in printed

    # Keep the own point with its reason, and find sized points with the low-threshold input pair
    own = next(point for point in points if point["index"] == 0)
    assert own["settings"]["roles.input.device"] == "pfet_01v8"
    assert own["error"] == "headroom at tt: the tail has -0.035 V across it"
    assert sized and all(point["settings"]["roles.input.device"] == "pfet_01v8_lvt" for point in sized)

    # Pass the rows, or name every row that no point meets
    rows = spec.read_spec(VICM09).rows
    unmet = explore.unmet_rows(points, rows)
    print(f"rows that no point meets: {', '.join(unmet) or 'none'}")
    if unmet:
        with pytest.raises(ExploreError) as error:
            explore.check_rows(points, rows)
        assert all(f"{name} at tt: no point of the search meets it" in str(error.value) for name in unmet)
    else:
        explore.check_rows(points, rows)


def test_search_that_sizes_no_point_names_every_binding_row(tmp_path, capsys):
    # Leave the bias's 12.5 uA more than every budget, so that no point sizes
    print("searching 6 points at budgets of 10 to 12 uA")
    code = cli.main(["explore", str(VICM09), "--count", "6", "--jobs", "2", "--budget-min", "10e-6",
                     "--budget-max", "12e-6", "--out", str(tmp_path)])
    error = capsys.readouterr().err
    print(error.strip())
    assert code == 1
    assert error.startswith("msizer: error: none of the 6 points could be sized, so no point meets dc_gain, ugf, "
                            "phase_margin, input_noise, supply_current, output_swing; the first reason: ")
    assert "the bias takes 12.5 uA of the" in error
    assert (tmp_path / "ranked.md").is_file()


# Replica bias

@pytest.fixture(scope="module")
def replica(tmp_path_factory):
    folder = tmp_path_factory.mktemp("replica")
    data = spec.with_settings(tomllib.loads(SPEC.read_text()), {"topology.cascode_bias": "replica"}, add=True)
    parsed = spec.parse_spec(data, SPEC)
    design = sizing.size(parsed)
    sizing_path = sizing.write_sizing(design, folder, SPEC)
    netlists = {}
    for path in ("hdl21", "jinja2"):
        print(f"writing the replica sizing through the {path} path")
        netlists[path] = folder / path / "ota_fc.spice"
        netlist.write_netlist(sizing_path, netlists[path], path=path)
    return parsed, design, netlists, folder


def test_replica_stacks_reach_both_netlist_paths(replica):
    _, design, netlists, _ = replica
    texts = {path: netlist.spice.comparable(netlist.spice.read(file.read_text())) for path, file in netlists.items()}
    assert texts["hdl21"] == texts["jinja2"]
    instances = texts["jinja2"]["ota_fc_bias"][1]
    assert instances["xmb8_0"][0] == ("vbn2", "vbn2", "rn", "vss")
    assert instances["xmb11_0"][0] == ("rn", "vbn2", "vss", "vss")
    assert instances["xmb10_0"][0] == ("vbp2", "vbp2", "rp", "vdd")
    assert instances["xmb12_0"][0] == ("rp", "vbp2", "vdd", "vdd")
    assert design["devices"]["MB11"]["model"] == design["devices"]["M4"]["model"]
    assert design["devices"]["MB12"]["model"] == design["devices"]["M10"]["model"]

    # Draw the bias cell with both stacks
    drawing = layout.build(cells.build("ota_fc_bias", design))
    print(f"ota_fc_bias with replica stacks: {drawing.fingers} fingers, {drawing.area_um2:.0f} um2")
    assert drawing.fingers == sum(design["devices"][name]["fingers"] for name in cells.devices_of("ota_fc_bias", design))

    # Keep every finger of both stacks in the model bin that the tables hold
    for name in ("MB8", "MB10", "MB11", "MB12"):
        device = design["devices"][name]
        print(f"{name}: {device['fingers']} x {device['w_um'] / device['fingers']:.2f}/{device['l_um']:g} um at "
              f"{device['current'] * 1e6:.2f} uA")
        assert 5.0 <= device["w_um"] / device["fingers"] <= 7.0, name


@pytest.mark.parametrize("corner_name", ["tt", "ss_hot"])
def test_replica_bias_tracks_the_hand_model_in_simulation(replica, corner_name):
    parsed, design, netlists, folder = replica
    corner = next(entry for entry in parsed.corners if entry.name == corner_name)
    point = op.run_corner(netlists["hdl21"], corner, design["devices"], folder / f"op-{corner_name}")
    predicted = design["predictions"][corner_name]["ngspice"]
    fold = point["nodes"]["f2"]
    source = corner.vdd - point["nodes"]["s2"]
    print(f"{corner_name}: folding node {fold:.4f} V against {predicted['fold_node']:.4f} V, source node "
          f"{source:.4f} V against {predicted['source_vsd']:.4f} V, VBN2 {point['nodes']['vbn2']:.4f} V against "
          f"{predicted['vbn2']:.4f} V")

    # Hold each node within 10 mV, which a factor of 2 in the margin or a swapped leg would break
    assert fold == pytest.approx(predicted["fold_node"], abs=0.010)
    assert source == pytest.approx(predicted["source_vsd"], abs=0.010)
    assert point["nodes"]["vbn2"] == pytest.approx(predicted["vbn2"], abs=0.010)
    assert point["nodes"]["vbp2"] == pytest.approx(predicted["vbp2"], abs=0.010)
    assert op.region(point["devices"]["MB11"]) == "linear"
    assert op.region(point["devices"]["M4"]) == "saturation"


# Candidates

def test_choose_takes_each_structure_before_repeating_one():
    def entry(index, sink_length):
        settings = {f"roles.{role}.device": "nfet_01v8" for role in spec.ROLES}
        settings |= {f"roles.{role}.l_um": 1.0 for role in spec.ROLES}
        settings["roles.sink.l_um"] = sink_length
        settings["topology.cascode_bias"] = "diode"
        return {"index": index, "settings": settings, "score": -0.01 * index}
    ranked = [entry(0, 3.0), entry(1, 3.0), entry(2, 4.0), entry(3, 3.0)]
    assert [point["index"] for point in explore.choose(ranked, 2, front_count=0)] == [0, 2]
    assert [point["index"] for point in explore.choose(ranked, 3, front_count=0)] == [0, 2, 1]


def test_choose_takes_the_widest_front_point_that_holds_every_other_row(rows):
    settings = {f"roles.{role}.{field}": value for role in spec.ROLES
                for field, value in (("device", "nfet_01v8"), ("l_um", 1.0))} | {"topology.cascode_bias": "diode"}

    def entry(index, **figures):
        made = point(index, explore.relative_margins(predictions(ss_hot__ngspice=figures), rows))
        made["settings"] = settings
        return made

    # Rank the balanced point first; the front's widest point that holds gain still comes first
    balanced = entry(0, swing=0.97, gain_db=59.0)
    holding = entry(1, swing=0.93, gain_db=60.2)
    narrow = entry(2, swing=0.90, gain_db=60.5)
    ranked = explore.rank([narrow, holding, balanced])
    assert [entry["index"] for entry in ranked] == [0, 1, 2]
    assert [entry["index"] for entry in explore.held_front(ranked)] == [1, 2]
    assert [entry["index"] for entry in explore.choose(ranked, 2, front_count=1)] == [1, 0]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_best_simulated_candidate_misses_fewest_rows_in_either_order(rows, order):
    def candidate(name, **figures):
        runs = {"loop": {"tt": {"gain_db": 61.0, "ugf_mhz": 25.0, "pm_deg": 70.0}},
                "noise": {"tt": {"vn_100k_nv": 20.0}}, "dc": {"tt": {"idd_ua": 300.0}}, "swing": {"tt": {"swing_v": 1.1}}}
        for key, value in figures.items():
            bench = next(bench for bench, by_corner in runs.items() if key in by_corner["tt"])
            runs[bench]["tt"][key] = value
        simulated = explore.simulated_margins(runs, rows)
        return {"name": name, "simulated": simulated, "score": explore.score(simulated)}

    # Prefer one row missed by 4 percent to two rows missed by 0.2 and 3 percent
    one = candidate("one", swing_v=0.96)
    two = candidate("two", swing_v=0.97, gain_db=59.9)
    pair = (one, two)
    assert [entry["name"] for entry in explore.simulated_order([pair[order[0]], pair[order[1]]])] == ["one", "two"]
