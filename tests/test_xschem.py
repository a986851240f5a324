"""Schematic writer"""

import argparse
import re
import shutil
from pathlib import Path

import pytest

from bados import sizes, xschem
from bados.errors import BadosError
from bados.sizes import Device

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
SMALL = CASES / "xschem_small.toml"
PORTS = ["vss", "out", "vdd", "inp", "bias"]


def run_schematic(sizes, folder, block="small"):
    parser = argparse.ArgumentParser()
    xschem.add_parser(parser.add_subparsers())
    args = parser.parse_args(["schematic", block, "--sizes", str(sizes),
                              "--sch-dir", str(folder / "sch"), "--netlist-dir", str(folder / "netlist")])
    args.func(args)
    return folder / "netlist" / f"{block}.spice"


def netlist_lines(path):
    """Joined lines of a netlist, continuation lines appended."""
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+"):
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    return lines


def devices(path):
    found = {}
    for line in netlist_lines(path):
        if line.startswith("X"):
            words = line.split()
            parameters = dict(re.findall(r"(\w+)=(\S+)", line))
            found[words[0]] = {"nets": words[1:5], "model": words[5], "L": float(parameters["L"]),
                               "W": float(parameters["W"]), "nf": int(parameters["nf"]), "line": line}
    return found


def write_variant(tmp_path, old, new, name="variant.toml"):
    text = SMALL.read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.fixture(scope="module")
def small_netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("small")
    print("netlisting the small case")
    return run_schematic(SMALL, folder)


# Netlist of the small case

def test_subckt_has_the_ports_in_order(small_netlist):
    lines = netlist_lines(small_netlist)
    subckts = [line for line in lines if line.lower().startswith(".subckt")]
    assert subckts == [".subckt small " + " ".join(PORTS)]
    assert lines[-1] == ".ends"


def test_devices_have_model_and_size(small_netlist):
    found = devices(small_netlist)
    assert sorted(found) == ["XMNOUT", "XMNREF", "XMPLOAD"]
    assert found["XMNREF"]["nets"] == ["bias", "bias", "vss", "vss"]
    assert found["XMNOUT"]["nets"] == ["out", "bias", "vss", "vss"]
    assert found["XMPLOAD"]["nets"] == ["out", "inp", "vdd", "vdd"]
    assert found["XMNREF"]["model"] == "sky130_fd_pr__nfet_01v8"
    assert found["XMNOUT"]["model"] == "sky130_fd_pr__nfet_01v8"
    assert found["XMPLOAD"]["model"] == "sky130_fd_pr__pfet_01v8"
    assert (found["XMNREF"]["W"], found["XMNREF"]["L"], found["XMNREF"]["nf"]) == (4.0, 2.0, 2)
    assert (found["XMNOUT"]["W"], found["XMNOUT"]["L"], found["XMNOUT"]["nf"]) == (8.0, 2.0, 4)
    assert (found["XMPLOAD"]["W"], found["XMPLOAD"]["L"], found["XMPLOAD"]["nf"]) == (4.5, 0.5, 3)


def test_netlist_loads_no_models(small_netlist):
    for line in netlist_lines(small_netlist):
        assert not line.lower().startswith((".lib", ".include", ".inc ", ".tran", ".dc", ".ac", ".op", "v", "i"))


def test_port_symbols_follow_the_terminals(small_netlist):
    pininfo = [line for line in netlist_lines(small_netlist) if line.startswith("*.PININFO")]
    assert pininfo == ["*.PININFO vss:B out:O vdd:B inp:I bias:B"]


def test_one_more_finger_changes_one_device(small_netlist, tmp_path):
    print("netlisting the case with MNOUT at 5 fingers")
    variant = write_variant(tmp_path, "finger_width = 2.0\nlength = 2.0\nfingers = 4",
                            "finger_width = 2.0\nlength = 2.0\nfingers = 5")
    changed = devices(run_schematic(variant, tmp_path))
    before = devices(small_netlist)
    assert changed["XMNREF"]["line"] == before["XMNREF"]["line"]
    assert changed["XMPLOAD"]["line"] == before["XMPLOAD"]["line"]
    assert (changed["XMNOUT"]["nf"], changed["XMNOUT"]["W"]) == (5, 10.0)
    old_words = before["XMNOUT"]["line"].split()
    new_words = changed["XMNOUT"]["line"].split()
    assert [(a, b) for a, b in zip(old_words, new_words) if a != b] == [("W=8", "W=10"), ("nf=4", "nf=5")]


