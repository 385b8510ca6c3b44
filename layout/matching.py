"""Centroids of the matched groups of a drawn cell, read from its GDS with KLayout."""
import argparse
import fnmatch
import math
import sys
import tomllib

import klayout.db as db

# SKY130 GDS LAYERS
DIFF = (65, 20)
TAP = (65, 44)
NWELL = (64, 20)
POLY = (66, 20)
POLY_RES = (66, 13)
CAPM = (89, 44)
CONDUCTORS = [("poly", POLY), ("licon", (66, 44)), ("li", (67, 20)), ("mcon", (67, 44)),
              ("m1", (68, 20)), ("via", (68, 44)), ("m2", (69, 20)), ("via2", (69, 44)),
              ("m3", (70, 20)), ("via3", (70, 44)), ("m4", (71, 20)), ("via4", (71, 44)),
              ("m5", (72, 20))]
LABELS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5), "m5": (72, 5)}
PROPERTY_NAME = 61  # Magic writes each instance's name here


class MatchError(Exception):
    pass


class Element:
    """One gate finger, resistor body or MIM plate, with the nets and instance it belongs to."""

    def __init__(self, kind, region, instance, gate=None, diffusion=()):
        box = region.bbox()
        self.kind = kind
        self.area = region.area() * 1e-6
        x, y, weight = 0.0, 0.0, 0.0
        for polygon in region.each():
            area = polygon.area()
            centre = polygon_centroid(polygon)
            x += centre[0] * area
            y += centre[1] * area
            weight += area
        self.x = x / weight * 1e-3
        self.y = y / weight * 1e-3
        self.width = box.width() * 1e-3
        self.instance = instance
        self.gate = gate
        self.diffusion = set(diffusion)

    def moved(self, dx, dy):
        copy = object.__new__(Element)
        copy.__dict__.update(self.__dict__)
        copy.x += dx
        copy.y += dy
        return copy


def polygon_centroid(polygon):
    points = [(p.x, p.y) for p in polygon.each_point_hull()]
    area2, cx, cy = 0.0, 0.0, 0.0
    for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
        cross = x0 * y1 - x1 * y0
        area2 += cross
        cx += (x0 + x1) * cross
        cy += (y0 + y1) * cross
    if area2 == 0:
        box = polygon.bbox()
        return box.center().x, box.center().y
    return cx / (3 * area2), cy / (3 * area2)


def inside_point(polygon):
    centre = polygon.bbox().center()
    if polygon.inside(centre):
        return centre
    for piece in db.Region(polygon).decompose_trapezoids_to_region().each():
        return piece.bbox().center()
    return centre


# READING THE LAYOUT

def instance_boxes(layout, cell, kinds, path=(), trans=db.ICplxTrans()):
    """Every named instance below cell as (path, box in the top cell's units, kinds of element
    that its cell draws)."""
    boxes = []
    for instance in cell.each_inst():
        name = instance.property(PROPERTY_NAME)
        name = str(name) if name is not None else instance.cell.name
        for array_trans in instance.cell_inst.each_cplx_trans():
            full = trans * array_trans
            here = path + (name,)
            boxes.append(("/".join(here), instance.cell.bbox().transformed(full), kinds(instance.cell)))
            boxes.extend(instance_boxes(layout, instance.cell, kinds, here, full))
    return boxes


def innermost(boxes, point, kind):
    """The deepest instance path whose box holds point and whose cell draws that kind of element,
    or '' for the top cell."""
    best = ""
    for path, box, drawn in boxes:
        if kind in drawn and box.contains(point) and path.count("/") >= best.count("/"):
            best = path
    return best


def read_elements(gds):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()

    def drawn(cell):
        def has(spec):
            index = layout.find_layer(*spec)
            return index is not None and not db.Region(cell.begin_shapes_rec(index)).is_empty()
        kinds = set()
        if has(DIFF) and has(POLY):
            kinds.add("gate")
        if has(POLY_RES):
            kinds.add("resistor")
        if has(CAPM):
            kinds.add("capacitor")
        return kinds

    boxes = instance_boxes(layout, top, drawn)

    def region(spec):
        index = layout.find_layer(*spec)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index))

    # nets of the conductors, named by the labels on metal
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    netlist.threads = 1
    layers = {}
    for name, spec in CONDUCTORS:
        index = layout.find_layer(*spec)
        layers[name] = netlist.make_layer(index if index is not None else layout.layer(*spec), name)
    diffusion = region(DIFF) + region(TAP)
    poly = region(POLY)
    gates = (region(DIFF) & poly).merged()
    source_drain = (diffusion - poly).merged()
    layers["sd"] = netlist.make_layer(layout.layer(), "sd")
    layers["sd"].insert(source_drain)
    for low, high in [("sd", "licon"), ("poly", "licon"), ("licon", "li"), ("li", "mcon"), ("mcon", "m1"),
                      ("m1", "via"), ("via", "m2"), ("m2", "via2"), ("via2", "m3"), ("m3", "via3"),
                      ("via3", "m4"), ("m4", "via4"), ("via4", "m5")]:
        netlist.connect(layers[low], layers[high])
    for name in layers:
        netlist.connect(layers[name])
    for metal, spec in LABELS.items():
        index = layout.find_layer(*spec)
        if index is not None:
            text = netlist.make_text_layer(index, metal + "_label")
            netlist.connect(layers[metal], text)
    netlist.extract_netlist()

    def net_at(layer, point):
        net = netlist.probe_net(layers[layer], db.DPoint(point.x * 1e-3, point.y * 1e-3))
        return net.expanded_name() if net is not None else None

    elements = []
    for gate in gates.each():
        centre = inside_point(gate)
        sides = source_drain.interacting(db.Region(gate))
        nets = [net_at("sd", inside_point(side)) for side in sides.each()]
        elements.append(Element("gate", db.Region(gate), innermost(boxes, centre, "gate"),
                                gate=net_at("poly", centre), diffusion=nets))
    for kind, shapes in (("resistor", region(POLY_RES)), ("capacitor", region(CAPM))):
        for piece in shapes.merged().each():
            elements.append(Element(kind, db.Region(piece), innermost(boxes, inside_point(piece), kind)))
    return elements


