"""Complete the resistor layers that Magic leaves out of its IHP SG13G2 GDS.

Magic's GDS output of the kit's rppd and rhigh generator cells has no EXTBlock
(111/0), and rhigh has no nSD (7/0). Both are added here as copies of the
resistor's pSD, which is what the kit's own PCells draw: the kit's DRC deck
wants nSD identical to pSD on rhigh (Rhi.b) and EXTBlock around the poly by at
least 0.18 um (Rppd.d, Rhi.e). Resistor cells are found by the generator's
cell names (rppd_*, rhigh_*).

    python3 layout/gds_fixup.py IN.gds OUT.gds
"""

import argparse
import re
import sys

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

ADDED = {"rppd": (EXTBLOCK,), "rhigh": (EXTBLOCK, NSD)}
NAME = re.compile(r"^(rppd|rhigh)_[A-Za-z0-9]+$")


class FixupError(Exception):
    pass


def fix_layout(layout):
    """Add the missing layers in place and return {cell name: kind}."""
    psd = layout.layer(*PSD)
    polyres = layout.layer(*POLYRES)
    fixed = {}
    for cell in layout.each_cell():
        match = NAME.match(cell.name)
        if not match:
            continue
        kind = match.group(1)
        body = db.Region(cell.shapes(polyres))
        implant = db.Region(cell.shapes(psd))
        if body.is_empty() or implant.is_empty():
            raise FixupError(f"cell {cell.name} has no resistor body (128/0) or no pSD (14/0)")
        marked = implant.interacting(body)
        for layer in ADDED[kind]:
            target = layout.layer(*layer)
            if not cell.shapes(target).is_empty():
                raise FixupError(f"cell {cell.name} already has {layer[0]}/{layer[1]}; not a Magic rppd or rhigh")
            cell.shapes(target).insert(marked)
        fixed[cell.name] = kind
    return fixed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args(argv)

    layout = db.Layout()
    try:
        layout.read(args.source)
    except RuntimeError as error:
        print(f"gds_fixup: cannot read {args.source}: {error}", file=sys.stderr)
        return 1
    if layout.cells() == 0:
        print(f"gds_fixup: {args.source} holds no cells", file=sys.stderr)
        return 1
    try:
        fixed = fix_layout(layout)
    except FixupError as error:
        print(f"gds_fixup: {args.source}: {error}", file=sys.stderr)
        return 1
    try:
        layout.write(args.target)
    except RuntimeError as error:
        print(f"gds_fixup: cannot write {args.target}: {error}", file=sys.stderr)
        return 1
    kinds = sorted(fixed.values())
    print(f"gds_fixup: {args.target}: {kinds.count('rppd')} rppd and {kinds.count('rhigh')} rhigh cells completed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
