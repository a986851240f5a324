"""Layout generator"""

from pathlib import Path

import klayout.db as kdb
import pytest

from bados.cli import main
from bados.errors import BadosError
from bados.layout import generate, placement, tech
from bados.sizes import read_sizes, write_sizes

ROOT = Path(__file__).resolve().parent.parent
CHARGEPUMP = ROOT / "design" / "sizes" / "chargepump.toml"
CASES = Path(__file__).parent / "cases"
SMALL = CASES / "layout_small.toml"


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


@pytest.fixture(scope="module")
def chargepump(tmp_path_factory):
    out = tmp_path_factory.mktemp("layout") / "chargepump.gds"
    print(f"drawing chargepump from {CHARGEPUMP}")
    cell = generate("chargepump", CHARGEPUMP, out)
    return cell, out


@pytest.fixture(scope="module")
def small(tmp_path_factory):
    out = tmp_path_factory.mktemp("small") / "small.gds"
    return generate("small", SMALL, out), out


def test_chargepump_gds_has_one_top_cell_named_chargepump(chargepump):
    _, out = chargepump
    layout = read_gds(out)
    print(f"top cells: {[cell.name for cell in layout.top_cells()]}")
    assert [cell.name for cell in layout.top_cells()] == ["chargepump"]
    assert layout.dbu == pytest.approx(0.001)


def test_every_port_is_labelled_on_metal(chargepump):
    _, out = chargepump
    layout = read_gds(out)
    top = layout.top_cell()
    ports = read_sizes(CHARGEPUMP).ports
    found = {}
    for name in ("met2", "met3"):
        drawing = region(layout, top, tech.LAYERS[name]["drawing"])
        pin = region(layout, top, tech.LAYERS[name]["pin"])
        index = layout.find_layer(*tech.LAYERS[name]["label"])
        if index is None:
            continue
        for shape in top.shapes(index).each():
            text = shape.text
            spot = kdb.Region(kdb.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
            on_metal = not drawing.interacting(spot).is_empty() and not pin.interacting(spot).is_empty()
            found[text.string] = found.get(text.string, False) or on_metal
    print(f"labels: {found}")
    for port in ports:
        assert found.get(port), f"port {port} has no label on a met2 or met3 pin shape"


def check_common_centroid(cell):
    matched = [group for group in cell.groups if group.matched]
    assert matched, "no group was placed common-centroid"
    for group in matched:
        mos = tech.mos_class(group.model)
        pitch = placement.gate_pitch(mos, group.parts[0].length)
        centres = placement.gate_centres(group)
        fingers = [point for device, points in centres.items() if device for point in points]
        x0 = sum(x for x, _ in fingers) / len(fingers)
        y0 = sum(y for _, y in fingers) / len(fingers)
        for part in group.parts:
            points = centres[part.name]
            dx = sum(x for x, _ in points) / len(points) - x0
            dy = sum(y for _, y in points) / len(points) - y0
            print(f"{group.name} {part.name}: centroid off by {dx / pitch:+.2f}, {dy / pitch:+.2f} pitches")
            assert abs(dx) <= pitch and abs(dy) <= pitch


def test_matched_groups_share_one_centroid(chargepump):
    cell, _ = chargepump
    check_common_centroid(cell)
    # the mirrors of the sizes file are the matched groups
    mirrors = {device.group for device in read_sizes(CHARGEPUMP).devices if "mirror" in device.group}
    assert mirrors <= {group.name for group in cell.groups if group.matched}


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


def test_every_finger_of_the_sizes_is_drawn(chargepump):
    cell, _ = chargepump
    counts = fingers_by_device(cell)
    for device in read_sizes(CHARGEPUMP).devices:
        assert counts[device.name] == device.fingers


def test_one_more_finger_on_mnoutp_is_drawn(chargepump, tmp_path):
    cell, out = chargepump
    path = with_fingers(CHARGEPUMP, tmp_path, "MNOUTP", 11)
    bigger = generate("chargepump", path, tmp_path / "chargepump.gds")
    counts = fingers_by_device(bigger)
    print(f"MNOUTP has {counts['MNOUTP']} fingers")
    assert counts["MNOUTP"] == 11
    check_common_centroid(bigger)
    check_end_dummies(bigger)
    planned = sum(len(row.geometry.gates) for group in bigger.groups for row in group.rows)
    assert gate_count(tmp_path / "chargepump.gds") == planned


def test_small_cell_with_odd_fingers(small):
    cell, out = small
    assert fingers_by_device(cell)["MNREF"] == 3
    check_common_centroid(cell)
    check_end_dummies(cell)
    layout = read_gds(out)
    assert [top.name for top in layout.top_cells()] == ["small"]


def test_finger_counts_in_both_orders(tmp_path):
    # the larger device first and last: both keep one centroid
    for first, second in ((5, 2), (2, 5)):
        path = with_fingers(SMALL, tmp_path, "MNREF", first)
        path = with_fingers(path, tmp_path, "MNOUT", second)
        cell = generate("small", path, tmp_path / f"small_{first}_{second}.gds")
        check_common_centroid(cell)
        counts = fingers_by_device(cell)
        assert (counts["MNREF"], counts["MNOUT"]) == (first, second)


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
        generate("small", tmp_path / "model.toml", tmp_path / "out.gds")
    sizes = read_sizes(SMALL)
    sizes.device("MPIN").finger_width = 0.4
    write_sizes(tmp_path / "narrow.toml", sizes, ["finger under the minimum"])
    with pytest.raises(BadosError, match="minimum"):
        generate("small", tmp_path / "narrow.toml", tmp_path / "out.gds")


def test_cli_exit_status(tmp_path, capsys):
    assert main(["layout", "small", "--sizes", str(SMALL), "--out", str(tmp_path / "small.gds")]) == 0
    assert (tmp_path / "small.gds").is_file()
    assert main(["layout", "chargepump", "--sizes", str(SMALL), "--out", str(tmp_path / "x.gds")]) == 2
    assert main(["layout", "chargepump", "--sizes", str(CASES / "layout_garbled.toml"),
                 "--out", str(tmp_path / "x.gds")]) == 2
    assert "error" in capsys.readouterr().err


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
        island = templates.Island(150, ["s", "d"], [templates.Gate("g", "M1")])
        params[model + "_row"] = {"width": 1000, "islands": [island], "rail": "s", "tie": 1500}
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
    mirror = [part for part in parts if part.group == "mirror"]
    plan = placement.MatchedPlan(mirror, "vss")
    for rows in (1, 3, 5):
        counts = plan.distribute(rows)
        for name, per_row in counts.items():
            assert per_row == per_row[::-1]
            part = plan.by_name[name]
            assert sum(per_row) == part.fingers // 2
