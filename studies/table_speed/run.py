# Table build speed against one ngspice run a point

import argparse
import random
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from milliamp_sizer import tables  # noqa: E402

POINT_DECK = """{name} single point
.lib {models}/sky130.lib.spice {process}
.temp {temp}
vd d 0 {vd}
vg g 0 {vg}
vb b 0 {vb}
{instance}.save {saves}
.control
op
print {saves}
.endc
.end
"""


def point_deck(dev, pair, models, length_index, vgs, vds, vsb):
    process, temp = tables.PAIRS[pair]
    sign = dev.polarity
    instance = tables._instance(dev, length_index, "d", "g", "b").replace(f"xm{length_index} ", "xm0 ")
    saves = " ".join(f"{tables._probe(dev, 0)}[{quantity}]" for quantity in tables.QUANTITIES)
    return POINT_DECK.format(name=dev.name, models=models, process=process, temp=temp, vd=sign * vds, vg=sign * vgs,
                             vb=-sign * vsb, instance=instance, saves=saves)


def main():
    parser = argparse.ArgumentParser(description="Time a table build against one ngspice start a point")
    parser.add_argument("--device", default="nfet_01v8")
    parser.add_argument("--pair", default="tt27")
    parser.add_argument("--points", type=int, default=40, help="bias points run one ngspice start each")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()
    dev = tables.device(args.device)
    models = tables.kit_folder()
    work = Path(tempfile.mkdtemp(prefix="table_speed_"))

    # Time one whole table on one core
    print(f"building the {dev.name} {args.pair} table in {work}")
    started = time.monotonic()
    tables.build_table(dev.name, args.pair, folder=work / "table", force=True)
    table_seconds = time.monotonic() - started
    table_points = len(dev.lengths_um) * len(tables.VSB_VALUES) * tables.VDS_GRID.size * tables.VGS_GRID.size
    print(f"table: {table_points} dc points and {len(dev.lengths_um) * tables.NOISE_DENSITIES} noise points "
          f"in {table_seconds:.1f} s")

    # Time a sample of single-point runs on the same core
    picker = random.Random(args.seed)
    folder = work / "points"
    folder.mkdir()
    tables.write_spiceinit(models, folder)
    started = time.monotonic()
    for count in range(args.points):
        deck = point_deck(dev, args.pair, models, picker.randrange(len(dev.lengths_um)),
                          picker.choice(tables.VGS_GRID), picker.choice(tables.VDS_GRID),
                          picker.choice(tables.VSB_VALUES))
        (folder / "point.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "point.sp"], cwd=folder, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL)
        if result.returncode != 0 or "[gm] =" not in result.stdout:
            sys.exit(f"point run {count} failed:\n{result.stdout[-1500:]}{result.stderr[-1500:]}")
        if (count + 1) % 10 == 0:
            print(f"plain loop: {count + 1} of {args.points} points run")
    loop_seconds = time.monotonic() - started
    per_point = loop_seconds / args.points
    estimate = per_point * table_points

    # Report the ratio
    print(f"plain loop: {args.points} points in {loop_seconds:.1f} s, {per_point:.2f} s a point")
    print(f"plain loop over the table's dc points alone: about {estimate / 3600:.0f} h")
    print(f"ratio = {estimate / table_seconds:.0f}")
    shutil.rmtree(work)


if __name__ == "__main__":
    main()
