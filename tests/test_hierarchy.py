"""Subcell instances"""

import re
import shutil
from pathlib import Path

import pytest

from bados import sizes, xschem
from bados.errors import BadosError
from test_xschem import netlist_lines, run_schematic as run_block

CASES = Path(__file__).parent / "cases" / "xschem_hierarchy"
STAGE = CASES / "stage.toml"
INVERTER = CASES / "inverter.toml"
STAGE_PORTS = ["vdd", "in", "out", "vss"]
INVERTER_PORTS = ["vss", "out", "vdd", "in"]


def run_schematic(sizes_path, folder, block="stage"):
    return run_block(sizes_path, folder, block)


def subckt_bodies(path):
    """Instance lines of each subckt by name"""
    bodies = {}
    name = None
    for line in netlist_lines(path):
        if line.lower().startswith(".subckt"):
            name = line.split()[1]
            bodies[name] = []
        elif line.lower().startswith(".ends"):
            name = None
        elif name and line.startswith("X"):
            bodies[name].append(line)
    return bodies


def variant_folder(tmp_path, stage=None, inverter=None):
    """A sizes folder holding the two cells, either with one text replaced"""
    folder = tmp_path / "sizes"
    folder.mkdir(exist_ok=True)
    for source, change in ((STAGE, stage), (INVERTER, inverter)):
        text = source.read_text()
        if change:
            old, new = change
            assert old in text
            text = text.replace(old, new, 1)
        (folder / source.name).write_text(text)
    return folder


@pytest.fixture(scope="module")
def stage_netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stage")
    print("netlisting the stage with its inverter")
    return run_schematic(STAGE, folder)


# Sizes file

def test_instance_round_trip(tmp_path):
    cell = sizes.read_sizes(STAGE)
    instance = cell.instance("XINV")
    print(instance)
    assert instance == sizes.Instance("XINV", "inverter", {"in": "in", "vdd": "vdd", "out": "mid", "vss": "vss"},
                                      "driver")
    sizes.write_sizes(tmp_path / "again.toml", cell, ["Written by tests/test_hierarchy.py"])
    text = (tmp_path / "again.toml").read_text()
    assert '[[instance]]\nname = "XINV"\ncell = "inverter"\n' \
           'pins = {in = "in", vdd = "vdd", out = "mid", vss = "vss"}\nrole = "driver"\n' in text
    assert sizes.read_sizes(tmp_path / "again.toml") == cell


def test_calamp_instance_round_trip(tmp_path):
    text = STAGE.read_text().split("[[instance]]")[0] + (
        '[[instance]]\nname = "XOTA"\ncell = "ota"\n'
        'pins = {vddh = "vddh", vss = "vss", ibias = "otabias", vcm = "vcm", inp = "inp", inm = "inm", '
        'outp = "otap", outm = "otam"}\nrole = "calibration OTA"\n')
    path = tmp_path / "calamp.toml"
    path.write_text(text)
    cell = sizes.read_sizes(path)
    assert list(cell.instance("XOTA").pins) == ["vddh", "vss", "ibias", "vcm", "inp", "inm", "outp", "outm"]
    sizes.write_sizes(tmp_path / "again.toml", cell, ["Written by tests/test_hierarchy.py"])
    assert sizes.read_sizes(tmp_path / "again.toml") == cell


def test_odd_pin_key_is_quoted(tmp_path):
    cell = sizes.read_sizes(STAGE)
    cell.instances[0].pins = {"a.b": "x", "c d": 'say "hi"'}
    sizes.write_sizes(tmp_path / "odd.toml", cell, ["odd keys"])
    assert 'pins = {"a.b" = "x", "c d" = "say \\"hi\\""}' in (tmp_path / "odd.toml").read_text()
    assert sizes.read_sizes(tmp_path / "odd.toml").instances[0].pins == {"a.b": "x", "c d": 'say "hi"'}


