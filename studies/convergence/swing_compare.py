# The swing bench held to the open-loop bench it replaced

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from milliamp_sizer import sim, spec  # noqa: E402
from bench_times import BEFORE, old_deck  # noqa: E402

EDGES = ("swing_low_v", "swing_high_v")
LIMIT_V = 5e-3


def main():
    parser = argparse.ArgumentParser(description="Run the old and the new swing bench on one netlist and compare")
    parser.add_argument("--spec", default=str(ROOT / "specs" / "ota_fc.toml"))
    parser.add_argument("--netlist", default=str(ROOT / "build" / "ota_fc" / "ota_fc.spice"))
    parser.add_argument("--corner", nargs="+", default=["ss_hot"])
    parser.add_argument("--out", default=str(ROOT / "build" / "swing_compare"))
    args = parser.parse_args()
    out = Path(args.out)
    corners = [corner for corner in spec.read_spec(args.spec).corners if corner.name in args.corner]
    if len(corners) != len(args.corner):
        raise SystemExit(f"swing_compare.py: the specification has no corner among {', '.join(args.corner)}")

    # Write the open-loop bench as it stood before the fix beside the current one
    out.mkdir(parents=True, exist_ok=True)
    decks = {"open loop": out / "swing_open_loop.sp", "current": ROOT / "benches" / "swing.sp"}
    decks["open loop"].write_text(old_deck("swing"))
    print(f"swing_compare: the open-loop bench of {BEFORE} against benches/swing.sp on {args.netlist}")

    # Run both at every corner, one thread and one folder a run
    def one(run):
        form, corner = run
        folder = out / f"{form.replace(' ', '_')}-{corner.name}"
        log = sim.run(sim.bench_deck(decks[form], args.netlist, corner), folder, "swing")
        found = sim.figures(log)
        missing = [name for name in EDGES if name not in found]
        if missing:
            raise SystemExit(f"swing_compare.py: the {form} bench printed no {missing[0]} at {corner.name}")
        print(f"swing_compare: {form} bench at {corner.name}: {found['swing_low_v']:.5f} V to "
              f"{found['swing_high_v']:.5f} V", flush=True)
        return found

    runs = [(form, corner) for form in decks for corner in corners]
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        found = dict(zip(runs, pool.map(one, runs)))

    # Compare each edge
    worst = 0.0
    for corner in corners:
        for edge in EDGES:
            difference = found["current", corner][edge] - found["open loop", corner][edge]
            worst = max(worst, abs(difference))
            print(f"swing_compare: {corner.name} {edge}: {difference * 1e3:+.2f} mV")
    if not worst <= LIMIT_V:
        print(f"swing_compare: an edge moved by {worst * 1e3:.2f} mV, more than {LIMIT_V * 1e3:g} mV")
        sys.exit(1)
    print(f"swing_compare: every edge within {LIMIT_V * 1e3:g} mV, the largest {worst * 1e3:.2f} mV")


if __name__ == "__main__":
    main()
