# CI run guard tests

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / ".ci" / "run"

MESSAGES = {
    "PDK_ROOT": ".ci/run: PDK_ROOT is not set; point it at the folder that holds sky130A",
    "PYTHON_EXE": ".ci/run: PYTHON_EXE is not set; point it at the Python that has the klayout module",
}


def step_banners():
    """Return the banner of every step that .ci/run announces."""
    names = re.findall(r'^\s*step "([^"]+)"', SCRIPT.read_text(), flags=re.MULTILINE)
    assert names, "found no step banners in .ci/run"
    return [f"== {name}" for name in names]


# Name each case by the variables it removes and the ones it empties
CASES = {
    "PDK_ROOT removed": ({"PDK_ROOT"}, set()),
    "PYTHON_EXE removed": ({"PYTHON_EXE"}, set()),
    "both removed": ({"PDK_ROOT", "PYTHON_EXE"}, set()),
    "PDK_ROOT empty": (set(), {"PDK_ROOT"}),
}


@pytest.mark.parametrize("case", list(CASES))
def test_ci_run_stops_on_unset_variable(case, tmp_path):
    removed, emptied = CASES[case]
    unset = removed | emptied

    # Point every kept variable at a missing path, so that a run past the guard fails at the tool check
    environment = dict(os.environ)
    for name in MESSAGES:
        environment[name] = str(tmp_path / "missing" / name)
    for name in removed:
        del environment[name]
    for name in emptied:
        environment[name] = ""

    # Run the script from the repository's root
    result = subprocess.run(
        ["bash", ".ci/run"],
        cwd=ROOT,
        env=environment,
        stdin=subprocess.DEVNULL,
        capture_output=True,
        text=True,
        timeout=60,
    )
    output = result.stdout + result.stderr
    named = [name for name, message in MESSAGES.items() if message in output] or ["nothing"]
    print(f"bash .ci/run with {case}: exit {result.returncode}, named {', '.join(named)}")

    # Check the exit status and the message for each unset variable
    assert result.returncode != 0, f"exit 0 with {case}:\n{output}"
    for name, message in MESSAGES.items():
        if name in unset:
            assert message in output, f"no message naming {name}:\n{output}"
        else:
            assert name not in output, f"{name} named though it is set:\n{output}"

    # Check that no later step started
    started = [banner for banner in step_banners() if banner in output]
    assert not started, f"steps started with {case}: {started}\n{output}"
