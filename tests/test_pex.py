"""Parasitic extraction"""

import os
import re
import subprocess
from pathlib import Path

import pytest

from bados import pex
from bados.errors import BadosError
from bados.layout import generate
from bados.sizes import Sizes, read_sizes

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
MERGED = CASES / "pex_merged.spice"
MIM = CASES / "pex_mim.spice"
CALAMP = CASES / "xschem_calamp_small.toml"
CHARGEPUMP = ROOT / "design" / "sizes" / "chargepump.toml"
PORTS = ["vdd", "vss", "in", "out"]
CALAMP_PORTS = ["vss", "out", "vddh", "inm", "inp", "tail"]


def devices(lines):
    found = {}
    for line in lines:
        if line.startswith("X"):
            fields = line.split()
            found[fields[0]] = dict(field.split("=") for field in fields[6:])
    return found


def test_fingers_merge_into_one_device():
    print("four 8 um fingers with M=4 become one device of 32 um and nf=4")
    lines, count = pex.convert(MERGED.read_text(), "small", PORTS, MERGED.name)
    found = devices(lines)
    assert count == 3
    assert found["X0"] == {"w": "32", "l": "0.5", "ad": "4.48", "as": "4.48", "pd": "33.12", "ps": "33.12", "nf": "4"}
    print("a device without M stays one finger")
    assert found["X1"]["w"] == "4" and found["X1"]["nf"] == "1" and found["X1"]["ps"] == "4.28"
    print("capacitors are kept, sorted by their nets, and the floating-node note is dropped")
    assert [line for line in lines if line.startswith("C")] == ["C0 in vss 0.5f", "C1 out vss 1.25f"]


def test_capacitor_order_of_magic_does_not_matter():
    text = MERGED.read_text()
    swapped = text.replace("C0 out vss 1.25f", "C9 vss out 1.25f").replace("C1 in vss 0.5f", "C0 in vss 0.5f")
    lines = [line for line in text.splitlines() if not line.startswith("C")]
    capacitors = [line for line in swapped.splitlines() if line.startswith("C")]
    for order in (capacitors, capacitors[::-1]):
        print("capacitors in Magic's order:", order)
        variant = "\n".join(lines[:-1] + order + lines[-1:]) + "\n"
        assert pex.convert(variant, "small", PORTS, MERGED.name) == pex.convert(text, "small", PORTS, MERGED.name)


def test_ports_follow_the_schematic_order():
    lines, _ = pex.convert(MERGED.read_text(), "small", PORTS, MERGED.name)
    print(lines[0])
    assert lines[0] == ".subckt small vdd vss in out"


@pytest.mark.parametrize("old, new, message", [
    ("in out\n", "in out extra\n", "ports"),
    (".subckt small", ".subckt large", "not small"),
    (" w=8 l=0.5 M=4", " l=0.5 M=4", "has no w"),
    ("M=4", "M=2.5", "not a whole count"),
    ("M=4", "M=x", "not a number"),
    ("ps=0 w=8", "ps= w=8", "not key=value"),
    ("C0 out vss 1.25f", "C0 out vss", "capacitor line"),
    ("C0 out vss 1.25f", "R0 out vss 10", "unexpected element"),
    (".ends", "", "no .ends"),
])
def test_garbled_netlist_fails(old, new, message):
    text = MERGED.read_text()
    assert old in text
    print(f"{old.strip()!r} becomes {new.strip()!r}")
    with pytest.raises(BadosError, match=message):
        pex.convert(text.replace(old, new, 1), "small", PORTS, MERGED.name)


def test_netlist_without_devices_fails():
    text = "\n".join(line for line in MERGED.read_text().splitlines() if not line.startswith(("X", "+")))
    with pytest.raises(BadosError, match="holds no device"):
        pex.convert(text, "small", PORTS, MERGED.name)


# MIM capacitors

def converted_mim(old="", new=""):
    text = MIM.read_text()
    assert old in text
    return pex.convert(text.replace(old, new, 1), "calamp_small", CALAMP_PORTS, MIM.name)


def mim_lines(lines):
    return [line for line in lines if line.startswith("X") and pex.is_mim(line)]


def test_mim_lines_are_kept_and_counted_apart():
    lines, count = converted_mim()
    print("four MOS devices merged, three MIM lines kept as Magic wrote them")
    assert count == 4
    assert mim_lines(lines) == ["X2 out vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10",
                                "X4 a_2410_880# vss sky130_fd_pr__cap_mim_m3_1 l=8 w=12.5",
                                "X6 out vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10"]
    mos = [line for line in lines if line.startswith("X") and not pex.is_mim(line)]
    assert len(mos) == 4 and all(re.search(r"\bnf=\d+", line) for line in mos)
    assert lines.index(mim_lines(lines)[0]) == 3


