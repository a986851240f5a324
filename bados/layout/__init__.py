"""Layout generator"""

from pathlib import Path

from bados.errors import BadosError

# Cells with a generator of their own
GENERATORS = ("chargepump", "ota")


def add_parser(subparsers):
    parser = subparsers.add_parser("layout", help="draw a cell from its sizes file with laygo2 and write its GDS")
    parser.add_argument("cell", help=f"cell name, one of {', '.join(GENERATORS)}")
    parser.add_argument("--sizes", help="sizes file (default build/sizes/CELL.toml)")
    parser.add_argument("--out", help="GDS file to write (default build/gds/CELL.gds)")
    parser.set_defaults(func=run)


def draw_layout(sizes, out_path):
    """Draw sizes with the floorplan of their cell and write the GDS; returns the CellLayout.

    The OTA has a floorplan of its own; every other cell takes the pump's mirrored one.
    """
    from bados.layout import chargepump, gds, ota

    builder = ota.build if sizes.name == "ota" else chargepump.build
    layout = builder(sizes)
    gds.export(layout.design, out_path, layout.names)
    return layout


def generate(cell, sizes_path, out_path):
    """Read the sizes of a cell that has a generator, draw it and write its GDS"""
    from bados.sizes import read_sizes

    if cell not in GENERATORS:
        raise BadosError(f"cell {cell!r} has no layout generator; cells with one: {', '.join(GENERATORS)}")
    sizes = read_sizes(sizes_path)
    if sizes.name != cell:
        raise BadosError(f"sizes file {sizes_path} describes {sizes.name}, not {cell}")
    return draw_layout(sizes, out_path)


def run(args):
    sizes_path = Path(args.sizes or f"build/sizes/{args.cell}.toml")
    out_path = Path(args.out or f"build/gds/{args.cell}.gds")
    layout = generate(args.cell, sizes_path, out_path)
    devices = len({part.name for group in layout.groups for part in group.parts})
    print(f"bados layout: {out_path} ({layout.width / 1000:.2f} x {layout.height / 1000:.2f} um, "
          f"{devices} devices in {len(layout.groups)} guard rings)")
