# Batch Magic runner

import os
import subprocess
from pathlib import Path


def magicrc():
    """Return the kit's Magic start-up file, or raise if the kit is missing."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set: the sky130A kit is needed to draw layouts")
    path = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise RuntimeError(f"{path} not found: the sky130A kit is incomplete")
    return path


def run_script(script, folder, log_name="magic.log", timeout=600):
    """Run a Magic Tcl script in batch inside folder and return its log text."""
    folder = Path(folder)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), Path(script).name]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout,
                            stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    (folder / log_name).write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"magic exited {result.returncode}; see {folder / log_name}")

    # Catch a script that stopped early, because Magic still exits 0 after a Tcl error
    for line in log.splitlines():
        if line.startswith("Error parsing"):
            raise RuntimeError(f"magic stopped in the script: {line}; see {folder / log_name}")
    return log
