#!/usr/bin/env python
# Calibration hold path bench runs and figures
import json
import math
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

CORNERS = ("tt", "ss_hot", "ff_cold", "sf", "fs")
LEVELS = ("0.6", "0.9", "1.2")
LOADS = ("small", "nominal", "large")
JOBS = 2
BAD_WORDS = ("error", "singular", "timestep too small", "iteration limit", "no convergence")


def say(text):
    print(text, flush=True)


def ngspice(folder, deck):
    start = time.monotonic()
    log = folder / deck.replace(".spice", ".log")
    say(f"{folder.name}/{deck}: ngspice started")
    with log.open("w") as handle:
        status = subprocess.run(["taskset", "-c", "2-7", "ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT,
                                env={"OMP_NUM_THREADS": "1", "PATH": "/usr/local/bin:/usr/bin:/bin"}).returncode
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines() if any(word in line.lower() for word in BAD_WORDS)]
    seconds = time.monotonic() - start
    say(f"{folder.name}/{deck}: status {status} in {seconds:.0f} s" + (f", {len(bad)} error line(s): {bad[:2]}" if bad else ""))
    return {"status": status, "errors": bad[:5], "seconds": round(seconds, 1)}


def loop_figures(frequency, loop):
    """DC gain in dB, UGBW in MHz and phase margin in degrees of one loop-gain record"""
    magnitude = np.abs(loop)
    figures = {"dc_gain_db": float(math.copysign(20 * math.log10(magnitude[0]), loop[0].real))}
    phase = np.degrees(np.unwrap(np.angle(loop)))
    below = np.flatnonzero(magnitude < 1)
    if loop[0].real <= 0 or len(below) == 0 or below[0] == 0:
        figures.update(ugbw_mhz=None, pm_deg=None)
        return figures
    k = below[0]
    u = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    crossing = math.exp(math.log(frequency[k - 1]) + u * (math.log(frequency[k]) - math.log(frequency[k - 1])))
    figures.update(ugbw_mhz=crossing / 1e6, pm_deg=float(180 + phase[k - 1] + u * (phase[k] - phase[k - 1])))
    if np.any(magnitude[k:] > 1):
        figures["recrossing_mhz"] = float(frequency[k + np.flatnonzero(magnitude[k:] > 1)[0]] / 1e6)
    return figures


