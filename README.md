# BADOS

BADOS is a gm/ID sizing tool for analog blocks in the SkyWater SKY130 process. It sweeps the kit's device models into lookup tables, fits Pelgrom mismatch coefficients, sizes a block from its specification, and writes the block's xschem schematic, its netlist and its layout. The blocks in this repository are the delay-sampling front end of a full-duplex receiver and its calibration amplifier, which together form one calibration loop called the sampler. The first block through the whole flow is the charge pump `chargepump`.

## What you need

You need these tools on your PATH:

- ngspice (45 or later)
- xschem (3.4 or later)
- Magic and Netgen, which the sign-off uses for extraction and LVS
- KLayout, which the sign-off uses for DRC
- Python 3.11 with the packages numpy, laygo2 0.6.9, pyyaml, matplotlib, gdspy, klayout and pytest
- `signoff`, the sign-off command of the project

The sky130A PDK must be installed under `$PDK_ROOT`, so that `$PDK_ROOT/sky130A` holds the kit's models and its xschem, Magic, Netgen and KLayout set-up. xschem keeps its own settings in `$HOME/.xschem`, which `bados schematic` creates when it is missing.

laygo2 0.6.9 does not declare its own dependencies, so install numpy, pyyaml and matplotlib beside it:

    python3 -m venv build/venv
    build/venv/bin/pip install numpy==2.4.6 laygo2==0.6.9 pyyaml==6.0.5 matplotlib==3.11.2 gdspy==1.6.13 pytest==9.2.0 klayout==0.30.12
    export PATH=$PWD/build/venv/bin:$PATH

## Building and testing

Run `make` in the repository's root. It sweeps the lookup tables, fits the mismatch coefficients, sizes the charge pump, writes its schematic, netlist and layout, and runs the sign-off. Everything it builds goes under `build/`. The Makefile runs the package from its own folder (with `PYTHONPATH` set to it), so a copy of the tree always runs its own source. Set `PYTHON` to choose the interpreter (the default is `python3`).

| Target | Builds |
|---|---|
| `make lut` | `build/lut/nfet_01v8_tt.npz` and `build/lut/pfet_01v8_tt.npz` |
| `make pelgrom` | `build/lut/pelgrom.json` |
| `make sizes` | `build/sizes/chargepump.toml` from `spec/chargepump.toml` |
| `make schematic` | `build/xschem/chargepump.sch`, `.sym` and `build/netlist/chargepump.spice` |
| `make layout` | `build/gds/chargepump.gds` |
| `make views` | sizes, schematic and layout |
| `make signoff` | runs `signoff run signoff/sampler.toml` |
| `make design` | copies the built sizes and xschem views into `design/` |
| `make test` | runs the unit tests with `python3 -m pytest -q tests` |

Each file target depends on the Python sources of its step, so make rebuilds only what a change touches. The unit tests need xschem and the PDK but no sign-off output.

The sizes file and the xschem views in `design/` are committed, and the sign-off holds them equal to the ones that the build makes. After a change to the sizer or to the schematic writer, run `make views design` and commit what changed in `design/`.

## Commands

The tool is one Python package with the command `python3 -m bados` (or `bados` once the package is installed). Data flows one way, and each command reads the files that the one before it wrote.

| Command | Reads | Writes |
|---|---|---|
| `bados lut --devices nfet_01v8 pfet_01v8 --corners tt` | the kit's models | `build/lut/DEVICE_CORNER.npz` (or `--out DIR`) |
| `bados pelgrom --devices nfet_01v8 pfet_01v8` | the kit's mismatch models | `build/lut/pelgrom.json` (or `--out FILE`) |
| `bados size BLOCK` | `spec/BLOCK.toml` (or `--spec FILE`), the tables in `build/lut` (or `--lut DIR`) | `design/sizes/BLOCK.toml` (or `--out FILE`) |
| `bados schematic BLOCK` | `design/sizes/BLOCK.toml` (or `--sizes FILE`) | `BLOCK.sch` and `BLOCK.sym` in `design/xschem` (or `--sch-dir DIR`), `BLOCK.spice` in `build/netlist` (or `--netlist-dir DIR`) |
| `bados layout BLOCK` | `design/sizes/BLOCK.toml` (or `--sizes FILE`) | `build/gds/BLOCK.gds` (or `--out FILE`) |