# Schematic file

def test_schematic_is_the_same_in_any_folder(small_netlist, tmp_path):
    run_schematic(SMALL, tmp_path)
    first = small_netlist.parent.parent / "sch"
    for name in ("small.sch", "small.sym"):
        assert (tmp_path / "sch" / name).read_bytes() == (first / name).read_bytes()


def test_schematic_header_names_its_command(small_netlist):
    lines = (small_netlist.parent.parent / "sch" / "small.sch").read_text().splitlines()
    assert lines[0].startswith("v {xschem version=") and "file_version=1.2" in lines[0]
    assert "bados schematic small" in lines[1]


def test_symbol_pins_are_in_port_order(small_netlist):
    text = (small_netlist.parent.parent / "sch" / "small.sym").read_text()
    pins = re.findall(r"^B 5 .*\{name=(\w+) dir=\w+ sim_pinnumber=(\d+)\}$", text, re.MULTILINE)
    assert pins == [(port, str(number)) for number, port in enumerate(PORTS, start=1)]


def test_schematic_uses_kit_symbols(small_netlist):
    text = (small_netlist.parent.parent / "sch" / "small.sch").read_text()
    assert text.count("C {sky130_fd_pr/nfet_01v8.sym}") == 2
    assert text.count("C {sky130_fd_pr/pfet_01v8.sym}") == 1
    assert "name=MNOUT\nL=2\nW=8\nnf=4\nmult=1\nmodel=nfet_01v8\nspiceprefix=X\n}" in text


# Sizes file errors

def test_missing_sizes_file_fails(tmp_path):
    with pytest.raises(BadosError, match="is missing"):
        run_schematic(tmp_path / "absent.toml", tmp_path)


@pytest.mark.parametrize("old, new, message", [
    ("[cell]", "[cell", "not valid TOML"),
    ("fingers = 4", "fingers = 4.5", "fingers = 4.5, which must be a whole number of one or more"),
    ("fingers = 4", "fingers = 0", "fingers = 0, which must be a whole number of one or more"),
    ("fingers = 4", "fingers = true", "fingers = True, which must be a whole number of one or more"),
    ("fingers = 4", 'fingers = "4"', "fingers = '4', which must be a whole number of one or more"),
    ("length = 0.5", "length = -0.5", "length = -0.5, which must be a positive number"),
    ("length = 0.5", "length = 0.0", "length = 0.0"),
    ("length = 0.5", 'length = "0.5"', "length = '0.5'"),
    ('gate = "inp"\n', "", "gate"),
    ('gate = "inp"', "gate = 5", "gate = 5, which must be a text string"),
    ('gate = "inp"', 'gate = "in p"', "is not a plain name"),
    ('model = "pfet_01v8"', 'model = "nokit"', "no xschem symbol"),
    ('name = "MNOUT"', 'name = "MNREF"', "names a device twice"),
    ('group = "load"', 'group = "a {load}"', "plain name"),
    ('"vss", "out"', '"vss", "spare", "out"', "connects to no device"),
    ('"vss", "out"', '"vss", "out", "out"', "listed twice"),
    ('name = "small"', 'name = "other"', "not small"),
])
def test_garbled_sizes_file_fails(tmp_path, old, new, message):
    variant = write_variant(tmp_path, old, new)
    with pytest.raises(BadosError, match=message):
        run_schematic(variant, tmp_path)
    assert not (tmp_path / "netlist" / "small.spice").exists()


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(BadosError, match="no xschem symbols"):
        run_schematic(SMALL, tmp_path)


# xschem and netlist failures

def test_failing_xschem_is_an_error(tmp_path):
    with pytest.raises(BadosError, match="xschem failed with status"):
        xschem.make_netlist(tmp_path / "absent.sch", tmp_path / "netlist", xschem.kit_root())
    assert not (tmp_path / "netlist" / "absent.spice").exists()


