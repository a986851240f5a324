# BADOS

BADOS is a gm/ID sizing tool for analog blocks in the SkyWater SKY130 process. It sweeps the kit's device models into lookup tables, fits Pelgrom mismatch coefficients, sizes a block from its specification, and writes the block's xschem schematic, its netlist and its layout. The blocks in this repository are the delay-sampling front end of a full-duplex receiver and its calibration amplifier, which together form one calibration loop called the sampler. The charge pump `chargepump` has been through the whole flow. The calibration amplifier `calamp` is sized and held to its rows on its schematic, except the OTA DC gain, which fails at ss_hot at the ends of the hold range. Its OTA `ota` is drawn.

## What you need

You need these tools on your PATH:

- ngspice (45 or later)
- xschem (3.4 or later)
- Magic and Netgen, which the sign-off uses for extraction and LVS
- KLayout, which the sign-off uses for DRC
- GNU Make (4.4 or later)
- Python 3.11 or later with its `venv` module
- `signoff`, the sign-off command of the project

The sky130A PDK must be installed under `$PDK_ROOT`, so that `$PDK_ROOT/sky130A` holds the kit's models and its xschem, Magic, Netgen and KLayout set-up. xschem keeps its own settings in `$HOME/.xschem`, which `bados schematic` creates when it is missing.

The Python packages (numpy, laygo2, pyyaml, matplotlib, gdspy, klayout and pytest) are pinned in the Makefile's `PACKAGES`, and the build installs them from PyPI itself.

## Building and testing

On a fresh machine with the tools above, you set up, test and build the project with two commands in the repository's root:

    make test
    make

`make test` creates the virtual environment `build/venv`, sweeps the lookup tables and fits the mismatch coefficients that the tests read, and runs the unit tests with one line for each test and its seconds. `make` then sizes the charge pump and the calibration amplifier, writes their schematics and netlists and the layouts of the pump and the OTA, extracts the pump, and runs the sign-off. Its last line is the sign-off's verdict, which today is `SIGNOFF OPEN`, with the open items listed in `signoff/pending`. On a machine with two cores, `make test` took 18 minutes from a fresh clone (4 of them for the 25 tables and 2 for the mismatch fits) and `make` 19 minutes after it (`.ci/run` on a clean clone of commit def6923, 2026-12-20). Everything they build goes under `build/`.

The virtual environment holds the packages of `PACKAGES` and links the package to this tree, as an editable install does, so `build/venv/bin/bados` runs the tree's source from any folder. pip runs again only when `PACKAGES` changes. Set `BASE_PYTHON` to choose the interpreter that the environment is made from (the default is `python3`). Every step runs the environment's Python with `PYTHONPATH` set to the Makefile's folder, so a copy of the tree always runs its own source.

The tables and the fit run `JOBS` ngspice runs at a time (the default is the number of cores, as `nproc` gives it). The sign-off is not limited by `JOBS` and uses every core of its own.

| Target | Builds |
|---|---|
| `make venv` | `build/venv` with the pinned packages and `build/venv/bin/bados` |
| `make lut` | the 25 tables of nfet_01v8, pfet_01v8, nfet_01v8_lvt, nfet_g5v0d10v5 and pfet_g5v0d10v5 at tt, ss_hot, ff_cold, sf and fs, such as `build/lut/nfet_01v8_tt.npz` |
| `make bench-lut` | a benchmark, not a test: sweeps all 25 tables into `build/bench-lut` once with `JOBS` workers and once in one process, and prints both wall times and the time of each table |
| `make pelgrom` | `build/lut/pelgrom.json` |
| `make sizes` | `build/sizes/chargepump.toml` from `spec/chargepump.toml`, and `build/sizes/calamp.toml` with its subcells ota, tswitch, holdbuffer and levelshift from `spec/calamp.toml` |
| `make schematic` | `.sch` and `.sym` of chargepump, calamp and calamp's subcells in `build/xschem`, and the netlists of chargepump, calamp and ota in `build/netlist` |
| `make layout` | `build/gds/chargepump.gds` and `build/gds/ota.gds` |
| `make pex` | `build/pex/chargepump.spice`, the extracted netlist that the sign-off simulates |
| `make views` | sizes, schematic, layout and extracted netlist |
| `make signoff` | runs `signoff run signoff/sampler.toml` |
| `make design` | copies the built sizes and xschem views into `design/` |
| `make test` | builds the tables and the fit, then runs the unit tests with `pytest -v tests` |

