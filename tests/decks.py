# ngspice deck runner for tests

import subprocess
from pathlib import Path

from milliamp_sizer import tables

CASES = Path(__file__).resolve().parent / "cases"


def run_deck(folder, deck_name, kit=False, **values):
    """Fill a deck of tests/cases, run it with ngspice and return the figures it prints as name = value."""
    folder.mkdir(parents=True, exist_ok=True)

    # Give kit decks the model folder and a one-thread start-up file
    if kit:
        models = tables.kit_folder()
        tables.write_spiceinit(models, folder)
        values = dict(values, models=models)
    deck = folder / deck_name
    deck.write_text((CASES / deck_name).read_text() % values)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    figures = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            try:
                figures[words[0]] = float(words[2])
            except ValueError:
                pass
    return figures
