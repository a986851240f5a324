"""OTA layout"""

from pathlib import Path

import klayout.db as kdb
import pytest

from bados.cli import main
from bados.errors import BadosError
from bados.layout import draw_layout, generate, ota, placement, tech
from bados.layout.templates import Gate, Island
from bados.sizes import read_sizes, write_sizes
from test_layout import check_centroids, check_end_dummies, fingers_by_device, gate_count, read_gds, region, texts
from test_layout_thick import kit_drc, magic_drc, magic_extract, read_devices, timed

CASES = Path(__file__).parent / "cases"
SIZES = CASES / "ota_sizes.toml"
TOLERANCE = 100         # nm, between the centroids of the two input devices
METALS = ("li1", "met1", "met2", "met3", "met4")


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    out = tmp_path_factory.mktemp("ota") / "ota.gds"
    print(f"drawing ota from {SIZES.name}")
    layout = timed("ota drawn", draw_layout, read_sizes(SIZES), out)
    print(f"{layout.width / 1000:.2f} x {layout.height / 1000:.2f} um, {len(layout.groups)} guard rings")
    return layout, out


def group_named(layout, name):
    return next(group for group in layout.groups if group.name == name)


# Fingers, dummies and centroids
def test_every_finger_is_drawn(cell):
    layout, out = cell
    counts = fingers_by_device(layout)
    for device in read_sizes(SIZES).devices:
        assert counts[device.name] == device.fingers, device.name
    planned = sum(len(row.geometry.gates) for group in layout.groups for row in group.rows)
    print(f"{gate_count(out)} channels drawn, {planned} planned, {counts['']} of them dummies")
    assert gate_count(out) == planned


def test_matched_groups_share_their_centre(cell):
    layout, _ = cell
    check_centroids(layout.groups)
    matched = {group.name for group in layout.groups if group.matched}
    print(f"matched groups: {' '.join(sorted(matched))}")
    assert {"pair", "sink", "source", "tail", "biasn", "biasp", "cmfbp", "cmfbn"} <= matched


def test_every_row_ends_in_dummies(cell):
    check_end_dummies(cell[0])


def pair_offset(centres, first, second):
    """Centroid of `first` less that of `second`, nm"""
    def centroid(points):
        return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))
    (x0, y0), (x1, y1) = centroid(centres[first]), centroid(centres[second])
    return x0 - x1, y0 - y1


def row_devices(row):
    return [shape.gate.device for shape in sorted(row.geometry.gates, key=lambda shape: shape.x0)
            if not shape.gate.dummy]


def test_pair_is_an_abba_array_between_dummy_rows(cell):
    layout, _ = cell
    pair = group_named(layout, ota.PAIR)
    rows = [row_devices(row) for row in pair.rows]
    print(f"pair: {len(rows) - 2} rows of {len(rows[1])} fingers between dummy rows")
    assert rows[0] == [] and rows[-1] == [] and len(rows) >= 6
    for lower, upper in zip(rows[1:-1:2], rows[2:-1:2]):
        swapped = {"MP1": "MP2", "MP2": "MP1"}
        assert upper == [swapped[name] for name in lower]
        assert lower[:4] == ["MP1", "MP1", "MP2", "MP2"] or lower[:4] == ["MP2", "MP2", "MP1", "MP1"]
    dx, dy = pair_offset(placement.gate_centres(pair), "MP1", "MP2")
    print(f"MP1 less MP2: {dx:+.1f}, {dy:+.1f} nm")
    assert abs(dx) <= TOLERANCE and abs(dy) <= TOLERANCE


@pytest.mark.parametrize("shift, near", [(95, True), (105, False)])
def test_pair_centroid_check_at_and_past_its_limit(cell, shift, near):
    """One finger of MP1 moved so far that its device's centroid moves `shift` nm, in x and then in y"""
    pair = group_named(cell[0], ota.PAIR)
    for axis in (0, 1):
        centres = {name: list(points) for name, points in placement.gate_centres(pair).items()}
        points = centres["MP1"]
        moved = list(points[0])
        moved[axis] += shift * len(points)
        points[0] = tuple(moved)
        offset = pair_offset(centres, "MP1", "MP2")
        before = pair_offset(placement.gate_centres(pair), "MP1", "MP2")
        print(f"moved by {shift} nm along axis {axis}: {offset[axis] - before[axis]:+.1f} nm")
        assert (abs(offset[axis] - before[axis]) <= TOLERANCE) == near