Each file target depends on the Python modules that its step imports and on the files that it reads (the tables, the fit and the sizes also depend on `signoff/sampler.limits.toml`, which sets each corner's supply and temperature), so make rebuilds only what a change touches. `make lut` runs `bados lut` every time. It leaves each table whose own key is current untouched and sweeps again a table that is missing, out of date or does not load, and the later steps follow only the tables that it writes. For the same reason `make -n` always lists the table step. The unit tests need xschem and the PDK but no sign-off output.

The sizes file and the xschem views in `design/` are committed, and the sign-off holds them equal to the ones that the build makes. After a change to the sizer or to the schematic writer, run `make views design` and commit what changed in `design/`.

## Commands

The tool is one Python package. The build installs its command as `build/venv/bin/bados`, which runs from any folder, so you can put `build/venv/bin` on your PATH and call it as `bados`. Data flows one way, and each command reads the files that the one before it wrote.

| Command | Reads | Writes |
|---|---|---|
| `bados lut --devices nfet_01v8 pfet_01v8 --corners tt` | the kit's models | `build/lut/DEVICE_CORNER.npz` (or `--out DIR`) |
| `bados pelgrom` (all five devices, or `--devices ...`) | the kit's mismatch models | `build/lut/pelgrom.json` (or `--out FILE`) |
| `bados size BLOCK` | `spec/BLOCK.toml` (or `--spec FILE`), the tables in `build/lut` (or `--lut DIR`) | `build/sizes/BLOCK.toml` (or `--out FILE`), and the sizes of each subcell beside it (`calamp` also writes `ota.toml`, `tswitch.toml`, `holdbuffer.toml` and `levelshift.toml`) |
| `bados schematic BLOCK` | `build/sizes/BLOCK.toml` (or `--sizes FILE`), and `CELL.toml` beside it for each subcell that BLOCK places | `BLOCK.sch` and `BLOCK.sym` in `build/xschem` (or `--sch-dir DIR`), `BLOCK.spice` in `build/netlist` (or `--netlist-dir DIR`) |
| `bados layout CELL` | `build/sizes/CELL.toml` (or `--sizes FILE`) | `build/gds/CELL.gds` (or `--out FILE`) |
| `bados pex CELL` | `build/gds/CELL.gds` (or `--gds FILE`), `build/sizes/CELL.toml` for the port order (or `--sizes FILE`) | `build/pex/CELL.spice` (or `--out FILE`) |
| `bados gain --current-ua 200 --cap-ff 100 --delay-ps 40` | nothing but its options (or `--vrx-mv`, `--atx-v` and `--carrier-mhz` for equation 3.2) | the held output per side and differential, on standard output |

A command that cannot do its work prints `bados COMMAND: error: ...` and exits with status 2.

### Lookup tables

A table holds one device at one corner. Per um of total width it stores `id_w`, `gm_w`, `gds_w`, `gmbs_w`, `cgg_w`, `cgs_w`, `cgd_w` and `cdd_w`, and per device `vth` and `vdsat`. A lookup also gives the ratio of two per-width quantities, such as `gm_id` and `gm_gds`, and `ft`. PMOS tables hold magnitudes.

A table is swept at each corner of `signoff/sampler.limits.toml` with its process section, temperature and supply (vdd for the thin-oxide devices, vddh for the thick-oxide ones), at finger widths of 1, 2, 4 and 8 um.

| Device | Lengths (um) | VGS and VDS | VSB (V) |
|---|---|---|---|
| nfet_01v8, pfet_01v8 | 26 from 0.15 to 10 | to vdd, VGS in 50 mV steps, VDS in 25 mV steps to 0.2 V and 100 mV steps above | 0 to 1.2 in 0.3 steps |
| nfet_01v8_lvt | 30 from 0.15 to 10, with four more just above 2 um, where the model's current bends | as above | as above |
| nfet_g5v0d10v5, pfet_g5v0d10v5 | 17 from 0.5 to 10 | to vddh, VGS in 50 mV steps, VDS in 50 mV steps to 0.3 V and 150 mV steps above | 0 to 1.5 in 0.25 steps |

Every edge of the kit's L bins is a swept length. Along L, VSB, VDS and VGS a value is a cubic through the four nearest points, and along L only within one of the model's L bins, because the model parameters jump at a bin edge. Finger widths are never interpolated, so a request between two swept finger widths is an error, as is a request outside the swept range. Besides the VGS for a quantity (`vgs_for`), the inverse lookups give the width for a current at a gm/ID (`width_for`) and its nearest whole number of fingers (`fingers_for`). A curve that must be monotonic and is not, such as gm/ID against VGS, is reported rather than read.

Each table carries a key of its inputs, so it is swept again when the sweep's own source (`bados/lut.py`, `spice.py`, `kit.py`), the kit's model files or a corner of `signoff/sampler.limits.toml` changes. `tests/test_lut.py` holds one swept point of each device within 1 % of a direct ngspice operating point, and the interpolation at lengths and VGS halfway between swept points against the same kind of run.

| Device | ID/W halfway | VGS at a given gm/ID | `width_for` |
|---|---|---|---|
| nfet_01v8 | 0.21 % | 0.77 mV | 1.79 % |
| pfet_01v8 | 0.15 % | 0.36 mV | 0.70 % |
| nfet_01v8_lvt | 0.10 % | 0.41 mV | 0.92 % |
| nfet_g5v0d10v5 | 0.14 % | 0.22 mV | 0.11 % |
| pfet_g5v0d10v5 | 0.19 % | 0.61 mV | 1.36 % |

The gm/ID of nfet_g5v0d10v5 falls, rises and falls again with VGS near 16 to 18, so a gm/ID in that range has no single VGS and is refused.

### Mismatch

`bados pelgrom` runs pairs of like devices in the kit's mismatch models (tt_mm by default) and stores, for each W x L of a grid, the sigma of the pair's delta VT and delta beta. The grid has W from 1 to 512 um in powers of 2 (the thick-oxide devices also at their least width, 0.42 um) and L of 0.5, 0.7, 1, 1.4, 2, 3, 4, 6, 8 and 10 um, with 200 samples per size, and each instance is drawn as nf = ceil(W / 8) fingers, as the blocks draw it. At 200 samples each grid point carries a sampling error of about 5 %. Each device's entry carries a key of its inputs (the fit's source, the kit's mismatch models, the corner, the grid, samples and seed), so a device is fitted again only when one of them changes.

The kit varies VT only (its `delvto` terms), so the beta figure is the spread of the current that the same VT draw leaves beyond gm/ID x delta VT. The sizer adds it to the VT term as if it were independent, which overstates the mismatch a little.

The sizer reads the grid at each device's own W and L, interpolating log sigma linearly in log W and log L. A candidate size outside the grid is left out, and the sizer says how many it left out. `tests/test_pelgrom.py` holds the grid against direct pair runs: -1.1 % for nfet_01v8 at 1.4 x 0.7 um, -1.6 % at 80 x 6 um (nf 10), -0.6 % for pfet_01v8 at 320 x 6 um (nf 40), and -5.4 % for pfet_g5v0d10v5 at 320 x 2 um.

The fit also gives one slope per device, printed with its residual and its largest departure from the grid.

| Device | A_VT (mV um) | Largest departure of the grid from A_VT / sqrt(W L) |
|---|---|---|
| nfet_01v8 | 4.913 | +48.8 % at W 1 x L 0.5 um, where the kit adds terms in 1/W and 1/L |
| pfet_01v8 | 8.315 | +13.5 % at W 512 x L 4 um |
| nfet_01v8_lvt | 7.626 | +14.3 % at W 256 x L 0.5 um |
| nfet_g5v0d10v5 | 11.533 | +14.4 % at W 0.42 x L 4 um |
| pfet_g5v0d10v5 | 16.800 | +16.0 % at W 4 x L 3 um |

Departures of 10 to 16 % are within the sampling error of single grid points. Because the grid is what the sizer reads, a change of the fit's samples can move a size that lies near the mismatch target to its neighbour.

### Gain

`bados/gain.py` is the one source of the sampler's gain predictions. It follows section 3.1 (Gain of the circuit) of the thesis "Full Duplex Receiver Using Time Selective Sampling of Received Signal in RF Domain". Equation 3.1 gives one side, Vout = delay x I_CP / C_CP. The pump sources I_CP into one output and sinks I_CP from the other, so the differential output is twice that, and the differential gain is G = 2 x I_CP / C_CP (4 mV/ps for 200 uA on 100 fF). Equation 3.2 replaces the delay by V_RX / (A_TX x w_c), with w_c = 2 pi f of the carrier, and the module gives it per side and differential alike. A delay of path B behind path A keeps its sign in the output.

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

The thin-oxide models (nfet_01v8, pfet_01v8, nfet_01v8_lvt) and the thick-oxide ones (nfet_g5v0d10v5, pfet_g5v0d10v5) are written alike. A MIM capacitor is a `[[capacitor]]` entry, which follows the devices.

| Key | Meaning |
|---|---|
| `name` | instance name, distinct from every device's |
| `model` | `cap_mim_m3_1` |
| `top`, `bottom` | nets of the top plate (met4) and the bottom plate (met3), never the same net |
| `width`, `length` | plate sides in um, each from 2 to 30 um |
| `count` | number of equal plates in parallel (whole) |
| `group`, `role` | as for a device |

`bados schematic` draws it with the kit's `cap_mim_m3_1` symbol (W, L and MF = count), and `bados pex` keeps Magic's plates as they are and holds their sum per pair of nets to the sizes file.

A cell that places another cell of the project has an `[[instance]]` entry for it, after the capacitors.

| Key | Meaning |
|---|---|
| `name` | instance name, beginning with X, distinct from every device's and capacitor's |
| `cell` | the placed cell, whose sizes file `CELL.toml` lies in the same folder |
| `pins` | inline table from each of the placed cell's ports to a net, such as `{outp = "otap", ...}`; every port exactly once |
| `role` | what the instance does |

## Schematics

`bados schematic` draws each device with the kit's own xschem symbol (`sky130_fd_pr/nfet_01v8.sym` and its kin) and names it after the sizes file. Every device pin carries a net label, the devices of one group stand in one column, and the ports are drawn as `ipin`, `opin` and `iopin` symbols. A port that reaches only gates is an input, a port that reaches only drains of both NMOS and PMOS devices is an output, and every other port is an `iopin`. Each port pin carries `sim_pinnumber` in port order, in the schematic and in the block's symbol alike, which sets the port order of the netlist. The schematic is the same byte for byte for the same sizes, whatever folder it is written to, and its header names the command that wrote it.

The netlist is then made by xschem in batch mode:

    xschem -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
        --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc -o NETLIST_DIR -N BLOCK.spice BLOCK.sch

For a cell with instances, `bados schematic` first writes the schematic and symbol of each placed cell, places their symbols in a column of their own, and puts the schematic folder first in xschem's search path, so that the project's own symbol is found and never a kit cell of the same name. The netlist then holds the cell's `.subckt` first and one `.subckt` for each placed cell.

The command holds the netlist to the sizes file. It fails when xschem fails, when the netlist is missing, when a symbol is missing, or when the `.subckt` line, a device's nets, model, W, L or nf differ from the sizes. The netlist holds only the `.subckt` lines with the kit's device lines, and no model library or stimulus.

## Sign-off

`signoff run signoff/sampler.toml` runs the kit's DRC and LVS, extracts parasitics and runs the benches on the extracted netlists at the corners and samples of `signoff/sampler.limits.toml`. The benches simulate the project's own extraction, `build/pex/chargepump.spice`, which the configuration names as the cell's `extracted` netlist and which the sign-off holds to the schematic and to its own extraction's capacitance. calamp has no layout yet (`layout = ""`), so its rows are held on its schematic netlist `build/netlist/calamp.spice` until the layout exists. The OTA `ota` is listed as a drawn cell of its own, for DRC and LVS. A run takes minutes, so start it in the background. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which names each part that is not built yet.

`bados pex` runs Magic with the kit's set-up and the same extraction settings as a plain Magic extraction (all coupling capacitance, no wire resistance), and asks Magic to merge the parallel fingers of each device. Magic writes a merged device as one finger with a multiplier M, which would give all its fingers one mismatch draw, so `bados pex` writes it as one device of the whole width with nf set to the finger count, as the schematic does. Every capacitor is kept. The merge matters for run time. Every finger is a device of its own in Magic's plain netlist. On an earlier layout of the pump that netlist had 516 devices, and ngspice took 324 s of analysis for one pulse train of the cp bench at tt on it, against 27 s on the merged netlist of 66 devices (one run of each on that layout). The present layout has 598 fingers, which `bados pex` merges into 69 devices. The sign-off makes 35 bench runs of three trains each, and 5 more for the fault.

The continuous integration script `.ci/run` runs `make test` and then `make`, so it builds every netlist and layout from source and runs the sign-off whole. It prints `signoff/pending` and the wall time of every stage. It needs no packages from the system's package manager beyond the tools listed above.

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
| `wip/` | the design studies that the calibration amplifier's sizing started from, kept as a record and not built, tested or signed off |
| `.ci/run` | the continuous integration script |

## Layout technology

Layout is drawn through laygo2 with the project's own SKY130 technology, which is kept in `bados/layout/`. It holds the layer map, the placement and routing grids, and the templates for thin- and thick-oxide MOS fingers, taps, guard rings, vias and MIM capacitors, all drawn by the project. No kit cell or PCell is used.

### Thick-oxide rows and MIM capacitors

The templates of `bados/layout/thick.py` draw rows of nfet_g5v0d10v5 and pfet_g5v0d10v5 fingers with the same interface as the thin rows, and their taps and guard rings. A device is marked as thick-oxide by hvi over its diffusion (0.185 um beyond it), as Magic's extraction and the kit's LVS read it, and an NMOS row also carries hvntm. Islands are 0.30 um apart, a row's diffusion stays 0.37 um from its ring, and rings keep the hvi and high-voltage nwell spacings. A PMOS row takes its nwell from its ring, biased to vddh. `bados/layout/mim.py` draws a cap_mim_m3_1 plate of 2 to 30 um a side, with met3 0.2 um beyond the capm and the top plate reached through a field of via3 to met4. The test cells of `tests/test_layout_thick.py` (a thick NMOS and a thick PMOS row in their rings, and MIM plates) show no violation in the kit's KLayout deck or in Magic's DRC, and extract as the devices that they draw. The OTA is drawn with them.

### Floorplan

The charge pump is drawn mirror-symmetric about a vertical axis. The generator pairs every device with its image by following the nets out from the output pair, so the outp side lies left of the axis and the outm side right of it. Devices that are their own image, such as the bias devices, stand on the axis. Every group sits in a guard ring of its rail.

Each matched mirror group is placed common-centroid across the width of the cell, the PMOS mirror at the top and the NMOS mirror at the bottom. A unit is a pair of fingers around a shared drain, rows are mirror-symmetric about the middle row and about their own centre, the single fingers of odd devices sit in the middle row, and every row ends in dummy fingers tied to the rail. The other groups (cascodes, switches, drivers and the small bias devices) form a column on the axis between the two mirrors, PMOS above NMOS, and each of their rows mirrors about the axis.

Decoupling capacitors outside a named group form groups of their own. The generator tries each such group whole on the axis and split into two halves either side of the core column, and it tries every row count of every group. It keeps the choice that gives the smallest cell, with a mild preference for a square outline.

### OTA floorplan

The OTA (`bados/layout/ota.py`) stacks its groups in one column, each in a guard ring of its own, with the routing bus on the right and the two C_o plates beyond the bus. The input pair is a two-dimensional common-centroid array. Each row holds units (two fingers around a shared drain) in the order ABBA, the next row holds the swap (BAAB), and every row ends in dummy fingers, with a dummy row below and above the array, so both devices share one centroid in x and in y. The pair sits in its own n-well, tied to the tail node, inside a closed n+ ring. Each CMFB sense pair sits in its own n-well on its tail node, and every other PMOS group in n-wells on vddh. The other matched groups (sinks with their replica, sources with their replica, cascodes, tails, the CMFB and bias devices) are placed as the pump's mirrors are, common-centroid in palindromic rows with dummies at both ends. The generator chooses the row count of every group for the smallest, squarest cell. The C_o plates reach outp and outm through met4 straps over the bus.

### Routing

| Layer | Use | Width | Pitch |
|---|---|---|---|
| met1 | contact strips, gate bars and their extensions, guard rings | 0.26 um | finger pitch |
| met2 | horizontal tracks inside and between the groups | 0.30 um | 0.46 um |
| met3 | vertical trunks | 0.40 um | 0.70 um |

The trunks of the core column form a bus on either side of it, the left net of each mirror pair on the left and its image at the mirror position on the right. Each output trunk lies nearest the core between a vdd trunk and a vss trunk, and both rail trunks run the whole length of the output trunk, so that the output is shielded on both sides. A net of the axis has a trunk on both sides. A net whose wires all lie above the outputs, or all below them, takes a short trunk over the core instead. The split decoupling groups have a side bus of their own, and links on the lines between the core groups join it to the core bus.

Every internal net carries a text on the met2 label purpose at its first via, so that the extraction (`bados pex`) keeps the schematic's net names. These texts make no port.

### Control families

The four control inputs drive eight local inverters, whose outputs are the gates of the steering switches. The nets fall into two families that switch together. The generator finds them in the sizes file. A driver is a device gated by a port that reaches only gates, its drain is a gate net, and the gates of switches that share a source belong to one family. For the charge pump the families are:

| Family | Control inputs | Gate nets |
|---|---|---|
| UP | up, upb | gsp, gdp (outp source), hsm, hdm (outm sink) |
| DN | dn, dnb | gsm, gdm (outm source), hsp, hdp (outp sink) |

Capacitance from one family to the other family's gate nets moves the switch edges only when UP and DN edges coincide, and it then reads as up/down mismatch on pulses. The families are kept apart in this way:

- In each half of a driver row, the drivers of the PMOS switches form the outer block and the drivers of the NMOS switches the inner block, so each block holds one family. The driver groups keep one row.
- Wires from an outer block and from the PMOS switches reach the bus on their own half. Wires from an inner block and from the NMOS switches reach trunks beside the axis on their own half, with the control inputs' trunks nearest the axis and between the gate nets of the two families.
- Each control input therefore has a bus trunk on one half and a trunk beside the axis on the other. A link joins them on the lines above the PMOS driver row, where the generator leaves room for one line per link. Each link spans alike either side of the axis.
- A net of the axis, other than a rail (vbn, vbnc and vbpc, for example), reaches the current of both families, so a family's tracks and trunks never lie on the line next to one. In a row the family's lines lie nearest the gate bars and the nets of the axis farthest from them, and in the bus the other nets lie between the family trunks and the nets of the axis.

The extracted netlist must hold every capacitance between a net of one family and a gate net of the other below 0.3 fF. The drivers are sized for 40 fF of wiring on each gate net (`wire_ff` in `spec/chargepump.toml`); the extraction of the present layout has 24 to 44 fF. After a change to the layout, you can check both on `build/pex/chargepump.spice` by summing its capacitors by pair of nets. `tests/test_layout.py` holds the geometry to the rules behind this: no track or trunk of one family comes within three pitches of a track or trunk of the other family's gate nets on the same metal or crosses one, no family net lies beside a net of the axis, and each half of a driver row holds one block per family.

### GDS

laygo2 writes the GDS. klayout.db then finishes the file, because laygo2 0.6.9's GDS export writes its database units as microns and puts pin texts on layer 0: the pass scales the cell from laygo2's 1 nm units and moves each port text onto the label purpose of the metal pin under it. It also adds the texts of the internal nets. klayout.db draws no other shape of its own.
