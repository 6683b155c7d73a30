# CPU time of every bench of ota_fc at every corner, before and after the convergence fix

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from milliamp_sizer import sim, spec  # noqa: E402
from run import kit_spiceinit, ngspice, quoted  # noqa: E402

BEFORE = "f67d862"
LIMIT_S = 60


def old_deck(bench):
    """Read a bench as it stood before the fix, from the project's history."""
    result = subprocess.run(["git", "show", f"{BEFORE}:benches/{bench}.sp"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"bench_times.py: git has no benches/{bench}.sp at {BEFORE}: {result.stderr.strip()}")
    return result.stdout


def main():
    parser = argparse.ArgumentParser(description="Time every bench before and after the convergence fix")
    parser.add_argument("--spec", default=str(ROOT / "specs" / "ota_fc.toml"))
    parser.add_argument("--netlist", default=str(ROOT / "build" / "ota_fc" / "ota_fc.spice"))
    parser.add_argument("--out", default=str(ROOT / "build" / "bench_times"))
    parser.add_argument("--jobs", type=int, default=None)
    args = parser.parse_args()
    out = Path(args.out)
    corners = spec.read_spec(args.spec).corners
    netlist = Path(args.netlist).read_text()
    if "netlist path: hdl21" not in netlist:
        raise SystemExit(f"bench_times.py: {args.netlist} is not from the Hdl21 path, whose sizes the old form quoted")
    spiceinit = kit_spiceinit()

    # Write both netlists: the Hdl21 path quoted every size before the fix
    out.mkdir(parents=True, exist_ok=True)
    (out / "before.spice").write_text(quoted(netlist))
    (out / "after.spice").write_text(netlist)
    benches = sorted(path.stem for path in (ROOT / "benches").glob("*.sp"))
    decks = {("before", bench): old_deck(bench) for bench in benches}
    decks |= {("after", bench): (ROOT / "benches" / f"{bench}.sp").read_text() for bench in benches}
    print(f"bench_times: {len(benches)} benches at {len(corners)} corners, before ({BEFORE}) and after")

    def one(run):
        (form, bench), corner = run
        folder = out / f"{form}-{bench}-{corner.name}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(spiceinit)
        (folder / "bench.sp").write_text(decks[form, bench])
        deck = sim.bench_deck(folder / "bench.sp", out / f"{form}.spice", corner)
        try:
            log, wall, cpu = ngspice(folder, deck, bench)
            printed = len(sim.figures(log))
        except SystemExit as error:
            log, wall, cpu, printed = "", 0.0, float("nan"), 0
            print(f"bench_times: {form} {bench} at {corner.name} failed: {error}", flush=True)
        gmin = log.count("Starting dynamic gmin stepping")
        print(f"bench_times: {form} {bench} at {corner.name}: {cpu:.1f} s CPU, {gmin} gmin steppings, "
              f"{printed} figures", flush=True)
        return form, bench, corner.name, cpu, gmin, printed

    # Run the old swing runs first, as the longest, one thread and one folder a run
    runs = [(key, corner) for key in decks for corner in corners]
    runs.sort(key=lambda run: run[0] != ("before", "swing"))
    with ThreadPoolExecutor(max_workers=args.jobs or os.cpu_count()) as pool:
        results = list(pool.map(one, runs))

    # Tabulate each bench's time a corner, before and after
    times = {(form, bench, corner): (cpu, gmin, printed) for form, bench, corner, cpu, gmin, printed in results}
    names = [corner.name for corner in corners]
    lines = ["| bench | form | " + " | ".join(names) + " | worst |", "|---|---|" + "---|" * (len(names) + 1)]
    over = []
    for bench in benches:
        for form in ("before", "after"):
            cells = []
            for name in names:
                cpu, gmin, printed = times[form, bench, name]
                cells.append(f"{cpu:.1f}" + ("" if printed else " (no figure)"))
            worst = max(times[form, bench, name][0] for name in names)
            lines.append(f"| {bench} | {form} | " + " | ".join(cells) + f" | {worst:.1f} |")
            if form == "after" and not worst <= LIMIT_S:
                over.append(bench)
    text = "\n".join(lines) + "\n"
    (out / "bench_times.md").write_text(text)
    print(text)
    print(f"bench_times: CPU seconds of one ngspice run; wrote {out / 'bench_times.md'}")
    if over:
        print(f"bench_times: over {LIMIT_S} s a corner after the fix: {', '.join(over)}")
        sys.exit(1)


if __name__ == "__main__":
    main()
