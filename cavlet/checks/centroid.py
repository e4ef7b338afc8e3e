"""Centroids and dummies of the common-centroid arrays, read from their GDS."""

import argparse
import math
import sys
import traceback
from collections import Counter, defaultdict
from dataclasses import dataclass

import klayout.db as db

from cavlet.checks.gds import CheckError, find_cell, read_layout
from cavlet.technology import LAYERS

# Largest distance of a centroid from the array centre, in nm
LIMIT_NM = 10.0

# Metals from Metal1 up, each joined to the next through the via between them.
# Cont, GatPoly, MIM and Vmim stay out on purpose, because they would join the two
# heads of an rppd unit through its body and the two plates of a cap_cmim unit.
STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
         "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")
METALS = STACK[::2]

DUMMY_NET = "VSS"

# Step in (row, column) to the neighbour on each side, rows counted from the top
SIDES = {"left": (0, -1), "right": (0, 1), "above": (-1, 0), "below": (1, 0)}
SIDE_WORDS = {"left": "to its left", "right": "to its right", "above": "above it", "below": "below it"}


@dataclass(frozen=True)
class Array:
    """What the check needs to know about one array cell.

    A unit is a cell instance that holds a shape on the body layer. terminals
    names the layer of each terminal of a unit, and owners the labels that
    identify each resistor or capacitor. In a chained array the units of a
    resistor run in series between its two labels. Otherwise a unit belongs to
    the capacitor whose label sits on the net of its first terminal. Every
    active unit needs a unit beside it on each of the sides.
    """
    body: str
    terminals: tuple
    owners: dict
    chained: bool
    sides: tuple


# The rppd rows are separated by a routing channel, so the pattern asks for a
# neighbour along the row only, which the dummy gives at each end of a row. The
# cmim dummy ring gives every active unit a neighbour on all four sides. Its corner
# units touch no active unit on a side, so the rule does not cover them, and they
# show only in the dummy count.
ARRAYS = {
    "rppd_array": Array(
        body="PolyRes",
        terminals=("Metal1", "Metal1"),
        owners={name: (f"{name}_A", f"{name}_B") for name in ("RSP", "RPP", "RSN", "RPN")},
        chained=True,
        sides=("left", "right"),
    ),
    "cmim_array": Array(
        body="MIM",
        terminals=("TopMetal1", "Metal5"),
        owners={name: (f"{name}_T",) for name in ("CSP", "CPP", "CSN", "CPN")},
        chained=False,
        sides=("left", "right", "above", "below"),
    ),
}


@dataclass
class Unit:
    """One placed unit: its body in nm, and a probe point in database units for each terminal."""
    box: tuple
    probes: list
    nets: tuple = ()
    owner: str = None
    row: int = 0
    column: int = 0

    @property
    def centre(self):
        return (self.box[0] + self.box[2]) / 2, (self.box[1] + self.box[3]) / 2

    def where(self):
        x, y = self.centre
        return f"at ({x / 1000:.3f}, {y / 1000:.3f}) um"

    def place(self):
        return f"row {self.row}, column {self.column}"


def inner_point(polygon):
    """A point inside the polygon, where its net can be probed."""
    if polygon.is_box():
        return polygon.bbox().center()
    piece = polygon.decompose_convex()[0]
    points = list(piece.each_point())
    return db.Point(round(sum(point.x for point in points) / len(points)),
                    round(sum(point.y for point in points) / len(points)))


def unit_template(layout, path, cell, array):
    """Body box and terminal probe points of a unit cell, in its own database units."""
    bodies = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[array.body]))).merged()
    if bodies.count() != 1:
        raise CheckError(f"{path}: unit cell {cell.name} has {bodies.count()} {array.body} bodies, expected one")

    probes, taken = [], Counter()
    for name in array.terminals:
        shapes = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()
        expected = array.terminals.count(name)
        if shapes.count() != expected:
            raise CheckError(f"{path}: unit cell {cell.name} has {shapes.count()} {name} terminals, expected {expected}")
        ordered = sorted(shapes.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
        probes.append((name, inner_point(ordered[taken[name]])))
        taken[name] += 1
    return bodies.bbox(), probes


def find_units(layout, path, cell, array):
    """Every placement of a unit cell below the array cell, at any depth."""
    body = layout.layer(*LAYERS[array.body])
    if not cell.shapes(body).is_empty():
        raise CheckError(f"{path}: {cell.name} has {array.body} drawn in the array cell itself, "
                         "where no unit instance holds it")

    scale = layout.dbu * 1000
    templates, units = {}, []
    found = cell.begin_instances_rec()
    while not found.at_end():
        child = found.inst_cell()
        if not child.shapes(body).is_empty():
            if child.cell_index() not in templates:
                templates[child.cell_index()] = unit_template(layout, path, child, array)
            box, probes = templates[child.cell_index()]
            trans = found.trans() * found.inst_trans()
            placed = trans * box
            units.append(Unit(box=tuple(value * scale for value in (placed.left, placed.bottom, placed.right, placed.top)),
                              probes=[(name, trans * point) for name, point in probes]))
        found.next()

    if not units:
        raise CheckError(f"{path}: {cell.name} has no {array.body} units")
    return units


def extract(layout, cell):
    """Nets of the metal stack on a flat copy of the cell, with the layers to probe them on."""
    flat = db.Layout()
    flat.dbu = layout.dbu
    top = flat.create_cell(cell.name)
    top.copy_tree(cell)
    top.flatten(-1, True)

    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, top, []))
    layers = {name: netlist.make_layer(flat.layer(*LAYERS[name]), name) for name in STACK}
    for name in STACK:
        netlist.connect(layers[name])
    for lower, upper in zip(STACK, STACK[1:]):
        netlist.connect(layers[lower], layers[upper])
    netlist.extract_netlist()
    return flat, top, netlist, layers