# Rings and wells
def outside_ring(path, box):
    """Diffusion in `box` (x0, y0, x1, y1 nm) that no opening of a closed tap ring there holds, and the
    number of openings; all the diffusion where the taps are not one ring on the box's edge"""
    layout = read_gds(path)
    top = layout.top_cell()
    inside = kdb.Region(kdb.Box(*box))
    diffusion = region(layout, top, tech.LAYERS["diff"]["drawing"]) & inside
    if diffusion.is_empty():
        raise BadosError(f"no diffusion lies in {box}")
    polygons = list((region(layout, top, tech.LAYERS["tap"]["drawing"]) & inside).merged().each())
    if len(polygons) != 1 or polygons[0].bbox() != kdb.Box(*box):
        return diffusion, 0
    polygon = polygons[0]
    holes = kdb.Region()
    for index in range(polygon.holes()):
        holes.insert(kdb.Polygon(list(polygon.each_point_hole(index))))
    return diffusion - holes, holes.count()


def pair_box(layout):
    pair = group_named(layout, ota.PAIR)
    return pair.x, pair.y, pair.x + pair.width, pair.y + pair.height


def test_pair_ring_is_closed(cell):
    layout, out = cell
    left, openings = outside_ring(out, pair_box(layout))
    print(f"pair ring: {openings} openings, {left.count()} diffusions outside them")
    assert openings == len(group_named(layout, ota.PAIR).rows)
    assert left.is_empty()


@pytest.mark.parametrize("corner", ["upper left", "lower right"])
def test_ring_with_a_gap_is_open(cell, corner, tmp_path):
    layout, out = cell
    gds = read_gds(out)
    x0, y0, x1, y1 = pair_box(layout)
    gap = kdb.Box(x0, y1 - 1000, x0 + 500, y1) if corner == "upper left" else kdb.Box(x1 - 500, y0, x1, y0 + 1000)
    index = gds.find_layer(*tech.LAYERS["tap"]["drawing"])
    taps = kdb.Region(gds.top_cell().begin_shapes_rec(index)) - kdb.Region(gap)
    gds.clear_layer(index)
    gds.top_cell().shapes(index).insert(taps)
    cut = tmp_path / "cut.gds"
    gds.write(str(cut))
    left, openings = outside_ring(cut, (x0, y0, x1, y1))
    print(f"pair ring cut at its {corner} corner: {left.count()} diffusions outside its {openings} openings")
    assert not left.is_empty()
    with pytest.raises(BadosError, match="no diffusion"):
        outside_ring(cut, (x1 + 100000, y0, x1 + 200000, y1))


def test_each_pmos_group_has_a_well_of_its_own(cell):
    """No nwell holds the diffusion of two groups"""
    layout, out = cell
    gds = read_gds(out)
    top = gds.top_cell()
    nwell = region(gds, top, tech.LAYERS["nwell"]["drawing"]).merged()
    diffusion = region(gds, top, tech.LAYERS["diff"]["drawing"])
    for group in layout.groups:
        if group.polarity != "p":
            continue
        inside = diffusion & kdb.Region(kdb.Box(group.x, group.y, group.x + group.width, group.y + group.height))
        wells = nwell.interacting(inside)
        others = (diffusion & wells) - inside
        print(f"{group.name}: {wells.count()} well, tied to {group.rail}")
        assert wells.count() == 1 and others.is_empty()
    rails = {group.name: group.rail for group in layout.groups if group.polarity == "p"}
    assert (rails["pair"], rails["sensea"], rails["senseb"]) == ("tail", "ta", "tb")


def test_output_capacitors_are_mim_plates(cell):
    layout, out = cell
    gds = read_gds(out)
    capm = region(gds, gds.top_cell(), tech.LAYERS["capm"]["drawing"]).merged()
    sides = sorted((box.width(), box.height()) for box in (polygon.bbox() for polygon in capm.each()))
    print(f"capm plates: {sides}")
    assert sides == [(17200, 17200), (17200, 17200)]


# Ports
def test_each_port_is_labelled_once_on_metal(cell):
    _, out = cell
    gds = read_gds(out)
    top = gds.top_cell()
    found = []
    for name in METALS:
        found += [(text, on_drawing and on_pin) for text, on_drawing, on_pin in texts(gds, top, name)]
    ports = read_sizes(SIZES).ports
    for port in ports:
        labels = [ok for text, ok in found if text == port]
        print(f"{port}: {len(labels)} label")
        assert labels == [True], f"port {port} is labelled {len(labels)} times or off its pin"


# Kit rules and extraction
def test_kit_klayout_deck_is_clean(cell, tmp_path):
    rules, markers = timed("kit deck on ota", kit_drc, cell[1], "ota", tmp_path)
    print(f"{len(rules)} rules declared, markers: {({rule: len(found) for rule, found in markers.items()})}")
    assert markers == {}


