"""Thick-oxide MOS and MIM capacitor templates"""

import re
import shutil
import subprocess
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as kdb
import laygo2.object.database
import pytest
from laygo2.object.physical import Pin

from bados import pex
from bados.errors import BadosError
from bados.layout import gds, mim, tech, templates, thick
from bados.layout.templates import Gate, Island

CASES = Path(__file__).parent / "cases"
DECK = Path("libs.tech/klayout/drc/sky130A_mr.drc")
# rules that show the deck ran its front-end, back-end and grid sections
DECK_RULES = {"poly.1a", "nwell.9", "hvi.1", "hvntm.1", "capm.3", "via3.1", "m4.1", "hvi_OFFGRID"}
DECK_FINISHED = "release 20"
DRC_FINISHED = "bados: drc finished"
NUMBER = r"(-?[\d.]+(?:e[+-]?\d+)?)"
MINUTES = 10

LENGTH = 1000           # nm, of the test devices
FINGER = 2000           # nm, so W = 4 um over two fingers
MODELS = {"thick_nmos": ("nfet_g5v0d10v5", "vss"), "thick_pmos": ("pfet_g5v0d10v5", "vddh")}
PLATES = {"mim": (10000, 10000), "mim_wide": (12000, 8000), "mim_tall": (8000, 12000)}


# The kit's KLayout deck
def read_report(report, top):
    """Rules that a KLayout report declares, and its markers as {rule: [(x0, y0, x1, y1) um]}"""
    try:
        root = ElementTree.parse(report).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise BadosError(f"DRC report {report} is unreadable: {error}") from None
    if root.findtext("top-cell") != top or root.find("categories") is None or root.find("items") is None:
        raise BadosError(f"{report} is no DRC report on {top}")
    rules = {entry.findtext("name") for entry in root.iterfind("categories/category")}
    markers = {}
    for item in root.iterfind("items/item"):
        rule = (item.findtext("category") or "").strip("'\"")
        if rule not in rules:
            raise BadosError(f"{report} has a marker of undeclared rule {rule!r}")
        text = " ".join(value.text or "" for value in item.iterfind("values/value"))
        points = [(float(x), float(y)) for x, y in re.findall(NUMBER + "," + NUMBER, text)]
        if not points:
            raise BadosError(f"{report} has a {rule} marker without a place: {text!r}")
        xs, ys = zip(*points)
        markers.setdefault(rule, []).append((min(xs), min(ys), max(xs), max(ys)))
    return rules, markers


