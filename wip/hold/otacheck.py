#!/usr/bin/env python
# OTA loop gains with the NMOS-only T-switch
import importlib.util
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

OTA = Path(__file__).resolve().parent.parent / "ota"


def module(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    loaded = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loaded)
    return loaded


def hold_lines(hold_design):
    """The study's load_lines with this study's switches and plates; the buffer stays an ideal stand-in"""
    z = hold_design["sizes"]
    geometry = module("hold_gen", Path(__file__).resolve().parent / "gen.py")

    def load_lines(design, side):
        out, mid, hold, buf = f"out{side}", f"mid{side}", f"hold{side}", f"buf{side}"
        return [
            f"* NMOS-only T-switch, MIM hold capacitor and buffer stand-in on {out}",
            geometry.mos(f"sn1{side}", out, "cal", mid, "0", z["switch"]),
            geometry.mos(f"sn2{side}", hold, "cal", mid, mid if z["inner"].get("body") == "mid" else "0", z["inner"]),
            geometry.mos(f"sn3{side}", mid, "calb", buf, "0", z["tie"]),
            *[geometry.mim(f"ch{side}{k}", hold, "0", z["hold_cap"]["side_um"]) for k in range(z["hold_cap"]["plates"])],
            f"cb{side} {hold} 0 50f",
            f"eb{side} {buf} 0 {hold} 0 1",
            f"rh{side} {hold} vcmref 1g",
        ]
    return load_lines


if __name__ == "__main__":
    hold_design = json.loads(Path(sys.argv[1]).read_text())
    run = Path(sys.argv[2])
    corners = sys.argv[3].split(",") if len(sys.argv) > 3 else ["tt", "ss_hot", "ff_cold", "sf", "fs"]
    ota_gen = module("ota_gen", OTA / "gen.py")
    ota_run = module("ota_run", OTA / "run.py")
    ota_gen.load_lines = hold_lines(hold_design)
    design = json.loads((OTA / "sizes_v4.json").read_text())
    for corner in corners:
        folder = run / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(ota_gen.SPICEINIT)
        (folder / "ota.spice").write_text(ota_gen.ota_netlist(design))
        (folder / "bench.spice").write_text(ota_gen.bench(design, corner))
    print(f"wrote {run}", flush=True)
    with ThreadPoolExecutor(2) as pool:
        statuses = list(pool.map(lambda corner: ota_run.ngspice(run / corner, "bench.spice"), corners))
    results = {}
    for corner, (status, bad) in zip(corners, statuses):
        if status != 0 or bad:
            results[corner] = {"failed": f"status {status}", "errors": bad[:5]}
            print(f"{corner}: FAILED", flush=True)
            continue
        results[corner] = ota_run.corner_figures(run / corner)
        entry = results[corner]
        d, do, dc, co = entry["diff_closed"], entry["diff_open"], entry["cm_closed"], entry["cm_open"]
        print(f"{corner}: diff gain {d['dc_gain_db']:.1f} dB, PM {d['pm_deg']:.1f} deg at {d['ugbw_mhz']:.1f} MHz; "
              f"CMFB closed {dc['pm_deg']:.1f} at {dc['ugbw_mhz']:.2f} MHz, open {co['pm_deg']:.1f} at {co['ugbw_mhz']:.1f} MHz",
              flush=True)
    (run / "results.json").write_text(json.dumps(results, indent=1))