def test_magic_full_rules_are_clean(cell, tmp_path):
    markers = timed("Magic drc(full) on ota", magic_drc, cell[1], "ota", tmp_path)
    print(f"markers: {markers[:5]}")
    assert markers == []


def tally(devices):
    """Fingers by (model, drain and source, gate, body, W, L), shorted dummies dropped; MIMs by plates and sides"""
    found = {}
    for model, nodes, params in devices:
        if model.endswith("cap_mim_m3_1"):
            key = (model, nodes, params["w"], params["l"])
        elif len(set(nodes)) == 1:
            continue
        else:
            key = (model, frozenset((nodes[0], nodes[2])), nodes[1], nodes[3], params["w"], params["l"])
        found[key] = found.get(key, 0) + int(params.get("m", 1))
    return found


def test_extraction_matches_the_sizes(cell, tmp_path):
    sizes = read_sizes(SIZES)
    text = timed("Magic extraction of ota", magic_extract, cell[1], "ota", tmp_path)
    found = tally(read_devices(text, "ota", sizes.ports))
    expected = {}
    for device in sizes.devices:
        key = ("sky130_fd_pr__" + device.model, frozenset((device.drain, device.source)), device.gate, device.body,
               device.finger_width, device.length)
        expected[key] = expected.get(key, 0) + device.fingers
    for cap in sizes.capacitors:
        key = ("sky130_fd_pr__" + cap.model, (cap.top, cap.bottom), cap.width, cap.length)
        expected[key] = expected.get(key, 0) + cap.count
    print(f"{len(found)} devices extracted, {len(expected)} in the sizes")
    for key in sorted(set(found) | set(expected), key=str):
        if found.get(key) != expected.get(key):
            print(f"differs: {key}: {found.get(key)} extracted, {expected.get(key)} sized")
    assert found == expected


# Other sizes and inputs
def test_placement_takes_the_rules_of_each_oxide():
    """Two islands of one gate each: thick rows part them by 300 nm, thin ones by 280 nm"""
    found = {}
    for model in ("nfet_01v8", "nfet_g5v0d10v5"):
        mos = placement.mos_class(model)
        islands = [Island(500, ["s", "d"], [Gate("g", "M1")]), Island(500, ["d", "s"], [Gate("g", "M1")])]
        single = placement.row_length(mos, islands[:1])
        found[model] = (placement.row_length(mos, islands) - 2 * single, placement.ring_edge(mos))
        print(f"{model}: island gap {found[model][0]} nm, ring edge to diffusion {found[model][1]} nm")
    assert found == {"nfet_01v8": (280, 680), "nfet_g5v0d10v5": (300, 780)}
    with pytest.raises(BadosError, match="nfet_nokit"):
        placement.mos_class("nfet_nokit")


def test_other_finger_counts_keep_their_centroids(tmp_path):
    """A pair of 94 fingers leaves no ABBA array and keeps the palindromic rows; MN1 and MN2 go odd"""
    sizes = read_sizes(SIZES)
    for name, fingers in (("MP1", 94), ("MP2", 94), ("MN1", 19), ("MN2", 19)):
        sizes.device(name).fingers = fingers
    path = tmp_path / "ota.toml"
    write_sizes(path, sizes, ["Written by tests/test_layout_ota.py"])
    layout = generate("ota", path, tmp_path / "ota.gds")
    counts = fingers_by_device(layout)
    assert all(counts[device.name] == device.fingers for device in sizes.devices)
    check_centroids(layout.groups)
    check_end_dummies(layout)


def test_cli_draws_the_ota(cell, tmp_path, capsys):
    out = tmp_path / "ota.gds"
    assert main(["layout", "ota", "--sizes", str(SIZES), "--out", str(out)]) == 0
    print(capsys.readouterr().out)
    assert out.read_bytes() == cell[1].read_bytes()


def test_missing_or_garbled_sizes_fail(tmp_path):
    with pytest.raises(BadosError):
        generate("ota", tmp_path / "none.toml", tmp_path / "out.gds")
    with pytest.raises(BadosError):
        generate("ota", CASES / "layout_garbled.toml", tmp_path / "out.gds")
    sizes = read_sizes(SIZES)
    sizes.capacitors[0].top = "nonet"
    write_sizes(tmp_path / "cap.toml", sizes, ["a plate on a net without a trunk"])
    with pytest.raises(BadosError, match="nonet"):
        generate("ota", tmp_path / "cap.toml", tmp_path / "out.gds")
    assert not (tmp_path / "out.gds").exists()