def label_nets(path, flat, top, netlist, layers):
    """Net of every label on a metal's label layer, as {label: net id}."""
    nets, names = {}, {}
    for metal in METALS:
        index = flat.find_layer(*LAYERS[f"{metal}.label"])
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            label = shape.text_string
            net = netlist.probe_net(layers[metal], shape.text_pos)
            if net is None:
                raise CheckError(f"{path}: {top.name}: label {label} lies on no {metal}")
            if nets.setdefault(label, net.cluster_id) != net.cluster_id:
                raise CheckError(f"{path}: {top.name}: label {label} sits on two separate nets")
            other = names.setdefault(net.cluster_id, label)
            if other != label:
                raise CheckError(f"{path}: {top.name}: labels {other} and {label} sit on one net")
    return nets


def trace_chains(path, name, units, nets, array):
    """Give each unit the resistor whose chain runs through it, or None for a dummy."""
    touching = defaultdict(list)
    for index, unit in enumerate(units):
        for net in unit.nets:
            touching[net].append(index)
    labelled = set(nets.values())

    for owner, (first, last) in array.owners.items():
        start, end = nets[first], nets[last]
        chain, net = [], start
        while net != end:
            # a middle net joins the unit we came from and the next one, and nothing else
            ahead = [index for index in touching[net] if index not in chain]
            if len(ahead) != 1 or (chain and (net in labelled or len(touching[net]) != 2)):
                after = f"after the unit {units[chain[-1]].where()}" if chain else f"at {first}"
                raise CheckError(f"{path}: {name}: the chain of {owner} cannot be traced {after}")
            index = ahead[0]
            if units[index].owner is not None:
                raise CheckError(f"{path}: {name}: the unit {units[index].where()} is in the chains of "
                                 f"{units[index].owner} and {owner}")
            units[index].owner = owner
            chain.append(index)
            one, two = units[index].nets
            net = two if one == net else one

    for unit in units:
        if unit.owner is None and set(unit.nets) != {nets[DUMMY_NET]}:
            raise CheckError(f"{path}: {name}: the unit {unit.where()} is in no chain and not tied to {DUMMY_NET}")


def trace_plates(path, name, units, nets, array):
    """Give each unit the capacitor on whose label its top plate sits, or None for a dummy."""
    owner_of = {nets[label]: owner for owner, (label,) in array.owners.items()}
    for unit in units:
        top, bottom = unit.nets
        if top in owner_of:
            unit.owner = owner_of[top]
        elif top != nets[DUMMY_NET] or bottom != nets[DUMMY_NET]:
            raise CheckError(f"{path}: {name}: the unit {unit.where()} has its top plate on no capacitor "
                             f"and is not a dummy with both plates on {DUMMY_NET}")
    for owner in array.owners:
        if not any(unit.owner == owner for unit in units):
            raise CheckError(f"{path}: {name}: no unit has its top plate on {array.owners[owner][0]}")


def pitch(values):
    """The most common step between neighbouring values, or None for a single value."""
    steps = Counter(second - first for first, second in zip(values, values[1:]))
    return steps.most_common(1)[0][0] if steps else None


def place_on_grid(path, name, units, sides):
    """Row and column of every unit, counted from 1 at the top left active unit.

    The pitch along each axis is the most common step between the active units,
    so a missing dummy cannot change it.
    """
    active = [unit for unit in units if unit.owner]
    grid = []
    for axis, steps in ((0, ("left", "right")), (1, ("above", "below"))):
        values = sorted({unit.centre[axis] for unit in active})
        step = pitch(values)
        if step is None and set(sides) & set(steps):
            raise CheckError(f"{path}: {name}: the active units give no pitch along {'xy'[axis]}")
        grid.append((values, step))

    (columns, column_pitch), (rows, row_pitch) = grid
    taken = {}
    for unit in units:
        x, y = unit.centre
        unit.column = 1 + (round((x - columns[0]) / column_pitch) if column_pitch else 0)
        unit.row = 1 + (round((rows[-1] - y) / row_pitch) if row_pitch else 0)
        if (column_pitch is None and x != columns[0]) or (row_pitch is None and y != rows[0]):
            raise CheckError(f"{path}: {name}: the unit {unit.where()} is off the line of the active units")
        other = taken.setdefault((unit.row, unit.column), unit)
        if other is not unit:
            raise CheckError(f"{path}: {name}: the units {other.where()} and {unit.where()} share {unit.place()}")
    return taken


