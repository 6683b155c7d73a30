# Swing edges and output devices of ota_fc at one corner

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from milliamp_sizer import cells, op, sim, spec  # noqa: E402

MARKER = "  print swing_v swing_low_v swing_high_v peak_gain_db"
F2 = f"v(xdut.{cells.node_path('f2')})"
S2 = f"v(xdut.{cells.node_path('s2')})"
EDGE_PRINTS = f"""  let low = below + 1
  let high = above - 1
  let m5_vds_at_low_v = {F2}[low]
  let m7_vds_at_low_v = v(out)[low] - {F2}[low]
  let m9_vsd_at_high_v = {S2}[high] - v(out)[high]
  let m11_vsd_at_high_v = v(vdd)[high] - {S2}[high]
  print m5_vds_at_low_v m7_vds_at_low_v m9_vsd_at_high_v m11_vsd_at_high_v"""
OUTPUT_DEVICES = ("M5", "M7", "M9", "M11")


def edge_deck(folder):
    """Copy the swing bench with the output devices' voltages at the two edges added to its prints."""
    text = (ROOT / "benches" / "swing.sp").read_text()
    if MARKER not in text:
        raise SystemExit(f"run.py: benches/swing.sp no longer has the line '{MARKER.strip()}'")
    path = Path(folder) / "swing_edges.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text.replace(MARKER, MARKER + "\n" + EDGE_PRINTS))
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizing", default=str(ROOT / "build" / "ota_fc" / "sizing.json"))
    parser.add_argument("--netlist", default=str(ROOT / "build" / "ota_fc" / "ota_fc.spice"))
    parser.add_argument("--corner", default="ss_hot")
    parser.add_argument("--out", default=str(ROOT / "build" / "swing_edges"))
    args = parser.parse_args()
    design = json.loads(Path(args.sizing).read_text())
    corners = {corner.name: corner for corner in spec.read_limits(ROOT / "signoff" / "ota_fc.limits.toml")[0]}
    corner = corners[args.corner]

    # Run the swing bench with edge probes and the operating point
    print(f"running the swing edges and the operating point at {corner.name}")
    deck = edge_deck(args.out)
    edges = sim.run_bench(deck, args.netlist, [corner], args.out)[corner.name]
    point = op.run_corner(args.netlist, corner, design["devices"], Path(args.out) / f"op-{corner.name}")

    # Set the hand model's figures beside the simulation's
    predictions = design["predictions"][corner.name]
    print(f"\n| figure | simulated | predicted (ngspice resistor) | predicted (silicon resistor) |")
    print("|---|---|---|---|")
    for label, simulated, key in (("low edge (V)", edges["swing_low_v"], "swing_low"),
                                  ("high edge (V)", edges["swing_high_v"], "swing_high"),
                                  ("swing (V)", edges["swing_v"], "swing")):
        print(f"| {label} | {simulated:.3f} | {predictions['ngspice'][key]:.3f} | {predictions['silicon'][key]:.3f} |")
    print(f"| peak open-loop gain (dB) | {edges['peak_gain_db']:.1f} | {predictions['ngspice']['gain_db']:.1f} | "
          f"{predictions['silicon']['gain_db']:.1f} |")

    print(f"\n| device | VDS at vocm (V) | vdsat at vocm (V) | VDS at its edge (V) |")
    print("|---|---|---|---|")
    at_edge = {"M5": edges["m5_vds_at_low_v"], "M7": edges["m7_vds_at_low_v"],
               "M9": edges["m9_vsd_at_high_v"], "M11": edges["m11_vsd_at_high_v"]}
    for name in OUTPUT_DEVICES:
        values = point["devices"][name]
        print(f"| {name} | {abs(values['vds']):.3f} | {abs(values['vdsat']):.3f} | {at_edge[name]:.3f} |")


if __name__ == "__main__":
    main()