# GROUPS

def select(elements, spec):
    """Elements of one device: instance patterns, gate net, and the gate net of a device that
    shares an inner diffusion net with it."""
    if isinstance(spec, list):
        spec = {"instances": spec}
    patterns = spec.get("instances", ["*"])
    chosen = [e for e in elements if any(fnmatch.fnmatchcase(e.instance.split("/")[-1], p)
                                         or fnmatchcase_path(e.instance, p) for p in patterns)]
    if "gate" in spec:
        chosen = [e for e in chosen if e.kind == "gate" and e.gate == spec["gate"]]
    if "next_to" in spec:
        # through an inner net only, since every device of a cell shares the named supplies
        neighbours = set()
        for e in elements:
            if e.kind == "gate" and e.gate == spec["next_to"]:
                neighbours |= {net for net in e.diffusion if net.startswith("$")}
        chosen = [e for e in chosen if e.diffusion & neighbours]
    return chosen


def fnmatchcase_path(path, pattern):
    return "/" in pattern and fnmatch.fnmatchcase(path, pattern)


def centroid(elements):
    area = sum(e.area for e in elements)
    return (sum(e.x * e.area for e in elements) / area, sum(e.y * e.area for e in elements) / area)


def finger_pitch(elements):
    """Smallest spacing of a device's element centres along x, or one element's width."""
    xs = sorted({round(e.x, 4) for e in elements})
    steps = [b - a for a, b in zip(xs, xs[1:]) if b - a > 1e-3]
    return min(steps) if steps else max(e.width for e in elements)


def judge(group, devices):
    """Largest distance from the group's rule, in um."""
    kind = group.get("kind", "centroid")
    if kind == "centroid":
        centres = {name: centroid(found) for name, found in devices.items()}
        total = [e for found in devices.values() for e in found]
        cx, cy = centroid(total)
        return max(math.hypot(x - cx, y - cy) for x, y in centres.values())
    if kind == "mirror":
        # each element of the first device against its image in the second about the axis
        if len(devices) != 2:
            raise MatchError(f"{group['name']}: a mirror group holds two devices")
        (_, first), (_, second) = devices.items()
        if len(first) != len(second):
            return math.inf
        vertical = group.get("axis", "vertical") == "vertical"
        axis = float(group["at_um"])
        worst = 0.0
        for element in first:
            best = math.inf
            for other in second:
                if abs(other.area - element.area) > 0.01 * element.area:
                    continue
                if vertical:
                    distance = math.hypot(element.x - (2 * axis - other.x), element.y - other.y)
                else:
                    distance = math.hypot(element.x - other.x, element.y - (2 * axis - other.y))
                best = min(best, distance)
            worst = max(worst, best)
        return worst
    raise MatchError(f"{group['name']}: unknown kind {kind}")


def groups_of(case):
    with open(case, "rb") as handle:
        data = tomllib.load(handle)
    groups = data.get("group", [])
    if not groups:
        raise MatchError(f"{case}: no [[group]]")
    return groups


def check(elements, groups, moved=None):
    """Each group's name, spread, tolerance and verdict; moved shifts one device of each group
    by one of its finger pitches."""
    results = []
    for group in groups:
        devices = {}
        for name, spec in group["devices"].items():
            found = select(elements, spec)
            if not found:
                raise MatchError(f"{group['name']}: no element of {name}")
            devices[name] = found
        if len(devices) < 2:
            raise MatchError(f"{group['name']}: a group holds two devices or more")
        if moved is not None:
            name = next(iter(devices))
            pitch = finger_pitch(devices[name])
            devices[name] = [e.moved(pitch, 0.0) for e in devices[name]]
        spread = judge(group, devices)
        tolerance = float(group["tolerance_um"])
        results.append((group["name"], spread, tolerance, spread <= tolerance,
                        {name: len(found) for name, found in devices.items()}))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout/matching.py")
    parser.add_argument("gds")
    parser.add_argument("case")
    parser.add_argument("--moved", action="store_true", help="move one device of each group by one finger")
    args = parser.parse_args(argv)
    try:
        results = check(read_elements(args.gds), groups_of(args.case), moved=args.moved or None)
    except MatchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    status = 0
    for name, spread, tolerance, ok, counts in results:
        parts = ", ".join(f"{device} {count}" for device, count in counts.items())
        print(f"{name}: {spread:.4f} um (tolerance {tolerance} um, elements {parts}) {'met' if ok else 'missed'}")
        status |= not ok
    return status


if __name__ == "__main__":
    sys.exit(main())
