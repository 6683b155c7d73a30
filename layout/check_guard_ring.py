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
        description="Check that the PMOS gates of each n-well lie in one closed, contacted n-tap ring "
        "of that well, inside a closed, contacted p-tap ring, and that every NMOS gate lies in a "
        "closed, contacted p-tap ring."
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
    places = sorted((poly.bbox() for poly in region.each()), key=lambda b: (b.left, b.bottom, b.right, b.top))
    boxes = [fmt_box(place, dbu) for place in places]
    text = ", ".join(boxes[:MAX_LISTED])
    if len(boxes) > MAX_LISTED:
        text += f", and {len(boxes) - MAX_LISTED} more"
    return text


def enclosed_area(db, poly):
    """Return the area inside the holes of poly."""
    hull = db.Polygon(list(poly.each_point_hull()))
    return db.Region(hull) - db.Region(poly)


def closed_rings(db, shapes):
    """Return (ring, hole area) for every merged shape that has a hole, innermost first."""
    rings = []
    for poly in shapes.each_merged():
        if poly.holes():
            rings.append((db.Region(poly), enclosed_area(db, poly)))
    rings.sort(key=lambda item: (item[1].area(), item[0].bbox().left, item[0].bbox().bottom))
    return rings


def union(db, regions):
    """Return the merged sum of regions."""
    total = db.Region()
    for region in regions:
        total += region
    return total.merged()


def contact_report(ring, licon, gap_dbu):
    """Return (cut count, contact-free part of ring) for one ring."""
    cuts = licon.inside(ring)
    if cuts.is_empty():
        return 0, ring

    # Grow each cut by the gap as a DRC sizing does, so a straight stretch may reach 2 x gap
    bare = (ring - cuts.sized(gap_dbu)).merged()
    return cuts.count(), bare


def contact_reason(label, ring, around, licon, gap_dbu, dbu):
    """Return (cut count, contact-free part, reason or None) for one ring."""
    cuts, bare = contact_report(ring, licon, gap_dbu)
    where = f"bbox {fmt_box(ring.bbox(), dbu)} um{around}"
    if cuts == 0:
        return cuts, bare, f"{label} ring {where} has no licon1 contacts"
    if not bare.is_empty():
        return cuts, bare, (
            f"{label} ring {where} has {bare.count()} contact-free "
            f"stretch(es) farther than {gap_dbu * dbu:.3f} um from any licon1: "
            f"{fmt_boxes(bare, dbu)} um"
        )
    return cuts, bare, None


def missed_reason(db, label, kind, gates, rings, missed, also_label, around, dbu):
    """Return why no single ring holds every gate (and the extra shape), naming the places."""
    inside_some = union(db, (inner for _, inner in rings))
    outside = gates.not_inside(inside_some)
    holders = [(ring, inner) for ring, inner, stray, _ in missed if stray.count() < gates.count()]
    if outside.is_empty() and len(holders) > 1 and all(not stray.is_empty() for _, _, stray, _ in missed):
        outer = [
            ring
            for ring, _ in holders
            if not any(other is not ring and not ring.inside(inner).is_empty() for other, inner in holders)
        ]
        return (
            f"{gates.count()} {kind} gate(s){around} are split between {len(outer)} {label} rings "
            f"at {fmt_boxes(union(db, outer), dbu)} um"
        ), outer[0]

    # Name the ring that leaves out the fewest gates
    ring, _, stray, others_out = min(
        missed, key=lambda item: (item[2].count(), item[3], item[0].bbox().left, item[0].bbox().bottom)
    )
    parts = []
    if not stray.is_empty():
        parts.append(f"{stray.count()} {kind} gate(s) at {fmt_boxes(stray, dbu)} um")
    if others_out:
        parts.append(f"the {also_label}")
    return (
        f"{label} ring {fmt_box(ring.bbox(), dbu)} um{around} leaves "
        + " and ".join(parts)
        + " outside its hole"
    ), ring


def rings_or_reason(db, label, shapes, around, heading, dbu):
    """Return the closed rings of shapes, or none and the printed reason when there is no shape or no closed one."""
    if shapes.is_empty():
        reason = f"{label} ring missing{around}: no {label} shapes found"
    else:
        rings = closed_rings(db, shapes)
        if rings:
            return rings, None
        reason = (
            f"{label} ring not closed{around}: {shapes.count()} {label} shape(s) "
            f"in {fmt_box(shapes.bbox(), dbu)} um, none with a hole"
        )
    print(f"{heading}: FAIL, {reason}", flush=True)
    return [], reason