def test_sizes_without_instances_have_none():
    cell = sizes.read_sizes(INVERTER)
    assert cell.instances == []
    with pytest.raises(BadosError, match="cell inverter has no instance XINV"):
        cell.instance("XINV")


PINS = 'pins = {in = "in", vdd = "vdd", out = "mid", vss = "vss"}'


@pytest.mark.parametrize("old, new, message", [
    ('role = "driver"', 'role = "driver"\ngroup = "drive"', "instance XINV has unknown keys group"),
    ('name = "XINV"\n', "", "instance 1 lacks name (a text string)"),
    ('name = "XINV"', 'name = ""', "has name = '', which must be a text string"),
    ('name = "XINV"', "name = 5", "has name = 5, which must be a text string"),
    ('cell = "inverter"\n', "", "instance XINV lacks cell (a text string)"),
    ('cell = "inverter"', 'cell = ""', "instance XINV has cell = '', which must be a text string"),
    ('cell = "inverter"', "cell = 3", "instance XINV has cell = 3, which must be a text string"),
    (PINS + "\n", "", "instance XINV lacks pins"),
    (PINS, "pins = {}", "instance XINV has pins = {}, which must be a table"),
    (PINS, 'pins = ["in", "vdd"]', "has pins = ['in', 'vdd'], which must be a table"),
    (PINS, 'pins = "in"', "has pins = 'in', which must be a table"),
    ('in = "in"', "in = 1", "which must be a table of port names to net names"),
    ('in = "in"', 'in = ""', "which must be a table of port names to net names"),
    ('in = "in"', '"" = "in"', "which must be a table of port names to net names"),
    ('role = "driver"', "role = 3", "instance XINV has role = 3, which must be a text string"),
    ('name = "XINV"', 'name = "MNLOAD"', "names a device twice: MNLOAD"),
    ("[[instance]]", "[instance]", "instances must be [[instance]] entries"),
])
def test_garbled_instance_fails(tmp_path, old, new, message):
    folder = variant_folder(tmp_path, stage=(old, new))
    print(f"{old.strip()!r} becomes {new.strip()!r}")
    with pytest.raises(BadosError, match=re.escape(message)):
        sizes.read_sizes(folder / "stage.toml")
    with pytest.raises(BadosError, match=re.escape(message)):
        run_schematic(folder / "stage.toml", tmp_path)
    assert not (tmp_path / "netlist" / "stage.spice").exists()


def test_instance_named_twice_fails(tmp_path):
    text = STAGE.read_text()
    path = tmp_path / "stage.toml"
    path.write_text(text + "\n" + text[text.index("[[instance]]"):])
    with pytest.raises(BadosError, match="names a device twice: XINV"):
        sizes.read_sizes(path)


def test_capacitor_named_as_instance_fails(tmp_path):
    path = tmp_path / "stage.toml"
    path.write_text(STAGE.read_text() + '\n[[capacitor]]\nname = "XINV"\nmodel = "cap_mim_m3_1"\ntop = "out"\n'
                    'bottom = "vss"\nwidth = 10.0\nlength = 10.0\ncount = 1\n')
    with pytest.raises(BadosError, match="names a device twice: XINV"):
        sizes.read_sizes(path)


def test_instance_entry_that_is_no_table_fails(tmp_path):
    path = tmp_path / "stage.toml"
    path.write_text("instance = [1]\n" + STAGE.read_text().split("[[instance]]")[0])
    with pytest.raises(BadosError, match="instance entry 1 must be a table"):
        sizes.read_sizes(path)


# Schematic checks of instances

