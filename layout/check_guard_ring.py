# Guard-ring check of PMOS and NMOS cells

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
        description="Check that a closed, contacted n-tap ring inside a closed, contacted p-tap ring "
        "surrounds the PMOS gates of a cell, and that a closed, contacted p-tap ring surrounds "
        "its NMOS gates."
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


def check_ring(db, label, shapes, kind, gates, also_inside, also_label, licon, gap_dbu, dbu):
    """Check the ring of one label around the gates of one kind, print its result and return (passed, reason, ring or None)."""
    heading = f"{label} ring around the {kind} gates"
    held = f"{gates.count()} {kind} gate(s)"
    if also_label:
        held += f" and the {also_label}"
    if shapes.is_empty():
        reason = f"{label} ring missing: no {label} shapes found"
        print(f"{heading}: FAIL, {reason}", flush=True)
        return False, reason, None
    enclosing, best, closed = find_rings(db, shapes, gates, also_inside)
    if closed == 0:
        reason = (
            f"{label} ring not closed: {shapes.count()} {label} shape(s) "
            f"in {fmt_box(shapes.bbox(), dbu)} um, none with a hole"
        )
        print(f"{heading}: FAIL, {reason}", flush=True)
        return False, reason, None
    if not enclosing:
        ring, stray, others_out = best
        parts = []
        if not stray.is_empty():
            parts.append(
                f"{stray.count()} {kind} gate(s) at {fmt_boxes(stray, dbu)} um"
            )
        if others_out:
            parts.append(f"the {also_label}")
        reason = (
            f"{label} ring {fmt_box(ring.bbox(), dbu)} um leaves "
            + " and ".join(parts)
            + " outside its hole"
        )
        print(f"{heading}: FAIL, {reason}", flush=True)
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
                f"{heading}: PASS, {where}, closed, encloses "
                f"{held}, {cuts} licon1 contacts, "
                f"no contact-free stretch over {gap_um:.3f} um",
                flush=True,
            )
            return True, None, ring
        if first_reason is None:
            first_reason = reason
            gaps = "the whole ring" if cuts == 0 else bare.count()
            print(
                f"{heading}: FAIL, {where}, closed, encloses "
                f"{held}, {cuts} licon1 contacts, "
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

    # Sort the gates by well
    gates = poly & diff
    pmos = gates.overlapping(nwell)
    nmos = gates.not_overlapping(nwell)
    if pmos.is_empty() and nmos.is_empty():
        raise CheckError(
            f"no PMOS gates (poly 66/20 AND diff 65/20 inside nwell 64/20) and no NMOS gates "
            f"(poly 66/20 AND diff 65/20 outside nwell) in cell {cell.name}"
        )
    for kind, found in (("PMOS", pmos), ("NMOS", nmos)):
        if found.is_empty():
            print(f"found no {kind} gates", flush=True)
        else:
            print(
                f"found {found.count()} {kind} gate(s) in {fmt_box(found.bbox(), dbu)} um",
                flush=True,
            )

    # Split the taps by implant and well
    ntap = tap & nsdm & nwell
    ptap = (tap & psdm) - nwell
    print(
        f"found {licon.count()} licon1 cut(s), {ntap.count()} n-tap shape(s) "
        f"and {ptap.count()} p-tap shape(s)",
        flush=True,
    )
    results = []

    # Check the n-tap ring around the PMOS gates, then the p-tap ring around it
    if not pmos.is_empty():
        n_ok, n_reason, n_ring = check_ring(
            db, "n-tap", ntap, "PMOS", pmos, db.Region(), "", licon, gap_dbu, dbu
        )
        results.append((n_ok, n_reason))
        p_ok, p_reason, _ = check_ring(
            db,
            "p-tap",
            ptap,
            "PMOS",
            pmos,
            n_ring if n_ring is not None else db.Region(),
            "n-tap ring",
            licon,
            gap_dbu,
            dbu,
        )
        results.append((p_ok, p_reason))

    # Check the p-tap ring around the NMOS gates
    if not nmos.is_empty():
        ok, reason, _ = check_ring(
            db, "p-tap", ptap, "NMOS", nmos, db.Region(), "", licon, gap_dbu, dbu
        )
        results.append((ok, reason))

    # Report each reason once, because both kinds of gate can fail on one p-tap ring
    if all(ok for ok, _ in results):
        finish(EXIT_PASS)
    reasons = dict.fromkeys(reason for _, reason in results if reason)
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
