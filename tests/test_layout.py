"""Layout generator"""

from pathlib import Path

import klayout.db as kdb
import pytest

from bados.cli import main
from bados.errors import BadosError
from bados.layout import draw_layout, generate, mirror, placement, tech
from bados.layout.chargepump import OUTPUTS
from bados.sizes import read_sizes, write_sizes

ROOT = Path(__file__).resolve().parent.parent
CHARGEPUMP = ROOT / "design" / "sizes" / "chargepump.toml"
CASES = Path(__file__).parent / "cases"
SMALL = CASES / "layout_small.toml"
ODD = CASES / "layout_odd.toml"
DRAFT = CASES / "layout_draft.toml"
FIRST_PUMP = CASES / "layout_first_pump.toml"
TOLERANCE = 100         # nm, of a matched device's centroid from its group's centre
CONTROLS = ("up", "upb", "dn", "dnb", "gsp", "gdp", "gsm", "gdm", "hsp", "hdp", "hsm", "hdm")
STEERING = ("pxp", "nxp", "pxm", "nxm")


def with_fingers(source, folder, device, fingers):
    """Copy of a sizes file with one device at another finger count"""
    sizes = read_sizes(source)
    sizes.device(device).fingers = fingers
    path = folder / f"{sizes.name}_{device}_{fingers}.toml"
    write_sizes(path, sizes, ["Written by tests/test_layout.py"])
    return path


