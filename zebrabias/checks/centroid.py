"""Common-centroid and end-dummy check of the transistor arrays in a GDS."""

import math
import re
from fractions import Fraction

from .. import tech
from . import gds
from .gds import LayoutFault

LIMIT_NM = 5

NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"

# Connections from the diffusion up to Metal3; GatPoly reaches Metal1 through Cont
STACK = ["diff", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3"]
LABELS = {"Metal1": "Metal1.label", "Metal2": "Metal2.label", "Metal3": "Metal3.label"}
DRAWN = ["Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3",
         "pSD", "NWell", "ThickGateOx"]


class Unit:
    """One extracted transistor: its nets, size and gate area."""

    def __init__(self, kind, gate, source, drain, w, l, area, moment, box):
        self.kind = kind
        self.gate = gate
        self.diffusions = (source, drain)
        self.w = w
        self.l = l
        self.area = area        # nm2
        self.moment = moment    # area times centroid, nm3, as Fractions
        self.box = box          # bounding box of the gate area, nm
        self.dummy = gate == source == drain
        self.drain = None
        self.polygons = []

    @property
    def centre(self):
        return (self.moment[0] / self.area, self.moment[1] / self.area)

    def where(self):
        x, y = self.centre
        return f"{self.kind} at ({_um(x)}, {_um(y)}) um"


def check(path, cell_name=None):
    """Check the named cell (default: the only top cell).

    CheckError when the file or the cell cannot be read, LayoutFault when a
    fault of the layout stops the check before it has a result.
    """
    layout, cell = gds.load(path, cell_name)
    faults = []
    try:
        return _check(layout, cell, faults)
    except LayoutFault as fault:
        fault.lines = faults + fault.lines
        raise


def _check(layout, cell, faults):
    units, names, labels = _extract(layout, cell, faults)
    active = [unit for unit in units if not unit.dummy]
    source = _source(active, names)
    groups = _groups(active, source, names)
    _wiring(units, source, groups, names, labels, faults)

    dummies = len(units) - len(active)
    lines = [f"cell {cell.name}: {len(units)} transistors, {len(active)} active, "
             f"{dummies} dumm{'y' if dummies == 1 else 'ies'}; source {names[source]}"]
    lines += _rows(units, names, faults)

    total = sum(unit.area for unit in active)
    centre = (sum(unit.moment[0] for unit in active) / total, sum(unit.moment[1] for unit in active) / total)
    lines.append(f"common centre ({_um(centre[0])}, {_um(centre[1])}) um")
    worst = None
    for net, members in groups:
        area = sum(unit.area for unit in members)
        x = sum(unit.moment[0] for unit in members) / area
        y = sum(unit.moment[1] for unit in members) / area
        # squared offset, exact, so that 5.000 nm passes and anything more fails
        square = (x - centre[0]) ** 2 + (y - centre[1]) ** 2
        over = square > LIMIT_NM ** 2
        count = f"{len(members)} unit{'s' if len(members) != 1 else ''}"
        lines.append(f"group {names[net]}: {count}, centroid ({_um(x)}, {_um(y)}) um, "
                     f"offset {_nm(square)} nm{f', over {LIMIT_NM} nm' if over else ''}")
        if worst is None or square > worst[1]:
            worst = (net, square)
    centroid_ok = worst[1] <= LIMIT_NM ** 2
    lines.append(f"worst group: {names[worst[0]]}, offset {_nm(worst[1])} nm (limit {LIMIT_NM} nm)")
    return gds.Result(centroid_ok and not faults, lines + faults)


# extraction

def _extract(layout, cell, faults):
    """The transistors of the cell, a display name for each net key, and the labels."""
    import klayout.db as db

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    regions = {}
    for name in DRAWN + list(LABELS.values()):
        index = layout.find_layer(db.LayerInfo(*tech.LAYERS[name]))
        if index is None:
            regions[name] = l2n.make_layer(name)
        elif name.endswith(".label"):
            regions[name] = l2n.make_text_layer(index, name)
        else:
            regions[name] = l2n.make_polygon_layer(index, name)
    activ, poly, tgo = regions["Activ"], regions["GatPoly"], regions["ThickGateOx"]
    psd, nwell = regions["pSD"], regions["NWell"]

    gate = poly & activ
    if gate.is_empty():
        raise LayoutFault(f"{cell.name}: no transistors (no GatPoly over Activ)")
    ngate = (gate & tgo) - psd - nwell
    pgate = gate & tgo & nwell & psd
    other = gate - ngate - pgate
    if not other.is_empty():
        where = ", ".join(_box_text(polygon.bbox()) for polygon in list(other.each())[:3])
        raise LayoutFault(
            f"{cell.name}: {other.count()} gate area(s) that are neither HV NMOS (ThickGateOx, no pSD or NWell) "
            f"nor HV PMOS (ThickGateOx, NWell and pSD), at {where}")
    diff = activ - poly
    bulk = l2n.make_layer("bulk")
    for region, name in ((gate, "gate"), (ngate, "ngate"), (pgate, "pgate"), (diff, "diff")):
        l2n.register(region, name)
    regions["diff"] = diff

    extractors = [db.DeviceExtractorMOS4Transistor(NMOS), db.DeviceExtractorMOS4Transistor(PMOS)]
    l2n.extract_devices(extractors[0], {"SD": diff, "G": ngate, "P": poly, "W": bulk})
    l2n.extract_devices(extractors[1], {"SD": diff, "G": pgate, "P": poly, "W": nwell})
    for name in STACK + ["GatPoly"]:
        l2n.connect(regions[name])
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(regions[lower], regions[upper])
    l2n.connect(poly, regions["Cont"])
    for metal, label in LABELS.items():
        l2n.connect(regions[metal], regions[label])
    l2n.connect(nwell)
    l2n.connect(bulk)
    l2n.connect_global(bulk, "BULK")
    l2n.extract_netlist()
    entries = [entry for extractor in extractors for entry in extractor.each_log_entry()]
    entries += list(l2n.each_log_entry())
    errors = [_logged(entry) for entry in entries if entry.severity == db.Severity.Error]
    if errors:
        raise LayoutFault(f"{cell.name}: the transistors cannot be extracted: {'; '.join(errors[:3])}")

    # The cell was flattened on loading, so every net and device is in its one circuit.
    top = l2n.netlist().circuit_by_name(cell.name)
    if top is None:
        raise RuntimeError(f"{cell.name}: the extracted netlist has no circuit for the cell")
    names = {}
    for net in top.each_net():
        key = net.cluster_id
        if key in names:
            raise RuntimeError(f"{cell.name}: two extracted nets share cluster {key}")
        names[key] = net.name or f"{net.expanded_name()} (no label)"

    internal = l2n.internal_layout()
    poly_index = l2n.layer_of(poly)
    units = [_unit(device, internal, poly_index) for device in top.each_device()]
    units.sort(key=lambda unit: (unit.centre[0], unit.centre[1]))
    _refuse_lost_gates(layout, cell, units)
    labels = _labels(layout, cell, l2n, regions, units, faults)
    _refuse_shared_labels(labels, units)
    return units, names, labels


def _logged(entry):
    """An extraction log entry, with where it points to."""
    text = entry.message
    if not entry.geometry.bbox().empty():
        box = entry.geometry.bbox()
        text += f" at ({box.center().x:.3f}, {box.center().y:.3f}) um"
    return text


def _unit(device, internal, poly_index):
    """Nets, W, L and gate geometry of one extracted device."""
    kind = device.device_class().name
    terminals = {t.name: device.net_for_terminal(t.id()) for t in device.device_class().terminal_definitions()}
    where = f"{kind} at ({device.trans.disp.x:.3f}, {device.trans.disp.y:.3f}) um"
    nets = {}
    for name in ("G", "S", "D"):
        net = terminals.get(name)
        if net is None:
            raise LayoutFault(f"{where}: terminal {name} is not connected")
        nets[name] = net.cluster_id
    trans = device.trans.to_itrans(internal.dbu)
    abstract = internal.cell(device.device_abstract.cell_index())
    polygons = [shape.polygon.transformed(trans) for shape in abstract.shapes(poly_index).each()
                if shape.is_polygon() or shape.is_box() or shape.is_path()]
    if not polygons:
        raise LayoutFault(f"{where}: the extracted device has no gate")
    area = Fraction(0)
    mx = my = Fraction(0)
    box = polygons[0].bbox()
    for polygon in polygons:
        a, x, y = _moments(polygon)
        area += a
        mx += x
        my += y
        box += polygon.bbox()
    w = round(device.parameter("W") * 1000)
    l = round(device.parameter("L") * 1000)
    unit = Unit(kind, nets["G"], nets["S"], nets["D"], w, l, area, (mx, my),
                (box.left, box.bottom, box.right, box.top))
    unit.polygons = polygons
    return unit


def _refuse_lost_gates(layout, cell, units):
    """Every gate area must form a transistor with a source and a drain of its own."""
    import klayout.db as db

    activ = gds.region(layout, cell, "Activ")
    poly = gds.region(layout, cell, "GatPoly")
    formed = db.Region()
    for unit in units:
        for polygon in unit.polygons:
            formed.insert(polygon)
    lost = (poly & activ) - formed
    if lost.is_empty():
        return
    diff = activ - poly
    reasons = []
    for polygon in sorted(lost.each(), key=lambda polygon: _corner(polygon.bbox()))[:3]:
        beside = diff.interacting(db.Region(polygon)).count()
        if beside == 0:
            why = "no source or drain beside it"
        elif beside == 1:
            why = "one diffusion beside it, so a source or drain is missing or both are one shape"
        else:
            why = f"{beside} diffusions beside it"
        reasons.append(f"gate at {_box_text(polygon.bbox())} has {why}")
    more = f" (and {lost.count() - 3} more)" if lost.count() > 3 else ""
    raise LayoutFault(f"{cell.name}: {lost.count()} gate area(s) form no transistor: {'; '.join(reasons)}{more}")


def _moments(polygon):
    """Area and first moments of a polygon (holes subtracted), exact."""
    total = [Fraction(0), Fraction(0), Fraction(0)]
    contours = [(list(polygon.each_point_hull()), 1)]
    contours += [(list(polygon.each_point_hole(h)), -1) for h in range(polygon.holes())]
    for points, sign in contours:
        a = x = y = 0
        for p, q in zip(points, points[1:] + points[:1]):
            cross = p.x * q.y - q.x * p.y
            a += cross
            x += (p.x + q.x) * cross
            y += (p.y + q.y) * cross
        if a < 0:
            a, x, y = -a, -x, -y
        total[0] += sign * Fraction(a, 2)
        total[1] += sign * Fraction(x, 6)
        total[2] += sign * Fraction(y, 6)
    return total


class Label:
    """One label: its text, metal, position in nm and net key (None when it is off its metal)."""

    def __init__(self, text, metal, x, y, net):
        self.text = text
        self.metal = metal
        self.x = x
        self.y = y
        self.net = net

    def where(self):
        return f"'{self.text}' at ({_um(self.x)}, {_um(self.y)}) um"


def _labels(layout, cell, l2n, regions, units, faults):
    """The labels of the cell; a label off its metal, labels of two names on one net
    and a label that reaches no transistor are faults."""
    import klayout.db as db

    labels = []
    for metal, layer in LABELS.items():
        index = layout.find_layer(db.LayerInfo(*tech.LAYERS[layer]))
        if index is None:
            continue
        drawn = list(gds.region(layout, cell, metal).each())
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                continue
            text = shape.text
            point = db.Point(text.x, text.y)
            # probe_net finds metal up to 1 nm away, while a label names a net only
            # from inside or on the edge of its shape
            net = None
            if any(polygon.bbox().contains(point) and polygon.inside(point) for polygon in drawn):
                net = l2n.probe_net(regions[metal], point)
            labels.append(Label(text.string, metal, text.x, text.y, None if net is None else net.cluster_id))
    labels.sort(key=lambda label: (label.text, label.x, label.y))

    for label in labels:
        if label.net is None:
            faults.append(f"FAIL label {label.where()} is not on {label.metal}")
    by_net = {}
    for label in labels:
        if label.net is not None:
            by_net.setdefault(label.net, {}).setdefault(label.text, label)
    terminals = {net for unit in units for net in (unit.gate,) + unit.diffusions}
    for net, named in sorted(by_net.items(), key=lambda item: sorted(item[1])):
        if len(named) > 1:
            faults.append(f"FAIL labels {' and '.join(label.where() for label in named.values())} "
                          f"are on one net, so those nets are shorted{_tied(units, net)}")
        if net not in terminals:
            for label in named.values():
                faults.append(f"FAIL label {label.where()} is on a net that reaches no transistor")
    return labels


def _tied(units, net):
    """The transistor most likely to short a net: the first with two terminals on it, active ones first."""
    tied = []
    for unit in units:
        terminals = [name for name, key in zip(("gate", "source", "drain"), (unit.gate,) + unit.diffusions)
                     if key == net]
        if len(terminals) > 1:
            tied.append((unit.dummy, unit, terminals))
    if not tied:
        return ""
    _, unit, terminals = min(tied, key=lambda item: item[0])
    return f"; {unit.where()} has its {', '.join(terminals[:-1])} and {terminals[-1]} on it"


def _refuse_shared_labels(labels, units):
    """A label on two unconnected device nets makes the groups ambiguous."""
    used = {net for unit in units for net in (unit.gate,) + unit.diffusions}
    seen = {}
    for label in labels:
        if label.net not in used:
            continue
        first = seen.setdefault(label.text, label)
        if first.net != label.net:
            raise LayoutFault(f"label '{label.text}' is on two unconnected nets of the transistors, "
                              f"at ({_um(first.x)}, {_um(first.y)}) and ({_um(label.x)}, {_um(label.y)}) um; "
                              f"the check cannot tell which devices share it")


# grouping

def _source(active, names):
    """The diffusion net common to every active device."""
    if not active:
        raise LayoutFault("fewer than two groups: every transistor is a dummy")
    common = set(active[0].diffusions)
    for unit in active[1:]:
        common &= set(unit.diffusions)
    if len(common) == 1:
        return common.pop()
    if common:
        both = " and ".join(sorted(names[net] for net in common))
        raise LayoutFault(f"fewer than two groups: every active device sits between {both}, "
                          f"so there is one drain net and no telling which is the source; "
                          f"active devices {_places(active)}")
    counts = {}
    for unit in active:
        for net in set(unit.diffusions):
            counts[net] = counts.get(net, 0) + 1
    best = max(sorted(counts), key=lambda net: counts[net])
    off = [unit for unit in active if best not in unit.diffusions]
    diffusions = " and ".join(names[net] for net in off[0].diffusions)
    raise LayoutFault(f"no diffusion net common to every active device: {names[best]} is on {counts[best]} "
                      f"of {len(active)}; {off[0].where()} has diffusions {diffusions}")


def _groups(active, source, names):
    """(drain net, devices) of every group, in the order of the net names."""
    groups = {}
    for unit in active:
        drains = [net for net in unit.diffusions if net != source]
        if not drains:
            raise LayoutFault(f"{unit.where()} has both diffusions on the source {names[source]} "
                              f"and its gate on {names[unit.gate]}: neither a dummy nor an active unit")
        unit.drain = drains[0]
        groups.setdefault(unit.drain, []).append(unit)
    if len(groups) < 2:
        found = ", ".join(names[net] for net in groups)
        raise LayoutFault(f"fewer than two groups: the active devices have {len(groups)} drain net ({found}); "
                          f"active devices {_places(active)}")
    return sorted(groups.items(), key=lambda item: _natural(names[item[0]]))


def _wiring(units, source, groups, names, labels, faults):
    """Faults of the wiring that the centroids cannot show: an unlabelled source or
    drain, a group on two gate nets, a gate on the source and a floating gate."""
    labelled = {label.net for label in labels}
    if source not in labelled:
        faults.append(f"FAIL the source {names[source]} carries no label")
    for net, members in groups:
        if net not in labelled:
            faults.append(f"FAIL group {names[net]}: its drain net carries no label; units {_places(members)}")
        first = members[0]
        odd = [unit for unit in members if unit.gate != first.gate]
        if odd:
            faults.append(f"FAIL group {names[net]}: {first.where()} has its gate on {names[first.gate]}, "
                          f"{odd[0].where()} on {names[odd[0].gate]}")
        for unit in members:
            reached = any(unit.gate in (other.gate,) + other.diffusions for other in units if other is not unit)
            if unit.gate == source:
                faults.append(f"FAIL the gate of {unit.where()} is on the source {names[source]}")
            elif unit.gate not in labelled and unit.gate not in unit.diffusions and not reached:
                faults.append(f"FAIL the gate of {unit.where()} floats: its net carries no label "
                              f"and reaches no other transistor")


def _places(units):
    """Where some devices are, for a message."""
    shown = ", ".join(f"({_um(unit.centre[0])}, {_um(unit.centre[1])})" for unit in units[:4])
    return f"at {shown} um" + (f" and {len(units) - 4} more" if len(units) > 4 else "")


def _natural(text):
    return [(0, int(part), "") if part.isdigit() else (1, 0, part) for part in re.split(r"(\d+)", text)]


# rows

def _rows(units, names, faults):
    """A line for each row; a row that does not end in dummies of its units' type and size is a fault."""
    rows = {}
    for unit in units:
        rows.setdefault((unit.box[1], unit.box[3]), []).append(unit)
    for members in rows.values():
        members.sort(key=lambda unit: (unit.centre[0], unit.centre[1]))
    _refuse_mixed(rows)

    lines = []
    for (y0, y1), members in sorted(rows.items()):
        where = f"row y {_um(y0)}..{_um(y1)} um"
        slots = " ".join("dummy" if unit.dummy else names[unit.drain] for unit in members)
        active = [unit for unit in members if not unit.dummy]
        if not active:
            lines.append(f"{where}: {slots}; no active units")
            faults.append(f"FAIL {where}: dummies only, {_places(members)}; a dummy must end a row of units")
            continue
        size = _size(active[0])
        lines.append(f"{where}: {slots}; units W {_um(size[1])} L {_um(size[2])} um")

        inside = [unit for unit in members[1:-1] if unit.dummy]
        if inside:
            faults.append(f"FAIL {where}: dummy between units {_places(inside)}")
        for side, unit in (("left", members[0]), ("right", members[-1])):
            x, y = unit.centre
            if not unit.dummy:
                faults.append(f"FAIL {where}: {side} end is {names[unit.drain]} at ({_um(x)}, {_um(y)}) um, "
                              f"not a dummy" + _beside(units, members, side, (y0, y1)))
            elif _size(unit) != size:
                faults.append(f"FAIL {where}: {side} end dummy at ({_um(x)}, {_um(y)}) um is "
                              f"{_size_text(_size(unit))}, the units {_size_text(size)}")
    return lines


def _size(unit):
    return (unit.kind, unit.w, unit.l)


def _size_text(size):
    return f"{size[0]} W {_um(size[1])} L {_um(size[2])} um"


def _refuse_mixed(rows):
    """Refuse active units of more than one type or size in a row.

    A unit of another W spans another y and so lands in a row of its own. Rows
    that overlap in y are taken as one row of mixed units, unless each holds one
    size and ends in dummies of its own (units of W 1 and 2 um interleaved, for
    example).
    """
    bands = []
    for extent in sorted(rows):
        if bands and extent[0] < bands[-1][1]:
            bands[-1][1] = max(bands[-1][1], extent[1])
            bands[-1][2].append(extent)
        else:
            bands.append([extent[0], extent[1], [extent]])

    for low, high, extents in bands:
        sizes = {}
        for extent in extents:
            for unit in rows[extent]:
                if not unit.dummy:
                    sizes.setdefault(_size(unit), []).append(unit)
        if len(sizes) < 2:
            continue
        single = all(len({_size(unit) for unit in rows[extent] if not unit.dummy}) < 2 for extent in extents)
        ended = all(rows[extent][0].dummy and rows[extent][-1].dummy for extent in extents
                    if not all(unit.dummy for unit in rows[extent]))
        if single and ended:
            continue
        # the type is named only when it is what differs
        typed = len({size[0] for size in sizes}) > 1
        found = []
        for size, members in sorted(sizes.items()):
            text = _size_text(size) if typed else f"W {_um(size[1])} L {_um(size[2])} um"
            found.append(f"{text} {_places(sorted(members, key=lambda unit: unit.centre))}")
        raise LayoutFault(f"row y {_um(low)}..{_um(high)} um: active units of mixed "
                          f"{'type' if typed else 'size'}: {'; '.join(found)}")


def _beside(units, members, side, extent):
    """The nearest dummy past a row's end whose gate overlaps the row in y but is not in it."""
    if side == "left":
        limit = members[0].box[0]
        found = [u for u in units if u.dummy and u.box[2] <= limit]
        found.sort(key=lambda u: -u.box[2])
    else:
        limit = members[-1].box[2]
        found = [u for u in units if u.dummy and u.box[0] >= limit]
        found.sort(key=lambda u: u.box[0])
    found = [u for u in found if u.box[1] < extent[1] and u.box[3] > extent[0] and u not in members]
    if not found:
        return ""
    unit = found[0]
    return (f" (the dummy beside it, W {_um(unit.w)} L {_um(unit.l)} um, spans y "
            f"{_um(unit.box[1])}..{_um(unit.box[3])} um)")


# text

def _um(value_nm):
    return f"{float(value_nm) / 1000:.3f}"


def _nm(square):
    return f"{math.sqrt(square):.1f}"


def _corner(box):
    return (box.left, box.bottom, box.right, box.top)


def _box_text(box):
    return f"({_um((box.left + box.right) / 2)}, {_um((box.bottom + box.top) / 2)}) um"
