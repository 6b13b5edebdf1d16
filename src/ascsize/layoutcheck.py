from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from . import InputError

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
RES = (24, 0)
NWELL = (31, 0)
POLYRES = (128, 0)

GAP_STEPS_UM = (0.1, 0.25, 0.5, 1.0, 2.5, 5.0)
LISTED = 20


def register(sub):
    parser = sub.add_parser(
        "layoutcheck", help="guard rings and their enclosure of every transistor, from a GDS")
    parser.add_argument("gds", help="layout, for example build/gds/rxmix_core.gds")
    parser.add_argument("--cell", help="cell to check, needed when the GDS has several top cells")
    parser.add_argument("-o", "--output",
                        help="report file, build/checks/{GDS name}.txt by default")


@dataclass
class Rings:
    closed: list = field(default_factory=list)
    untied: list = field(default_factory=list)
    dropped: list = field(default_factory=list)
    open: kdb.Region = field(default_factory=kdb.Region)

    @property
    def ties(self):
        return sum(count for _, _, count in self.closed)


@dataclass
class Item:
    status: str
    name: str
    figures: str


def load(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise InputError(f"{path}: not a readable layout ({str(err).splitlines()[0]})") from None

    if cell_name:
        if not layout.has_cell(cell_name):
            raise InputError(f"{path}: no cell named {cell_name}")
        return layout, layout.cell(cell_name)
    tops = layout.top_cells()
    if not tops:
        raise InputError(f"{path}: the layout has no cell")
    if len(tops) > 1:
        names = sorted(cell.name for cell in tops)
        listed = ", ".join(names[:LISTED])
        if len(names) > LISTED:
            listed += f" and {len(names) - LISTED} more"
        raise InputError(f"{path}: {len(tops)} top cells ({listed}), name one with --cell")
    return layout, tops[0]


def flat(layout, cell, layer):
    index = layout.find_layer(kdb.LayerInfo(*layer))
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index))


def hole_region(polygon):
    return kdb.Region([kdb.Polygon(list(polygon.each_point_hole(n)))
                       for n in range(polygon.holes())])


def find_rings(candidate, blockers, cont, metal1):
    rings = Rings()

    # corner-kissing pieces stay apart, because a point contact does not close a ring
    for polygon in candidate.merged(True, 0).each():
        piece = kdb.Region(polygon)
        if not piece.overlapping(blockers).is_empty():
            rings.dropped.append(polygon)
        elif polygon.holes() == 0:
            rings.open.insert(polygon)
        else:
            ties = cont.inside(piece).inside(metal1).count()
            if ties:
                rings.closed.append((polygon, hole_region(polygon), ties))
            else:
                rings.untied.append(polygon)
    return rings


def corner_contacts(pieces):
    count = Counter()
    for piece in pieces:
        count.update((point.x, point.y) for point in piece.each_point_hull())
        for hole in range(piece.holes()):
            count.update((point.x, point.y) for point in piece.each_point_hole(hole))
    return [kdb.Polygon(kdb.Box(x - 1, y - 1, x + 1, y + 1))
            for (x, y), seen in count.items() if seen > 1]


def find_gaps(open_region, dbu):
    pieces = open_region.merged(True, 0)
    loops = kdb.Region([polygon for polygon in open_region.merged(False, 0).each()
                        if polygon.holes()])
    if not loops.is_empty():
        return corner_contacts(pieces.interacting(loops).each())

    # a closing grows and shrinks by the same step, so on Manhattan shapes it fills only
    # slots narrower than twice the step, and the first step that makes a loop shows
    # where the loop is broken
    for step in GAP_STEPS_UM:
        size = round(step / dbu)
        closed = open_region.sized(size).sized(-size)
        loops = kdb.Region([polygon for polygon in closed.each() if polygon.holes()])
        if not loops.is_empty():
            return list((loops - open_region).merged().each())
    return []


def outside_rings(gates, rings):
    outside = gates
    for _, holes, _ in rings.closed:
        outside = outside.not_inside(holes)
    return outside


def where(polygons, dbu):
    centres = sorted((box.center().x * dbu, box.center().y * dbu)
                     for box in (polygon.bbox() for polygon in polygons))
    text = " ".join(f"({x:.3f}, {y:.3f})" for x, y in centres[:LISTED])
    if len(centres) > LISTED:
        text += f" and {len(centres) - LISTED} more"
    return text


