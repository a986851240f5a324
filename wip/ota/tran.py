#!/usr/bin/env python
# Calibration OTA start-up and slewing transients
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import json
from gen import LIBRARY, SPICEINIT, load_lines

run = HERE / (sys.argv[2] if len(sys.argv) > 2 else "run_v2")
design = json.loads((HERE / (sys.argv[1] if len(sys.argv) > 1 else "sizes_v2.json")).read_text())
folder = run / "tran"
folder.mkdir(exist_ok=True)
(folder / ".spiceinit").write_text(SPICEINIT)
(folder / "ota.spice").write_text((run / "ota.spice").read_text())

common = [
    f'.lib "{LIBRARY}" tt',
    ".temp 27",
    ".include ota.spice",
    "vddh vddh 0 3.3",
    "vcmref vcmref 0 0.9",
    "vcal cal 0 3.3",
    "vcalb calb 0 0",
]
loads = load_lines(design, "p") + load_lines(design, "m")

# start-up from both rails in unity-gain feedback
startup = ["* calibration OTA start-up from low and high outputs"] + common + [
    "xota vddh 0 outm outp outp outm vcmref outp outm ota",
] + loads + [
    ".control",
    "set num_threads=1",
    "set wr_singlescale",
    "set wr_vecnames",
    "option numdgt=7",
]
decks = {}
for label, level in (("low", 0.0), ("high", 2.9)):
    decks[f"startup_{label}.spice"] = "\n".join(startup[:-5] + [
        f".ic v(outp)={level} v(outm)={level} v(holdp)={level} v(holdm)={level}",
    ] + startup[-5:] + [
        "tran 1n 3u 0 1n uic",
        "let cm = (v(outp) + v(outm)) / 2",
        "let dm = v(outp) - v(outm)",
        f"wrdata startup_{label}.dat cm dm",
        f"meas tran cm_start_{label} find cm at=2n",
        f"meas tran cm_end_{label} avg cm from=2.9u to=3u",
        f"echo study: start-up {label} done",
        ".endc", ".end", "",
    ])
for name, text in decks.items():
    (folder / name).write_text(text)

# slewing: open loop, a 160 mV differential step on 0.9 V, outputs precharged to 0.9 V
slew = ["* calibration OTA slewing on a 40 ps skew step"] + common + [
    "vip inp 0 pwl(0 0.9 100n 0.9 100.1n 0.98)",
    "vim inm 0 pwl(0 0.9 100n 0.9 100.1n 0.82)",
    "xota vddh 0 inp inm outp outm vcmref outp outm ota",
] + loads + [
    ".ic v(outp)=0.9 v(outm)=0.9 v(holdp)=0.9 v(holdm)=0.9",
    ".control",
    "set num_threads=1",
    "set wr_singlescale",
    "set wr_vecnames",
    "tran 0.2n 200n",
    "let cm = (v(holdp) + v(holdm)) / 2",
    "let dm = v(holdp) - v(holdm)",
    "wrdata slew.dat cm dm",
    "meas tran dm_a find dm at=110n",
    "meas tran dm_b find dm at=130n",
    "meas tran cm_min min cm from=100n to=200n",
    "meas tran cm_max max cm from=100n to=200n",
    "let slew_v_per_us = (dm_b - dm_a) / 20e-3",
    "print slew_v_per_us",
    "echo study: slew done",
    ".endc",
    ".end",
    "",
]
(folder / "slew.spice").write_text("\n".join(slew))
for deck in ("startup_low.spice", "startup_high.spice", "slew.spice"):
    print(f"running {deck}", flush=True)
    result = subprocess.run(["taskset", "-c", "2-7", "ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    (folder / deck.replace(".spice", ".log")).write_text(result.stdout + result.stderr)
    for line in result.stdout.splitlines():
        if any(key in line for key in ("cm_end", "cm_start", "dm_a", "dm_b", "cm_min", "cm_max", "slew_v_per_us", "rror")):
            print("  " + line.strip(), flush=True)
