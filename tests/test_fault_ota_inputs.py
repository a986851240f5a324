"""OTA input-swap fault"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

from bados.sizes import read_sizes

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "ota_inputs_swapped.patch"
LUT_DIR = ROOT / "build" / "lut"


def copy_tree(destination):
    for folder in ("bados", "spec", "signoff"):
        shutil.copytree(ROOT / folder, destination / folder, ignore=shutil.ignore_patterns("__pycache__"))
    return destination


def size(tree):
    environment = dict(os.environ, PYTHONPATH=str(tree))
    out = tree / "build" / "sizes" / "calamp.toml"
    result = subprocess.run([sys.executable, "-m", "bados", "size", "calamp", "--lut", str(LUT_DIR), "--out", str(out)],
                            cwd=tree, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return read_sizes(out.with_name("ota.toml"))


def test_patch_starts_with_its_purpose():
    first = PATCH.read_text().splitlines()[0]
    assert first.lower().startswith("deliberate test bug")


def test_patched_sizer_swaps_the_pair_gates_only(tmp_path):
    print("clean and patched copies of the calamp sizer")
    clean = size(copy_tree(tmp_path / "clean"))
    patched_tree = copy_tree(tmp_path / "patched")
    result = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=patched_tree, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    patched = size(patched_tree)

    def nets(sizes):
        return {device.name: (device.drain, device.gate, device.source, device.body, device.model,
                              device.finger_width, device.length, device.fingers) for device in sizes.devices}

    before, after = nets(clean), nets(patched)
    changed = {name for name in before if before[name] != after.get(name)}
    assert changed == {"MP1", "MP2"}
    assert (clean.device("MP1").gate, clean.device("MP2").gate) == ("inp", "inm")
    assert (patched.device("MP1").gate, patched.device("MP2").gate) == ("inm", "inp")