@pytest.mark.parametrize("stage, inverter, message", [
    (('out = "mid", ', ""), None, "instance XINV lacks pins out of cell inverter"),
    (('vdd = "vdd", ', ""), None, "port vdd connects to no device"),
    (('vss = "vss"}', 'vss = "vss", gnd = "vss"}'), None,
     "instance XINV has pins gnd, which are not ports of cell inverter (vss out vdd in)"),
    (('vdd = "vdd"', 'vddd = "vdd"'), None, "instance XINV has pins vddd, which are not ports"),
    (('cell = "inverter"', 'cell = "buffer"'), None, "buffer.toml is missing"),
    (('cell = "inverter"', 'cell = "../inverter"'), None, "instance XINV cell '../inverter' is not a plain name"),
    (('cell = "inverter"', 'cell = "stage"'), None, "instance XINV places cell stage inside itself"),
    (('name = "XINV"', 'name = "INV"'), None, "instance INV must begin with X"),
    (('name = "MNLOAD"', 'name = "INV"'), None, "instance XINV and device INV both netlist as XINV"),
    (('name = "XINV"', 'name = "XMNLOAD"'), None, "instance XMNLOAD and device MNLOAD both netlist as XMNLOAD"),
    (('out = "mid"', 'out = "m id"'), None, "'m id' is not a plain name"),
    (None, ('name = "inverter"', 'name = "other"'), "inverter.toml sizes cell other, not inverter"),
    (None, ("fingers = 2", "fingers = 0"), "device MN has fingers = 0"),
    (None, ('"vdd", "in"]', '"vdd", "in", "spare"]'), "port spare connects to no device"),
    (None, ("[[device]]", '[[instance]]\nname = "XLOOP"\ncell = "stage"\n'
                          'pins = {vdd = "vdd", in = "in", out = "n1", vss = "vss"}\n\n[[device]]'),
     "instance XLOOP places cell stage, which contains inverter"),
])
def test_instance_that_does_not_fit_fails(tmp_path, stage, inverter, message):
    folder = variant_folder(tmp_path, stage, inverter)
    with pytest.raises(BadosError, match=re.escape(message)):
        run_schematic(folder / "stage.toml", tmp_path)
    assert not (tmp_path / "netlist" / "stage.spice").exists()


def test_second_instance_of_a_cell_netlists(tmp_path):
    second = ('[[instance]]\nname = "XTWO"\ncell = "inverter"\n'
              'pins = {vss = "vss", out = "a", vdd = "vdd", in = "out"}\n\n[[device]]')
    folder = variant_folder(tmp_path, stage=("[[device]]", second))
    print("a second inverter, placed before the device, on other nets")
    netlist = run_schematic(folder / "stage.toml", tmp_path)
    bodies = subckt_bodies(netlist)
    assert [line.split()[0] for line in bodies["stage"]] == ["XMNLOAD", "XTWO", "XINV"]
    assert "XTWO vss a vdd out inverter" in bodies["stage"]
    assert sorted(bodies) == ["inverter", "stage"]


def test_port_on_instance_pins_only_counts(tmp_path):
    folder = variant_folder(tmp_path, stage=('"vss"]', '"vss", "spare"]'))
    with pytest.raises(BadosError, match="port spare connects to no device"):
        xschem.read_sizes(folder / "stage.toml")
    print("vdd reaches the inverter's pin only and is accepted")
    assert "vdd" in xschem.read_sizes(STAGE).ports


def test_cell_named_as_an_xschem_symbol_fails(tmp_path):
    path = tmp_path / "ipin.toml"
    path.write_text(INVERTER.read_text().replace('name = "inverter"', 'name = "ipin"', 1))
    with pytest.raises(BadosError, match="cell name ipin is taken by an xschem symbol"):
        xschem.read_sizes(path)


# Port kinds through instances

