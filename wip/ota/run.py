#!/usr/bin/env python
# Calibration OTA bench runs and figures
import json
import math
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
CORNERS = ("tt", "ss_hot", "ff_cold", "sf", "fs")
JOBS = 3


def say(text):
    print(text, flush=True)


def ngspice(folder, deck):
    start = time.monotonic()
    say(f"{folder.name}: ngspice started")
    with (folder / "ngspice.log").open("w") as log:
        status = subprocess.run(["taskset", "-c", "2-7", "ngspice", "-b", deck], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env={"OMP_NUM_THREADS": "1", "PATH": "/usr/local/bin:/usr/bin:/bin"}).returncode
    text = (folder / "ngspice.log").read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if any(word in line.lower() for word in ("error", "singular", "timestep too small", "iteration limit", "no convergence"))]
    say(f"{folder.name}: ngspice finished with status {status} in {time.monotonic() - start:.0f} s"
        + (f", {len(bad)} error line(s): {bad[:2]}" if bad else ""))
    return status, bad


def loop_figures(path):
    """Signed DC gain in dB, UGBW in MHz and phase margin in degrees of a loop-gain record"""
    data = np.loadtxt(path, skiprows=1)
    if data.ndim == 1:
        data = data[np.newaxis, :]
    frequency, loop = data[:, 0], data[:, 1] + 1j * data[:, 2]
    magnitude = np.abs(loop)
    figures = {"dc_gain_db": float(math.copysign(20 * math.log10(magnitude[0]), loop[0].real))}
    if len(frequency) < 3:
        return figures
    phase = np.degrees(np.unwrap(np.angle(loop)))
    below = np.flatnonzero(magnitude < 1)
    if loop[0].real <= 0 or len(below) == 0 or below[0] == 0:
        figures.update(ugbw_mhz=None, pm_deg=None)
        return figures
    k = below[0]
    u = (math.log(magnitude[k - 1])) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    crossing = math.exp(math.log(frequency[k - 1]) + u * (math.log(frequency[k]) - math.log(frequency[k - 1])))
    phase_at = phase[k - 1] + u * (phase[k] - phase[k - 1])
    figures.update(ugbw_mhz=crossing / 1e6, pm_deg=float(180 + phase_at))
    # a second crossing back above one is a failure sign
    if np.any(magnitude[k:] > 1):
        figures["recrossing_mhz"] = float(frequency[k + np.flatnonzero(magnitude[k:] > 1)[0]] / 1e6)
    return figures


def read_print(path):
    """name = value pairs of an ngspice print of single values"""
    values = {}
    for line in Path(path).read_text().splitlines():
        parts = line.split("=")
        if len(parts) == 2:
            try:
                values[parts[0].strip()] = float(parts[1].split()[0])
            except ValueError:
                pass
    return values


def corner_figures(folder):
    figures = {"op": read_print(folder / "op_closed.txt")}
    for name in ("diff_closed", "cm_closed", "diff_open", "cm_open"):
        figures[name] = loop_figures(folder / f"{name}.dat")
    for tag in ("vod+0.3", "vod+0.6", "vod-0.3", "vod-0.6", "icm-0.2", "icm+0.2"):
        figures[f"diff_{tag}"] = loop_figures(folder / f"diff_{tag}.dat")
        if (folder / f"cm_{tag}.dat").exists():
            figures[f"cm_{tag}"] = loop_figures(folder / f"cm_{tag}.dat")
        figures[f"op_{tag}"] = read_print(folder / f"op_{tag}.txt")
    return figures


def mc_figures(folder):
    offsets, gains = [], []
    for path in sorted(folder.glob("mc_offset*.txt")):
        offsets += list(read_print(path).values())
        gains += list(read_print(path.with_name(path.name.replace("offset", "gain"))).values())
    if not offsets or len(offsets) != len(gains):
        raise ValueError(f"{folder}: {len(offsets)} offsets and {len(gains)} gains read")
    offsets = np.array(offsets) * 1e3

    # offset against the drawn VT shifts: least-squares weights and each group's share
    shifts = []
    for path in sorted(folder.glob("mc_vt*.txt")):
        shifts += list(read_print(path).values())
    shares = {}
    if shifts:
        shifts = np.array(shifts).reshape(len(offsets), -1) * 1e3
        weights, *_ = np.linalg.lstsq(shifts, offsets, rcond=None)
        names = ("pair", "pair", "sinks", "sinks", "sources", "sources", "ncascodes", "ncascodes", "pcascodes", "pcascodes")
        for index, name in enumerate(names):
            shares.setdefault(name, {"weights": [], "sigma_mv": 0.0})
            shares[name]["weights"].append(round(float(weights[index]), 4))
            shares[name]["sigma_mv"] += float((weights[index] * shifts[:, index]).var(ddof=1))
        for name in shares:
            shares[name]["sigma_mv"] = math.sqrt(shares[name]["sigma_mv"])
        shares["residual_mv"] = float((offsets - shifts @ weights).std(ddof=1))
    gains = 20 * np.log10(np.abs(np.array(gains))) * np.sign(np.array(gains))
    return {
        "samples": len(offsets),
        "offset_mean_mv": float(offsets.mean()), "offset_sigma_mv": float(offsets.std(ddof=1)),
        "offset_mean_3sigma_mv": [float(offsets.mean() - 3 * offsets.std(ddof=1)), float(offsets.mean() + 3 * offsets.std(ddof=1))],
        "gain_mean_db": float(gains.mean()), "gain_sigma_db": float(gains.std(ddof=1)),
        "gain_mean_minus_3sigma_db": float(gains.mean() - 3 * gains.std(ddof=1)),
        "offsets_mv": [round(float(value), 4) for value in offsets],
        "shares": shares,
    }


