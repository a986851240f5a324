"""Set-up and rebuild rules of the Makefile"""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
STUB = ROOT / "tests" / "cases" / "setup_bados_stub.sh"
LAUNCHER = ROOT / "build" / "venv" / "bin" / "bados"

# build products in the order that make writes them, the first of each group standing for it
TABLE_DEVICES = ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "nfet_g5v0d10v5", "pfet_g5v0d10v5")
TABLE_CORNERS = ("tt", "ss_hot", "ff_cold", "sf", "fs")
TABLES = [f"build/lut/{device}_{corner}.npz" for device in TABLE_DEVICES for corner in TABLE_CORNERS]
FIT = "build/lut/pelgrom.json"
SIZES = "build/sizes/chargepump.toml"
CALAMP_CELLS = ("ota", "tswitch", "holdbuffer", "levelshift")
CALAMP_SIZES = ["build/sizes/calamp.toml"] + [f"build/sizes/{cell}.toml" for cell in CALAMP_CELLS]
SCHEMATIC = ["build/xschem/chargepump.sch", "build/xschem/chargepump.sym", "build/netlist/chargepump.spice"]
CALAMP_SCHEMATIC = [f"build/xschem/{cell}.{kind}" for cell in ("calamp",) + CALAMP_CELLS for kind in ("sch", "sym")]
CALAMP_SCHEMATIC += ["build/netlist/calamp.spice", "build/netlist/ota.spice"]
GDS = "build/gds/chargepump.gds"
OTA_GDS = "build/gds/ota.gds"
PEX = "build/pex/chargepump.spice"
PRODUCTS = TABLES + [FIT, SIZES] + CALAMP_SIZES + SCHEMATIC + CALAMP_SCHEMATIC + [GDS, OTA_GDS, PEX]

# the pump's steps, then calamp's, whose schematic step netlists ota and calamp
STEPS = ["lut", "pelgrom", "size", "size", "schematic", "schematic", "schematic", "layout", "layout", "pex"]
SCHEMATIC_STEPS = ["schematic", "schematic", "schematic"]


def make_environment():
    """The caller's environment without a parent make's flags, in the C locale"""
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES", "JOBS")}
    environment["LC_ALL"] = "C"
    return environment


def run_make(tree, *arguments, check=True):
    done = subprocess.run(["make", "--no-print-directory", *arguments], cwd=tree, env=make_environment(),
                          capture_output=True, text=True, timeout=120)
    if check:
        assert done.returncode == 0, f"make {' '.join(arguments)} failed:\n{done.stdout}\n{done.stderr}"
    return done


def built_tree(tmp_path):
    """A copy of the sources with every build product written after them"""
    tree = tmp_path / "tree"
    tree.mkdir()
    shutil.copy2(ROOT / "Makefile", tree / "Makefile")
    for folder in ("bados", "spec"):
        shutil.copytree(ROOT / folder, tree / folder, ignore=shutil.ignore_patterns("__pycache__"))
    (tree / "signoff").mkdir()
    shutil.copy2(ROOT / "signoff" / "sampler.limits.toml", tree / "signoff")

    # Write the venv's stamp as make would, so that no step installs anything
    packages = run_make(tree, "--eval=print-packages: ; @echo $(PACKAGES)", "print-packages").stdout.strip()
    assert packages.startswith("numpy=="), f"the Makefile pins no packages: {packages!r}"
    stamp = tree / "build" / "venv" / "bados-packages"
    stamp.parent.mkdir(parents=True)
    stamp.write_text(packages + "\n")

    # Date the sources two hours back and the products one hour back, in build order
    start = time.time() - 7200
    for path in tree.rglob("*"):
        if path.is_file():
            os.utime(path, (start, start))
    for index, name in enumerate(PRODUCTS):
        path = tree / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("")
        os.utime(path, (start + 3600 + index, start + 3600 + index))
    return tree


def touch(tree, name):
    now = time.time()
    os.utime(tree / name, (now, now))


def dry_run(tree, *goals):
    """{target: prerequisites found newer} and the bados steps of make -n"""
    done = run_make(tree, "-n", "--debug=why", *goals)
    reasons = {}
    for match in re.finditer(r"update target '([^']+)' due to: (.*)", done.stdout):
        reasons[match[1]] = set(match[2].split())
    steps = re.findall(r" -m bados (\w+) ", done.stdout)
    print(f"make -n {' '.join(goals)}: steps {' '.join(steps) or 'none'}")
    return reasons, steps