@pytest.mark.parametrize("port, pins, kind", [
    ("a", ["ipin"], "ipin"),
    ("a", ["ipin", "ipin"], "ipin"),
    ("a", ["ipin", "opin"], "iopin"),
    ("a", ["opin", "ipin"], "iopin"),
    ("a", ["iopin"], "iopin"),
    ("y", ["opin"], "opin"),
    ("z", ["opin"], "opin"),
    ("z", ["ipin"], "iopin"),
    ("q", ["opin"], "iopin"),
    ("n", [], "iopin"),
    ("a", [], "ipin"),
    ("w", ["opin"], "opin"),
    ("w", ["ipin"], "ipin"),
    ("w", ["opin", "opin"], "opin"),
    ("w", [], "iopin"),
])
def test_port_direction_with_pins(port, pins, kind):
    devices = [sizes.Device("M1", "nfet_01v8", "y", "a", "n", "vss", 1.0, 0.15, 1),
               sizes.Device("M2", "pfet_01v8", "y", "a", "vdd", "vdd", 1.0, 0.15, 1),
               sizes.Device("M3", "nfet_01v8", "z", "q", "vss", "vss", 1.0, 0.15, 1)]
    assert xschem.port_direction(port, devices, pins) == kind


def test_port_kinds_follow_the_subcell():
    stage = xschem.read_sizes(STAGE)
    cells = {"inverter": xschem.read_sizes(INVERTER)}
    assert xschem.port_kinds(cells["inverter"], cells) == ["iopin", "opin", "iopin", "ipin"]
    assert xschem.port_kinds(stage, cells) == ["iopin", "ipin", "iopin", "iopin"]


# Schematic and netlist of the two cells

def test_netlist_has_both_subckts_in_port_order(stage_netlist):
    subckts = [line for line in netlist_lines(stage_netlist) if line.lower().startswith(".subckt")]
    print(subckts)
    assert subckts == [".subckt stage " + " ".join(STAGE_PORTS), ".subckt inverter " + " ".join(INVERTER_PORTS)]
    pininfo = [line for line in netlist_lines(stage_netlist) if line.startswith("*.PININFO")]
    assert pininfo == ["*.PININFO vdd:B in:I out:B vss:B", "*.PININFO vss:B out:O vdd:B in:I"]


def test_instance_connects_in_subcell_port_order(stage_netlist):
    bodies = subckt_bodies(stage_netlist)
    assert sorted(bodies) == ["inverter", "stage"]
    stage = {line.split()[0]: line for line in bodies["stage"]}
    assert sorted(stage) == ["XINV", "XMNLOAD"]
    print(stage["XINV"])
    assert stage["XINV"] == "XINV vss mid vdd in inverter"
    assert stage["XMNLOAD"].startswith("XMNLOAD out mid vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=4 ")


def test_subcell_devices_have_nets_and_sizes(stage_netlist):
    inverter = {line.split()[0]: line for line in subckt_bodies(stage_netlist)["inverter"]}
    assert sorted(inverter) == ["XMN", "XMP"]
    assert inverter["XMN"].startswith("XMN out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2 ")
    assert inverter["XMP"].startswith("XMP out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ")


def test_subckts_come_from_the_schematic_folder(stage_netlist):
    folder = (stage_netlist.parent.parent / "sch").resolve()
    paths = [line.split(":", 1)[1].strip() for line in netlist_lines(stage_netlist)
             if line.startswith(("** sch_path:", "** sym_path:"))]
    print(paths)
    assert paths == [str(folder / "stage.sch"), str(folder / "inverter.sym"), str(folder / "inverter.sch")]
    xschem.check_sources(stage_netlist, folder)


def test_decoy_subcell_elsewhere_is_not_used(tmp_path, monkeypatch):
    decoy = tmp_path / "decoy"
    decoy.mkdir()
    text = INVERTER.read_text().replace('ports = ["vss", "out", "vdd", "in"]', 'ports = ["in", "vdd", "out", "vss"]')
    (decoy / "inverter.toml").write_text(text)
    run_schematic(decoy / "inverter.toml", decoy, "inverter")
    for name in ("inverter.sch", "inverter.sym"):
        shutil.copy(decoy / "sch" / name, decoy / name)
    print("a decoy inverter with other port order in the working folder and the user library path")
    monkeypatch.chdir(decoy)
    monkeypatch.setenv("XSCHEM_USER_LIBRARY_PATH", str(decoy))
    netlist = run_schematic(STAGE, tmp_path / "run")
    assert "XINV vss mid vdd in inverter" in netlist_lines(netlist)
    assert ".subckt inverter " + " ".join(INVERTER_PORTS) in netlist_lines(netlist)


