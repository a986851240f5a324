"""Pump mirror fault"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "cp_mirror_missized.patch"


def copy_tree(destination):
    for folder in ("bados", "spec", "signoff"):
        shutil.copytree(ROOT / folder, destination / folder, ignore=shutil.ignore_patterns("__pycache__"))
    return destination


def netlist(tree, tables):
    environment = dict(os.environ, PYTHONPATH=str(tree))
    sizes = tree / "build" / "sizes" / "chargepump.toml"
    commands = (
        ["size", "chargepump", "--lut", str(tables), "--out", str(sizes)],
        ["schematic", "chargepump", "--sizes", str(sizes), "--sch-dir", str(tree / "build" / "xschem"),
         "--netlist-dir", str(tree / "build" / "netlist")],
    )
    for command in commands:
        result = subprocess.run([sys.executable, "-m", "bados", *command], cwd=tree, env=environment,
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
    devices = {}
    for line in (tree / "build" / "netlist" / "chargepump.spice").read_text().splitlines():
        if line.upper().startswith("XM"):
            name = line.split()[0]
            values = dict(re.findall(r"\b(W|nf)=(\S+)", line))
            devices[name] = (float(values["W"]), int(values["nf"]))
    return devices


def test_patch_starts_with_its_purpose():
    first = PATCH.read_text().splitlines()[0]
    assert first.lower().startswith("deliberate test bug")


def test_patched_netlist_gains_one_finger(tables, tmp_path):
    print("clean and patched copies of the sizer, netlisted through xschem")
    clean = netlist(copy_tree(tmp_path / "clean"), tables)
    patched_tree = copy_tree(tmp_path / "patched")
    result = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=patched_tree, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    patched = netlist(patched_tree, tables)

    changed = {name for name in clean if clean[name] != patched.get(name)}
    assert changed == {"XMNOUTP"}
    width, fingers = clean["XMNOUTP"]
    assert fingers <= 10
    assert patched["XMNOUTP"] == (width / fingers * (fingers + 1), fingers + 1)