def kit_drc(path, top, folder, tool="klayout"):
    """Run the kit's KLayout deck with its front-end, back-end and grid checks on one cell"""
    if shutil.which(tool) is None:
        raise BadosError(f"{tool} is not on PATH")
    deck = pex.kit_file(DECK)
    report = folder / f"{top}.lyrdb"
    report.unlink(missing_ok=True)
    switches = {"input": Path(path).resolve(), "report": report, "top_cell": top, "feol": 1, "beol": 1,
                "offgrid": 1, "thr": 1}
    argv = [tool, "-b", "-r", str(deck)]
    for key, value in switches.items():
        argv += ["-rd", f"{key}={value}"]
    result = subprocess.run(argv, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=60 * MINUTES)
    (folder / f"{top}.drc.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or DECK_FINISHED not in result.stdout:
        tail = "\n  ".join((result.stdout + result.stderr).strip().splitlines()[-5:])
        raise BadosError(f"the kit's deck stopped early on {top} (status {result.returncode}):\n  {tail}")
    rules, markers = read_report(report, top)
    if DECK_RULES - rules:
        raise BadosError(f"the kit's deck did not run {sorted(DECK_RULES - rules)} on {top}")
    return rules, markers


# Magic
MAGIC_DRC = pex.LOAD_SCRIPT + """\
drc euclidean on
drc style drc(full)
puts "bados: style [drc list style]"
drc check
drc catchup
set scale [cif scale out]
set found [drc listall why]
puts "bados: rules [expr {{[llength $found] / 2}}]"
foreach {{why boxes}} $found {{
    foreach area $boxes {{
        puts "bados: marker [join [lmap value $area {{ format %.3f [expr {{$value * $scale}}] }}]] $why"
    }}
}}
puts "{finished}"
quit -noprompt
"""


def read_magic_drc(output):
    """Markers of Magic's full rules as [(why, box in um)]; the rule count must agree with them"""
    if "bados: style drc(full)" not in output:
        raise BadosError("Magic did not take its full rules")
    counts = re.findall(r"^bados: rules (\d+)$", output, re.M)
    if len(counts) != 1:
        raise BadosError("Magic gave no count of the rules it found broken")
    markers = []
    for line in output.splitlines():
        if line.startswith("bados: marker "):
            found = re.match(r"bados: marker (-?\d+\.\d+) (-?\d+\.\d+) (-?\d+\.\d+) (-?\d+\.\d+) (.+)$", line)
            if not found:
                raise BadosError(f"Magic wrote a marker that does not parse: {line!r}")
            markers.append((found[5], tuple(float(value) for value in found.groups()[:4])))
    if len({why for why, _ in markers}) != int(counts[0]):
        raise BadosError(f"Magic counted {counts[0]} rules but listed {len({why for why, _ in markers})}")
    return markers


def magic_drc(path, top, folder):
    shutil.copy(path, folder / f"{top}_drc.gds")
    script = MAGIC_DRC.format(gds=f"{top}_drc.gds", cell=top, finished=DRC_FINISHED)
    return read_magic_drc(pex.run_magic(script, folder, f"{top}_drc", DRC_FINISHED, 60 * MINUTES))


def read_devices(text, cell, ports):
    """Devices of Magic's netlist of `cell` as (model, nodes, {parameter: value})"""
    lines = pex.join_lines(text)
    headers = [line.split() for line in lines if line.lower().startswith(".subckt ")]
    if len(headers) != 1 or headers[0][1] != cell or sorted(headers[0][2:]) != sorted(ports):
        raise BadosError(f"the netlist has no .subckt {cell} with ports {' '.join(ports)}")
    devices = []
    for line in lines:
        if not line.startswith("X"):
            continue
        fields = line.split("$", 1)[0].split()
        models = [index for index, field in enumerate(fields) if field.startswith("sky130_fd_pr__")]
        if len(models) != 1:
            raise BadosError(f"device line without one kit model: {line!r}")
        params = {}
        for field in fields[models[0] + 1:]:
            key, separator, value = field.partition("=")
            if not separator or not value:
                raise BadosError(f"parameter {field!r} is not key=value in {line!r}")
            params[key.lower()] = pex.number(value, cell)
        devices.append((fields[models[0]], tuple(fields[1:models[0]]), params))
    if not devices:
        raise BadosError(f"the netlist of {cell} holds no device")
    return devices


def magic_extract(path, top, folder):
    """Magic's netlist of one cell, as `bados pex` extracts it"""
    shutil.copy(path, folder / f"{top}_ext.gds")
    script = pex.EXTRACT_SCRIPT.format(gds=f"{top}_ext.gds", cell=top, netlist=f"{top}.spice")
    pex.run_magic(script, folder, f"{top}_ext", "bados: extraction finished", 60 * MINUTES)
    netlist = folder / f"{top}.spice"
    if not netlist.is_file():
        raise BadosError(f"Magic wrote no netlist for {top}")
    return netlist.read_text()


# HV marker rules that neither deck checks on the drawn layers
def drawn(layout, top, name):
    index = layout.find_layer(*tech.LAYERS[name]["drawing"])
    return kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index)).merged()


