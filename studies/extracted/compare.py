# Schematic against extracted figures

import argparse
import csv
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


def read_values(paths):
    """Read the row, corner and value of every line of signoff's values.csv files, keyed by row and corner."""
    values, units, netlists = {}, {}, set()
    for path in paths:
        with open(path, newline="") as handle:
            for record in csv.DictReader(handle):
                missing = [key for key in ("row", "where", "value", "unit", "netlist") if not record.get(key)]
                if missing:
                    raise SystemExit(f"{path}: a line lacks {', '.join(missing)}: {record}")
                corner = record["where"].split(",")[0].strip()
                key = (record["row"], corner)
                if key in values:
                    raise SystemExit(f"{path}: {record['row']} at {corner} is given twice")
                try:
                    values[key] = float(record["value"])
                except ValueError:
                    raise SystemExit(f"{path}: {record['row']} at {corner} is not a number: {record['value']}") from None
                units[record["row"]] = record["unit"]
                netlists.add(record["netlist"])
    return values, units, netlists


def pair_cell(before, after):
    """Give a schematic figure over an extracted one, a dash for the one not run."""
    if before is None and after is None:
        return ""
    return " / ".join(f"{value:.4g}" if value is not None else "-" for value in (before, after))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print every row of the specification at every corner on the "
                                                 "schematic beside the extracted block, from signoff's values.csv files")
    parser.add_argument("--schematic", nargs="+", required=True, help="values.csv files of runs with --schematic")
    parser.add_argument("--extracted", nargs="+", required=True, help="values.csv files of runs of the extracted block")
    args = parser.parse_args(argv)

    # Read both sets, each of one netlist
    schematic, units, kinds = read_values(args.schematic)
    if kinds != {"schematic"}:
        raise SystemExit(f"the --schematic files hold runs of {', '.join(sorted(kinds))}")
    extracted, more_units, kinds = read_values(args.extracted)
    if kinds == {"schematic"}:
        raise SystemExit("the --extracted files hold only runs of the schematic")
    units.update(more_units)
    print(f"read {len(schematic)} schematic and {len(extracted)} extracted figures", file=sys.stderr)

    # Print one line a row, each corner as the schematic's figure over the extracted block's
    rows = list(dict.fromkeys(row for row, _ in [*extracted, *schematic]))
    print("| row | unit | " + " | ".join(CORNERS) + " |")
    print("|---|---|" + "---|" * len(CORNERS))
    others = []
    for row in rows:
        cells = [pair_cell(schematic.get((row, corner)), extracted.get((row, corner))) for corner in CORNERS]
        if any(cells):
            print(f"| {row} | {units[row]} | " + " | ".join(cells) + " |")
        others += [(row, corner) for table in (schematic, extracted) for name, corner in table
                   if name == row and corner not in CORNERS and (row, corner) not in others]

    # List the figures judged elsewhere than at a corner, such as the area
    for row, corner in others:
        print(f"\n{row} ({units[row]}) at {corner}: "
              f"{pair_cell(schematic.get((row, corner)), extracted.get((row, corner)))}")

if __name__ == "__main__":
    main()
