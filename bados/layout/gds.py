"""GDS export"""

import tempfile
from pathlib import Path

import gdspy
import laygo2.interface.gds
import laygo2.object.database

from bados.errors import BadosError
from bados.layout import tech

PIN_PURPOSE = "pin"
LABEL_PURPOSE = "label"


def export(design, path, names=()):
    """Write `design` as the only top cell of a GDS file at `path`.

    `names` are (net, x, y) of texts that name internal nets on a met2 track; they make no port.
    """
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library = laygo2.object.database.Library(name="bados")
    library.append(design)
    # gdspy also files new cells in its global library, which refuses a second cell of one name
    gdspy.current_library = gdspy.GdsLibrary()
    with tempfile.TemporaryDirectory(prefix="bados_layout_") as folder:
        layermap = tech.write_layermap(Path(folder) / "sky130.layermap")
        raw = Path(folder) / "raw.gds"
        laygo2.interface.gds.export(library, filename=str(raw), cellname=design.name,
                                    layermapfile=str(layermap), scale=tech.UNIT)
        finish(raw, path, design.name, names)
    return path


def finish(raw, path, cellname, names=()):
    """Scale laygo2's output to 1 nm and put each pin text on the label purpose of its metal.

    laygo2 0.6.9 writes database units as microns and pin texts on layer 0, so both are
    mended here before the file is written.
    """
    import klayout.db as kdb

    layout = kdb.Layout()
    layout.read(str(raw))
    if layout.cell(cellname) is None:
        raise BadosError(f"laygo2 wrote no cell {cellname}")
    layout.transform(kdb.ICplxTrans(1.0 / 1000))
    top = layout.cell(cellname)

    # move each pin text from layer 0 to the label purpose of the pin shape under it
    pins = {}
    for name, purposes in tech.LAYERS.items():
        index = layout.find_layer(*purposes[PIN_PURPOSE]) if PIN_PURPOSE in purposes else None
        if index is not None:
            pins[name] = kdb.Region(top.shapes(index))
    texts = layout.find_layer(0, 0)
    labels = []
    if texts is not None:
        labels = [shape.text for shape in top.shapes(texts).each() if shape.is_text()]
        layout.delete_layer(texts)
    for text in labels:
        spot = kdb.Region(kdb.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
        owners = [name for name, region in pins.items() if not region.interacting(spot).is_empty()]
        if not owners:
            raise BadosError(f"label {text.string} sits on no pin shape")
        layer = layout.layer(*tech.LAYERS[owners[0]][LABEL_PURPOSE])
        top.shapes(layer).insert(kdb.Text(text.string, kdb.Trans(text.x, text.y)))
    # name the internal nets
    layer = layout.layer(*tech.LAYERS["met2"][LABEL_PURPOSE])
    for net, x, y in names:
        top.shapes(layer).insert(kdb.Text(net, kdb.Trans(x, y)))
    options = kdb.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
