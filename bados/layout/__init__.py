"""Layout generator"""

from pathlib import Path

from bados.errors import BadosError


def add_parser(subparsers):
    parser = subparsers.add_parser("layout", help="draw a cell from its sizes file with laygo2 and write its GDS")
    parser.add_argument("cell", help="cell name, as in [cell] name of the sizes file")
    parser.add_argument("--sizes", help="sizes file (default design/sizes/CELL.toml)")
    parser.add_argument("--out", help="GDS file to write (default build/gds/CELL.gds)")
    parser.set_defaults(func=run)


def generate(cell, sizes_path, out_path):
    """Read the sizes, draw the cell and write its GDS; returns the CellLayout"""
    from bados.sizes import read_sizes
    from bados.layout import chargepump, gds

    sizes = read_sizes(sizes_path)
    if sizes.name != cell:
        raise BadosError(f"sizes file {sizes_path} describes {sizes.name}, not {cell}")
    layout = chargepump.build(sizes)
    gds.export(layout.design, out_path, layout.names)
    return layout


def run(args):
    sizes_path = Path(args.sizes or f"design/sizes/{args.cell}.toml")
    out_path = Path(args.out or f"build/gds/{args.cell}.gds")
    layout = generate(args.cell, sizes_path, out_path)
    devices = len({part.name for group in layout.groups for part in group.parts})
    print(f"bados layout: {out_path} ({layout.width / 1000:.2f} x {layout.height / 1000:.2f} um, "
          f"{devices} devices in {len(layout.groups)} guard rings)")
