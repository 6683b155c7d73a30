# Guard-ring check tests

import os
import subprocess
from pathlib import Path

import pytest

from guard_ring_cases import (
    BETWEEN_NMOS_RINGS_X,
    BEYOND_NMOS_RINGS_X,
    INNER_NTAP_OUTER,
    INNER_NWELL_BOX,
    INNER_PTAP_OUTER,
    NESTED_NMOS_OUTER,
    NMOS_ABUT_X,
    NMOS_BESIDE_X,
    NMOS_PAIR_X,
    NMOS_RING_OUTER,
    NMOS_X,
    NWELL_BOX,
    OUTER_GATE_X,
    OUTER_NTAP_OUTER,
    OUTER_NWELL_BOX,
    OUTER_NWELL_HOLE,
    OUTER_PTAP_OUTER,
    OUTSIDE_NMOS_RING_X,
    OUTSIDE_NTAP_X,
    PAIR_X,
    PTAP_OUTER,
    REGION_X,
    SHARED_PTAP_OUTER,
    SPLIT_GATE_X,
    SPLIT_NTAP_OUTERS,
    WIDE_NWELL_BOX,
    WIDE_PTAP_OUTER,
    Cell,
    MixedCase,
    NmosCase,
    PairCase,
    Ring,
    Well,
    gate_box,
    pmos_region,
    shifted,
    shown_box,
    write_cell,
    write_mim,
    write_mixed,
    write_nmos,
    write_pair,
    write_two_tops,
)

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "check_guard_ring.py"

PASS, FAIL, ERROR = 0, 1, 2
GRID = 0.005


@pytest.fixture(scope="session")
def python_exe():
    exe = os.environ.get("PYTHON_EXE")
    if not exe:
        pytest.fail("PYTHON_EXE is not set: point it at the Python that has the klayout module")
    if not (os.path.isfile(exe) and os.access(exe, os.X_OK)):
        pytest.fail(f"PYTHON_EXE={exe} is not an executable file")
    return exe


@pytest.fixture
def check(python_exe):
    """Run the check on a GDS path; assert the exit code and result line."""

    def run(gds, expected, *args):
        result = subprocess.run(
            [python_exe, str(SCRIPT), str(gds), *args],
            capture_output=True,
            text=True,
            timeout=300,
        )
        lines = result.stdout.strip().splitlines()
        last = lines[-1] if lines else ""
        print(f"{Path(gds).name}: exit {result.returncode}, {last}")
        shown = f"exit {result.returncode}\nstdout:\n{result.stdout}\nstderr:\n{result.stderr}"
        assert result.returncode == expected, shown
        if expected == PASS:
            assert last == "GUARD RING PASS", shown
        else:
            assert last.startswith("GUARD RING FAIL: "), shown
        return last

    return run


def test_good_pair_passes(tmp_path, check):
    check(write_pair(tmp_path / "good.gds"), PASS)


def test_gap_in_ntap_ring_fails(tmp_path, check):
    last = check(write_pair(tmp_path / "g.gds", PairCase(ntap_gap=True)), FAIL)
    assert "n-tap ring not closed" in last


def test_gap_in_ptap_ring_fails(tmp_path, check):
    last = check(write_pair(tmp_path / "g.gds", PairCase(ptap_gap=True)), FAIL)
    assert "p-tap ring not closed" in last


def test_ntap_ring_without_contacts_fails(tmp_path, check):
    last = check(write_pair(tmp_path / "c.gds", PairCase(ntap_cuts=False)), FAIL)
    assert "n-tap ring" in last and "no licon1 contacts" in last


@pytest.mark.parametrize("ring", ["ntap", "ptap"])
@pytest.mark.parametrize("max_gap", [None, 0.5])
@pytest.mark.parametrize("past", [+GRID, -GRID], ids=["longer", "shorter"])
def test_contact_free_stretch_limit(tmp_path, check, ring, max_gap, past):
    gap = 1.0 if max_gap is None else max_gap
    case = PairCase(stretch=(ring, round(2 * gap + past, 3)))
    args = [] if max_gap is None else ["--max-gap-um", str(max_gap)]
    last = check(write_pair(tmp_path / "s.gds", case), FAIL if past > 0 else PASS, *args)
    if past > 0:
        assert "contact-free stretch" in last