def ring_items(rings, gates, kind, device, dbu):
    outside = list(outside_rings(gates, rings).each())
    ring_status = "PASS" if rings.closed else "FAIL"
    enclosed_status = "FAIL" if outside else "PASS"

    ring_text = [f"{len(rings.closed)} closed {kind} ring(s) with {rings.ties} tied contact(s)"]
    if rings.untied:
        ring_text.append(f"{len(rings.untied)} closed loop(s) without a contact under Metal1 at "
                         + where(rings.untied, dbu))
    if rings.dropped:
        ring_text.append(f"{len(rings.dropped)} {kind} island(s) under a gate or resistor at "
                         + where(rings.dropped, dbu))
    if outside or not rings.closed:
        gaps = find_gaps(rings.open, dbu)
        if gaps:
            ring_text.append("open loop with a gap at " + where(gaps, dbu))

    enclosed_text = (f"{gates.count()} {device} gate(s), "
                     f"{len(outside)} outside every closed {kind} ring")
    if outside:
        enclosed_text += ": " + where(outside, dbu)
    return ring_status, ring_text, enclosed_status, enclosed_text


def check(path, cell_name=None):
    layout, cell = load(path, cell_name)
    dbu = layout.dbu
    activ, gatpoly, cont, metal1, psd, nwell = (
        flat(layout, cell, layer) for layer in (ACTIV, GATPOLY, CONT, METAL1, PSD, NWELL))
    resistors = flat(layout, cell, RES) + flat(layout, cell, POLYRES)

    gates = (activ & gatpoly).merged()
    if gates.is_empty():
        raise InputError(f"{path}: cell {cell.name} has no transistor (GatPoly over Activ)")
    # a gate across the NWell edge counts as NMOS, so it must sit in a P+ ring
    pmos = gates.inside(nwell)
    nmos = gates.not_inside(nwell)
    blockers = gates + resistors

    items = []
    if nmos.is_empty():
        reason = "no NMOS gate outside NWell"
        items.append(Item("N/A", "p_ring", reason))
        items.append(Item("N/A", "nmos_enclosed", reason))
    else:
        rings = find_rings((activ & psd) - nwell, blockers, cont, metal1)
        ring_status, ring_text, enclosed_status, enclosed_text = ring_items(
            rings, nmos, "P+", "NMOS", dbu)
        items.append(Item(ring_status, "p_ring", ", ".join(ring_text)))
        items.append(Item(enclosed_status, "nmos_enclosed", enclosed_text))

    # the kit draws N+ as Activ without pSD, and nSD (7/0) only on rhigh, so the
    # N-well ring is found without nSD
    if pmos.is_empty():
        items.append(Item("N/A", "n_ring", "no PMOS gate inside NWell"))
    else:
        rings = find_rings((activ & nwell) - psd, blockers, cont, metal1)
        ring_status, ring_text, enclosed_status, enclosed_text = ring_items(
            rings, pmos, "N+", "PMOS", dbu)
        status = "PASS" if ring_status == enclosed_status == "PASS" else "FAIL"
        text = ", ".join(ring_text + [enclosed_text, "supply tie not checked"])
        items.append(Item(status, "n_ring", text))
    return cell.name, items


def report_text(path, cell_name, items):
    passed = all(item.status in ("PASS", "N/A") for item in items)
    lines = [f"layoutcheck {path} cell {cell_name}"]
    lines += [f"{item.status} {item.name}: {item.figures}" for item in items]
    lines.append("result " + ("PASS" if passed else "FAIL"))
    return "\n".join(lines) + "\n", passed


def run(args):
    gds = Path(args.gds)
    output = Path(args.output) if args.output else Path("build/checks") / f"{gds.stem}.txt"
    output.parent.mkdir(parents=True, exist_ok=True)

    # an error replaces any earlier report, so a stale PASS cannot outlive a broken input
    try:
        cell_name, items = check(gds, args.cell)
    except InputError as err:
        output.write_text(f"ERROR {err}\nresult FAIL\n")
        raise

    text, passed = report_text(gds, cell_name, items)
    output.write_text(text)
    print(text, end="")
    return 0 if passed else 1