if __name__ == "__main__":
    run = HERE / (sys.argv[1] if len(sys.argv) > 1 else "run")
    wanted = sys.argv[2].split(",") if len(sys.argv) > 2 else list(CORNERS) + ["mc"]
    jobs = [(run / name, "mc.spice" if name == "mc" else "bench.spice") for name in wanted]
    with ThreadPoolExecutor(JOBS) as pool:
        statuses = dict(zip(wanted, pool.map(lambda job: ngspice(*job), jobs)))
    results = {}
    for name in wanted:
        status, bad = statuses[name]
        if status != 0 or bad:
            results[name] = {"failed": f"status {status}", "errors": bad[:5]}
            continue
        try:
            results[name] = mc_figures(run / name) if name == "mc" else corner_figures(run / name)
        except (OSError, ValueError, IndexError) as error:
            results[name] = {"failed": str(error)}
    (run / "results.json").write_text(json.dumps(results, indent=1))
    say(f"wrote {run / 'results.json'}")
    for name in wanted:
        entry = results[name]
        if "failed" in entry:
            say(f"{name}: FAILED {entry['failed']}")
            continue
        if name == "mc":
            say(f"mc: {entry['samples']} samples, offset mean {entry['offset_mean_mv']:.3f} mV sigma "
                f"{entry['offset_sigma_mv']:.3f} mV, gain mean {entry['gain_mean_db']:.1f} dB sigma {entry['gain_sigma_db']:.2f} dB")
            for group, share in entry["shares"].items():
                say(f"    {group}: " + (f"{share:.4f} mV" if isinstance(share, float) else
                                       f"weights {share['weights']}, sigma {share['sigma_mv']:.3f} mV"))
            continue
        d, dc = entry["diff_closed"], entry["cm_closed"]
        do, co = entry["diff_open"], entry["cm_open"]
        op = entry["op"]
        def text(value, form):
            return "none" if value is None else format(value, form)
        say(f"{name}: diff gain {d['dc_gain_db']:.1f} dB, PM {text(d.get('pm_deg'), '.1f')} deg, UGBW {text(d.get('ugbw_mhz'), '.1f')} MHz"
            f" | open: PM {text(do.get('pm_deg'), '.1f')} UGBW {text(do.get('ugbw_mhz'), '.0f')}"
            f" | CMFB closed {dc['dc_gain_db']:.1f} dB PM {text(dc.get('pm_deg'), '.1f')} at {text(dc.get('ugbw_mhz'), '.2f')} MHz"
            f", open PM {text(co.get('pm_deg'), '.1f')} at {text(co.get('ugbw_mhz'), '.1f')} MHz")
        say(f"    out {op.get('v(outp)', float('nan')):.3f}/{op.get('v(outm)', float('nan')):.3f} V, fold {op.get('v(xota.fp)', float('nan')):.3f} V, "
            f"tail {op.get('v(xota.tail)', float('nan')):.3f} V, vcmp {op.get('v(xota.vcmp)', float('nan')):.3f} V; gain at vod +-0.3 "
            f"{entry['diff_vod+0.3']['dc_gain_db']:.1f}/{entry['diff_vod-0.3']['dc_gain_db']:.1f}, +-0.6 "
            f"{entry['diff_vod+0.6']['dc_gain_db']:.1f}/{entry['diff_vod-0.6']['dc_gain_db']:.1f} dB; input CM -+0.2 "
            f"{entry['diff_icm-0.2']['dc_gain_db']:.1f}/{entry['diff_icm+0.2']['dc_gain_db']:.1f} dB")
