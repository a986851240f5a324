# Design studies, not part of the build

The calibration amplifier's sizing (`bados size calamp`, from `spec/calamp.toml`) started
from the two studies in this folder. They are kept as the record of their prototype runs:
the alternatives that were tried, the numerical checks of the droop bench's settings and
the open problems that the studies found. Nothing here is built, tested or signed off, and
no make target reads it. The present design and its figures are in `doc/calamp.rst`.

| Path | Content |
|---|---|
| `ota/study.md` | the OTA study: topology, sizes, figures per corner of its prototype runs, open problems |
| `ota/*.py`, `ota/*.json` | its sizing, netlist generator and run scripts, and the sizes they wrote |
| `hold/study.md` | the hold path study: T-switch, hold capacitor, hold buffer, level shifter and droop |
| `hold/*.py`, `hold/*.json` | its sizing, netlist generator and run scripts |

The scripts run with `PYTHONPATH=$PWD build/venv/bin/python wip/ota/sizing.py` (and their kin)
from the repository root, and write their runs into the folder that they are given. The
studies' draft specification became `spec/calamp.toml`. The run folders that the studies
name were not kept in the repository.