def hv_marker_errors(path):
    """Markers by rule: hvntm over n+ diffusion in hvi and clear of p+, hvi over thick-oxide diffusion"""
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    diff, tap, nsdm, psdm, hvi, hvntm = (drawn(layout, top, name)
                                         for name in ("diff", "tap", "nsdm", "psdm", "hvi", "hvntm"))
    rules = thick.HV_RULES
    ndiff = diff & nsdm & hvi
    pplus = (diff | tap) & psdm
    difftap = diff | tap
    inside = difftap & hvi
    return {
        "hvntm.3": hvntm.enclosing_check(ndiff, rules["hvntm_enclosure"]).count() + (ndiff - hvntm).count(),
        "hvntm.5": hvntm.separation_check(pplus, rules["hvntm_tap_space"]).count() + (hvntm & pplus).count(),
        "hvdifftap.21": (difftap.interacting(hvi) - hvi).count(),
        "hvdifftap.22": hvi.enclosing_check(inside, 180).count(),
    }


# Cells
def library():
    found = templates.load_templates()
    thick.add_templates(found)
    mim.add_templates(found)
    return found


def mos_design(name, model, rail, length=LENGTH, finger=FINGER):
    """One device of two fingers between end dummies, in a guard ring of its rail; ports d, g and the rail"""
    design = laygo2.object.database.Design(name=name, libname="bados")
    dummy = Gate(rail, "", True)
    island = Island(length, [rail, rail, "d", rail, rail], [dummy, Gate("g", "M1"), Gate("g", "M1"), dummy])
    plan = thick.ringed_row(model, [island], rail, finger)
    thick.place_ringed_row(design, library(), plan, "m")
    return design, plan


def mim_design(name, width, length, margin=mim.MARGIN):
    design = laygo2.object.database.Design(name=name, libname="bados")
    params = {"width": width, "length": length, "margin": margin}
    found = library()
    design.place(found[mim.MODEL].generate(name="c", params=params), tech.load_grids(found)["placement"], [0, 0])
    for pin in mim.plate_pins(params).values():
        design.append(Pin(xy=pin.xy, layer=pin.layer, netname=pin.netname, name=pin.netname))
    return design


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("thick")
    found = {}
    for name, (model, rail) in MODELS.items():
        design, plan = mos_design(name, model, rail)
        found[name] = (gds.export(design, folder / f"{name}.gds"), [rail, "d", "g"])
        print(f"drew {name}: {model} in a {plan.width / 1000:.2f} x {plan.height / 1000:.2f} um ring of {rail}")
    for name, (width, length) in PLATES.items():
        found[name] = (gds.export(mim_design(name, width, length), folder / f"{name}.gds"), ["top", "bottom"])
        print(f"drew {name}: {width / 1000:g} x {length / 1000:g} um capm")
    return found


def timed(label, call, *args):
    start = time.monotonic()
    result = call(*args)
    print(f"{label}: {time.monotonic() - start:.1f} s")
    return result


# Kit DRC
@pytest.mark.parametrize("name", ["thick_nmos", "thick_pmos", "mim"])
def test_kit_klayout_deck_is_clean(name, cells, tmp_path):
    path, _ = cells[name]
    rules, markers = timed(f"kit deck on {name}", kit_drc, path, name, tmp_path)
    print(f"{len(rules)} rules declared, markers: {({rule: len(found) for rule, found in markers.items()})}")
    assert markers == {}


@pytest.mark.parametrize("name", ["thick_nmos", "thick_pmos", "mim"])
def test_magic_full_rules_are_clean(name, cells, tmp_path):
    path, _ = cells[name]
    markers = timed(f"Magic drc(full) on {name}", magic_drc, path, name, tmp_path)
    print(f"markers: {markers[:5]}")
    assert markers == []


@pytest.mark.parametrize("name", ["thick_nmos", "thick_pmos"])
def test_hv_markers_cover_the_devices(name, cells):
    errors = hv_marker_errors(cells[name][0])
    print(f"{name}: {errors}")
    assert not any(errors.values())


