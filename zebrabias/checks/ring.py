"""Tap ring check: every gate sits inside a closed, contacted ring of tap active
of the kind its devices need."""

import math

from . import gds
from .gds import Result

STRETCH_UM = 2.0


def check(path, cell_name=None):
    """Check the named cell (default: the only top cell); CheckError when it cannot be read."""
    import klayout.db as db

    layout, cell = gds.load(path, cell_name)
    dbu = layout.dbu
    layers = {name: gds.region(layout, cell, name)
              for name in ("Activ", "GatPoly", "Cont", "Metal1", "pSD", "NWell")}
    active, poly = layers["Activ"], layers["GatPoly"]
    taps = sorted(active.not_overlapping(poly).each(), key=lambda polygon: _corner(polygon.bbox()))
    gates = poly & active

    lines = []
    failures = []
    holes = db.Region()
    rings = 0

    # active with a hole and GatPoly over it: a ring that a gate crosses or a unit runs into
    for polygon in sorted(active.overlapping(poly).each(), key=lambda polygon: _corner(polygon.bbox())):
        if polygon.holes() == 0:
            continue
        for index in range(polygon.holes()):
            holes.insert(db.Polygon(list(polygon.each_point_hole(index))))
        crossings = sorted((poly & db.Region(polygon)).each(), key=lambda piece: _corner(piece.bbox()))
        more = f" and {len(crossings) - 1} more" if len(crossings) > 1 else ""
        failures.append(f"FAIL active {_box_um(polygon.bbox(), dbu)} is shaped like a tap ring "
                        f"({_count(polygon.holes(), 'hole')}) but GatPoly crosses it at "
                        f"{_box_um(crossings[0].bbox(), dbu)}{more}")

    for polygon in taps:
        where = _box_um(polygon.bbox(), dbu)
        if polygon.holes() != 1:
            failures.append(f"FAIL tap active {where} is not one closed ring ({_count(polygon.holes(), 'hole')})"
                            + _opening(polygon, dbu))
            continue
        rings += 1
        holes.insert(db.Polygon(list(polygon.each_point_hole(0))))
        ring = db.Region(polygon)
        kind, problem = _kind(ring, layers, dbu)
        name = f"{kind} ring {where}"
        if problem:
            failures.append(f"FAIL {name} {problem}")
        guarded = _guarded(polygon, layers, gates)
        found = [_count(shapes.count(), noun) + detail for noun, detail, shapes, _ in guarded if not shapes.is_empty()]
        guard_line = f"{name} guards {', '.join(found) or 'nothing'}"
        if kind != "tap":
            failures += _misfits(name, kind, ring, guarded, layers["NWell"], dbu)

        # Metal1 over the ring
        metal = list((layers["Metal1"] & ring).each())
        if len(metal) != 1 or metal[0].holes() != 1:
            pieces = len(metal)
            openings = sum(piece.holes() for piece in metal)
            failures.append(f"FAIL {name}: Metal1 over it is not one closed annulus "
                            f"({_count(pieces, 'piece')}, {_count(openings, 'hole')})"
                            + (_opening(metal[0], dbu) if pieces == 1 else ""))

        # contacts
        contacts = layers["Cont"].overlapping(ring)
        bare = contacts.not_inside(layers["Metal1"])
        if not bare.is_empty():
            first = min((contact.bbox() for contact in bare.each()), key=_corner)
            failures.append(f"FAIL {name}: {bare.count()} contact(s) not covered by Metal1, "
                            f"first at {_box_um(first, dbu)}")
        outer, hole, problem = _rectangles(polygon, dbu)
        if problem:
            lines.append(f"{name}: hole {_box_um(hole, dbu)}, {contacts.count()} contacts, "
                         f"stretch without a contact not measured")
            lines.append(guard_line)
            failures.append(f"FAIL {name} is not a rectangular annulus: {problem}")
            continue
        covered = [contact.bbox() for contact in contacts.inside(layers["Metal1"]).each()]
        walk = _Walk(outer, hole)
        length, start, end = walk.longest_gap(covered)
        length_um = math.ceil(length * dbu / 2 * 1000 - 1e-6) / 1000
        place = f"from {walk.point_um(start, dbu)} to {walk.point_um(end, dbu)}"
        lines.append(f"{name}: hole {_box_um(hole, dbu)}, {contacts.count()} contacts, "
                     f"longest stretch without a contact {length_um:.3f} um {place}")
        lines.append(guard_line)
        if length * dbu / 2 > STRETCH_UM + 1e-9:
            failures.append(f"FAIL {name}: {length_um:.3f} um without a contact {place}, "
                            f"more than {STRETCH_UM:.3f} um")

    # gates
    outside = gates.not_inside(holes)
    for gate in sorted(outside.each(), key=lambda polygon: _corner(polygon.bbox())):
        failures.append(f"FAIL gate {_box_um(gate.bbox(), dbu)} lies outside every ring")
    if rings == 0:
        failures.append("FAIL no closed tap ring in the cell")
    lines.append(f"{cell.name}: {_count(rings, 'ring')}, "
                 f"{gates.count() - outside.count()} of {gates.count()} gates inside a ring")
    return Result(not failures, lines + failures)


