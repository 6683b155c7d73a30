# Gain-boosted cascodes against the swing window

import argparse
import math
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from milliamp_sizer import cells, op, sim, spec  # noqa: E402

GAIN = 30
CASCODES = {"M6": ("VBN2", "F1"), "M7": ("VBN2", "F2"), "M8": ("VBP2", "S1"), "M9": ("VBP2", "S2")}
INSTANCE = re.compile(r"^x(M\d+)_\d+\b", re.I)
REST_LIMIT_V = 1e-4


def cell_lines(lines, cell):
    """Return the line range of a subcircuit, from its .subckt line to its .ends."""
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"^\.subckt\s+{cell}(\s|$)", line, re.I)), None)
    if start is None:
        raise SystemExit(f"run.py: the netlist has no .subckt {cell}")
    end = next((index for index in range(start + 1, len(lines)) if lines[index].lower().startswith(".ends")), None)
    if end is None:
        raise SystemExit(f"run.py: the {cell} subcircuit has no .ends")
    return start, end


def records(lines, start, end):
    """Group each element line of the block with its continuation lines."""
    grouped = []
    for index in range(start + 1, end):
        if lines[index].startswith("+") and grouped:
            grouped[-1].append(index)
        elif lines[index].strip() and not lines[index].startswith("*"):
            grouped.append([index])
    return grouped


def rewire_gate(lines, record, gate):
    """Move a transistor finger's gate to a new net and return its drain, old gate, source and bulk."""
    places = []
    for index in record:
        pieces = re.split(r"(\s+)", lines[index])
        for position, piece in enumerate(pieces):
            if piece.strip() and piece != "+":
                places.append((index, position, piece))
    nodes = [piece for _, _, piece in places[1:5]]
    index, position, _ = places[2]
    pieces = re.split(r"(\s+)", lines[index])
    pieces[position] = gate
    lines[index] = "".join(pieces)
    return nodes


def boosted(text, rest):
    """Give each cascode its own gate net, driven by an ideal booster against its source's rest voltage."""
    lines = text.splitlines()
    counts = dict.fromkeys(CASCODES, 0)
    for cell in dict.fromkeys(cells.cell_of(name) for name in CASCODES):
        held = [name for name in CASCODES if cells.cell_of(name) == cell]
        start, end = cell_lines(lines, cell)
        for record in records(lines, start, end):
            match = INSTANCE.match(lines[record[0]])
            name = match.group(1).upper() if match else None
            if name not in held:
                continue
            bias, source = CASCODES[name]
            nodes = rewire_gate(lines, record, f"BOOST_{name}")
            if [nodes[1].upper(), nodes[2].upper()] != [bias, source]:
                raise SystemExit(f"run.py: {lines[record[0]].split()[0]} has gate {nodes[1]} and source {nodes[2]}, "
                                 f"not {bias} and {source}")
            counts[name] += 1

        # Add the boosters inside the cell of their cascodes, because S1 and S2 are internal nodes of ota_fc_pload
        added = [f"* Ideal gain boosters of gain {GAIN}, study only"]
        for name in held:
            bias, source = CASCODES[name]
            added += [f"VREST_{name} REST_{name} VSS {rest[source.lower()]:.9g}",
                      f"EBOOST_{name} BOOST_{name} {bias} REST_{name} {source} {GAIN}"]
        lines[end:end] = added
    missing = [name for name, count in counts.items() if not count]
    if missing:
        raise SystemExit(f"run.py: the netlist has no finger of {', '.join(missing)}")
    title = f"* Study copy with ideal gain boosters on {', '.join(CASCODES)}, never a netlist of the block"
    return "\n".join([title, *lines]) + "\n", counts


def rest_point(netlist, corner, folder):
    """Run the block's operating point with OUT at vocm and return its node voltages."""
    point = op.run_corner(netlist, corner, {}, folder)
    return point["nodes"] | {"out": point["out"]}


def swing(netlist, corner, folder):
    """Run the unchanged swing bench and read its edges and the peak of its gain curve."""
    log = sim.run(sim.bench_deck(ROOT / "benches" / "swing.sp", netlist, corner), folder, "swing")
    found = sim.figures(log)
    missing = [name for name in ("swing_low_v", "swing_high_v") if name not in found]
    if missing:
        raise SystemExit(f"run.py: the swing bench printed no {missing[0]} in {folder}")

    # Read the peak from the curve, whose columns are time, OUT and gain
    curve = [[float(value) for value in line.split()] for line in (Path(folder) / "swing_curve.txt").read_text()
             .splitlines() if line.strip()]
    level, peak = max(((row[1], row[2]) for row in curve), key=lambda pair: pair[1])
    return {"peak_db": 20 * math.log10(peak), "peak_at_v": level, "printed_peak_db": found.get("peak_gain_db"),
            "low": found["swing_low_v"], "high": found["swing_high_v"]}


def ac_gains(netlist, corner, levels, folder):
    """Hold OUT at each level as the swing bench does and read the gain from a 1 Hz AC run there."""
    lines = ["ota_fc gain at fixed output levels", sim.corner_header(corner), f".include {Path(netlist).resolve()}",
             "vdd vdd 0 {vdd}", "vcm inp 0 {vicm}", "vlev lev 0 dc {vocm} ac 1", "eshift inn out inp lev 1",
             "xdut vdd 0 inp inn out ota_fc", ".options reltol=1e-6 vntol=1e-9 abstol=1e-14", ".control"]
    for index, level in enumerate(levels):
        lines += [f"alter vlev dc={level:.6f}", "ac lin 1 1 1", f"let gain{index} = abs(v(out) / (v(inp) - v(inn)))",
                  f"print gain{index}"]
    lines += [".endc", ".end", ""]
    found = sim.figures(sim.run("\n".join(lines), folder, "ac"))
    missing = [index for index in range(len(levels)) if f"gain{index}" not in found]
    if missing:
        raise SystemExit(f"run.py: the AC run in {folder} printed no gain{missing[0]}")
    return [found[f"gain{index}"] for index in range(len(levels))]