def count_dummies(count):
    return "1 dummy" if count == 1 else f"{count} dummies"


def judge(centroids, centre):
    """Offset of each centroid from the centre in nm, the largest one, and those past the limit."""
    offsets = {owner: (x - centre[0], y - centre[1]) for owner, (x, y) in centroids.items()}
    distances = {owner: math.hypot(*offset) for owner, offset in offsets.items()}
    largest = max(distances, key=distances.get)
    failed = [owner for owner, distance in distances.items() if distance > LIMIT_NM]
    return offsets, distances, largest, failed


def read_array(layout, path, name, array):
    """Every unit of the array with its owner and its place on the grid, and the units by place."""
    cell = find_cell(layout, path, name)
    units = find_units(layout, path, cell, array)
    flat, top, netlist, layers = extract(layout, cell)
    nets = label_nets(path, flat, top, netlist, layers)
    for label in [label for labels in array.owners.values() for label in labels] + [DUMMY_NET]:
        if label not in nets:
            raise CheckError(f"{path}: {name}: no label {label}")

    for unit in units:
        found = [netlist.probe_net(layers[layer], point) for layer, point in unit.probes]
        if None in found:
            raise CheckError(f"{path}: {name}: a terminal of the unit {unit.where()} lies on no net")
        unit.nets = tuple(net.cluster_id for net in found)
    (trace_chains if array.chained else trace_plates)(path, name, units, nets, array)
    return units, place_on_grid(path, name, units, array.sides)


def check_array(layout, path, name):
    """The report lines of one array and whether it passes."""
    if name not in ARRAYS:
        raise CheckError(f"{path}: no array rule for cell {name}, only for {', '.join(ARRAYS)}")
    array = ARRAYS[name]
    units, taken = read_array(layout, path, name, array)

    # centroids against the centre of the active units' bounding box, so that a
    # missing dummy is judged by the dummy rule and cannot move the centre
    active = [unit for unit in units if unit.owner]
    centre = ((min(unit.box[0] for unit in active) + max(unit.box[2] for unit in active)) / 2,
              (min(unit.box[1] for unit in active) + max(unit.box[3] for unit in active)) / 2)
    members = {owner: [unit for unit in active if unit.owner == owner] for owner in array.owners}
    centroids = {owner: (sum(unit.centre[0] for unit in group) / len(group), sum(unit.centre[1] for unit in group) / len(group))
                 for owner, group in members.items()}
    offsets, distances, largest, failed = judge(centroids, centre)

    # neighbours on the sides that the array's rule names
    beside, missing = defaultdict(set), []
    for unit in sorted(active, key=lambda unit: (unit.row, unit.column)):
        for side in array.sides:
            step = SIDES[side]
            neighbour = taken.get((unit.row + step[0], unit.column + step[1]))
            if neighbour is None:
                missing.append(f"{name}: {unit.owner} unit in {unit.place()} has no unit {SIDE_WORDS[side]}")
            elif neighbour.owner is None:
                beside[unit.owner].add(id(neighbour))

    # report
    lines = []
    for owner, group in members.items():
        dx, dy = offsets[owner]
        lines.append(f"{name}: {owner} centroid {distances[owner]:.1f} nm from the centre ({dx + 0.0:+.1f}, {dy + 0.0:+.1f} nm), "
                     f"{len(group)} units, {count_dummies(len(beside[owner]))} beside them")
    lines.append(f"{name}: {count_dummies(len(units) - len(active))}, largest centroid offset {distances[largest]:.1f} nm "
                 f"({largest}), limit {LIMIT_NM:g} nm")
    lines += [f"{name}: {owner} centroid is more than {LIMIT_NM:g} nm from the centre" for owner in failed]
    lines += missing
    return lines, not failed and not missing


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m cavlet.checks.centroid",
        description="Centroid of every resistor and capacitor against the array centre, and the dummies beside them.",
    )
    parser.add_argument("gds", help="GDS file to check")
    parser.add_argument("cells", nargs="+", metavar="cell", help=f"array cell, one of {', '.join(ARRAYS)}")
    arguments = parser.parse_args(argv)

    try:
        layout = read_layout(arguments.gds)
        results = [check_array(layout, arguments.gds, name) for name in arguments.cells]
    except CheckError as error:
        print(f"centroid: error: {error}", file=sys.stderr)
        return 2
    except Exception:
        # Exit status 1 means a failed check, so a crash must not end with it.
        traceback.print_exc()
        return 2

    for lines, _ in results:
        print("\n".join(lines))
    return 0 if all(passed for _, passed in results) else 1


if __name__ == "__main__":
    sys.exit(main())
