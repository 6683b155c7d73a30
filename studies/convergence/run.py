# Newton convergence of ota_fc in a short closed-loop sweep

import argparse
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from milliamp_sizer import cells, netlist, sim, spec, tables  # noqa: E402

GMIN = "Starting dynamic gmin stepping"
SOURCE = "source stepping"
LEVELS = (0.85, 0.95, 0.01)
PROBES = ("vp", "vn", "vbn", "vbn2", "vbp2", "rs", "rm")
MB2_FINGER = f"@m.xdut.{cells.path_of('MB2')}xmb2_0.msky130_fd_pr__nfet_01v8[id]"
INSTANCE = re.compile(r"^(x\S+?)_(\d+) (.*)$", re.I)
SIZE = re.compile(r"\b(w|ad|as|pd|ps)=([0-9.eE+-]+)", re.I)
NUMBER = re.compile(r"=([-+]?[0-9.]+(?:[eE][-+]?\d+)?)(?=[\s]|$)")
BIAS_INSTANCE = re.compile(r"^x(?:(?:MB|MS|RB)\d|BIAS\s)", re.I)


def node_probe(node):
    """Return the ngspice name of a block node's voltage inside the bench's xdut."""
    return f"v(xdut.{cells.node_path(node)})"


def kit_spiceinit():
    """Return the kit's ngspice start-up file held to one thread, as every run of the project has it."""
    return tables.spiceinit_text(tables.kit_folder())


def run_folder(folder, spiceinit):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit)


