# Simulate the search's candidates toward attempt 3 at every corner, and print their worst figures

import argparse
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from milliamp_sizer import explore, spec  # noqa: E402

HERE = Path(__file__).resolve().parent
SPEC = ROOT / "specs" / "ota_fc.toml"


def main():
    parser = argparse.ArgumentParser(description="Run the candidates toward attempt 3 of ota_fc")
    parser.add_argument("--variants", default=str(HERE / "variants.toml"))
    parser.add_argument("--only", nargs="+", help="variant names to run (default all)")
    parser.add_argument("--out", default=str(ROOT / "build" / "attempt3"))
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    args = parser.parse_args()
    listed = tomllib.loads(Path(args.variants).read_text())
    variants = [variant for variant in listed["variant"] if not args.only or variant["name"] in args.only]
    base = spec.with_settings(spec.read_data(SPEC), listed.get("base", {}), add=True)
    rows = spec.read_spec(SPEC).rows

    # Size, netlist and run every variant on the loop, noise, swing and dc benches at every corner
    points = [{"index": number, "settings": variant["set"]} for number, variant in enumerate(variants)]
    candidates = explore.simulate(points, base, ROOT, Path(args.out), args.jobs)

    # Print each variant's worst simulated figure of every binding row beside the hand model's worst
    names = list(explore.sizing.ROW_FIGURES)
    print("\n| variant | " + " | ".join(f"{name} ({rows[name].unit})" for name in names) + " |")
    print("|---" * (len(names) + 1) + "|")
    for variant, candidate in zip(variants, candidates):
        cells = []
        for name in names:
            corner_name, entry = explore.row_worst(candidate["simulated"], name)
            key, scale, _ = explore.sizing.ROW_FIGURES[name]
            predicted = min((figures[key] * scale for by_model in candidate["design"]["predictions"].values()
                             for figures in by_model.values()), key=rows[name].margin)
            text = f"{entry['value']:.4g} at {corner_name} ({predicted:.4g})"
            cells.append(f"**{text}**" if entry["relative"] < 0 else text)
        print(f"| {variant['name']} | " + " | ".join(cells) + " |")
    print("\nEach cell is the worst simulated figure, its corner and the sizer's worst prediction under either "
          "resistor model in brackets; bold misses the bound.")


if __name__ == "__main__":
    main()