def test_pmos_nwell_lies_inside_hvi_and_nmos_has_no_nwell(cells):
    for name in MODELS:
        layout = kdb.Layout()
        layout.read(str(cells[name][0]))
        top = layout.top_cell()
        nwell, hvi, hvntm, diff = (drawn(layout, top, key) for key in ("nwell", "hvi", "hvntm", "diff"))
        print(f"{name}: nwell {nwell.area() / 1e6:.2f} um2, hvi {hvi.area() / 1e6:.2f} um2, "
              f"hvntm {hvntm.area() / 1e6:.2f} um2")
        assert (diff - hvi).is_empty()
        if name == "thick_pmos":
            assert not nwell.is_empty() and (nwell - hvi).is_empty() and hvntm.is_empty()
        else:
            assert nwell.is_empty() and not hvntm.is_empty()


# Extraction
@pytest.mark.parametrize("name", ["thick_nmos", "thick_pmos"])
def test_magic_extracts_the_thick_devices(name, cells, tmp_path):
    path, ports = cells[name]
    model, rail = MODELS[name]
    text = timed(f"Magic extraction of {name}", magic_extract, path, name, tmp_path)
    devices = read_devices(text, name, ports)
    for device in devices:
        print(device)
    kit = "sky130_fd_pr__" + model
    found = sorted((found_model, nodes[1], frozenset((nodes[0], nodes[2])), nodes[3], params["w"], params["l"],
                    params.get("m", 1)) for found_model, nodes, params in devices)
    expected = sorted([(kit, "g", frozenset(("d", rail)), rail, FINGER / 1000, LENGTH / 1000, 2),
                       (kit, rail, frozenset((rail,)), rail, FINGER / 1000, LENGTH / 1000, 2)])
    assert found == expected

    # the project's merge makes one device of W 4 um and nf 2
    lines, count = pex.convert(text, name, ports, name)
    merged = [line for line in lines if line.startswith("X") and " g " in f" {line} "]
    print(merged)
    assert count == 2 and len(merged) == 1
    assert re.search(r"\bw=4\b", merged[0]) and re.search(r"\bl=1\b", merged[0]) and re.search(r"\bnf=2\b", merged[0])


@pytest.mark.parametrize("name", list(PLATES))
def test_magic_extracts_the_mim_with_its_drawn_sides(name, cells, tmp_path):
    path, ports = cells[name]
    width, length = PLATES[name]
    devices = read_devices(timed(f"Magic extraction of {name}", magic_extract, path, name, tmp_path), name, ports)
    print(devices)
    assert devices == [("sky130_fd_pr__cap_mim_m3_1", ("top", "bottom"), {"w": width / 1000, "l": length / 1000})]


def test_garbled_extraction_fails():
    text = (CASES / "layout_thick_garbled.spice").read_text()
    with pytest.raises(BadosError, match="key=value"):
        read_devices(text, "thick_nmos", ["vss", "d", "g"])
    with pytest.raises(BadosError, match="no .subckt"):
        read_devices(text, "thick_nmos", ["vss", "d"])
    with pytest.raises(BadosError, match="no device"):
        read_devices(".subckt thick_nmos vss d g\n.ends\n", "thick_nmos", ["vss", "d", "g"])


# Limits of the templates
def row(model, length=LENGTH, width=FINGER, tie=None):
    dummy = Gate("vss", "", True)
    islands = [Island(length, ["vss", "vss", "d", "vss"], [dummy, Gate("g", "M1"), dummy])]
    least = thick.row_extent(width)["tie"]
    return thick.row_geometry({"model": model, "width": width, "islands": islands, "rail": "vss",
                               "tie": least if tie is None else tie})