def read_gds(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    return kdb.Region() if index is None else kdb.Region(cell.shapes(index))


def gate_count(path):
    """Transistor channels in a GDS file: poly over diffusion"""
    layout = read_gds(path)
    top = layout.top_cell()
    poly = region(layout, top, tech.LAYERS["poly"]["drawing"])
    diff = region(layout, top, tech.LAYERS["diff"]["drawing"])
    return (poly & diff).merged().count()


def fingers_by_device(cell):
    counts = {}
    for group in cell.groups:
        for device, centres in placement.gate_centres(group).items():
            counts[device] = counts.get(device, 0) + len(centres)
    return counts


def draw(path, folder):
    sizes = read_sizes(path)
    out = folder / f"{path.stem}.gds"
    print(f"drawing {sizes.name} from {path.name}")
    return draw_layout(sizes, out), out


@pytest.fixture(scope="module")
def chargepump(tmp_path_factory):
    return draw(CHARGEPUMP, tmp_path_factory.mktemp("layout"))


@pytest.fixture(scope="module")
def draft(tmp_path_factory):
    return draw(DRAFT, tmp_path_factory.mktemp("draft"))


@pytest.fixture(scope="module")
def small(tmp_path_factory):
    return draw(SMALL, tmp_path_factory.mktemp("small"))


def test_chargepump_gds_has_one_top_cell_named_chargepump(chargepump):
    _, out = chargepump
    layout = read_gds(out)
    print(f"top cells: {[cell.name for cell in layout.top_cells()]}")
    assert [cell.name for cell in layout.top_cells()] == ["chargepump"]
    assert layout.dbu == pytest.approx(0.001)


def texts(layout, top, name):
    """Texts on the label purpose of a metal, each with whether a drawn shape and a pin shape lie under it"""
    drawing = region(layout, top, tech.LAYERS[name]["drawing"])
    pin = region(layout, top, tech.LAYERS[name]["pin"])
    index = layout.find_layer(*tech.LAYERS[name]["label"])
    found = []
    for shape in [] if index is None else top.shapes(index).each():
        text = shape.text
        spot = kdb.Region(kdb.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
        found.append((text.string, not drawing.interacting(spot).is_empty(), not pin.interacting(spot).is_empty()))
    return found


def test_every_port_is_labelled_on_metal(chargepump):
    _, out = chargepump
    layout = read_gds(out)
    top = layout.top_cell()
    found = {}
    for name in ("met2", "met3"):
        for text, on_drawing, on_pin in texts(layout, top, name):
            found[text] = found.get(text, False) or (on_drawing and on_pin)
    print(f"port labels: {sorted(text for text, ok in found.items() if ok)}")
    for port in read_sizes(CHARGEPUMP).ports:
        assert found.get(port), f"port {port} has no label on a met2 or met3 pin shape"


def test_internal_nets_are_named_without_making_ports(draft):
    cell, out = draft
    layout = read_gds(out)
    named = {text: (on_drawing, on_pin) for text, on_drawing, on_pin in texts(layout, layout.top_cell(), "met2")}
    routed = {track.net for group in cell.groups for track in group.tracks} - set(read_sizes(DRAFT).ports)
    print(f"{len(named)} internal nets named, {len(routed)} routed")
    assert routed <= set(named)
    for net, (on_drawing, on_pin) in named.items():
        assert on_drawing and not on_pin, f"text {net} is off its track or on a pin shape"


# Common centroids
def centroid_offsets(group):
    """Offset of each matched device's centroid from the centroid of all its group's fingers, nm"""
    centres = placement.gate_centres(group)
    fingers = [point for device, points in centres.items() if device for point in points]
    x0 = sum(x for x, _ in fingers) / len(fingers)
    y0 = sum(y for _, y in fingers) / len(fingers)
    offsets = {}
    for part in group.parts:
        points = centres[part.name]
        offsets[part.name] = (sum(x for x, _ in points) / len(points) - x0,
                              sum(y for _, y in points) / len(points) - y0)
    return offsets


def check_centroids(groups):
    """Every matched device stands with its centroid on its group's centre.

    Only a finger can stand on a point, so of several one-finger devices in a group at most one
    can; the others must stand in twos either side of the centre, which keeps the group's
    centre where it is. Each such device is printed as off centre.
    """
    matched = [group for group in groups if group.matched]
    assert matched, "no group was placed common-centroid"
    for group in matched:
        offsets = centroid_offsets(group)
        ones = [part.name for part in group.parts if part.fingers == 1]
        for name, (dx, dy) in offsets.items():
            near = abs(dx) <= TOLERANCE and abs(dy) <= TOLERANCE
            print(f"{group.name} {name}: centroid off by {dx / 1000:+.3f}, {dy / 1000:+.3f} um"
                  + ("" if near else ", a one-finger device beside another"))
            assert near or (name in ones and len(ones) > 1), f"{name} stands off its group's centre"
        stranded = [name for name in ones if max(map(abs, offsets[name])) > TOLERANCE]
        assert len(stranded) % 2 == 0
        assert abs(sum(offsets[name][0] for name in stranded)) <= TOLERANCE


@pytest.mark.parametrize("path", [CHARGEPUMP, DRAFT, FIRST_PUMP], ids=["committed", "draft", "first"])
def test_matched_devices_share_their_group_centre(path, chargepump, draft, tmp_path):
    if path == CHARGEPUMP:
        cell = chargepump[0]
    elif path == DRAFT:
        cell = draft[0]
    else:
        cell = draw(path, tmp_path)[0]
    check_centroids(cell.groups)
    # the mirrors of the sizes file are the matched groups
    mirrors = {device.group for device in read_sizes(path).devices if "mirror" in device.group}
    assert mirrors <= {group.name for group in cell.groups if group.matched}


def test_odd_finger_counts_in_every_row_count():
    parts = placement.parts_from_sizes(read_sizes(ODD))
    plan = placement.MatchedPlan(parts, "vss")
    for rows in (1, 3, 5):
        group = placement.Group("mirror", "nfet_01v8", "vss", True, parts, rows=plan.rows(rows))
        placement.build_group(group)
        print(f"{rows} rows")
        check_centroids([group])
        counts = {device: len(points) for device, points in placement.gate_centres(group).items() if device}
        assert counts == {part.name: part.fingers for part in parts}


def test_small_cell_with_odd_fingers(small):
    cell, out = small
    assert fingers_by_device(cell)["MNREF"] == 3
    check_centroids(cell.groups)
    check_end_dummies(cell)
    layout = read_gds(out)
    assert [top.name for top in layout.top_cells()] == ["small"]


def test_finger_counts_in_both_orders(tmp_path):
    # the larger device first and last: both keep one centroid
    for first, second in ((5, 2), (2, 5)):
        path = with_fingers(SMALL, tmp_path, "MNREF", first)
        path = with_fingers(path, tmp_path, "MNOUT", second)
        cell = draw_layout(read_sizes(path), tmp_path / f"small_{first}_{second}.gds")
        check_centroids(cell.groups)
        counts = fingers_by_device(cell)
        assert (counts["MNREF"], counts["MNOUT"]) == (first, second)


# Rows and fingers
def check_end_dummies(cell):
    for group in cell.groups:
        for row in group.rows:
            gates = sorted(row.geometry.gates, key=lambda shape: shape.x0)
            columns = sorted(row.geometry.columns, key=lambda column: column.x)
            for end in (gates[0], gates[-1]):
                assert end.gate.dummy and end.gate.net == group.rail, f"{group.name} row lacks an end dummy"
            assert columns[0].net == group.rail and columns[-1].net == group.rail
            assert not any(shape.gate.dummy for shape in gates[1:-1] if shape.gate.net != group.rail)


def test_every_row_ends_in_dummies_tied_to_the_rail(chargepump):
    cell, out = chargepump
    check_end_dummies(cell)
    drawn = gate_count(out)
    planned = sum(len(row.geometry.gates) for group in cell.groups for row in group.rows)
    print(f"{drawn} channels drawn, {planned} planned")
    assert drawn == planned


@pytest.mark.parametrize("path", [CHARGEPUMP, DRAFT], ids=["committed", "draft"])
def test_every_finger_of_the_sizes_is_drawn(path, chargepump, draft):
    cell = chargepump[0] if path == CHARGEPUMP else draft[0]
    counts = fingers_by_device(cell)
    for device in read_sizes(path).devices:
        assert counts[device.name] == device.fingers, device.name


def test_one_more_finger_on_mnoutp_is_drawn(tmp_path):
    path = with_fingers(CHARGEPUMP, tmp_path, "MNOUTP", read_sizes(CHARGEPUMP).device("MNOUTP").fingers + 1)
    bigger = generate("chargepump", path, tmp_path / "chargepump.gds")
    counts = fingers_by_device(bigger)
    print(f"MNOUTP has {counts['MNOUTP']} fingers")
    assert counts["MNOUTP"] == read_sizes(path).device("MNOUTP").fingers
    check_centroids(bigger.groups)
    check_end_dummies(bigger)
    planned = sum(len(row.geometry.gates) for group in bigger.groups for row in group.rows)
    assert gate_count(tmp_path / "chargepump.gds") == planned


def test_decoupling_capacitors_sit_in_rings_of_their_rail(draft):
    cell, _ = draft
    decaps = {device.name: device for device in read_sizes(DRAFT).devices
              if device.drain == device.source == device.body != device.gate}
    assert decaps, "the draft has no decoupling capacitor"
    seen = {}
    for group in cell.groups:
        for row in group.rows:
            for island in row.islands:
                for index, gate in enumerate(island.gates):
                    if gate.device not in decaps:
                        continue
                    device = decaps[gate.device]
                    # a ring surrounds every group; this one must be of the capacitor's rail
                    assert group.rail == device.body and gate.net == device.gate
                    assert island.columns[index] == island.columns[index + 1] == device.body
                    seen[gate.device] = seen.get(gate.device, 0) + 1
    print(f"decoupling fingers: {seen}")
    assert seen == {name: device.fingers for name, device in decaps.items()}


# Mirror-image routing of the outputs
def test_outputs_route_as_mirror_images(draft):
    """Each track of an output, a control net or a steering node has the mirror image of its
    net's image at the same height, or spans alike either side of the axis; so does each trunk"""
    cell, _ = draft
    parts = placement.parts_from_sizes(read_sizes(DRAFT))
    symmetry = mirror.analyse(parts, OUTPUTS)
    axis = cell.axis
    nets = set(OUTPUTS + CONTROLS + STEERING)
    wires = {(wire.net, wire.y, wire.x0, wire.x1) for wire in cell.routing.wires}
    checked = 0
    for net, y, x0, x1 in sorted(wires):
        if net not in nets:
            continue
        image = (symmetry.image(net), y, 2 * axis - x1, 2 * axis - x0)
        assert image in wires or (x0 + x1 == 2 * axis), f"track of {net} at {y} nm has no mirror image"
        checked += 1
    trunks = {(trunk.net, trunk.x, trunk.y0, trunk.y1) for trunk in cell.routing.trunks}
    for net, x, y0, y1 in sorted(trunks):
        if net in nets:
            assert (symmetry.image(net), 2 * axis - x, y0, y1) in trunks, f"trunk of {net} has no mirror image"
            checked += 1
    print(f"{checked} tracks and trunks of {len(nets)} nets mirror about x = {axis / 1000:.2f} um")


def test_each_output_trunk_lies_between_the_rails(draft):
    cell, _ = draft
    trunks = sorted(cell.routing.trunks, key=lambda trunk: trunk.x)
    rails = {group.rail for group in cell.groups}
    for index, trunk in enumerate(trunks):
        if trunk.net in OUTPUTS:
            beside = {trunks[index - 1].net, trunks[index + 1].net}
            print(f"{trunk.net} trunk at {trunk.x / 1000:.2f} um between {sorted(beside)}")
            assert beside == rails


# Control families
def sizes_families(path):
    """Families of the sizes file's nets: each driver joins its input to its output, the gate
    net of a switch, and switches that share a source join their gate nets"""
    sizes = read_sizes(path)
    rails = {device.body for device in sizes.devices}
    uses = {}
    for device in sizes.devices:
        for key in ("drain", "gate", "source", "body"):
            uses.setdefault(getattr(device, key), set()).add(key)
    controls = {port for port in sizes.ports if port not in rails and uses.get(port) == {"gate"}}
    gated = {device.gate for device in sizes.devices}
    drivers = [device for device in sizes.devices if device.gate in controls and device.drain in gated]
    gates = {device.drain for device in drivers}
    joins = [(device.gate, device.drain) for device in drivers]
    sources = {}
    for device in sizes.devices:
        if device.gate in gates:
            sources.setdefault(device.source, []).append(device.gate)
    joins += [(nets[0], net) for nets in sources.values() for net in nets[1:]]

    # merge joined nets into families
    families = [{net} for net in sorted(gates | {device.gate for device in drivers})]
    for first, second in joins:
        one = next(family for family in families if first in family)
        other = next(family for family in families if second in family)
        if one is not other:
            one |= other
            families.remove(other)
    return sorted(families, key=sorted), gates


def family_shapes(cell):
    """Tracks as (net, "met2", y, x0, x1) and trunks as (net, "met3", x, y0, y1)"""
    return ([(wire.net, "met2", wire.y, wire.x0, wire.x1) for wire in cell.routing.wires] +
            [(trunk.net, "met3", trunk.x, trunk.y0, trunk.y1) for trunk in cell.routing.trunks])


def test_families_come_from_the_sizes_nets(chargepump):
    cell, _ = chargepump
    families, gates = sizes_families(CHARGEPUMP)
    for family in families:
        print(f"family: {' '.join(sorted(family))}, gate nets {' '.join(sorted(family & gates))}")
    assert len(families) == 2 and all(family & gates and family - gates for family in families)
    assert sorted(map(sorted, cell.families.members)) == sorted(map(sorted, families))
    # each family is the other's mirror image
    parts = placement.parts_from_sizes(read_sizes(CHARGEPUMP))
    symmetry = mirror.analyse(parts, OUTPUTS)
    assert {symmetry.image(net) for net in families[0]} == families[1]


def test_families_keep_apart(chargepump):
    """No track or trunk of a family's net runs within three pitches of a track or trunk of the
    other family's gate nets on its own metal, and none crosses one"""
    cell, _ = chargepump
    families, gates = sizes_families(CHARGEPUMP)
    family = {net: index for index, members in enumerate(families) for net in members}
    shapes = [shape for shape in family_shapes(cell) if shape[0] in family]
    nearest, pairs = None, 0
    for first in shapes:
        for second in shapes:
            if second[0] not in gates or family[first[0]] == family[second[0]]:
                continue
            pairs += 1
            if first[1] == second[1]:
                overlap = min(first[4], second[4]) - max(first[3], second[3])
                pitch = tech.TRACK_PITCH if first[1] == "met2" else tech.TRUNK_PITCH
                steps = abs(first[2] - second[2]) // pitch
                if overlap > 0:
                    assert steps > 3, f"{first[0]} runs {steps} pitches beside {second[0]} on {first[1]}"
                    if nearest is None or steps < nearest[0]:
                        nearest = (steps, first[0], second[0], first[1])
            else:
                track, trunk = (first, second) if first[1] == "met2" else (second, first)
                crossing = track[3] < trunk[2] < track[4] and trunk[3] < track[2] < trunk[4]
                assert not crossing, f"{track[0]} crosses {trunk[0]} at {trunk[2]} nm, {track[2]} nm"
    print(f"{len(shapes)} tracks and trunks of the families, {pairs} pairs against the other family's gate nets")
    print("nearest: " + (f"{nearest[1]} and {nearest[2]}, {nearest[0]} pitches apart on {nearest[3]}"
                         if nearest else "none runs beside another"))


def test_families_keep_off_shared_nets(chargepump):
    """No family's track or trunk runs on the line next to a net of the axis, other than a rail,
    through which one family's edges would reach the other's current"""
    cell, _ = chargepump
    families, _ = sizes_families(CHARGEPUMP)
    members = set().union(*families)
    parts = placement.parts_from_sizes(read_sizes(CHARGEPUMP))
    symmetry = mirror.analyse(parts, OUTPUTS)
    rails = {part.body for part in parts}
    shared = {net for net in {part.gate for part in parts} | {part.drain for part in parts}
              if symmetry.net_side(net) == "centre" and net not in rails}
    print(f"nets of the axis: {' '.join(sorted(shared))}")
    shapes = family_shapes(cell)
    for first in shapes:
        for second in shapes:
            if first[0] in members and second[0] in shared and first[1] == second[1]:
                pitch = tech.TRACK_PITCH if first[1] == "met2" else tech.TRUNK_PITCH
                overlap = min(first[4], second[4]) - max(first[3], second[3])
                assert overlap <= 0 or abs(first[2] - second[2]) > pitch, \
                    f"{first[0]} lies beside {second[0]} on {first[1]} at {first[2]} nm"


def test_drivers_stand_in_one_block_per_family(chargepump):
    """In each half of a row, the drivers of one family stand together, outer block first"""
    cell, _ = chargepump
    blocks = cell.families.blocks
    checked = 0
    for group in cell.groups:
        for row in group.rows:
            centre = row.geometry.length / 2
            for half in ("left", "right"):
                gates = sorted((shape for shape in row.geometry.gates if shape.gate.device in blocks
                                and (shape.x0 < centre) == (half == "left")), key=lambda shape: shape.x0)
                if half == "right":
                    gates.reverse()
                order = [blocks[shape.gate.device] for shape in gates]
                runs = [cell.families.family(shape.gate.net) for shape in gates]
                if not order:
                    continue
                devices = list(dict.fromkeys(shape.gate.device for shape in gates))
                print(f"{group.name} {half}, outside in: {' '.join(devices)}")
                assert order == sorted(order, key=("outer", "inner").index)
                assert sum(1 for a, b in zip(runs, runs[1:]) if a != b) <= 1
                checked += 1
    assert checked, "no row holds drivers"


# Files, errors and templates
def test_layout_is_deterministic(chargepump, tmp_path):
    _, out = chargepump
    again = tmp_path / "again.gds"
    generate("chargepump", CHARGEPUMP, again)
    assert again.read_bytes() == out.read_bytes()


def test_missing_sizes_file_fails(tmp_path):
    with pytest.raises(BadosError):
        generate("chargepump", tmp_path / "none.toml", tmp_path / "out.gds")


def test_garbled_sizes_file_fails(tmp_path):
    with pytest.raises(BadosError):
        generate("chargepump", CASES / "layout_garbled.toml", tmp_path / "out.gds")
    assert not (tmp_path / "out.gds").exists()


def test_unknown_model_and_narrow_finger_fail(tmp_path):
    sizes = read_sizes(SMALL)
    sizes.device("MPIN").model = "pfet_99v9"
    write_sizes(tmp_path / "model.toml", sizes, ["unknown model"])
    with pytest.raises(BadosError, match="pfet_99v9"):
        draw_layout(read_sizes(tmp_path / "model.toml"), tmp_path / "out.gds")
    sizes = read_sizes(SMALL)
    sizes.device("MPIN").finger_width = 0.4
    write_sizes(tmp_path / "narrow.toml", sizes, ["finger under the minimum"])
    with pytest.raises(BadosError, match="minimum"):
        draw_layout(read_sizes(tmp_path / "narrow.toml"), tmp_path / "out.gds")


def test_cli_exit_status(chargepump, tmp_path, capsys):
    out = tmp_path / "chargepump.gds"
    assert main(["layout", "chargepump", "--sizes", str(CHARGEPUMP), "--out", str(out)]) == 0
    assert out.read_bytes() == chargepump[1].read_bytes()
    assert main(["layout", "chargepump", "--sizes", str(SMALL), "--out", str(tmp_path / "x.gds")]) == 2
    assert "describes small, not chargepump" in capsys.readouterr().err
    assert main(["layout", "chargepump", "--sizes", str(CASES / "layout_garbled.toml"),
                 "--out", str(tmp_path / "x.gds")]) == 2
    assert "error" in capsys.readouterr().err
    assert not (tmp_path / "x.gds").exists()


def test_cell_without_a_generator_is_refused(tmp_path, capsys):
    # a sizes file of its own name, so only the missing generator can refuse it
    sizes = read_sizes(SMALL)
    sizes.name = "calamp"
    write_sizes(tmp_path / "calamp.toml", sizes, ["a cell without a generator"])
    status = main(["layout", "calamp", "--sizes", str(tmp_path / "calamp.toml"), "--out", str(tmp_path / "calamp.gds")])
    assert status == 2
    assert "bados layout: error: cell 'calamp' has no layout generator" in capsys.readouterr().err
    assert not (tmp_path / "calamp.gds").exists()


def test_every_template_draws_on_mapped_layers(tmp_path):
    from bados.layout import templates

    library = templates.load_templates()
    grids = tech.load_grids(library)
    assert {"placement", "li1_met1", "met1_met2", "met2_met3"} <= set(grids.keys())
    params = {
        "ptap": {"length": 2000}, "ntap": {"length": 2000},
        "ptap_ring": {"width": 5000, "height": 4000, "rungs": [1800]},
        "ntap_ring": {"width": 5000, "height": 4000, "rungs": []},
        "mcon": None, "via1": None, "via2": None,
    }
    for model in tech.MOS_CLASSES:
        # a full-width island beside a narrower one
        islands = [templates.Island(150, ["s", "d"], [templates.Gate("g", "M1")]),
                   templates.Island(150, ["s", "e"], [templates.Gate("h", "M2")], 500)]
        params[model + "_row"] = {"width": 1000, "islands": islands, "rail": "s", "tie": 1500}
    assert set(params) == set(library.keys())
    for name, values in params.items():
        instance = library[name].generate(name=name, params=values)
        layers = {element.layer[0] for element in instance.native_elements.values()}
        print(f"{name}: {sorted(layers)}")
        assert layers and layers <= set(tech.LAYERS)
    layermap = tech.write_layermap(tmp_path / "map").read_text()
    for line in ("met3 pin 70 16", "met3 label 70 5", "licon1 drawing 66 44", "nsdm drawing 93 44"):
        assert line in layermap


def test_mirror_rows_hold_equal_units():
    parts = placement.parts_from_sizes(read_sizes(SMALL))
    mirror_parts = [part for part in parts if part.group == "mirror"]
    plan = placement.MatchedPlan(mirror_parts, "vss")
    for rows in (1, 3, 5):
        counts = plan.distribute(rows)
        for name, per_row in counts.items():
            assert per_row == per_row[::-1]
            part = plan.by_name[name]
            assert sum(per_row) == part.fingers // 2


def test_layout_reads_and_writes_under_build_by_default(chargepump, tmp_path, monkeypatch):
    (tmp_path / "build" / "sizes").mkdir(parents=True)
    (tmp_path / "build" / "sizes" / "chargepump.toml").write_text(CHARGEPUMP.read_text())
    monkeypatch.chdir(tmp_path)
    assert main(["layout", "chargepump"]) == 0
    assert (tmp_path / "build" / "gds" / "chargepump.gds").read_bytes() == chargepump[1].read_bytes()