def ngspice(folder, deck, name="run"):
    """Run one deck on one thread; return its log, wall time and the CPU time of that ngspice alone."""
    (folder / f"{name}.sp").write_text(deck)
    start = time.time()
    with open(folder / f"{name}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, env=dict(os.environ, OMP_NUM_THREADS="1"))
        status, usage = os.wait4(process.pid, 0)[1:]
    process.returncode = os.waitstatus_to_exitcode(status)
    wall = time.time() - start
    text = (folder / f"{name}.log").read_text()
    if process.returncode != 0:
        raise SystemExit(f"run.py: ngspice exited {process.returncode} in {folder}")
    return text, wall, usage.ru_utime + usage.ru_stime


def sweep_deck(title, header, netlist, analysis):
    """Hold OUT at each level by unity feedback through a shift, as the swing bench does."""
    start, stop, step = LEVELS
    commands = {
        "dc": [f"dc vlev {start} {stop} {step}", "print v(out) v(inn)"],
        "op": [f"alter vlev {start + step * index:.3f}\nop\nprint v(out) v(inn)" for index in range(11)],
        "tran": [f"tran {step * 1e-4:g} {1e-3:g}", "print length(time)"],
        "bias": ["alter vlev 0.9", "op", *(f"print {node_probe(node)}" for node in PROBES), f"print {MB2_FINGER}"],
    }[analysis]
    source = f"vlev lev 0 pwl(0 {start} 1m {stop})" if analysis == "tran" else f"vlev lev 0 {start}"
    return "\n".join([f"convergence study: {title}", header, f".include {netlist}",
                      "vdd vdd 0 {vdd}", "vcm inp 0 {vicm}", source, "eshift inn out inp lev 1",
                      "xdut vdd 0 inp inn out ota_fc", ".control", *commands, ".endc", ".end", ""])


def quoted(text):
    """Write every number of an instance line as a quoted expression, as the Hdl21 path did before."""
    return "\n".join(NUMBER.sub(r"='\1'", line) if line.startswith("+") else line for line in text.splitlines()) + "\n"


def without_mim(text):
    return "".join(line for line in text.splitlines(keepends=True) if "cap_mim_m3_1" not in line)


def one_instance_per_role(text):
    """Merge the fingers of each device into one kit instance with nf, for the diagnostic only."""
    merged, counts, lines = {}, {}, []
    for line in text.splitlines():
        match = INSTANCE.match(line)
        if match and "fet_01v8" in line:
            counts[match.group(1)] = counts.get(match.group(1), 0) + 1
            if match.group(1) not in merged:
                merged[match.group(1)] = len(lines)
                lines.append(line)
            continue
        lines.append(line)
    for name, index in merged.items():
        fingers = counts[name]
        line = SIZE.sub(lambda match: f"{match.group(1)}={float(match.group(2)) * fingers:.6g}", lines[index])
        lines[index] = line.replace(" nf=1", f" nf={fingers}")
    return "\n".join(lines) + "\n"


def with_ideal_resistors(text, point):
    """Replace the two kit resistors by ideal ones of the values their models give at this corner."""
    current = point["mb2"]
    upper = (point["rs"] - point["rm"]) / current
    lower = point["rm"] / current
    text = re.sub(r"(?mi)^xRB1 RS RM VSS .*$", f"RB1 RS RM {upper:.6g}", text)
    return re.sub(r"(?mi)^xRB2 RM VSS VSS .*$", f"RB2 RM VSS {lower:.6g}", text)


def with_bias_sources(text, point):
    """Drop the bias, start-up and resistors and hold their nodes with sources at the operating point."""
    lines = [line for line in text.splitlines() if not BIAS_INSTANCE.match(line)]
    ends = [index for index, line in enumerate(lines) if line.upper().startswith(".ENDS")]
    sources = [f"VHOLD_{node.upper()} {node.upper()} VSS {point[node]:.6f}" for node in ("vp", "vbn", "vbn2", "vbp2")]
    return "\n".join(lines[:ends[-1]] + sources + lines[ends[-1]:]) + "\n"


def operating_point(folder, header, text, spiceinit, fingers):
    """Read the bias nodes and the reference current at this corner."""
    run_folder(folder, spiceinit)
    (folder / "ota_fc.spice").write_text(text)
    log = ngspice(folder, sweep_deck("operating point", header, "ota_fc.spice", "bias"))[0]
    found = sim.figures(log)
    point = {node: found[node_probe(node)] for node in PROBES}
    point["mb2"] = found[MB2_FINGER.lower()] * fingers
    return point


def count(log, analysis):
    printed = len(re.findall(r"(?m)^\d+\t", log)) if analysis == "dc" else log.count("v(out) = ")
    if analysis == "tran":
        printed = int(float(re.search(r"length\(time\) = (\S+)", log).group(1)))
    return log.count(GMIN), log.count(SOURCE), printed


def main():
    parser = argparse.ArgumentParser(description="Count the sweep points of ota_fc that need gmin stepping")
    parser.add_argument("--spec", default=str(ROOT / "specs" / "ota_fc.toml"))
    parser.add_argument("--sizing", default=str(ROOT / "build" / "ota_fc" / "sizing.json"))
    parser.add_argument("--out", default=str(ROOT / "build" / "convergence"))
    parser.add_argument("--jobs", type=int, default=None)
    args = parser.parse_args()
    out = Path(args.out)
    corners = {corner.name: corner for corner in spec.read_spec(args.spec).corners}
    headers = {name: sim.corner_header(corner) for name, corner in corners.items()}
    kit_init = kit_spiceinit()
    plain_init = kit_init.replace("set ngbehavior=hsa", "* ngbehavior left unset")
    if plain_init == kit_init:
        raise SystemExit("run.py: the kit's spinit no longer sets ngbehavior=hsa")

    # Write the block through both netlist paths
    netlists = {}
    for path in ("hdl21", "jinja2"):
        written = out / f"netlist_{path}" / "ota_fc.spice"
        netlist.write_netlist(args.sizing, written, path=path)
        netlists[path] = written.read_text()
    print(f"convergence: wrote the block through both netlist paths under {out}")

    # Read the bias at ss_hot for the two diagnostic copies that need it
    jinja2 = netlists["jinja2"]
    fingers = json.loads(Path(args.sizing).read_text())["devices"]["MB2"]["fingers"]
    point = operating_point(out / "op_ss_hot", headers["ss_hot"], jinja2, kit_init, fingers)
    print(f"convergence: bias at ss_hot, VP {point['vp']:.4f} V, VN {point['vn']:.4f} V, "
          f"reference {point['mb2'] * 1e6:.2f} uA")

    # List the variants: netlist text, corner, start-up file and analysis
    variants = [
        ("Hdl21 path as before, sizes quoted", quoted(netlists["hdl21"]), "ss_hot", kit_init, "dc"),
        ("Hdl21 path, sizes literal", netlists["hdl21"], "ss_hot", kit_init, "dc"),
        ("Jinja2 path", jinja2, "ss_hot", kit_init, "dc"),
        ("one kit instance a role, with nf", one_instance_per_role(jinja2), "ss_hot", kit_init, "dc"),
        ("without the MIM units", without_mim(jinja2), "ss_hot", kit_init, "dc"),
        ("kit resistors replaced by ideal ones", with_ideal_resistors(jinja2, point), "ss_hot", kit_init, "dc"),
        ("bias replaced by sources", with_bias_sources(jinja2, point), "ss_hot", kit_init, "dc"),
        ("spinit without ngbehavior=hsa", jinja2, "ss_hot", plain_init, "dc"),
        *((f"models of {name}", jinja2, name, kit_init, "dc") for name in corners if name != "ss_hot"),
        ("eleven separate op runs", jinja2, "ss_hot", kit_init, "op"),
        ("transient ramp over the same levels", jinja2, "ss_hot", kit_init, "tran"),
    ]

    def one(numbered):
        number, (title, text, corner, spiceinit, analysis) = numbered
        folder = out / f"variant_{number:02d}"
        run_folder(folder, spiceinit)
        (folder / "ota_fc.spice").write_text(text)
        log, wall, cpu = ngspice(folder, sweep_deck(title, headers[corner], "ota_fc.spice", analysis))
        gmin, source, points = count(log, analysis)
        print(f"convergence: {title} at {corner}: {gmin} gmin steppings, {points} points, {cpu:.1f} s CPU", flush=True)
        return title, corner, analysis, points, gmin, source, wall, cpu

    # Run every variant, one thread and one folder each
    with ThreadPoolExecutor(max_workers=args.jobs or os.cpu_count()) as pool:
        rows = list(pool.map(one, enumerate(variants, 1)))
    lines = ["| variant | corner | analysis | points | gmin steppings | source steppings | CPU time (s) |",
             "|---|---|---|---|---|---|---|"]
    lines += [f"| {title} | {corner} | {analysis} | {points} | {gmin} | {source} | {cpu:.1f} |"
              for title, corner, analysis, points, gmin, source, wall, cpu in rows]
    (out / "convergence.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"convergence: wrote {out / 'convergence.md'}")


if __name__ == "__main__":
    main()