def test_missing_symbol_is_an_error(tmp_path):
    # xschem exits 0 here and only marks the instance in the netlist
    schematic = tmp_path / "small.sch"
    schematic.write_text("v {xschem version=3.4.7 file_version=1.2\n}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
                         "C {sky130_fd_pr/nokit.sym} 0 0 0 0 {name=MNREF}\n")
    netlist = xschem.make_netlist(schematic, tmp_path / "netlist", xschem.kit_root())
    with pytest.raises(BadosError, match="IS MISSING"):
        xschem.check_netlist(netlist, xschem.read_sizes(SMALL))


def test_xschem_absent_from_path_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BadosError, match="not on PATH"):
        run_schematic(SMALL, tmp_path)


def edited_netlist(small_netlist, tmp_path, old, new):
    text = small_netlist.read_text()
    assert old in text
    path = tmp_path / "edited.spice"
    path.write_text(text.replace(old, new, 1))
    return path


def test_netlist_check_passes_on_its_own_netlist(small_netlist):
    cell = xschem.read_sizes(SMALL)
    subckt = xschem.check_netlist(small_netlist, cell)
    assert [instance["name"] for instance in subckt["instances"]] == ["XMNREF", "XMNOUT", "XMPLOAD"]


@pytest.mark.parametrize("old, new, message", [
    (".subckt small vss out vdd", ".subckt small out vss vdd", "ports"),
    (".subckt small", ".subckt other", "expected small"),
    (".subckt small", "*.subckt small", "outside the subckt"),
    (".ends", "*.ends", "no .ends"),
    ("W=8 ", "W=8.00000002 ", "W=8, expected 8"),
    ("nf=4 ", "nf=5 ", "NF=5"),
    ("L=0.5 ", "L=0.15 ", "L=0.15"),
    ("XMPLOAD out inp", "XMPLOAD out vss", "nets"),
    ("sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8", "model"),
    ("XMNOUT ", "XMNEXTRA ", "XMNOUT is missing"),
    (".ends", ".include models.spice\n.ends", "loads models"),
    (".ends", "*  M9 -  nokit  IS MISSING !!!!\n.ends", "IS MISSING"),
    (".ends", "XMNEW a b c d sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1\n.ends", "not in the sizes"),
    (".ends", ".ends\nV1 vdd 0 1.8", "outside the subckt"),
])
def test_netlist_check_fails(small_netlist, tmp_path, old, new, message):
    path = edited_netlist(small_netlist, tmp_path, old, new)
    with pytest.raises(BadosError, match=re.escape(message)):
        xschem.check_netlist(path, xschem.read_sizes(SMALL))


def test_netlist_without_subckt_fails(tmp_path):
    path = tmp_path / "small.spice"
    path.write_text("** sch_path: small.sch\n")
    with pytest.raises(BadosError, match="no .subckt"):
        xschem.check_netlist(path, xschem.read_sizes(SMALL))


def test_netlist_check_allows_rounding(small_netlist, tmp_path):
    path = edited_netlist(small_netlist, tmp_path, "W=8 ", "W=8.000000005 ")
    xschem.check_netlist(path, xschem.read_sizes(SMALL))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BadosError, match="not found"):
        xschem.check_netlist(tmp_path / "small.spice", xschem.read_sizes(SMALL))


# Port kinds

def device(model, drain, gate, source, body):
    return Device("M", model, drain, gate, source, body, 1.0, 0.15, 1)


@pytest.mark.parametrize("port, kind", [("vdd", "iopin"), ("a", "ipin"), ("y", "opin"), ("n", "iopin")])
def test_port_direction(port, kind):
    devices_list = [device("nfet_01v8", "y", "a", "n", "vss"), device("pfet_01v8", "y", "a", "vdd", "vdd"),
                    device("nfet_01v8", "n", "b", "vss", "vss")]
    assert xschem.port_direction(port, devices_list) == kind


def test_tools_present():
    assert shutil.which("xschem"), "xschem is needed by bados schematic"


# Thick devices and MIM capacitors

CALAMP = CASES / "xschem_calamp_small.toml"
CALAMP_PORTS = ["vss", "out", "vddh", "inm", "inp", "tail"]


