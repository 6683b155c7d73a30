# Guard-ring check tests

import os
import subprocess
from pathlib import Path

import pytest

from guard_ring_cases import (
    NMOS_X,
    OUTSIDE_NMOS_RING_X,
    OUTSIDE_NTAP_X,
    PAIR_X,
    MixedCase,
    NmosCase,
    PairCase,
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


@pytest.mark.parametrize("cell", ["ota_fc_pair", "ota_fc_nfold", "ota_fc_pload"])
def test_real_cells(check, cell):
    gds = ROOT / "build" / cell / f"{cell}.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} missing: run make layout first")
    check(gds, PASS)