def _count(number, noun):
    return f"{number} {noun}{'' if number == 1 else 's'}"


def _corner(box):
    return (box.left, box.bottom, box.right, box.top)


def _um(value, dbu):
    return f"{value * dbu:.3f}"


def _box_um(box, dbu):
    return f"({_um(box.left, dbu)}, {_um(box.bottom, dbu)}; {_um(box.right, dbu)}, {_um(box.top, dbu)}) um"


def _opening(polygon, dbu):
    """Where a ring with no hole is cut, when the cut is narrow."""
    import klayout.db as db

    # Close the polygon over gaps up to 0.2 um; what that adds is the cut.
    if polygon.holes() != 0:
        return ""
    grow = round(0.1 / dbu)
    tap = db.Region(polygon)
    closed = tap.sized(grow).sized(-grow)
    if sum(piece.holes() for piece in closed.each()) != 1:
        return ""
    return f", open at {_box_um((closed - tap).bbox(), dbu)}"


def _rectangles(polygon, dbu):
    """Outer and hole boxes of a ring, and what keeps it from being a rectangular annulus, if anything."""
    import klayout.db as db

    outer = db.Polygon(list(polygon.each_point_hull()))
    hole = db.Polygon(list(polygon.each_point_hole(0)))
    problems = []
    for part, text in ((outer, "its outer edge"), (hole, "the edge of its opening")):
        if part.is_box():
            continue
        short = sorted((db.Region(part.bbox()) - db.Region(part)).each(), key=lambda piece: _corner(piece.bbox()))
        at = " and ".join(_box_um(piece.bbox(), dbu) for piece in short[:2])
        more = f" and {len(short) - 2} more" if len(short) > 2 else ""
        problems.append(f"{text} falls short of a rectangle at {at}{more}")
    return outer.bbox(), hole.bbox(), "; ".join(problems)


def _cover(ring, layer):
    if (ring - layer).is_empty():
        return "covered"
    return "untouched" if (ring & layer).is_empty() else "partly covered"


def _kind(ring, layers, dbu):
    """ptap or ntap and no problem, or tap and what is wrong with the implant and well."""
    implant, well = _cover(ring, layers["pSD"]), _cover(ring, layers["NWell"])
    if implant == "covered" and well == "untouched":
        return "ptap", ""
    if well == "covered" and implant == "untouched":
        return "ntap", ""
    # Where a layer covers part of the ring: on a ring that the other layer covers
    # the stray part is news, otherwise the part that is missing.
    states = []
    for name, state, other in (("pSD", implant, well), ("NWell", well, implant)):
        if state == "partly covered" and other == "covered":
            state += f", over {_box_um((ring & layers[name]).bbox(), dbu)}"
        elif state == "partly covered":
            state += f", missing over {_box_um((ring - layers[name]).bbox(), dbu)}"
        states.append(f"{name}: {state}")
    return "tap", (f"is neither ptap nor ntap ({'; '.join(states)}); a ptap ring needs pSD over all of it "
                   f"and no NWell, an ntap ring NWell over all of it and no pSD")


def _guarded(polygon, layers, gates):
    """The gates and the poly off Activ in the ring's opening, sorted by implant and well:
    (noun, detail, shapes, the ring kind they need or None when no ring fits them)."""
    import klayout.db as db

    opening = db.Region(db.Polygon(list(polygon.each_point_hole(0))))
    implant, well = layers["pSD"], layers["NWell"]
    inside = gates.inside(opening)
    nmos = inside.not_overlapping(implant).not_overlapping(well)
    pmos = inside.inside(implant).inside(well)
    poly = layers["GatPoly"].inside(opening).not_overlapping(layers["Activ"])
    bare = poly.not_overlapping(well)
    welled = poly.inside(well)
    return [
        ("NMOS gate", "", nmos, "ptap"),
        ("PMOS gate", "", pmos, "ntap"),
        ("gate", " of neither kind (NMOS has no pSD or NWell over it, PMOS both)", inside - nmos - pmos, None),
        ("poly shape", " off Activ on the substrate", bare, "ptap"),
        ("poly shape", " off Activ in NWell", welled, "ntap"),
        ("poly shape", " off Activ partly in NWell", poly - bare - welled, None),
    ]


