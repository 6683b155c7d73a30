# Guard-ring check of the PMOS input pair

import argparse
import gzip
import math
import os
import struct
import sys

EXIT_PASS = 0
EXIT_FAIL = 1
EXIT_ERROR = 2

# sky130 GDS layers
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON1 = (66, 44)
NSDM = (93, 44)
PSDM = (94, 20)

# GDS record types
GDS_HEADER = 0x00
GDS_ENDLIB = 0x04

# Places listed in a failure
MAX_LISTED = 5


class CheckError(Exception):
    """The check could not run (exit 2)."""


class ArgumentParser(argparse.ArgumentParser):
    """Argument parser that ends its errors with the result line."""

    def error(self, message):
        self.print_usage(sys.stderr)
        finish(EXIT_ERROR, f"bad arguments: {message}")


def finish(code, reason=None):
    """Print the result line and exit with code."""
    if code == EXIT_PASS:
        print("GUARD RING PASS", flush=True)
    else:
        print(f"GUARD RING FAIL: {reason}", flush=True)
    sys.exit(code)


def parse_args(argv):
    parser = ArgumentParser(
        description="Check the n-tap and p-tap guard rings of a PMOS input pair."
    )
    parser.add_argument("gds", help="GDS file to check")
    parser.add_argument(
        "--cell",
        help="top cell to check (default: the file's single top cell)",
    )
    parser.add_argument(
        "--max-gap-um",
        type=float,
        default=1.0,
        help="largest distance in um from any ring point to a licon1 cut "
        "on that ring (default: 1.0)",
    )
    args = parser.parse_args(argv)
    if not math.isfinite(args.max_gap_um) or args.max_gap_um <= 0:
        parser.error(f"--max-gap-um must be a positive number, got {args.max_gap_um}")
    return args


def gds_stream_problem(data):
    """Return why data is not a complete GDS stream, or None if it is."""
    if len(data) < 6:
        return "file is too short to be a GDS stream"
    length, rtype = struct.unpack_from(">HB", data, 0)
    if rtype != GDS_HEADER or length != 6:
        return "file does not start with a GDS HEADER record"
    pos = 0
    size = len(data)
    while pos + 4 <= size:
        length, rtype = struct.unpack_from(">HB", data, pos)
        if length < 4 or length % 2:
            return f"bad GDS record length {length} at byte {pos}"
        if pos + length > size:
            return f"GDS record at byte {pos} runs past the end of the file (truncated)"
        pos += length
        if rtype == GDS_ENDLIB:
            if data[pos:].strip(b"\0"):
                return f"data after the ENDLIB record at byte {pos}"
            return None
    return "no ENDLIB record: the GDS stream is truncated"