def test_mims_match_the_sizes_file():
    lines, _ = converted_mim()
    mims = pex.check_capacitors(lines, read_sizes(CALAMP), MIM.name)
    print(mims)
    assert [mim[0] for mim in mims] == ["X2", "X4", "X6"]
    assert sum(mim[5] for mim in mims) == 3


@pytest.mark.parametrize("edits, why", [
    ([("X2 out vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n", ""), ("l=10 w=10 $", "l=10 w=10 M=2 $")],
     "parallel plates on one line with M"),
    ([("l=8 w=12.5", "l=12.5 w=8")], "the plate turned by 90 degrees"),
    ([("l=8 w=12.5", "l=8 w=12.5004")], "a side 0.4 nm long"),
    ([("l=8 w=12.5", "l=8 w=12.4996")], "a side 0.4 nm short"),
    ([("l=8 w=12.5", "L=8 W=12.5 M=1")], "keys in capitals and an M of one"),
    ([("a_2410_880#", "a_100_100#")], "the internal net under another name of Magic's"),
])
def test_mim_variants_match(edits, why):
    print(why)
    text = MIM.read_text()
    for old, new in edits:
        assert old in text
        text = text.replace(old, new)
    lines, _ = pex.convert(text, "calamp_small", CALAMP_PORTS, MIM.name)
    mims = pex.check_capacitors(lines, read_sizes(CALAMP), MIM.name)
    assert sum(mim[5] for mim in mims) == 3


@pytest.mark.parametrize("old, new, message", [
    ("X2 out vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n", "",
     "10 x 10 um plates from out to vss: 1 in the layout, 2 in the sizes file"),
    ("l=10 w=10\n", "l=10 w=10 M=2\n", "10 x 10 um plates from out to vss: 3 in the layout, 2"),
    ("l=8 w=12.5", "l=8 w=12.5006", "12.501 um plates from (unnamed) to vss: 1 in the layout, 0"),
    ("l=8 w=12.5", "l=8 w=12.4994", "12.499 um plates from (unnamed) to vss: 1 in the layout, 0"),
    ("l=8 w=12.5", "l=8.5 w=12.5", "8 x 12.5 um plates from (unnamed) to vss: 0 in the layout, 1"),
    ("X2 out vss", "X2 vss out", "from vss to out: 1 in the layout, 0"),
    ("X4 a_2410_880# vss", "X4 a_2410_880# vddh", "from (unnamed) to vddh: 1 in the layout, 0"),
    ("X4 a_2410_880# vss", "X4 mir vss", "X4 has a plate on mir, which reaches no MOS device in the layout"),
    (".ends", "X7 tail vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5\n.ends", "5 x 5 um plates from tail to vss: 1"),
])
def test_mim_differing_from_the_sizes_fails(old, new, message):
    lines, _ = converted_mim(old, new)
    print(f"{old.strip()!r} becomes {new.strip()!r}")
    with pytest.raises(BadosError, match=re.escape(message)):
        pex.check_capacitors(lines, read_sizes(CALAMP), MIM.name)


def test_mim_on_a_net_that_the_devices_name_otherwise_fails():
    print("the devices reach mir by its label while the plate sits on a net of Magic's own")
    lines, _ = converted_mim()
    lines = [line.replace("a_2410_880#", "mir") if not pex.is_mim(line) else line for line in lines]
    with pytest.raises(BadosError, match=re.escape("12.5 um plates from mir to vss: 0 in the layout, 1")):
        pex.check_capacitors(lines, read_sizes(CALAMP), MIM.name)


def test_mims_missing_from_the_layout_fail():
    lines, _ = converted_mim()
    lines = [line for line in lines if not pex.is_mim(line)]
    with pytest.raises(BadosError, match="differ from the sizes file"):
        pex.check_capacitors(lines, read_sizes(CALAMP), MIM.name)


def test_mims_missing_from_the_sizes_fail():
    lines, _ = converted_mim()
    sizes = read_sizes(CALAMP)
    with pytest.raises(BadosError, match="0 in the sizes file"):
        pex.check_capacitors(lines, Sizes(sizes.name, sizes.ports, sizes.devices), MIM.name)


def test_netlist_and_sizes_without_mims_pass():
    lines, _ = pex.convert(MERGED.read_text(), "small", PORTS, MERGED.name)
    sizes = read_sizes(CHARGEPUMP)
    assert pex.check_capacitors(lines, Sizes("small", PORTS, sizes.devices), MERGED.name) == []


