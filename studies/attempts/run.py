# Size, netlist and simulate each variant of ota_fc in variants.toml, and print its worst figures

import argparse
import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from milliamp_sizer import sim, spec, sweep  # noqa: E402

HERE = Path(__file__).resolve().parent
SWING_CORNERS = ("ss_hot", "ff_hot")


def prepare(variant, default, base, folder):
    """Size and netlist one variant, and return its specification and sizing."""
    data = spec.with_settings(spec.with_settings(default, base), variant["set"])
    parsed, design, _ = sweep.size_and_netlist(data, folder, path="jinja2")
    return parsed, design, data == default


def main():
    parser = argparse.ArgumentParser(description="Run the variants of ota_fc toward attempt 2")
    parser.add_argument("--variants", default=str(HERE / "variants.toml"))
    parser.add_argument("--only", nargs="+", help="variant names to run (default all)")
    parser.add_argument("--out", default=str(ROOT / "build" / "attempts"))
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    args = parser.parse_args()
    listed = tomllib.loads(Path(args.variants).read_text())
    default = spec.read_data(HERE / "attempt2.toml")
    variants = [v for v in listed["variant"] if not args.only or v["name"] in args.only]
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    swing_deck = ROOT / "benches" / "swing.sp"

    # Size and netlist every variant
    prepared = {}
    for variant in variants:
        print(f"{variant['name']}: sizing and netlisting")
        prepared[variant["name"]] = prepare(variant, default, listed["base"], out / variant["name"])

    # Run loop, noise and dc at every corner and the swing bench at the hot corners, longest runs first
    runs = []
    for name, (parsed, _, _) in prepared.items():
        for corner in parsed.corners:
            if corner.name in SWING_CORNERS:
                runs.append((name, "swing", swing_deck, corner))
    for name, (parsed, _, _) in prepared.items():
        for bench in ("loop", "noise", "dc"):
            runs.extend((name, bench, ROOT / "benches" / f"{bench}.sp", corner) for corner in parsed.corners)

    def one(run):
        name, bench, deck, corner = run
        found = sim.run_bench(deck, out / name / "ota_fc.spice", [corner], out / name / "runs", jobs=1)
        print(f"{name}: {bench} at {corner.name} done")
        return name, bench, corner.name, found[corner.name]

    results = {}
    with ThreadPoolExecutor(args.jobs) as pool:
        for name, bench, corner, figures in pool.map(one, runs):
            results.setdefault(name, {}).setdefault(bench, {})[corner] = figures

    # Print each variant's worst figure of every binding row beside the sizer's worst prediction
    rows = [prepared[variants[0]["name"]][0].rows[name] for name in spec.BINDING_ROWS]
    print("\n| variant | " + " | ".join(f"{row.name} ({row.unit})" for row in rows) + " | swing edges at ss_hot (V) |")
    print("|---" * (len(rows) + 2) + "|")
    for variant in variants:
        name = variant["name"]
        design = prepared[name][1]
        cells = []
        for row in rows:
            bench, key = row.figure.split(".")
            values = results[name][bench]
            worst = min(values, key=lambda corner: row.margin(values[corner][key]))
            value = values[worst][key]
            text = f"{value:.3g} at {worst} ({design['rows'][row.name]['worst']:.3g})"
            cells.append(f"**{text}**" if row.margin(value) < 0 else text)
        edges = results[name]["swing"]["ss_hot"]
        label = name + (" (the default specification)" if prepared[name][2] else "")
        print(f"| {label} | " + " | ".join(cells) + f" | {edges['swing_low_v']:.3f} to {edges['swing_high_v']:.3f} |")
    print("\nEach cell is the worst simulated figure, its corner and the sizer's worst prediction in brackets;"
          " bold misses the bound. The swing is from the swing bench at ss_hot and ff_hot only.")


if __name__ == "__main__":
    main()