def test_subcell_files_match_its_own_run(stage_netlist, tmp_path):
    run_schematic(INVERTER, tmp_path, "inverter")
    first = stage_netlist.parent.parent / "sch"
    for name in ("inverter.sch", "inverter.sym"):
        assert (tmp_path / "sch" / name).read_bytes() == (first / name).read_bytes()


def test_schematics_are_the_same_in_any_folder(stage_netlist, tmp_path):
    run_schematic(STAGE, tmp_path)
    first = stage_netlist.parent.parent / "sch"
    for name in ("stage.sch", "stage.sym", "inverter.sch", "inverter.sym"):
        assert (tmp_path / "sch" / name).read_bytes() == (first / name).read_bytes()


def test_schematic_headers_name_their_command(stage_netlist):
    folder = stage_netlist.parent.parent / "sch"
    for cell in ("stage", "inverter"):
        for suffix in (".sch", ".sym"):
            lines = (folder / f"{cell}{suffix}").read_text().splitlines()
            assert lines[0].startswith("v {xschem version=") and "file_version=1.2" in lines[0]
            assert f"* Written by bados schematic {cell}. " in lines[1]


def test_schematic_places_the_project_symbol(stage_netlist):
    text = (stage_netlist.parent.parent / "sch" / "stage.sch").read_text()
    assert re.findall(r"^C \{(\w+\.sym)\} \S+ \S+ 0 0 \{name=(\w+)\}$", text, re.MULTILINE) == [("inverter.sym", "XINV")]
    labels = re.findall(r"^C \{lab_pin\.sym\} .*lab=(\w+)\}$", text, re.MULTILINE)
    assert labels[-4:] == ["vss", "mid", "vdd", "in"]


# Netlist checks of the two cells

def stage_cells():
    return xschem.read_sizes(STAGE), {"inverter": xschem.read_sizes(INVERTER)}


def edited(stage_netlist, tmp_path, old, new):
    text = stage_netlist.read_text()
    assert old in text
    path = tmp_path / "stage.spice"
    path.write_text(text.replace(old, new, 1))
    return path


def test_netlist_check_passes_on_both_subckts(stage_netlist):
    cell, cells = stage_cells()
    top = xschem.check_netlist(stage_netlist, cell, cells)
    assert top["name"] == "stage"
    assert [instance["name"] for instance in top["instances"]] == ["XMNLOAD", "XINV"]
    assert [subckt["name"] for subckt in xschem.read_subckts(stage_netlist)] == ["stage", "inverter"]


def inverter_subckt(text):
    start = text.index("* expanding")
    return text[start:text.index(".ends", start) + len(".ends\n")]