def read_print(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        parts = line.split("=")
        if len(parts) == 2:
            try:
                values[parts[0].strip()] = float(parts[1].split()[0])
            except ValueError:
                pass
    return values


def loop_results(folder):
    results = {}
    for level in LEVELS:
        data = np.loadtxt(folder / f"loop_{level}.dat", skiprows=1)
        frequency = data[:, 0]
        op = read_print(folder / f"op_{level}.txt")
        for index, load in enumerate(LOADS):
            real, imaginary = data[:, 1 + 2 * index], data[:, 2 + 2 * index]
            figures = loop_figures(frequency, real + 1j * imaginary)
            figures["offset_mv"] = (op[f"v(out_{load})"] - float(level)) * 1e3
            figures["load_ff"] = op[f"@m.xload_{load}.xg.msky130_fd_pr__nfet_01v8[cgg]"] * 1e15
            figures["tail_ua"] = abs(op[f"@m.xbuf_{load}.xmt.msky130_fd_pr__pfet_g5v0d10v5[id]"]) * 1e6
            figures["tail_v"] = op[f"v(xbuf_{load}.tail)"]
            results[f"{load}@{level}"] = figures
    return results


def read_measures(log):
    """name = value lines that meas prints; a failed measure is absent"""
    values = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = re.match(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def droop_results(folder, setting):
    """Figures of every copy from the saved waveforms, shifter timing from the measures"""
    meta = json.loads((folder / f"droop_{setting}.json").read_text())
    values = read_measures(folder / f"droop_{setting}.log")
    path = folder / "droop.dat" if setting == "tight" else folder / f"droop_{setting}.dat"
    header = path.read_text().split("\n", 1)[0].split()
    data = np.loadtxt(path, skiprows=1)
    time = data[:, 0]
    start, stop = (value * 1e-6 for value in meta["window_us"])
    before = meta["open_us"] * 1e-6 - 10e-9
    inside = (time > start) & (time < stop)
    if inside.sum() < 100:
        raise ValueError(f"{path}: {inside.sum()} points in the window")
    results = {"copies": {}, "shifters": {}, "points": int(inside.sum())}
    for name, level, variant, side, shifter in meta["copies"]:
        hold_name = f"v({'xr' if variant == 'reference' else 'xp'}_{name}.hold)"
        output = data[:, header.index(f"v(ctl_{name})")]
        hold = data[:, header.index(hold_name)]
        v0, v1 = np.interp([start, stop], time, output)
        h0, h1 = np.interp([start, stop], time, hold)
        window = np.concatenate(([v0], output[inside], [v1]))
        results["copies"][name] = {
            "level": level, "variant": variant, "side": side,
            "droop_mv": float(np.max(np.abs(window - v0)) * 1e3), "drift_mv": float((v1 - v0) * 1e3),
            "pedestal_mv": float((v0 - np.interp(before, time, output)) * 1e3),
            "hold_drift_mv": float((h1 - h0) * 1e3), "held_v": float(v0),
            "hold_offset_mv": float((v0 - h0) * 1e3),
        }
    for key, value in values.items():
        if key.startswith("topen_"):
            shifter = key[len("topen_"):]
            tie = values.get(f"ttie_{shifter}")
            results["shifters"][shifter] = {"open_ns": value * 1e9, "gap_ns": None if tie is None else (tie - value) * 1e9}
    if len(results["shifters"]) != 6:
        raise ValueError(f"{folder.name} {setting}: {len(results['shifters'])} of 6 shifter timings read")
    return results


def summary(results, setting):
    say(f"droop, {setting} settings (largest absolute change of the buffer output in the window, uV; "
        f"drift to the window's end, uV; pedestal at opening, mV; buffer offset, mV)")
    say(f"{'corner':8} {'copy':8} " + " ".join(f"{level:>7}" for level in LEVELS))
    for corner, entry in results.items():
        droop = entry.get(f"droop_{setting}")
        if not droop or "failed" in droop:
            say(f"{corner:8} FAILED {droop.get('failed') if droop else 'not run'}")
            continue
        rows = {}
        for name, copy in droop["copies"].items():
            rows.setdefault(f"{copy['variant']}/{copy['side']}", {})[f"{copy['level']:.1f}"] = copy
        for row, cells in rows.items():
            say(f"{corner:8} {row:16} " + " ".join(f"{cells[level]['droop_mv'] * 1e3:8.2f}" for level in LEVELS)
                + "  drift " + " ".join(f"{cells[level]['drift_mv'] * 1e3:+8.2f}" for level in LEVELS)
                + "  offset " + " ".join(f"{cells[level]['hold_offset_mv']:+.2f}" for level in LEVELS)
                + "  pedestal " + " ".join(f"{cells[level]['pedestal_mv']:+.2f}" for level in LEVELS))
        gaps = [value["gap_ns"] for value in droop["shifters"].values()]
        say(f"{corner:8} switches open to tie closed: {min(gaps):.2f} to {max(gaps):.2f} ns" if gaps and None not in gaps
            else f"{corner:8} shifter timing missing")


if __name__ == "__main__":
    run = Path(sys.argv[1])
    corners = sys.argv[2].split(",") if len(sys.argv) > 2 else list(CORNERS)
    decks = sys.argv[3].split(",") if len(sys.argv) > 3 else ["loop", "droop_tight"]
    jobs = [(run / corner, f"{deck}.spice") for corner in corners for deck in decks]
    with ThreadPoolExecutor(JOBS) as pool:
        statuses = list(pool.map(lambda job: ngspice(*job), jobs))
    path = run / "results.json"
    results = json.loads(path.read_text()) if path.exists() else {}
    for (folder, deck), status in zip(jobs, statuses):
        entry = results.setdefault(folder.name, {})
        name = deck.replace(".spice", "")
        if status["status"] != 0 or status["errors"]:
            entry[name] = {"failed": f"status {status['status']}", "errors": status["errors"]}
            continue
        try:
            entry[name] = loop_results(folder) if name == "loop" else droop_results(folder, name.split("_", 1)[1])
        except (OSError, ValueError, IndexError, KeyError) as error:
            entry[name] = {"failed": str(error)}
        entry[name + "_seconds"] = status["seconds"]
    path.write_text(json.dumps(results, indent=1))
    say(f"wrote {path}")
    for corner, entry in results.items():
        loop = entry.get("loop")
        if not loop or "failed" in loop:
            continue
        worst = min(loop.items(), key=lambda item: item[1]["pm_deg"] if item[1]["pm_deg"] is not None else -999)
        say(f"{corner}: buffer PM " + ", ".join(f"{key} {value['pm_deg']:.1f}" for key, value in loop.items() if value["pm_deg"] is not None)
            + f"; worst {worst[0]} {worst[1]['pm_deg']:.1f} deg at {worst[1]['ugbw_mhz']:.1f} MHz")
        nominal = {key: value for key, value in loop.items() if key.startswith("nominal@")}
        say(f"    nominal load: UGBW " + ", ".join(f"{value['ugbw_mhz']:.1f}" for value in nominal.values())
            + " MHz, gain " + ", ".join(f"{value['dc_gain_db']:.1f}" for value in nominal.values())
            + " dB, offset " + ", ".join(f"{value['offset_mv']:+.2f}" for value in nominal.values())
            + " mV, load " + ", ".join(f"{value['load_ff']:.0f}" for value in nominal.values()) + " fF")
    for setting in sorted({key.split("_", 1)[1] for entry in results.values() for key in entry
                           if key.startswith("droop_") and not key.endswith("_seconds")}):
        summary(results, setting)
