# Work in progress, not part of the build

The calibration amplifier is not built yet. This folder keeps its two design studies
and their scripts, so that its sizing can start from them. Nothing here is built,
tested or signed off, and no make target reads it.

| Path | Content |
|---|---|
| `calamp.toml` | draft specification of a `bados size calamp` that does not exist yet |
| `ota/study.md` | the OTA study: topology, sizes, figures per corner of its prototype runs, open problems |
| `ota/*.py`, `ota/*.json` | its sizing, netlist generator and run scripts, and the sizes they wrote |
| `hold/study.md` | the hold path study: T-switch, hold capacitor, hold buffer, level shifter and droop |
| `hold/*.py`, `hold/*.json` | its sizing, netlist generator and run scripts |

The scripts run with `PYTHONPATH=$PWD build/venv/bin/python wip/ota/sizing.py` (and their kin)
from the repository root, and write their runs into the folder that they are given.
The run folders that the studies name were not kept in the repository.