def check_ring(db, label, shapes, kind, gates, around, licon, gap_dbu, dbu,
               also_inside=None, also_label="", foreign=None):
    """Check one ring of label around gates (and also_inside), none of foreign inside it.

    Print its result and return (passed, reason, ring or None).
    """
    heading = f"{label} ring{around}"
    held = f"{gates.count()} {kind} gate(s)"
    if also_label:
        held += f" and the {also_label}"
    rings, reason = rings_or_reason(db, label, shapes, around, heading, dbu)
    if reason:
        return False, reason, None

    # Sort the closed rings into those around everything and the misses
    enclosing = []
    missed = []
    for ring, inner in rings:
        stray = gates.not_inside(inner)
        others_out = also_inside is not None and not (also_inside - inner).is_empty()
        if stray.is_empty() and not others_out:
            enclosing.append((ring, inner))
        else:
            missed.append((ring, inner, stray, others_out))
    if not enclosing:
        reason, ring = missed_reason(db, label, kind, gates, rings, missed, also_label, around, dbu)
        print(f"{heading}: FAIL, {reason}", flush=True)
        return False, reason, ring

    # Take the innermost ring that holds no foreign gate and is contacted
    first_reason = None
    for ring, inner in enclosing:
        where = f"bbox {fmt_box(ring.bbox(), dbu)} um"
        cuts, bare, reason = contact_reason(label, ring, around, licon, gap_dbu, dbu)
        intruders = foreign.inside(inner) if foreign is not None else db.Region()
        if not intruders.is_empty():
            reason = (
                f"{label} ring {where}{around} also encloses {intruders.count()} {kind} gate(s) "
                f"of another n-well at {fmt_boxes(intruders, dbu)} um"
            )
        if reason is None:
            print(
                f"{heading}: PASS, {where}, closed, encloses "
                f"{held}, {cuts} licon1 contacts, "
                f"no contact-free stretch over {gap_dbu * dbu:.3f} um",
                flush=True,
            )
            return True, None, ring
        if first_reason is None:
            first_reason = reason
            gaps = "the whole ring" if cuts == 0 else bare.count()
            extra = f", {intruders.count()} gate(s) of another n-well" if not intruders.is_empty() else ""
            print(
                f"{heading}: FAIL, {where}, closed, encloses "
                f"{held}{extra}, {cuts} licon1 contacts, "
                f"contact-free: {gaps}",
                flush=True,
            )
    return False, first_reason, enclosing[0][0]


def check_nmos_rings(db, ptap, nmos, licon, gap_dbu, dbu):
    """Check that every NMOS gate lies in a closed, contacted p-tap ring; print and return the reasons."""
    heading = "p-tap ring around the NMOS gates"
    rings, reason = rings_or_reason(db, "p-tap", ptap, "", heading, dbu)
    if reason:
        return [reason]

    # Test the contacts of every ring that holds NMOS gates
    covered = []
    failed = []
    for ring, inner in rings:
        held = nmos.inside(inner)
        if held.is_empty():
            continue
        cuts, bare, reason = contact_reason("p-tap", ring, "", licon, gap_dbu, dbu)
        where = f"bbox {fmt_box(ring.bbox(), dbu)} um"
        if reason is None:
            covered.append(inner)
            print(
                f"{heading}: PASS, {where}, closed, encloses {held.count()} NMOS gate(s), "
                f"{cuts} licon1 contacts, no contact-free stretch over {gap_dbu * dbu:.3f} um",
                flush=True,
            )
        else:
            failed.append((where, held, cuts, bare, reason))

    # Fail a bad ring only for the gates that no good ring holds
    covered = union(db, covered)
    reasons = []
    for where, held, cuts, bare, reason in failed:
        gaps = "the whole ring" if cuts == 0 else bare.count()
        lost = held.not_inside(covered)
        verdict = "FAIL" if not lost.is_empty() else "not counted, a contacted ring holds its gates"
        print(
            f"{heading}: {verdict}, {where}, closed, encloses {held.count()} NMOS gate(s), "
            f"{cuts} licon1 contacts, contact-free: {gaps}",
            flush=True,
        )
        if not lost.is_empty():
            reasons.append(reason)
    outside = nmos.not_inside(union(db, (inner for _, inner in rings)))
    if not outside.is_empty():
        reason = f"{outside.count()} NMOS gate(s) at {fmt_boxes(outside, dbu)} um lie in no closed p-tap ring"
        print(f"{heading}: FAIL, {reason}", flush=True)
        reasons.append(reason)
    return reasons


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
    reasons = []

    # Group the PMOS gates by the well that holds them
    wells = []
    for shape in nwell.each():
        well = db.Region(shape)
        held = pmos.overlapping(well)
        if not held.is_empty():
            wells.append((well, held))
    wells.sort(key=lambda item: (item[0].bbox().left, item[0].bbox().bottom))
    if wells:
        print(f"found {len(wells)} n-well(s) holding PMOS gates", flush=True)

    # Check the n-tap ring in each well, then the p-tap ring around it
    for well, held in wells:
        place = fmt_box(well.bbox(), dbu)
        ok, reason, n_ring = check_ring(
            db, "n-tap", ntap & well, "PMOS", held, f" in the n-well at {place} um",
            licon, gap_dbu, dbu, foreign=pmos.not_overlapping(well),
        )
        if not ok:
            reasons.append(reason)
        ok, reason, _ = check_ring(
            db, "p-tap", ptap, "PMOS", held, f" around the n-well at {place} um",
            licon, gap_dbu, dbu,
            also_inside=n_ring if n_ring is not None else db.Region(),
            also_label="n-tap ring",
        )
        if not ok:
            reasons.append(reason)

    # Check the p-tap rings around the NMOS gates
    if not nmos.is_empty():
        reasons += check_nmos_rings(db, ptap, nmos, licon, gap_dbu, dbu)

    if not reasons:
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