@pytest.mark.parametrize("old, new, message", [
    ("l=10 w=10\n", "l=10 w=10 nf=2\n", "has nf, which a MIM does not take"),
    ("l=10 w=10\n", "l=10 w=10 ad=4\n", "has ad, which a MIM does not take"),
    ("l=10 w=10\n", "l=10 w=10 l=10\n", "gives l twice"),
    ("l=10 w=10\n", "l=10\n", "has no w"),
    ("l=10 w=10\n", "w=10\n", "has no l"),
    ("l=10 w=10\n", "l=10 w=\n", "not key=value"),
    ("l=10 w=10\n", "l=10 w=x\n", "not a number"),
    ("l=10 w=10\n", "l=10 w=0\n", "not a positive side"),
    ("l=10 w=10\n", "l=10 w=-10\n", "not a positive side"),
    ("l=10 w=10\n", "l=10 w=10 M=2.5\n", "not a whole count"),
    ("l=10 w=10\n", "l=10 w=10 M=0\n", "not a whole count"),
    ("X2 out vss", "X2 out vss tail", "MIM line is not"),
    ("X2 out vss", "X2 out", "MIM line is not"),
    ("X2 out vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10", "X2 out vss sky130_fd_pr__cap_mim_m3_1", "has no w"),
    ("sky130_fd_pr__cap_mim_m3_1 l=10", "nokit l=10", "device line has 6 fields"),
])
def test_garbled_mim_fails(old, new, message):
    print(f"{old.strip()!r} becomes {new.strip()!r}")
    with pytest.raises(BadosError, match=re.escape(message)):
        converted_mim(old, new)


def test_netlist_of_mims_only_fails():
    text = "\n".join(line for line in MIM.read_text().splitlines()
                     if not line.startswith("+") and not ("_g5v0d10v5" in line and line.startswith("X")))
    with pytest.raises(BadosError, match="holds no device"):
        pex.convert(text, "calamp_small", CALAMP_PORTS, MIM.name)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(BadosError, match="missing"):
        pex.extract("chargepump", tmp_path / "chargepump.gds", tmp_path / "out.spice", CHARGEPUMP)
    assert not (tmp_path / "out.spice").exists()


def test_missing_magic_fails(tmp_path, monkeypatch):
    gds = tmp_path / "chargepump.gds"
    gds.write_bytes(b"")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BadosError, match="magic is not on PATH"):
        pex.extract("chargepump", gds, tmp_path / "out.spice", CHARGEPUMP)
    assert not (tmp_path / "out.spice").exists()


def test_sizes_of_another_cell_fail(tmp_path):
    gds = tmp_path / "ota.gds"
    gds.write_bytes(b"")
    with pytest.raises(BadosError, match="not ota"):
        pex.extract("ota", gds, tmp_path / "out.spice", CHARGEPUMP)


def operating_currents(netlist, folder, name):
    """Currents into outp with only UP and with only DN on, at tt with outp at 0.9 V"""
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([
        f"* {name} extraction at its operating point",
        f".lib {library} tt",
        f".include {netlist}",
        "vdd vdd 0 1.8", "vss vss 0 0", "iref ibias 0 20u",
        "vup up 0 1.8", "vupb upb 0 0", "vdn dn 0 0", "vdnb dnb 0 1.8",
        "vp outp 0 0.9", "vm outm 0 0.9",
        "xdut vdd vss ibias up upb dn dnb outp outm chargepump",
        ".control", "set num_threads=1", "op", "print i(vp) i(vm)",
        "alter vup dc=0", "alter vupb dc=1.8", "alter vdn dc=1.8", "alter vdnb dc=0",
        "op", "print i(vp) i(vm)", ".endc", ".end",
    ]) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    values = [float(value) for value in re.findall(r"^i\(v[pm]\) = (\S+)$", result.stdout, re.M)]
    assert len(values) == 4, result.stdout[-2000:]
    return values


def test_merged_netlist_simulates_as_every_finger(tmp_path, monkeypatch):
    print("the pump's layout extracted twice, fingers merged and one device per finger")
    gds = tmp_path / "chargepump.gds"
    generate("chargepump", CHARGEPUMP, gds)
    merged = pex.extract("chargepump", gds, tmp_path / "merged.spice", CHARGEPUMP)
    monkeypatch.setattr(pex, "EXTRACT_SCRIPT", pex.EXTRACT_SCRIPT.replace("merge conservative", "merge none"))
    folder = tmp_path / "fingers"
    unmerged = pex.extract("chargepump", gds, folder / "fingers.spice", CHARGEPUMP)
    text = unmerged.read_text()
    fingers = sum(1 for line in text.splitlines() if line.startswith("X"))
    print(f"  {fingers} devices in the unmerged netlist")
    assert fingers > 2 * sum(1 for line in merged.read_text().splitlines() if line.startswith("X"))

    merged_currents = operating_currents(merged, tmp_path, "merged")
    finger_currents = operating_currents(unmerged, folder, "fingers")
    for name, a, b in zip(("UP outp", "UP outm", "DN outp", "DN outm"), merged_currents, finger_currents):
        print(f"  {name}: merged {a * 1e6:.4f} uA, every finger {b * 1e6:.4f} uA")
        assert a == pytest.approx(b, rel=2e-4, abs=1e-9)
