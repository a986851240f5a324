"""Schematic writer"""

import argparse
import re
import shutil
from pathlib import Path

import pytest

from bados import xschem
from bados.errors import BadosError
from bados.sizes import Device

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