A command that cannot do its work prints `bados COMMAND: error: ...` and exits with status 2.

## Sizes file

The sizes file is the interface between sizing, schematic and layout. Its `[cell]` table gives the cell's `name` and its `ports` in the order of the netlist's `.subckt` line. Each `[[device]]` entry gives one transistor.

| Key | Meaning |
|---|---|
| `name` | instance name, such as `MNOUTP` |
| `model` | kit device without the `sky130_fd_pr__` prefix, such as `nfet_01v8` |
| `drain`, `gate`, `source`, `body` | net names |
| `finger_width` | width of one finger in um |
| `length` | gate length in um |
| `fingers` | number of fingers (whole number) |
| `group` | matched placement group, or `""` for none |
| `role` | what the device does |

A device is netlisted as one instance with the total width W = fingers x finger_width, its length L and nf = fingers.

## Schematics

`bados schematic` draws each device with the kit's own xschem symbol (`sky130_fd_pr/nfet_01v8.sym` and its kin) and names it after the sizes file. Every device pin carries a net label, the devices of one group stand in one column, and the ports are drawn as `ipin`, `opin` and `iopin` symbols. A port that reaches only gates is an input, a port that reaches only drains of both NMOS and PMOS devices is an output, and every other port is an `iopin`. Each port pin carries `sim_pinnumber` in port order, in the schematic and in the block's symbol alike, which sets the port order of the netlist. The schematic is the same byte for byte for the same sizes, whatever folder it is written to, and its header names the command that wrote it.

The netlist is then made by xschem in batch mode:

    xschem -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
        --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc -o NETLIST_DIR -N BLOCK.spice BLOCK.sch

The command holds the netlist to the sizes file. It fails when xschem fails, when the netlist is missing, when a symbol is missing, or when the `.subckt` line, a device's nets, model, W, L or nf differ from the sizes. The netlist holds only the `.subckt` with the kit's device lines, and no model library or stimulus.

## Sign-off

`signoff run signoff/sampler.toml` runs the kit's DRC and LVS, extracts parasitics and runs the benches on the extracted netlists at the corners and samples of `signoff/sampler.limits.toml`. A run takes minutes, so start it in the background. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which names each part that is not built yet.

The continuous integration script `.ci/run` creates the virtual environment under `build/venv`, runs `make test`, builds every netlist and layout from source with `make lut pelgrom views`, runs the sign-off whole and prints `signoff/pending` with the wall time of every stage. It needs no packages from the system's package manager beyond the tools listed above.

## Repository layout

| Path | Content |
|---|---|
| `bados/` | the package: lookup tables, mismatch fits, sizing, schematics, layout and the command line |
| `spec/` | block specifications that the sizer reads |
| `design/` | committed sizes files and xschem views |
| `benches/` | ngspice testbenches and their post scripts |
| `signoff/` | the sign-off configuration, the locked limits file and the pending list |
| `tests/` | unit tests, with their inputs in `cases/`, files from elsewhere in `fixtures/` and fault patches in `faults/` |
| `doc/` | user guide, datasheets and design review |
| `.ci/run` | the continuous integration script |

## Layout technology

Layout is drawn through laygo2 with the project's own SKY130 technology, which is kept in `bados/layout/`.
It holds the layer map, the placement and routing grids, and the templates for thin-oxide MOS fingers, taps, guard rings and vias, all drawn by the project; no kit cell or PCell is used.

Each matched mirror group is placed common-centroid. A unit is a pair of fingers around a shared drain, rows are mirror-symmetric about the middle row and about their own centre, the single fingers of odd devices sit in the middle row, every row ends in dummy fingers tied to the rail, and a guard ring surrounds the group. The other groups (switches, cascodes and the small bias devices) are rows of their own inside guard rings.

laygo2 writes the GDS. klayout.db then finishes the file, because laygo2 0.6.9's GDS export writes its database units as microns and puts pin texts on layer 0: the pass scales the cell from laygo2's 1 nm units and moves each port text onto the label purpose of the metal pin under it. klayout.db draws no shape of its own.