def read_layout(db, path):
    """Read path into a new layout, raising CheckError on any problem."""
    if not os.path.exists(path):
        raise CheckError(f"no such file: {path}")
    if not os.path.isfile(path):
        raise CheckError(f"not a regular file: {path}")
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as exc:
        raise CheckError(f"cannot read {path}: {exc}") from exc
    if data[:2] == b"\x1f\x8b":
        try:
            data = gzip.decompress(data)
        except (OSError, EOFError) as exc:
            raise CheckError(f"garbled gzip stream in {path}: {exc}") from exc
    # Refuse a truncated or garbled stream before KLayout reads it, because KLayout may read part of one
    problem = gds_stream_problem(data)
    if problem:
        raise CheckError(f"garbled GDS {path}: {problem}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as exc:
        raise CheckError(f"KLayout cannot read {path}: {exc}") from exc
    if not layout.dbu > 0:
        raise CheckError(f"bad database unit {layout.dbu} in {path}")
    return layout


def pick_cell(layout, name):
    """Return the cell to check: the named one or the single top cell."""
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise CheckError(f"no cell named {name!r} in the file")
        return cell
    tops = layout.top_cells()
    if not tops:
        raise CheckError("the file holds no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise CheckError(f"several top cells ({names}): name one with --cell")
    return tops[0]


def flat_region(db, layout, cell, layer):
    """Return every shape of layer under cell, flattened and merged."""
    index = layout.find_layer(db.LayerInfo(*layer))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def fmt_box(box, dbu):
    """Return a box in um as (x1, y1; x2, y2)."""
    return (
        f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; "
        f"{box.right * dbu:.3f}, {box.top * dbu:.3f})"
    )


def fmt_boxes(region, dbu):
    """Return the boxes of the first few polygons of region."""
    boxes = [fmt_box(poly.bbox(), dbu) for poly in region.each()]
    boxes.sort()
    text = ", ".join(boxes[:MAX_LISTED])
    if len(boxes) > MAX_LISTED:
        text += f", and {len(boxes) - MAX_LISTED} more"
    return text


def enclosed_area(db, poly):
    """Return the area inside the holes of poly."""
    hull = db.Polygon(list(poly.each_point_hull()))
    return db.Region(hull) - db.Region(poly)


def find_rings(db, shapes, gates, also_inside):
    """Return the rings around every gate (innermost first), the nearest miss and the count of closed shapes.

    The nearest miss is (ring, gates left outside, whether also_inside is left outside), or None.
    """
    enclosing = []
    partial = []
    closed = 0
    for poly in shapes.each_merged():
        if poly.holes() == 0:
            continue
        closed += 1
        inner = enclosed_area(db, poly)
        ring = db.Region(poly)
        stray = gates.not_inside(inner)
        others_out = not (also_inside - inner).is_empty()
        if stray.is_empty() and not others_out:
            enclosing.append((inner.area(), ring))
        else:
            partial.append((stray.count(), others_out, ring, stray))
    enclosing.sort(key=lambda item: item[0])
    partial.sort(key=lambda item: (item[0], item[1]))
    best = (partial[0][2], partial[0][3], partial[0][1]) if partial else None
    return [ring for _, ring in enclosing], best, closed


def contact_report(ring, licon, gap_dbu):
    """Return (cut count, contact-free part of ring) for one ring."""
    cuts = licon.inside(ring)
    if cuts.is_empty():
        return 0, ring

    # Grow each cut by the gap as a DRC sizing does, so a straight stretch may reach 2 x gap
    bare = (ring - cuts.sized(gap_dbu)).merged()
    return cuts.count(), bare


def check_ring(db, label, shapes, gates, also_inside, also_label, licon, gap_dbu, dbu):
    """Check one kind of ring, print its result and return (passed, reason, ring or None)."""
    if shapes.is_empty():
        reason = f"{label} ring missing: no {label} shapes found"
        print(f"{label} ring: FAIL, {reason}", flush=True)
        return False, reason, None
    enclosing, best, closed = find_rings(db, shapes, gates, also_inside)
    if closed == 0:
        reason = (
            f"{label} ring not closed: {shapes.count()} {label} shape(s) "
            f"in {fmt_box(shapes.bbox(), dbu)} um, none with a hole"
        )
        print(f"{label} ring: FAIL, {reason}", flush=True)
        return False, reason, None
    if not enclosing:
        ring, stray, others_out = best
        parts = []
        if not stray.is_empty():
            parts.append(
                f"{stray.count()} PMOS gate(s) at {fmt_boxes(stray, dbu)} um"
            )
        if others_out:
            parts.append(f"the {also_label}")
        reason = (
            f"{label} ring {fmt_box(ring.bbox(), dbu)} um leaves "
            + " and ".join(parts)
            + " outside its hole"
        )
        print(f"{label} ring: FAIL, {reason}", flush=True)
        return False, reason, ring
    first_reason = None
    for ring in enclosing:
        cuts, bare = contact_report(ring, licon, gap_dbu)
        where = f"bbox {fmt_box(ring.bbox(), dbu)} um"
        gap_um = gap_dbu * dbu
        if cuts == 0:
            reason = f"{label} ring {where} has no licon1 contacts"
        elif not bare.is_empty():
            reason = (
                f"{label} ring {where} has {bare.count()} contact-free "
                f"stretch(es) farther than {gap_um:.3f} um from any licon1: "
                f"{fmt_boxes(bare, dbu)} um"
            )
        else:
            print(
                f"{label} ring: PASS, {where}, closed, encloses "
                f"{gates.count()} PMOS gate(s), {cuts} licon1 contacts, "
                f"no contact-free stretch over {gap_um:.3f} um",
                flush=True,
            )
            return True, None, ring
        if first_reason is None:
            first_reason = reason
            gaps = "the whole ring" if cuts == 0 else bare.count()
            print(
                f"{label} ring: FAIL, {where}, closed, encloses "
                f"{gates.count()} PMOS gate(s), {cuts} licon1 contacts, "
                f"contact-free: {gaps}",
                flush=True,
            )
    return False, first_reason, enclosing[0]


def run(argv):
    args = parse_args(argv)
    # Load KLayout and the file
    try:
        import klayout.db as db
    except ImportError as exc:
        raise CheckError(f"no klayout module in {sys.executable}: {exc}") from exc

    print(f"reading {args.gds}", flush=True)
    layout = read_layout(db, args.gds)
    cell = pick_cell(layout, args.cell)
    dbu = layout.dbu
    gap_dbu = round(args.max_gap_um / dbu)
    if gap_dbu < 1:
        raise CheckError(
            f"--max-gap-um {args.max_gap_um} is below one database unit ({dbu} um)"
        )
    print(
        f"cell {cell.name}, database unit {dbu:g} um, "
        f"max gap {gap_dbu * dbu:.3f} um",
        flush=True,
    )

    # Flatten the layers
    nwell = flat_region(db, layout, cell, NWELL)
    diff = flat_region(db, layout, cell, DIFF)
    tap = flat_region(db, layout, cell, TAP)
    poly = flat_region(db, layout, cell, POLY)
    licon = flat_region(db, layout, cell, LICON1)
    nsdm = flat_region(db, layout, cell, NSDM)
    psdm = flat_region(db, layout, cell, PSDM)

    # Find the PMOS gates
    gates = (poly & diff).overlapping(nwell)
    if gates.is_empty():
        raise CheckError(
            f"no PMOS gates (poly 66/20 AND diff 65/20 inside nwell 64/20) "
            f"in cell {cell.name}"
        )
    print(
        f"found {gates.count()} PMOS gate(s) in {fmt_box(gates.bbox(), dbu)} um, "
        f"{licon.count()} licon1 cut(s)",
        flush=True,
    )

    # Check the n-tap ring, then the p-tap ring around it
    ntap = tap & nsdm & nwell
    ptap = (tap & psdm) - nwell
    print(
        f"found {ntap.count()} n-tap shape(s) and {ptap.count()} p-tap shape(s)",
        flush=True,
    )

    n_ok, n_reason, n_ring = check_ring(
        db, "n-tap", ntap, gates, db.Region(), "", licon, gap_dbu, dbu
    )
    p_ok, p_reason, _ = check_ring(
        db,
        "p-tap",
        ptap,
        gates,
        n_ring if n_ring is not None else db.Region(),
        "n-tap ring",
        licon,
        gap_dbu,
        dbu,
    )
    reasons = [reason for reason in (n_reason, p_reason) if reason]
    if n_ok and p_ok:
        finish(EXIT_PASS)
    finish(EXIT_FAIL, "; ".join(reasons))


def main(argv=None):
    try:
        run(sys.argv[1:] if argv is None else argv)
    except CheckError as exc:
        finish(EXIT_ERROR, str(exc))
    # Report any other error as a check that did not run
    except Exception as exc:
        finish(EXIT_ERROR, f"internal error: {type(exc).__name__}: {exc}")


if __name__ == "__main__":
    main()