def instances(path):
    """Instance lines of a netlist as {name: nets, model, parameters, line}"""
    found = {}
    for line in netlist_lines(path):
        if line.startswith("X"):
            words = line.split()
            model = next(index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
            parameters = dict(re.findall(r"(\w+)=(\S+)", line))
            found[words[0]] = {"nets": words[1:model], "model": words[model], "parameters": parameters, "line": line}
    return found


def calamp_variant(tmp_path, old, new, name="calamp_variant.toml"):
    text = CALAMP.read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.fixture(scope="module")
def calamp_netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("calamp")
    print("netlisting the thick pair with two MIM capacitors")
    return run_schematic(CALAMP, folder, "calamp_small")


def test_calamp_ports_and_their_kinds(calamp_netlist):
    lines = netlist_lines(calamp_netlist)
    assert [line for line in lines if line.lower().startswith(".subckt")] == \
        [".subckt calamp_small " + " ".join(CALAMP_PORTS)]
    print("out keeps its output symbol with a plate on it")
    assert [line for line in lines if line.startswith("*.PININFO")] == \
        ["*.PININFO vss:B out:O vddh:B inm:I inp:I tail:B"]


def test_thick_devices_have_model_and_size(calamp_netlist):
    found = instances(calamp_netlist)
    expected = {
        "XMPINP": (["mir", "inp", "tail", "vddh"], "pfet_g5v0d10v5", 32.0, 1.2, 4),
        "XMPINM": (["out", "inm", "tail", "vddh"], "pfet_g5v0d10v5", 32.0, 1.2, 4),
        "XMNDIODE": (["mir", "mir", "vss", "vss"], "nfet_g5v0d10v5", 8.0, 2.0, 2),
        "XMNCOPY": (["out", "mir", "vss", "vss"], "nfet_g5v0d10v5", 8.0, 2.0, 2),
    }
    for name, (nets, model, width, length, fingers) in expected.items():
        instance = found[name]
        print(name, instance["nets"], instance["model"])
        assert instance["nets"] == nets
        assert instance["model"] == "sky130_fd_pr__" + model
        parameters = instance["parameters"]
        assert (float(parameters["W"]), float(parameters["L"]), int(parameters["nf"])) == (width, length, fingers)
        assert (parameters["mult"], parameters["m"]) == ("1", "1")


def test_mims_have_nets_sides_and_plates(calamp_netlist):
    found = instances(calamp_netlist)
    assert sorted(found) == ["XCLOAD", "XCMIR", "XMNCOPY", "XMNDIODE", "XMPINM", "XMPINP"]
    assert found["XCLOAD"]["line"] == "XCLOAD out vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=2 m=2"
    assert found["XCMIR"]["line"] == "XCMIR mir vss sky130_fd_pr__cap_mim_m3_1 W=12.5 L=8 MF=1 m=1"


def test_calamp_schematic_uses_kit_symbols(calamp_netlist):
    text = (calamp_netlist.parent.parent / "sch" / "calamp_small.sch").read_text()
    assert text.count("C {sky130_fd_pr/pfet_g5v0d10v5.sym}") == 2
    assert text.count("C {sky130_fd_pr/nfet_g5v0d10v5.sym}") == 2
    assert text.count("C {sky130_fd_pr/cap_mim_m3_1.sym}") == 2
    assert "name=MPINP\nL=1.2\nW=32\nnf=4\nmult=1\nmodel=pfet_g5v0d10v5\nspiceprefix=X\n}" in text
    assert "name=CLOAD\nW=10\nL=10\nMF=2\nmodel=cap_mim_m3_1\nspiceprefix=X\n}" in text


def test_calamp_schematic_is_the_same_in_any_folder(calamp_netlist, tmp_path):
    run_schematic(CALAMP, tmp_path, "calamp_small")
    first = calamp_netlist.parent.parent / "sch"
    for name in ("calamp_small.sch", "calamp_small.sym"):
        assert (tmp_path / "sch" / name).read_bytes() == (first / name).read_bytes()


def test_one_more_plate_changes_one_line(calamp_netlist, tmp_path):
    print("netlisting the case with CLOAD at 3 plates")
    variant = calamp_variant(tmp_path, "count = 2", "count = 3")
    changed = instances(run_schematic(variant, tmp_path, "calamp_small"))
    before = instances(calamp_netlist)
    assert [name for name in before if changed[name]["line"] != before[name]["line"]] == ["XCLOAD"]
    old_words = before["XCLOAD"]["line"].split()
    new_words = changed["XCLOAD"]["line"].split()
    assert [(a, b) for a, b in zip(old_words, new_words) if a != b] == [("MF=2", "MF=3"), ("m=2", "m=3")]


def test_plates_at_the_side_limits_netlist(tmp_path):
    variant = calamp_variant(tmp_path, "width = 10.0\nlength = 10.0", "width = 30.0\nlength = 2.0")
    print("CLOAD at 30 x 2 um")
    found = instances(run_schematic(variant, tmp_path, "calamp_small"))
    assert found["XCLOAD"]["parameters"]["W"] == "30" and found["XCLOAD"]["parameters"]["L"] == "2"
    for sides in ("width = 2.0\nlength = 30.0", "width = 2\nlength = 30"):
        cell = xschem.read_sizes(calamp_variant(tmp_path, "width = 10.0\nlength = 10.0", sides))
        assert (cell.capacitor("CLOAD").width, cell.capacitor("CLOAD").length) == (2, 30)


def test_port_on_plates_only_is_an_inout(tmp_path):
    text = CALAMP.read_text().replace('"inp", "tail"]', '"inp", "tail", "vref"]', 1)
    text = text.replace('top = "mir"\nbottom = "vss"', 'top = "mir"\nbottom = "vref"', 1)
    path = tmp_path / "calamp_vref.toml"
    path.write_text(text)
    print("vref reaches the bottom plate of CMIR and nothing else")
    lines = netlist_lines(run_schematic(path, tmp_path, "calamp_small"))
    assert "*.PININFO vss:B out:O vddh:B inm:I inp:I tail:B vref:B" in lines


@pytest.mark.parametrize("old, new, message", [
    ("count = 2", "count = 0", "capacitor CLOAD has count = 0, which must be a whole number of one or more"),
    ("count = 2", "count = 1.5", "count = 1.5, which must be a whole number of one or more"),
    ("count = 2", "count = true", "count = True, which must be a whole number of one or more"),
    ("count = 2\n", "", "capacitor CLOAD lacks count"),
    ("width = 10.0", "width = 1.99", "width = 1.99, which must be 2 to 30 um"),
    ("width = 10.0", "width = 30.01", "width = 30.01, which must be 2 to 30 um"),
    ("length = 10.0", "length = 1.99", "length = 1.99, which must be 2 to 30 um"),
    ("length = 10.0", "length = 30.01", "length = 30.01, which must be 2 to 30 um"),
    ("width = 10.0", "width = -10.0", "width = -10.0, which must be a positive number"),
    ("width = 10.0", 'width = "10"', "width = '10', which must be a positive number"),
    ("length = 10.0\n", "", "capacitor CLOAD lacks length"),
    ('model = "cap_mim_m3_1"', 'model = "nokit"', "model = 'nokit', which must be one of cap_mim_m3_1"),
    ('model = "cap_mim_m3_1"', "model = 1", "model = 1, which must be a text string"),
    ('top = "out"', 'top = "vss"', "capacitor CLOAD has both plates on net vss"),
    ('top = "out"', 'top = "o ut"', "CLOAD top 'o ut' is not a plain name"),
    ('top = "out"', "top = 5", "top = 5, which must be a text string"),
    ('top = "out"\n', "", "capacitor CLOAD lacks top"),
    ('bottom = "vss"\nwidth = 10.0', 'width = 10.0', "capacitor CLOAD lacks bottom"),
    ('name = "CLOAD"', 'name = "MNCOPY"', "names a device twice: MNCOPY"),
    ('name = "CLOAD"', 'name = "CMIR"', "names a device twice: CMIR"),
    ('name = "CLOAD"', 'name = "C LOAD"', "is not a plain name"),
    ('group = "caps"', 'group = "a {caps}"', "neither empty nor a plain name"),
    ('role = "output load"', "role = 3", "role = 3, which must be a text string"),
    ("count = 2", "count = 2\nfarads = 4e-13", "capacitor CLOAD has unknown keys farads"),
    ('"inp", "tail"]', '"inp", "tail", "spare"]', "port spare connects to no device"),
])
def test_garbled_capacitor_fails(tmp_path, old, new, message):
    variant = calamp_variant(tmp_path, old, new)
    print(f"{old.strip()!r} becomes {new.strip()!r}")
    with pytest.raises(BadosError, match=re.escape(message)):
        run_schematic(variant, tmp_path, "calamp_small")
    assert not (tmp_path / "netlist" / "calamp_small.spice").exists()


def test_capacitor_table_in_place_of_entries_fails(tmp_path):
    text = CALAMP.read_text()
    text = text[:text.index("[[capacitor]]")] + '[capacitor]\nname = "CLOAD"\n'
    path = tmp_path / "calamp_table.toml"
    path.write_text(text)
    with pytest.raises(BadosError, match=re.escape("capacitors must be [[capacitor]] entries")):
        xschem.read_sizes(path)


def test_capacitor_entry_that_is_no_table_fails(tmp_path):
    text = CALAMP.read_text()
    text = "capacitor = [1]\n" + text[:text.index("[[capacitor]]")]
    path = tmp_path / "calamp_number.toml"
    path.write_text(text)
    with pytest.raises(BadosError, match="capacitor entry 1 must be a table"):
        xschem.read_sizes(path)


def test_calamp_netlist_check_passes(calamp_netlist):
    subckt = xschem.check_netlist(calamp_netlist, xschem.read_sizes(CALAMP))
    assert [instance["name"] for instance in subckt["instances"]] == \
        ["XMPINP", "XMPINM", "XMNDIODE", "XMNCOPY", "XCLOAD", "XCMIR"]


@pytest.mark.parametrize("old, new, message", [
    ("MF=2 m=2", "MF=3 m=2", "XCLOAD MF=3, expected 2"),
    ("MF=2 m=2", "MF=2 m=1", "XCLOAD m=1, expected 2"),
    ("MF=2 m=2", "MF=2", ""),
    ("MF=1 m=1", "m=1", "XCMIR has no mf"),
    ("W=12.5 ", "W=12.4 ", "XCMIR W=12.4, expected 12.5"),
    ("W=12.5 ", "W=12.50000002 ", "XCMIR W=12.5, expected 12.5"),
    ("L=8 ", "L=8.5 ", "XCMIR L=8.5, expected 8"),
    ("XCLOAD out vss", "XCLOAD vss out", "XCLOAD nets vss out, expected out vss"),
    ("XCLOAD out vss", "XCLOAD out vss vss", "XCLOAD nets out vss vss, expected out vss"),
    ("sky130_fd_pr__cap_mim_m3_1 W=10", "sky130_fd_pr__cap_mim_m3_2 W=10", "XCLOAD model sky130_fd_pr__cap_mim_m3_2"),
    ("XCMIR ", "XCOTHER ", "XCMIR is missing"),
    ("sky130_fd_pr__pfet_g5v0d10v5", "sky130_fd_pr__pfet_01v8",
     "XMPINP model sky130_fd_pr__pfet_01v8, expected sky130_fd_pr__pfet_g5v0d10v5"),
    ("nf=2 ", "nf=1 ", "XMNDIODE NF=1, expected 2"),
])
def test_calamp_netlist_check_fails(calamp_netlist, tmp_path, old, new, message):
    path = edited_netlist(calamp_netlist, tmp_path, old, new)
    cell = xschem.read_sizes(CALAMP)
    if not message:
        print("an MF without m is the kit symbol's own form, so it passes")
        xschem.check_netlist(path, cell)
        return
    with pytest.raises(BadosError, match=re.escape(message)):
        xschem.check_netlist(path, cell)


# Sizes file round trip

def test_calamp_sizes_round_trip(tmp_path):
    cell = sizes.read_sizes(CALAMP)
    sizes.write_sizes(tmp_path / "again.toml", cell, ["Written by tests/test_xschem.py"])
    again = sizes.read_sizes(tmp_path / "again.toml")
    print(f"{len(again.devices)} devices and {len(again.capacitors)} capacitors read back")
    assert again == cell
    assert [device.model for device in again.devices] == ["pfet_g5v0d10v5"] * 2 + ["nfet_g5v0d10v5"] * 2
    assert again.capacitor("CMIR").area == 100.0


def test_sizes_without_capacitors_write_as_before(tmp_path):
    source = ROOT / "design" / "sizes" / "chargepump.toml"
    text = source.read_text()
    header = [line[2:] for line in text.splitlines() if line.startswith("# ")]
    cell = sizes.read_sizes(source)
    assert cell.capacitors == []
    sizes.write_sizes(tmp_path / "chargepump.toml", cell, header)
    assert (tmp_path / "chargepump.toml").read_text() == text
