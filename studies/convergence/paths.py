# Instance-by-instance comparison of the two netlist paths at one corner

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from milliamp_sizer import cells, netlist, sim, spec  # noqa: E402
from run import kit_spiceinit, ngspice, quoted  # noqa: E402

QUANTITIES = ("vth", "gds", "gm")
TRANSISTOR = re.compile(r"^(x(\w+?)_\d+) .*\bsky130_fd_pr__([np]fet_01v8\S*)", re.I)


def probes(jinja2):
    """Name every transistor finger as ngspice names it inside the bench's xdut, from the one-line netlist."""
    names = []
    for line in jinja2.splitlines():
        match = TRANSISTOR.match(line)
        if match:
            inside = cells.path_of(match.group(2).upper())
            names.append(f"@m.xdut.{inside}{match.group(1)}.msky130_fd_pr__{match.group(3)}".lower())
    return names


def operating_point(folder, text, header, names, spiceinit):
    """Run the block in unity feedback and read every finger's vth, gds and gm."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit)
    (folder / "ota_fc.spice").write_text(text)
    deck = "\n".join(["netlist path comparison", header, ".include ota_fc.spice", "vdd vdd 0 {vdd}", "vcm inp 0 {vicm}",
                      "xdut vdd 0 inp inn out ota_fc", "vshift out inn {vocm - vicm}", ".control", "op",
                      *(f"print {name}[{quantity}]" for name in names for quantity in QUANTITIES),
                      ".endc", ".end", ""])
    found = sim.figures(ngspice(folder, deck)[0])
    wanted = [f"{name}[{quantity}]" for name in names for quantity in QUANTITIES]
    missing = [key for key in wanted if key not in found]
    if missing:
        raise SystemExit(f"paths.py: the run in {folder} printed no {missing[0]} (and {len(missing) - 1} more)")
    return {key: found[key] for key in wanted}


def differences(values, reference):
    """Group the relative differences by device and quantity, largest first."""
    groups = {}
    for key, value in values.items():
        difference = abs(value - reference[key]) / max(abs(reference[key]), 1e-30)
        if difference > 1e-6:
            device = re.sub(r"_\d+\.msky130_fd_pr__\S+\[", " [", key)
            groups.setdefault(device, []).append(difference)
    return sorted(((max(found), device, len(found)) for device, found in groups.items()), reverse=True)


def main():
    parser = argparse.ArgumentParser(description="Compare every transistor of the two netlist paths at one corner")
    parser.add_argument("--spec", default=str(ROOT / "specs" / "ota_fc.toml"))
    parser.add_argument("--sizing", default=str(ROOT / "build" / "ota_fc" / "sizing.json"))
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--out", default=str(ROOT / "build" / "convergence" / "paths"))
    args = parser.parse_args()
    out = Path(args.out)
    corner = next(entry for entry in spec.read_spec(args.spec).corners if entry.name == args.corner)
    spiceinit = kit_spiceinit()

    # Write the block through both paths, and the Hdl21 form with quoted sizes as it stood before
    texts = {}
    for path in ("hdl21", "jinja2"):
        written = out / f"netlist_{path}" / "ota_fc.spice"
        netlist.write_netlist(args.sizing, written, path=path)
        texts[path] = written.read_text()
    texts["hdl21 quoted"] = quoted(texts["hdl21"])

    # Run each at the corner and diff every finger against the Jinja2 path
    names = probes(texts["jinja2"])
    header = sim.corner_header(corner)
    values = {form: operating_point(out / form.replace(" ", "_"), text, header, names, spiceinit)
              for form, text in texts.items()}
    for form in ("hdl21", "hdl21 quoted"):
        found = differences(values[form], values["jinja2"])
        print(f"paths: {form} against jinja2 at {corner.name}, {len(values[form])} values of {len(names)} fingers")
        for largest, device, count in found[:8]:
            print(f"  {device}: {count} fingers differ, largest {largest:.2e}")
        if not found:
            print("  every value within 1e-6")


if __name__ == "__main__":
    main()