@pytest.mark.parametrize("model", list(thick.THICK_CLASSES))
def test_row_limits(model):
    print(f"{model}: L 0.5 and W 0.42 um draw, 5 nm less is refused")
    assert row(model, length=500).length > 0
    assert row(model, width=420).width == 420
    with pytest.raises(BadosError, match="500 nm minimum"):
        row(model, length=495)
    with pytest.raises(BadosError, match="420 nm minimum"):
        row(model, width=415)
    least = thick.row_extent(FINGER)["tie"]
    print(f"{model}: the tap may come {least} nm below the diffusion, no nearer")
    assert row(model, tie=least).length > 0
    with pytest.raises(BadosError, match="nearer"):
        row(model, tie=least - 5)
    with pytest.raises(BadosError, match="nokit"):
        row("nfet_nokit")


def test_islands_keep_the_hv_diffusion_space():
    dummy = Gate("vss", "", True)
    islands = [Island(LENGTH, ["vss", "vss"], [dummy]), Island(LENGTH, ["d", "vss"], [Gate("g", "M1")])]
    geometry = thick.row_geometry({"model": "nfet_g5v0d10v5", "width": FINGER, "islands": islands, "rail": "vss",
                                   "tie": thick.row_extent(FINGER)["tie"]})
    diffs = sorted((shape[1], shape[3]) for shape in geometry.shapes if shape[0] == "diff")
    print(f"diffusions: {diffs}")
    assert diffs[1][0] - diffs[0][1] == thick.HV_RULES["diff_space"] == 300


def test_mim_limits():
    for side in (2000, 30000):
        print(f"a {side} nm plate draws")
        assert mim.plate_shapes({"width": side, "length": 2000})
        assert mim.plate_shapes({"width": 2000, "length": side})
    for side in (1995, 30005, 2002):
        for params in ({"width": side, "length": 2000}, {"width": 2000, "length": side}):
            with pytest.raises(BadosError):
                mim.plate_shapes(params)
    assert mim.plate_shapes({"width": 2000, "length": 2000, "margin": 140})
    with pytest.raises(BadosError, match="capm.3"):
        mim.plate_shapes({"width": 2000, "length": 2000, "margin": 135})


def test_mim_contacts_keep_inside_capm():
    shapes = mim.plate_shapes({"width": 10000, "length": 10000})
    vias = [shape for shape in shapes if shape[0] == "via3"]
    print(f"{len(vias)} via3 on a 10 x 10 um plate")
    assert len(vias) == 24 * 24
    assert min(shape[1] for shape in vias) >= 140 and max(shape[3] for shape in vias) <= 10000 - 140
    assert min(shape[2] for shape in vias) >= 140 and max(shape[4] for shape in vias) <= 10000 - 140


def test_ring_space_in_either_order():
    for first, second in (("ptap", "ntap"), ("ntap", "ptap")):
        print(f"{first} ring to {second} ring: {thick.ring_space(first, second)} nm")
        assert thick.ring_space(first, second) == 185 + 700 + 330
    assert thick.ring_space("ptap", "ptap") == 1070
    assert thick.ring_space("ntap", "ntap") == 2660
    with pytest.raises(BadosError):
        thick.ring_space("ptap", "nokit")


def test_new_templates_draw_on_mapped_layers():
    found = library()
    params = {
        "nfet_g5v0d10v5_row": None, "pfet_g5v0d10v5_row": None,
        "ptap_hv": {"length": 2000}, "ntap_hv": {"length": 2000},
        "ptap_hv_ring": {"width": 5000, "height": 4000, "rungs": [1800]},
        "ntap_hv_ring": {"width": 5000, "height": 4000, "rungs": []},
        mim.MODEL: {"width": 4000, "length": 3000},
    }
    for model in thick.THICK_CLASSES:
        islands = [Island(500, ["s", "d"], [Gate("g", "M1")]), Island(500, ["s", "e"], [Gate("h", "M2")], 500)]
        params[model + "_row"] = {"width": 1000, "islands": islands, "rail": "s",
                                  "tie": thick.row_extent(1000, 500)["tie"]}
    assert set(params) <= set(found.keys())
    for name, values in params.items():
        instance = found[name].generate(name=name, params=values)
        layers = {element.layer[0] for element in instance.native_elements.values()}
        print(f"{name}: {sorted(layers)}")
        assert layers and layers <= set(tech.LAYERS)
    assert {"hvi", "hvntm"} <= {element.layer[0] for element in
                                found["nfet_g5v0d10v5_row"].generate(name="n", params=params["nfet_g5v0d10v5_row"])
                                .native_elements.values()}