def test_gate_outside_ntap_ring_fails(tmp_path, check):
    case = PairCase(gate_xs=PAIR_X + (OUTSIDE_NTAP_X,))
    last = check(write_pair(tmp_path / "o.gds", case), FAIL)
    assert "n-tap ring" in last and "1 PMOS gate(s)" in last


def test_missing_file_errors(tmp_path, check):
    last = check(tmp_path / "absent.gds", ERROR)
    assert "no such file" in last


def test_random_bytes_error(tmp_path, check):
    path = tmp_path / "random.gds"
    path.write_bytes(os.urandom(4096))
    check(path, ERROR)


def test_truncated_gds_errors(tmp_path, check):
    good = write_pair(tmp_path / "good.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(good[: len(good) // 2])
    check(path, ERROR)


def test_no_gates_errors(tmp_path, check):
    last = check(write_pair(tmp_path / "n.gds", PairCase(gate_xs=())), ERROR)
    assert "no PMOS gates" in last


def test_good_nmos_cell_passes(tmp_path, check):
    check(write_nmos(tmp_path / "good.gds"), PASS)


def test_gap_in_nmos_ring_fails(tmp_path, check):
    last = check(write_nmos(tmp_path / "g.gds", NmosCase(gap=True)), FAIL)
    assert "p-tap ring not closed" in last


def test_nmos_ring_without_contacts_fails(tmp_path, check):
    last = check(write_nmos(tmp_path / "c.gds", NmosCase(cuts=False)), FAIL)
    assert "p-tap ring" in last and "no licon1 contacts" in last


@pytest.mark.parametrize("max_gap", [None, 0.5])
@pytest.mark.parametrize("past", [+GRID, -GRID], ids=["longer", "shorter"])
def test_nmos_contact_free_stretch_limit(tmp_path, check, max_gap, past):
    gap = 1.0 if max_gap is None else max_gap
    case = NmosCase(stretch=round(2 * gap + past, 3))
    args = [] if max_gap is None else ["--max-gap-um", str(max_gap)]
    last = check(write_nmos(tmp_path / "s.gds", case), FAIL if past > 0 else PASS, *args)
    if past > 0:
        assert "contact-free stretch" in last


# Put the stray gate first and last in the gate list
@pytest.mark.parametrize("side", [-1, +1], ids=["left", "right"])
def test_nmos_gate_outside_ring_fails(tmp_path, check, side):
    case = NmosCase(gate_xs=tuple(sorted(NMOS_X + (side * OUTSIDE_NMOS_RING_X,))))
    last = check(write_nmos(tmp_path / "o.gds", case), FAIL)
    assert "p-tap ring" in last and "1 NMOS gate(s)" in last


def test_cell_with_no_gates_errors(tmp_path, check):
    last = check(write_nmos(tmp_path / "n.gds", NmosCase(gate_xs=())), ERROR)
    assert "no PMOS gates" in last and "no NMOS gates" in last


def test_pair_and_nmos_in_outer_ring_pass(tmp_path, check):
    check(write_mixed(tmp_path / "m.gds"), PASS)


def test_nmos_outside_outer_ring_fails(tmp_path, check):
    last = check(write_mixed(tmp_path / "m.gds", MixedCase(nmos_outside=True)), FAIL)
    assert "p-tap ring" in last and f"{len(NMOS_X)} NMOS gate(s)" in last
    assert "PMOS" not in last


def test_mixed_cell_lists_the_ntap_reason_first(tmp_path, check):
    case = MixedCase(pair=PairCase(ntap_gap=True, top="mixed"), nmos_outside=True)
    last = check(write_mixed(tmp_path / "m.gds", case), FAIL)
    assert last.startswith("GUARD RING FAIL: n-tap ring not closed")
    assert f"{len(NMOS_X)} NMOS gate(s)" in last


def test_several_top_cells_need_cell_option(tmp_path, check):
    path = write_two_tops(tmp_path / "two.gds")
    assert "several top cells" in check(path, ERROR)
    check(path, PASS, "--cell", "pair")
    assert "no cell named" in check(path, ERROR, "--cell", "absent")


# Run the cases where the check picks among rings in both drawing orders and on both sides
BOTH_ORDERS = pytest.mark.parametrize("reverse", [False, True], ids=["in-order", "reversed"])
BOTH_SIDES = pytest.mark.parametrize("mirror", [False, True], ids=["left", "right"])


def two_wells(left, ptap_rings, reverse, mirror):
    """The well left at -REGION_X beside a good well at +REGION_X."""
    wells = (left, pmos_region(REGION_X))
    return Cell(wells=wells, ptap_rings=ptap_rings, reverse=reverse, mirror=mirror)


def well_place(x, mirror):
    return f"n-well at {shown_box(shifted(NWELL_BOX, x), mirror)} um"


@BOTH_ORDERS
@pytest.mark.parametrize("nmos_x", [NMOS_BESIDE_X, NMOS_ABUT_X], ids=["apart", "sharing-a-side"])
def test_pmos_well_beside_nmos_ring_passes(tmp_path, check, reverse, nmos_x):
    case = Cell(
        wells=(pmos_region(0.0),),
        ptap_rings=(Ring(PTAP_OUTER), Ring(shifted(NMOS_RING_OUTER, nmos_x))),
        nmos_at=tuple((nmos_x + x, 0.0) for x in NMOS_X),
        reverse=reverse,
    )
    check(write_cell(tmp_path / "bias.gds", case), PASS)


@BOTH_ORDERS
def test_two_wells_in_shared_ptap_ring_pass(tmp_path, check, reverse):
    case = two_wells(pmos_region(-REGION_X), (Ring(SHARED_PTAP_OUTER),), reverse, False)
    check(write_cell(tmp_path / "wells.gds", case), PASS)


@BOTH_ORDERS
@BOTH_SIDES
def test_open_ntap_ring_in_one_of_two_wells_fails(tmp_path, check, reverse, mirror):
    rings = (Ring(shifted(PTAP_OUTER, -REGION_X)), Ring(shifted(PTAP_OUTER, REGION_X)))
    case = two_wells(pmos_region(-REGION_X, ntap_gap=True), rings, reverse, mirror)
    last = check(write_cell(tmp_path / "open.gds", case), FAIL)
    assert f"n-tap ring not closed in the {well_place(-REGION_X, mirror)}" in last
    assert well_place(REGION_X, mirror) not in last


@BOTH_ORDERS
@BOTH_SIDES
def test_well_without_ntap_ring_fails(tmp_path, check, reverse, mirror):
    case = two_wells(pmos_region(-REGION_X, ntap=False), (Ring(SHARED_PTAP_OUTER),), reverse, mirror)
    last = check(write_cell(tmp_path / "bare.gds", case), FAIL)
    assert f"n-tap ring missing in the {well_place(-REGION_X, mirror)}" in last
    assert well_place(REGION_X, mirror) not in last


@BOTH_ORDERS
@BOTH_SIDES
def test_well_outside_every_ptap_ring_fails(tmp_path, check, reverse, mirror):
    case = two_wells(pmos_region(-REGION_X), (Ring(shifted(PTAP_OUTER, REGION_X)),), reverse, mirror)
    last = check(write_cell(tmp_path / "outside.gds", case), FAIL)
    assert f"around the {well_place(-REGION_X, mirror)} leaves 2 PMOS gate(s) at" in last
    assert well_place(REGION_X, mirror) not in last


@BOTH_ORDERS
def test_well_split_between_ntap_rings_fails(tmp_path, check, reverse):
    well = Well(WIDE_NWELL_BOX, SPLIT_GATE_X, (), tuple(Ring(outer) for outer in SPLIT_NTAP_OUTERS))
    case = Cell(wells=(well,), ptap_rings=(Ring(WIDE_PTAP_OUTER),), reverse=reverse)
    last = check(write_cell(tmp_path / "split.gds", case), FAIL)
    rings = ", ".join(shown_box(outer) for outer in SPLIT_NTAP_OUTERS)
    assert (
        f"2 PMOS gate(s) in the n-well at {shown_box(WIDE_NWELL_BOX)} um "
        f"are split between 2 n-tap rings at {rings} um"
    ) in last


def test_ntap_ring_around_another_well_fails(tmp_path, check):
    outer = Well(OUTER_NWELL_BOX, OUTER_GATE_X, (OUTER_NWELL_HOLE,), (Ring(OUTER_NTAP_OUTER),))
    inner = Well(INNER_NWELL_BOX, PAIR_X, (), (Ring(INNER_NTAP_OUTER),))
    case = Cell(wells=(outer, inner), ptap_rings=(Ring(OUTER_PTAP_OUTER), Ring(INNER_PTAP_OUTER)))
    last = check(write_cell(tmp_path / "nested.gds", case), FAIL)
    assert (
        f"n-tap ring bbox {shown_box(OUTER_NTAP_OUTER)} um in the n-well at "
        f"{shown_box(OUTER_NWELL_BOX)} um also encloses 2 PMOS gate(s) of another n-well"
    ) in last
    assert shown_box(INNER_NWELL_BOX) not in last


def nmos_pair(uncontacted=False, stray_x=None, reverse=False, mirror=False):
    """NMOS gates in two p-tap rings, the left one uncontacted if asked, and a stray gate at stray_x."""
    centers = (-NMOS_PAIR_X, NMOS_PAIR_X)
    rings = tuple(
        Ring(shifted(NMOS_RING_OUTER, center), cuts=not (uncontacted and center < 0)) for center in centers
    )
    nmos_at = tuple((center + x, 0.0) for center in centers for x in NMOS_X)
    if stray_x is not None:
        nmos_at += ((stray_x, 0.0),)
    return Cell(ptap_rings=rings, nmos_at=nmos_at, reverse=reverse, mirror=mirror)


def test_two_nmos_rings_pass(tmp_path, check):
    check(write_cell(tmp_path / "nmos.gds", nmos_pair()), PASS)


@BOTH_ORDERS
@BOTH_SIDES
def test_uncontacted_one_of_two_nmos_rings_fails(tmp_path, check, reverse, mirror):
    case = nmos_pair(uncontacted=True, reverse=reverse, mirror=mirror)
    last = check(write_cell(tmp_path / "nmos.gds", case), FAIL)
    bad = shown_box(shifted(NMOS_RING_OUTER, -NMOS_PAIR_X), mirror)
    good = shown_box(shifted(NMOS_RING_OUTER, NMOS_PAIR_X), mirror)
    assert f"p-tap ring bbox {bad} um has no licon1 contacts" in last
    assert good not in last


@BOTH_ORDERS
@BOTH_SIDES
@pytest.mark.parametrize("stray_x", [BETWEEN_NMOS_RINGS_X, BEYOND_NMOS_RINGS_X], ids=["between", "beyond"])
def test_nmos_gate_outside_every_ring_fails(tmp_path, check, reverse, mirror, stray_x):
    case = nmos_pair(stray_x=stray_x, reverse=reverse, mirror=mirror)
    last = check(write_cell(tmp_path / "nmos.gds", case), FAIL)
    gate = shown_box(gate_box(stray_x), mirror)
    assert f"GUARD RING FAIL: 1 NMOS gate(s) at {gate} um lie in no closed p-tap ring" == last


# An uncontacted ring counts for nothing, and a contacted one around it still holds the gates
@pytest.mark.parametrize(
    "uncontacted, expected",
    [("inner", PASS), ("outer", PASS), ("both", FAIL)],
)
@BOTH_ORDERS
def test_nested_nmos_rings(tmp_path, check, uncontacted, expected, reverse):
    rings = (
        Ring(NMOS_RING_OUTER, cuts=uncontacted not in ("inner", "both")),
        Ring(NESTED_NMOS_OUTER, cuts=uncontacted not in ("outer", "both")),
    )
    case = Cell(ptap_rings=rings, nmos_at=tuple((x, 0.0) for x in NMOS_X), reverse=reverse)
    last = check(write_cell(tmp_path / "nested.gds", case), expected)
    if expected == FAIL:
        for outer in (NMOS_RING_OUTER, NESTED_NMOS_OUTER):
            assert f"p-tap ring bbox {shown_box(outer)} um has no licon1 contacts" in last


def test_mim_only_layout_errors(tmp_path, check):
    last = check(write_mim(tmp_path / "mim.gds"), ERROR)
    assert "no PMOS gates" in last and "no NMOS gates" in last


@pytest.mark.parametrize("cell", ["ota_fc_pair", "ota_fc_nfold", "ota_fc_pload", "ota_fc_bias"])
def test_real_cells(check, cell):
    gds = ROOT / "build" / cell / f"{cell}.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} missing: run make layout first")
    check(gds, PASS)