def stub_run(tree, *arguments):
    """The bados steps that a real make runs with the stand-in for bados"""
    log = tree / "bados.log"
    log.unlink(missing_ok=True)
    log.touch()
    done = subprocess.run(["make", "--no-print-directory", f"BADOS={STUB}", *arguments], cwd=tree,
                          env=make_environment() | {"BADOS_LOG": str(log)}, capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0, f"make {' '.join(arguments)} with the stand-in failed:\n{done.stdout}\n{done.stderr}"
    steps = [line.split()[0] for line in log.read_text().splitlines()]
    print(f"make {' '.join(arguments)}: steps {' '.join(steps) or 'none'}")
    return steps


def test_built_tree_runs_only_the_table_and_fit_steps(tmp_path):
    # make -n takes the forced fit as changed, so the later steps show up with it as their only reason;
    # the stand-in runs below show that a real make stops after the fit
    tree = built_tree(tmp_path)
    reasons, steps = dry_run(tree, "views", "pelgrom")
    assert steps[:2] == ["lut", "pelgrom"]
    assert reasons[TABLES[0]] == {"FORCE"} and reasons[FIT] == {"FORCE"}
    assert reasons[SIZES] == {FIT}
    assert all(not reasons.get(target, set()) - {SIZES, GDS} for target in (SCHEMATIC[0], GDS, PEX))


def test_files_module_remakes_sizes_and_later(tmp_path):
    tree = built_tree(tmp_path)
    touch(tree, "bados/files.py")
    reasons, steps = dry_run(tree, "views", "pelgrom")
    assert steps == STEPS
    for target in (TABLES[0], FIT, SIZES, SCHEMATIC[0], GDS, PEX):
        assert "bados/files.py" in reasons[target], f"{target} does not follow bados/files.py"


def test_limits_file_remakes_tables_fit_and_sizes(tmp_path):
    tree = built_tree(tmp_path)
    touch(tree, "signoff/sampler.limits.toml")
    reasons, steps = dry_run(tree, "views", "pelgrom")
    assert steps[:3] == ["lut", "pelgrom", "size"]
    for target in (TABLES[0], FIT, SIZES):
        assert "signoff/sampler.limits.toml" in reasons[target], f"{target} does not follow the limits file"
    for target in (SCHEMATIC[0], GDS, PEX):
        assert "signoff/sampler.limits.toml" not in reasons[target]


def test_schematic_writer_leaves_tables(tmp_path):
    tree = built_tree(tmp_path)
    touch(tree, "bados/xschem.py")
    reasons, steps = dry_run(tree, "views", "pelgrom")
    assert "schematic" in steps
    assert reasons[TABLES[0]] == {"FORCE"} and reasons[FIT] == {"FORCE"}
    assert reasons[SIZES] == {FIT}
    assert reasons[SCHEMATIC[0]] == {"bados/xschem.py", SIZES}
    assert "bados/xschem.py" not in reasons[SIZES] | reasons[GDS] | reasons[PEX]


def test_table_code_reaches_views_through_sizes(tmp_path):
    tree = built_tree(tmp_path)
    touch(tree, "bados/lut.py")
    # make -n does not carry a grouped target's remake on to what depends on it,
    # so the steps come from a real make with the stand-in
    reasons, _ = dry_run(tree, "views", "pelgrom")
    for target in (TABLES[0], FIT, SIZES):
        assert "bados/lut.py" in reasons[target], f"{target} does not follow bados/lut.py"
    assert reasons[SCHEMATIC[0]] == {SIZES}
    assert reasons[GDS] == {SIZES}
    assert reasons[PEX] == {GDS, SIZES}
    assert stub_run(tree, "views", "pelgrom") == STEPS


def test_table_step_runs_on_tables_newer_than_sources(tmp_path):
    tree = built_tree(tmp_path)
    for name in TABLES:
        touch(tree, name)
    reasons, steps = dry_run(tree, "lut")
    assert steps == ["lut"]
    assert reasons == {TABLES[0]: {"FORCE"}}


@pytest.mark.parametrize("jobs", ["-j1", "-j4"])
def test_untouched_tables_rebuild_nothing(tmp_path, jobs):
    # the table and fit steps do not depend on each other, so with -j4 either may log first
    tree = built_tree(tmp_path)
    assert sorted(stub_run(tree, jobs, "views", "pelgrom")) == ["lut", "pelgrom"]
    touch(tree, "bados/xschem.py")
    assert sorted(stub_run(tree, jobs, "views", "pelgrom")) == sorted(["lut", "pelgrom", *SCHEMATIC_STEPS])
    assert sorted(stub_run(tree, jobs, "views", "pelgrom")) == ["lut", "pelgrom"]


def test_changed_pins_reinstall(tmp_path):
    tree = built_tree(tmp_path)
    assert "pip install" not in run_make(tree, "-n", "venv").stdout
    changed = run_make(tree, "-n", "venv", "PACKAGES=numpy==2.4.6").stdout
    assert "pip install --disable-pip-version-check --no-input --progress-bar off numpy==2.4.6" in changed


def test_launcher_runs_from_another_folder(tmp_path):
    assert LAUNCHER.is_file(), f"{LAUNCHER} is missing: run make venv in {ROOT} first"
    done = subprocess.run([str(LAUNCHER), "--help"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    print(f"{LAUNCHER} --help: status {done.returncode}")
    assert done.returncode == 0, done.stderr
    assert "usage: bados" in done.stdout
    for command in ("lut", "pelgrom", "size", "schematic", "layout", "pex"):
        assert command in done.stdout


def test_views_default_to_the_build(tmp_path):
    from bados import cli

    options = cli.build_parser().parse_args(["schematic", "chargepump"])
    assert options.sch_dir == "build/xschem"
    (tmp_path / "build" / "gds").mkdir(parents=True)
    (tmp_path / "build" / "gds" / "chargepump.gds").write_text("")
    for command in ("schematic", "pex"):
        done = subprocess.run([sys.executable, "-m", "bados", command, "chargepump"], cwd=tmp_path,
                              env=os.environ | {"PYTHONPATH": str(ROOT)}, capture_output=True, text=True, timeout=60)
        print(f"bados {command} chargepump without --sizes: status {done.returncode}")
        assert done.returncode == 2, done.stderr
        assert "sizes file build/sizes/chargepump.toml is missing" in done.stderr