def _article(kind):
    return f"{'an' if kind == 'ntap' else 'a'} {kind}"


def _misfits(name, kind, ring, guarded, well, dbu):
    """FAIL lines for what the ring guards but does not fit: devices of the other kind,
    devices of neither, and devices of an ntap ring in an NWell apart from the ring's."""
    failures = []
    # NWell is merged, so the ring's own well is every piece that touches it
    own_well = well.interacting(ring)
    for noun, detail, shapes, need in guarded:
        if shapes.is_empty():
            continue
        found = f"FAIL {name} guards {_count(shapes.count(), noun)}{detail} at {_box_um(shapes.bbox(), dbu)}"
        if need is None:
            failures.append(found)
        elif need != kind:
            failures.append(f"{found}, which need{'s' if shapes.count() == 1 else ''} {_article(need)} ring")
        elif need == "ntap":
            apart = shapes.not_inside(own_well)
            if not apart.is_empty():
                failures.append(f"FAIL {name} guards {_count(apart.count(), noun)}{detail} at "
                                f"{_box_um(apart.bbox(), dbu)} in an NWell apart from the ring's")
    return failures


class _Walk:
    """The centre line of a rectangular ring, walked anticlockwise from its lower left corner.

    Lengths are in half database units, so a centre line halfway between two
    odd coordinates stays exact.
    """

    def __init__(self, outer, hole):
        self.left = outer.left + hole.left
        self.right = outer.right + hole.right
        self.bottom = outer.bottom + hole.bottom
        self.top = outer.top + hole.top
        across = self.right - self.left
        up = self.top - self.bottom
        self.length = 2 * (across + up)
        # band across the bar, its axis, distance along the side, side length, start on the walk
        self.sides = [
            ((2 * outer.bottom, 2 * hole.bottom), "y", lambda x, y: x - self.left, across, 0),
            ((2 * hole.right, 2 * outer.right), "x", lambda x, y: y - self.bottom, up, across),
            ((2 * hole.top, 2 * outer.top), "y", lambda x, y: self.right - x, across, across + up),
            ((2 * outer.left, 2 * hole.left), "x", lambda x, y: self.top - y, up, 2 * across + up),
        ]

    def spans(self, box):
        """Where the contact covers the walk, one span per side it crosses.

        A contact past the end of a side, in the outer quarter of a corner
        square, is counted at the corner point.
        """
        x0, y0, x1, y1 = 2 * box.left, 2 * box.bottom, 2 * box.right, 2 * box.top
        found = []
        for (band_low, band_high), axis, along, size, start in self.sides:
            low, high = (x0, x1) if axis == "x" else (y0, y1)
            if high <= band_low or low >= band_high:
                continue
            ends = sorted(min(max(along(x, y), 0), size) for x, y in ((x0, y0), (x1, y1)))
            found.append((start + ends[0], start + ends[1]))
        return found

    def longest_gap(self, contacts):
        """Length, start and end of the longest stretch without a contact;
        the first one on the walk when two are equal."""
        spans = sorted(span for box in contacts for span in self.spans(box))
        if not spans:
            return self.length, 0, self.length
        merged = [list(spans[0])]
        for low, high in spans[1:]:
            if low <= merged[-1][1]:
                merged[-1][1] = max(merged[-1][1], high)
            else:
                merged.append([low, high])
        gaps = [(merged[i + 1][0] - merged[i][1], merged[i][1], merged[i + 1][0]) for i in range(len(merged) - 1)]
        gaps.append((merged[0][0] + self.length - merged[-1][1], merged[-1][1], merged[0][0]))
        best = gaps[0]
        for gap in gaps[1:]:
            if gap[0] > best[0]:
                best = gap
        return best

    def point_um(self, distance, dbu):
        """The point on the walk at this distance, as text in um."""
        across = self.right - self.left
        up = self.top - self.bottom
        distance %= self.length
        if distance < across:
            x, y = self.left + distance, self.bottom
        elif distance < across + up:
            x, y = self.right, self.bottom + distance - across
        elif distance < 2 * across + up:
            x, y = self.right - (distance - across - up), self.top
        else:
            x, y = self.left, self.top - (distance - 2 * across - up)
        return f"({x * dbu / 2:.3f}, {y * dbu / 2:.3f})"