def main():
    parser = argparse.ArgumentParser(description="Run the swing bench on attempt 2 with and without ideal boosters")
    parser.add_argument("--netlist", default=str(ROOT / "build" / "ota_fc" / "ota_fc.spice"))
    parser.add_argument("--corner", nargs="+", default=["ss_hot", "tt"])
    parser.add_argument("--out", default=str(ROOT / "build" / "gain_boost"))
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    out = Path(args.out)
    corners, rows = spec.read_limits(ROOT / "signoff" / "ota_fc.limits.toml")
    corners = sorted((corner for corner in corners if corner.name in args.corner),
                     key=lambda corner: args.corner.index(corner.name))
    if len(corners) != len(args.corner):
        raise SystemExit(f"run.py: the limits file has no corner among {', '.join(args.corner)}")
    if not Path(args.netlist).is_file():
        raise SystemExit(f"run.py: {args.netlist} does not exist; run make netlist first")

    # Copy the netlist, so that a rewrite of the build folder cannot change it mid-run
    out.mkdir(parents=True, exist_ok=True)
    plain = out / "plain" / "ota_fc.spice"
    plain.parent.mkdir(exist_ok=True)
    shutil.copyfile(args.netlist, plain)
    print(f"gain_boost: copied {args.netlist} to {plain}", flush=True)

    # Read each source node's rest voltage from the plain block
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        rests = dict(zip([corner.name for corner in corners],
                         pool.map(lambda corner: rest_point(plain, corner, out / f"op-plain-{corner.name}"), corners)))
    netlists = {}
    for corner in corners:
        rest = rests[corner.name]
        print(f"gain_boost: rest point at {corner.name}: " + ", ".join(
            f"{node.upper()} {rest[node]:.4f} V" for node in ("f1", "f2", "s1", "s2", "vbn2", "vbp2", "out")),
            flush=True)

        # Write the boosted copy for this corner's rest voltages
        text, counts = boosted(plain.read_text(), rest)
        path = out / f"boosted-{corner.name}" / "ota_fc.spice"
        path.parent.mkdir(exist_ok=True)
        path.write_text(text)
        netlists[corner.name] = {"plain": plain, "boosted": path}
        print(f"gain_boost: wrote {path}, gates of " + ", ".join(f"{name} ({count} fingers)"
                                                                 for name, count in counts.items()), flush=True)

    # Check that the boosters leave the rest point where it was
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        moved = dict(zip([corner.name for corner in corners], pool.map(
            lambda corner: rest_point(netlists[corner.name]["boosted"], corner, out / f"op-boosted-{corner.name}"),
            corners)))
    for corner in corners:
        shift = max(abs(moved[corner.name][node] - rests[corner.name][node])
                    for node in ("f1", "f2", "s1", "s2", "out", "x"))
        print(f"gain_boost: boosted rest point at {corner.name} within {shift * 1e6:.1f} uV of the plain one",
              flush=True)
        if not shift <= REST_LIMIT_V:
            raise SystemExit(f"run.py: the boosters moved the rest point at {corner.name} by {shift * 1e3:.2f} mV")

    # Run the swing bench on both netlists, one thread and one folder a run
    def one(run):
        corner, form = run
        print(f"gain_boost: swing bench on the {form} netlist at {corner.name}", flush=True)
        found = swing(netlists[corner.name][form], corner, out / f"swing-{form}-{corner.name}")
        print(f"gain_boost: {form} at {corner.name}: peak {found['peak_db']:.2f} dB at OUT = "
              f"{found['peak_at_v']:.3f} V (bench prints {found['printed_peak_db']:.2f} dB), edges "
              f"{found['low']:.4f} V and {found['high']:.4f} V", flush=True)

        # Read the gain at both edges again from AC runs, which take no derivative of a transient
        low, peak, high = ac_gains(netlists[corner.name][form], corner,
                                   (found["low"], found["peak_at_v"], found["high"]), out / f"ac-{form}-{corner.name}")
        found["ac_low_db"], found["ac_high_db"] = 20 * math.log10(low / peak), 20 * math.log10(high / peak)
        print(f"gain_boost: {form} at {corner.name}: AC reads the edges {found['ac_low_db']:.2f} dB and "
              f"{found['ac_high_db']:.2f} dB from the gain at the peak", flush=True)
        return found

    runs = [(corner, form) for corner in corners for form in ("plain", "boosted")]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = dict(zip(runs, pool.map(one, runs)))

    # Tabulate each corner's two netlists
    limit = rows["output_swing"].minimum
    lines = ["| corner | netlist | peak gain (dB) | low edge (V) | high edge (V) | window (V) | AC at the edges (dB) |",
             "|---|---|---|---|---|---|---|"]
    for (corner, form), found in results.items():
        lines.append(f"| {corner.name} | {form} | {found['peak_db']:.1f} | {found['low']:.3f} | "
                     f"{found['high']:.3f} | {found['high'] - found['low']:.3f} | "
                     f"{found['ac_low_db']:.2f}, {found['ac_high_db']:.2f} |")
    text = "\n".join(lines) + "\n"
    (out / "gain_boost.md").write_text(text)
    print("\n" + text)
    print(f"gain_boost: booster gain {GAIN}; the swing row asks for {limit:g} V; wrote {out / 'gain_boost.md'}")


if __name__ == "__main__":
    main()