# The checks themselves
@pytest.mark.parametrize("enclosure, space, hvi, broken", [
    (185, 185, 180, set()),
    (180, 185, 180, {"hvntm.3"}),
    (185, 180, 180, {"hvntm.5"}),
    (185, 185, 175, {"hvdifftap.22"}),
    (185, 185, -100, {"hvdifftap.21", "hvdifftap.22"}),
])
def test_hv_marker_check_at_and_past_its_limits(enclosure, space, hvi, broken, tmp_path):
    """An n+ diffusion in hvi with its hvntm beside a p+ tap; hvi's own edge is `hvi` beyond the diffusion"""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("sample")

    def draw(name, x0, y0, x1, y1):
        top.shapes(layout.layer(*tech.LAYERS[name]["drawing"])).insert(kdb.Box(x0, y0, x1, y1))

    draw("diff", 0, 0, 1000, 1000)
    draw("nsdm", -125, -125, 1125, 1125)
    draw("hvntm", -enclosure, -enclosure, 1000 + enclosure, 1000 + enclosure)
    tap = 1000 + enclosure + space
    draw("tap", tap, 0, tap + 400, 1000)
    draw("psdm", tap, -125, tap + 525, 1125)
    draw("hvi", -hvi, -500, tap + 1000, 1500)
    path = tmp_path / "sample.gds"
    layout.write(str(path))
    errors = hv_marker_errors(path)
    print(f"hvntm enclosure {enclosure}, hvntm to p+ tap {space}, hvi beyond the diffusion {hvi}: {errors}")
    assert {rule for rule, count in errors.items() if count} == broken


@pytest.mark.parametrize("kinds", [("ptap", "ntap"), ("ptap", "ptap")], ids=["nmos-pmos", "nmos-nmos"])
def test_rings_at_their_space_pass_and_5_nm_nearer_fail(kinds, tmp_path):
    """Two rings at ring_space and, 40 um higher, the same two 5 nm nearer"""
    found = library()
    plans = {kind: thick.ringed_row(MODELS[name][0], [Island(LENGTH, [MODELS[name][1]] * 2,
                                                             [Gate(MODELS[name][1], "", True)])],
                                    MODELS[name][1], FINGER)
             for kind, name in (("ptap", "thick_nmos"), ("ntap", "thick_pmos"))}
    space = thick.ring_space(*kinds)
    design = laygo2.object.database.Design(name="rings", libname="bados")
    rise = 40000
    for index, gap in enumerate((space, space - 5)):
        first, second = plans[kinds[0]], plans[kinds[1]]
        thick.place_ringed_row(design, found, first, f"a{index}", 0, index * rise, pins=False)
        thick.place_ringed_row(design, found, second, f"b{index}", first.width + gap, index * rise, pins=False)
    path = gds.export(design, tmp_path / "rings.gds")
    print(f"{kinds[0]} and {kinds[1]} rings {space} nm apart, then {space - 5} nm")
    _, markers = timed("kit deck on the rings", kit_drc, path, "rings", tmp_path)
    print({rule: len(areas) for rule, areas in markers.items()})
    areas = [area for found in markers.values() for area in found]
    assert areas and all(area[1] >= rise / 1000 - 2 for area in areas)
    found_magic = timed("Magic drc(full) on the rings", magic_drc, path, "rings", tmp_path)
    print(sorted({why for why, _ in found_magic}))
    assert all(area[1] >= rise / 1000 - 2 for _, area in found_magic)