@pytest.mark.parametrize("old, new, message", [
    ("XINV vss mid vdd in inverter", "XINV vss mid in vdd inverter",
     "XINV nets vss mid in vdd, expected vss mid vdd in"),
    ("XINV vss mid vdd in inverter", "XINV vss mid vdd inverter", "XINV nets vss mid vdd, expected vss mid vdd in"),
    ("XINV vss mid vdd in inverter", "XINV vss mid vdd in buffer", "XINV cell buffer, expected inverter"),
    ("XINV vss mid vdd in inverter", "XINV vss mid vdd in inverter m=2", "XINV has parameters m, expected none"),
    ("XINV vss mid vdd in inverter", "*XINV", "stage.spice .subckt stage differs from the sizes:\n  XINV is missing"),
    ("XINV vss mid vdd in inverter", "XINV vss mid vdd in inverter\nXINV2 vss mid vdd in inverter",
     "XINV2 is not in the sizes file"),
    (".subckt inverter vss out vdd in", ".subckt inverter vss out in vdd",
     ".subckt inverter: ports vss out in vdd, expected vss out vdd in"),
    (".subckt inverter", ".subckt buffer", "no .subckt inverter"),
    ("W=4 nf=2", "W=5 nf=2", "stage.spice .subckt inverter differs from the sizes:\n  XMP W=5, expected 4"),
    ("W=12 nf=4", "W=13 nf=4", "stage.spice .subckt stage differs from the sizes:\n  XMNLOAD W=13, expected 12"),
    ("XMN out in vss", "XMN out vss vss", "XMN nets out vss vss vss, expected out in vss vss"),
    ("XMP out in vdd", "XMQ out in vdd", "XMP is missing"),
    (".ends\n", "", ".subckt inside .subckt stage"),
    ("\n.ends\n\n", "\n.ends\n\n*  XINV -  inverter  IS MISSING !!!!\n", "IS MISSING"),
    ("\n.ends\n\n", "\n.ends\n.subckt spare a\n.ends\n\n", ".subckt spare is not in the sizes"),
    ("** sch_path", ".include models.spice\n** sch_path", "loads models"),
    ("\n.ends\n\n", "\n.ends\nV1 vdd 0 1.8\n\n", "outside the subckt"),
])
def test_netlist_check_fails(stage_netlist, tmp_path, old, new, message):
    print(f"{old.strip()!r} becomes {new.strip()!r}")
    path = edited(stage_netlist, tmp_path, old, new)
    cell, cells = stage_cells()
    with pytest.raises(BadosError, match=re.escape(message)):
        xschem.check_netlist(path, cell, cells)


def test_last_ends_missing_fails(stage_netlist, tmp_path):
    text = stage_netlist.read_text()
    path = tmp_path / "stage.spice"
    path.write_text(text[:text.rindex(".ends")])
    cell, cells = stage_cells()
    with pytest.raises(BadosError, match=".subckt inverter has no .ends"):
        xschem.check_netlist(path, cell, cells)


def test_subcell_first_fails(stage_netlist, tmp_path):
    text = stage_netlist.read_text()
    sub = inverter_subckt(text)
    path = tmp_path / "stage.spice"
    path.write_text(sub + "\n" + text.replace(sub, ""))
    cell, cells = stage_cells()
    with pytest.raises(BadosError, match=".subckt inverter comes first, expected stage"):
        xschem.check_netlist(path, cell, cells)


def test_subcell_defined_twice_fails(stage_netlist, tmp_path):
    text = stage_netlist.read_text()
    path = tmp_path / "stage.spice"
    path.write_text(text + inverter_subckt(text))
    cell, cells = stage_cells()
    with pytest.raises(BadosError, match=".subckt inverter is defined twice"):
        xschem.check_netlist(path, cell, cells)


def test_flat_check_still_refuses_a_second_subckt(stage_netlist):
    with pytest.raises(BadosError, match="more than one .subckt"):
        xschem.check_netlist(stage_netlist, xschem.read_sizes(INVERTER))


def test_check_without_subcell_sizes_fails(stage_netlist):
    with pytest.raises(BadosError, match="no sizes of cell inverter"):
        xschem.check_netlist(stage_netlist, xschem.read_sizes(STAGE))


def test_subckt_from_another_schematic_fails(stage_netlist, tmp_path):
    folder = stage_netlist.parent.parent / "sch"
    text = stage_netlist.read_text()
    elsewhere = edited(stage_netlist, tmp_path, f"** sch_path: {folder.resolve()}/inverter.sch",
                       "** sch_path: /opt/pdk/inverter.sch")
    with pytest.raises(BadosError, match="subckt inverter was drawn from /opt/pdk/inverter.sch"):
        xschem.check_sources(elsewhere, folder)
    assert text.count("** sch_path:") == 2
    unnamed = tmp_path / "unnamed.spice"
    unnamed.write_text(text.replace(f"** sch_path: {folder.resolve()}/inverter.sch\n", "", 1))
    with pytest.raises(BadosError, match="subckt inverter names no schematic"):
        xschem.check_sources(unnamed, folder)
