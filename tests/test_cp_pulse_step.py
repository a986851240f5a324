"""Pulse mismatch against the time step"""

import importlib.util
import os
import re
import shutil
import subprocess
from argparse import Namespace
from pathlib import Path

from bados import xschem

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "cp.sp"
SIZES = ROOT / "design" / "sizes" / "chargepump.toml"
SCRIPT = ROOT / "benches" / "cp_post.py"
spec = importlib.util.spec_from_file_location("cp_post", SCRIPT)
cp_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cp_post)

STEPS = ("1p", "0.5p")
AGREEMENT = 0.2


def netlist(tmp_path):
    arguments = Namespace(block="chargepump", sizes=str(SIZES), sch_dir=str(tmp_path), netlist_dir=str(tmp_path))
    xschem.run(arguments)
    path = tmp_path / "chargepump.spice"
    assert path.is_file(), f"bados schematic wrote no netlist at {path}"
    return path


def library():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    path = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert path.is_file(), f"the PDK has no {path}"
    return path


def middle_train_deck(cell_netlist, run_dir, step):
    """The bench's circuit and pulse setup with its middle train alone, at the given maximum step"""
    circuit, control = DECK.read_text().split("\n.control\n")
    paragraphs = control.split("\n\n")
    settings = paragraphs[0]
    setup = next(text for text in paragraphs if text.startswith("* pulse trains on"))
    middle = next(text for text in paragraphs if text.startswith("* train at the middle"))
    middle, count = re.subn(r"^tran 1p (\S+) 0 1p$", rf"tran 1p \1 0 {step}", middle, flags=re.M)
    assert count == 1, "the middle train of benches/cp.sp has no 'tran 1p STOP 0 1p' line"

    lines = [
        f"* Middle pulse train at a {step} step",
        f".lib {library()} tt",
        f".include {cell_netlist}",
        ".param vdd=1.8",
        ".temp 27",
    ]
    lines += circuit.splitlines()[1:]
    lines += [".control", settings, setup, middle, ".endc", ".end"]
    run_dir.mkdir()
    # The sign-off runs every deck in this mode.
    (run_dir / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    deck = run_dir / "cp_step.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def test_pulse_mismatch_holds_at_half_the_step(tmp_path):
    print(f"middle pulse train at tt, maximum step of {' and '.join(STEPS)}s")
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    cell_netlist = netlist(tmp_path)

    figures = []
    for index, step in enumerate(STEPS):
        run_dir = tmp_path / f"step{index}"
        deck = middle_train_deck(cell_netlist, run_dir, step)
        result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=run_dir)
        assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]

        # figure as the post script measures it
        path = str(run_dir / "cp_pulse1.dat")
        _, outputs = cp_post.fit_level(cp_post.read_record(path), path)
        figure = max(cp_post.mismatch_pct(fit["source"], fit["sink"]) for fit in outputs.values())
        print(f"  step {step}: pulse mismatch {figure:.4f} %")
        figures.append(figure)

    assert abs(figures[0] - figures[1]) <= AGREEMENT