def test_kit_deck_flags_a_margin_just_under_the_limit(tmp_path):
    """The template's plate at the 140 nm of capm.3 beside the same plate with 135 nm"""
    design = mim_design("limits", 4000, 4000, margin=140)
    path = gds.export(design, tmp_path / "limits.gds")
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    offset = 40000
    for name in ("capm", "via3", "met4"):
        index = layout.layer(*tech.LAYERS[name]["drawing"])
        for shape in list(top.shapes(index).each()):
            top.shapes(index).insert(shape.polygon.moved(offset, 0))
    top.shapes(layout.layer(*tech.LAYERS["met3"]["drawing"])).insert(kdb.Box(offset - 135, -135, offset + 4135, 4135))
    layout.write(str(path))
    rules, markers = timed("kit deck on the limits", kit_drc, path, "limits", tmp_path)
    print({rule: found for rule, found in markers.items()})
    assert set(markers) == {"capm.3"}
    assert all(area[0] >= offset / 1000 - 0.2 for area in markers["capm.3"])
    found = timed("Magic drc(full) on the limits", magic_drc, path, "limits", tmp_path)
    print(sorted({why for why, _ in found}))
    assert found and all("capm.3" in why for why, _ in found)
    assert all(area[0] >= offset / 1000 - 0.2 for _, area in found)


def test_report_reading():
    rules, markers = read_report(CASES / "layout_thick_report.lyrdb", "sample")
    print(rules, markers)
    assert rules == {"capm.3", "hvi.1", "m4.1"}
    assert {rule: len(found) for rule, found in markers.items()} == {"capm.3": 2, "hvi.1": 1}
    assert markers["capm.3"] == [(39.9, -0.1, 40.0, 10.1), (50.0, -0.1, 50.1, 10.1)]


@pytest.mark.parametrize("case, top, message", [
    ("layout_thick_garbled.lyrdb", "sample", "unreadable"),
    ("layout_thick_none.lyrdb", "sample", "unreadable"),
    ("layout_thick_report.lyrdb", "chargepump", "no DRC report on chargepump"),
])
def test_missing_garbled_or_foreign_report_fails(case, top, message):
    with pytest.raises(BadosError, match=message):
        read_report(CASES / case, top)


def test_missing_tools_fail(cells, tmp_path, monkeypatch):
    path, _ = cells["mim"]
    with pytest.raises(BadosError, match="nokit_klayout is not on PATH"):
        kit_drc(path, "mim", tmp_path, tool="nokit_klayout")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BadosError, match="magic is not on PATH"):
        magic_drc(path, "mim", tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(BadosError, match="missing"):
        pex.kit_file(DECK)


def test_deck_that_stops_early_fails(cells, tmp_path):
    path, _ = cells["mim"]
    with pytest.raises(BadosError, match="stopped early"):
        kit_drc(tmp_path / "none.gds", "mim", tmp_path)
    with pytest.raises(BadosError, match="stopped early|no cell"):
        magic_drc(path, "nokit", tmp_path)


def test_magic_output_without_its_count_fails():
    with pytest.raises(BadosError, match="full rules"):
        read_magic_drc("bados: rules 0\n")
    with pytest.raises(BadosError, match="no count"):
        read_magic_drc("bados: style drc(full)\n")
    with pytest.raises(BadosError, match="does not parse"):
        read_magic_drc("bados: style drc(full)\nbados: rules 1\nbados: marker 1 2 x 4 why\n")
    with pytest.raises(BadosError, match="counted 2"):
        read_magic_drc("bados: style drc(full)\nbados: rules 2\nbados: marker 1.0 2.0 3.0 4.0 why\n")
    assert read_magic_drc("bados: style drc(full)\nbados: rules 1\nbados: marker 1.000 2.000 3.000 4.500 why (x.1)\n"
                          "bados: marker -5.000 6.000 7.000 8.000 why (x.1)\n") == [
        ("why (x.1)", (1.0, 2.0, 3.0, 4.5)), ("why (x.1)", (-5.0, 6.0, 7.0, 8.0))]
