"""Parasitic extraction"""

import os
import re
import subprocess
from pathlib import Path

import pytest

from bados import pex
from bados.errors import BadosError
from bados.layout import generate
from bados.sizes import read_sizes

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
MERGED = CASES / "pex_merged.spice"
CHARGEPUMP = ROOT / "design" / "sizes" / "chargepump.toml"
PORTS = ["vdd", "vss", "in", "out"]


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
