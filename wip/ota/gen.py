#!/usr/bin/env python
# Calibration OTA netlist and benches
import json
import os
import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
LIBRARY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
CORNERS = {
    "tt": ("tt", 27, 3.3),
    "ss_hot": ("ss", 125, 2.97),
    "ff_cold": ("ff", -40, 3.63),
    "sf": ("sf", 27, 3.3),
    "fs": ("fs", 27, 3.3),
}
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
GEOMETRY = ("ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' "
            "pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'")


def mos(name, d, g, s, b, entry, width=None, fingers=None):
    width = entry["W"] if width is None else width
    fingers = entry["nf"] if fingers is None else fingers
    model = f"sky130_fd_pr__{entry['kind']}_g5v0d10v5"
    return f"X{name} {d} {g} {s} {b} {model} L={entry['L']:g} W={width:g} nf={fingers} {GEOMETRY}"


def ota_netlist(design):
    z = design["sizes"]
    i = design["currents"]
    c = design["choices"]
    lines = [
        "* calibration OTA, folded cascode with CMFB on an auxiliary tail (scratch study)",
        ".subckt ota vddh vss inp inm outp outm vcm senp senm",
        "* ideal reference currents of the study",
        f"irefn vddh vbn {z['sink_reference']['current']:.6g}",
        f"ibnc vddh vbnc {z['ncascode_bias']['current']:.6g}",
        f"irefp vbp vss {z['source_reference']['current']:.6g}",
        f"ibpc vbpc vss {z['pcascode_bias']['current']:.6g}",
        f"itail vbt vss {z['tail_reference']['current']:.6g}",
        "* bias: wide-swing replicas and cascode gate diodes",
        mos("mcr", "vbn", "vbnc", "xr", "vss", z["ncascode_reference"]),
        mos("mnr", "xr", "vbn", "vss", "vss", z["sink_reference"]),
        mos("mbn", "vbnc", "vbnc", "vss", "vss", z["ncascode_bias"]),
        mos("mqr", "vbp", "vbpc", "yr", "vddh", z["pcascode_reference"]),
        mos("msr", "yr", "vbp", "vddh", "vddh", z["source_reference"]),
        mos("mbp", "vbpc", "vbpc", "vddh", "vddh", z["pcascode_bias"]),
        mos("mtr", "vbt", "vbt", "vddh", "vddh", z["tail_reference"]),
        "* tails, pair in its own well",
        mos("mt", "tail", "vbt", "vddh", "vddh", z["tail"]),
        mos("ma", "tail", "vcmp", "vddh", "vddh", z["aux"]),
        mos("mp1", "fm", "inp", "tail", "tail", z["pair"]),
        mos("mp2", "fp", "inm", "tail", "tail", z["pair"]),
        "* folded cascode",
        mos("mn1", "fp", "vbn", "vss", "vss", z["sink"]),
        mos("mn2", "fm", "vbn", "vss", "vss", z["sink"]),
        mos("mc1", "outp", "vbnc", "fp", "vss", z["ncascode"]),
        mos("mc2", "outm", "vbnc", "fm", "vss", z["ncascode"]),
        mos("mq1", "outp", "vbpc", "sp", "vddh", z["pcascode"]),
        mos("mq2", "outm", "vbpc", "sm", "vddh", z["pcascode"]),
        mos("ms1", "sp", "vbp", "vddh", "vddh", z["source"]),
        mos("ms2", "sm", "vbp", "vddh", "vddh", z["source"]),
        "* CMFB: two sense pairs against vcm, X diode mirrored to the auxiliary tail",
        mos("mta", "ta", "vbt", "vddh", "vddh", z["sense_tail"]),
        mos("mtb", "tb", "vbt", "vddh", "vddh", z["sense_tail"]),
        mos("mda1", "x", "senp", "ta", "ta", z["sense"]),
        mos("mda2", "y", "vcm", "ta", "ta", z["sense"]),
        mos("mdb1", "x", "senm", "tb", "tb", z["sense"]),
        mos("mdb2", "y", "vcm", "tb", "tb", z["sense"]),
        mos("mx", "x", "x", "vss", "vss", z["x_diode"]),
        mos("my", "y", "y", "vss", "vss", z["x_diode"]),
        mos("mxm", "vcmp", "x", "vss", "vss", z["x_mirror"]),
        mos("mpd", "vcmp", "vcmp", "vddh", "vddh", z["p_diode"]),
        *([f"* pair well to substrate, an estimate for the study", f"cwell tail vss {c['tail_well_pf']:g}p"]
          if c.get("tail_well_pf") else []),
        "* output capacitors ahead of the switches",
        f"cop outp vss {design['predictions']['c_o_pf']:.4g}p",
        f"com outm vss {design['predictions']['c_o_pf']:.4g}p",
        ".ends ota",
        "",
    ]
    return "\n".join(lines)


def load_lines(design, side):
    """T-switch, hold capacitor and buffer stand-in on one output"""
    z = design["sizes"]
    c = design["choices"]
    out, mid, hold, buf = f"out{side}", f"mid{side}", f"hold{side}", f"buf{side}"
    return [
        f"* T-switch, hold capacitor and buffer stand-in on {out}",
        mos(f"sn1{side}", out, "cal", mid, "0", z["switch_n"]),
        mos(f"sp1{side}", out, "calb", mid, "vddh", z["switch_p"]),
        mos(f"sn2{side}", mid, "cal", hold, "0", z["switch_n"]),
        mos(f"sp2{side}", mid, "calb", hold, "vddh", z["switch_p"]),
        mos(f"sn3{side}", mid, "calb", buf, "0", z["switch_n"]),
        mos(f"sp3{side}", mid, "cal", buf, "vddh", z["switch_p"]),
        f"ch{side} {hold} 0 {c['hold_pf']:g}p",
        f"cb{side} {hold} 0 {c['buffer_load_ff']:g}f",
        f"eb{side} {buf} 0 {hold} 0 1",
        f"rh{side} {hold} vcmref 1g",
    ]


def bench(design, corner):
    process, temp, vddh = CORNERS[corner]
    lines = [
        f"* calibration OTA loop gains and operating point at {corner}",
        f'.lib "{LIBRARY}" {process}',
        f".temp {temp}",
        ".include ota.spice",
        f"vddh vddh 0 {vddh}",
        "vcmref vcmref 0 0.9",
        f"vcal cal 0 {vddh}",
        "vcalb calb 0 0",
        "* differential loop broken for AC only, with DC shifts that set vod and the input CM",
        "vshp shp outm 0",
        "vshm shm outp 0",
        "lfp shp ginp 1g",
        "lfm shm ginm 1g",
        "cip ginp injp 1",
        "cim ginm injm 1",
        "vinjp injp 0 dc 0 ac 0.5",
        "vinjm injm 0 dc 0 ac -0.5",
        "* CMFB loop broken the same way at the sense gates",
        "lsp outp gsenp 1g",
        "lsm outm gsenm 1g",
        "csp gsenp injc 1",
        "csm gsenm injc 1",
        "vinjc injc 0 dc 0 ac 0",
        "xota vddh 0 ginp ginm outp outm vcmref gsenp gsenm ota",
    ]
    lines += load_lines(design, "p") + load_lines(design, "m")
    nodes = ("outp outm ginp ginm xota.tail xota.fp xota.fm xota.sp xota.sm xota.vbn xota.vbnc xota.vbp "
             "xota.vbpc xota.vbt xota.vcmp xota.x xota.y xota.ta holdp holdm")
    currents = " ".join(
        f"@m.xota.x{name}.msky130_fd_pr__{kind}_g5v0d10v5[{quantity}]"
        for name, kind in (("mt", "pfet"), ("ma", "pfet"), ("mp1", "pfet"), ("mn1", "nfet"), ("ms1", "pfet"),
                           ("mc1", "nfet"), ("mq1", "pfet"))
        for quantity in ("id", "gm", "gds"))
    control = [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
    ]

    def ac_run(tag, kind, sweep="dec 20 1 1e10"):
        steps = []
        if kind == "diff":
            steps += ["alter vinjp ac=0.5", "alter vinjm ac=-0.5", "alter vinjc ac=0"]
        else:
            steps += ["alter vinjp ac=0", "alter vinjm ac=0", "alter vinjc ac=1"]
        steps += [f"ac {sweep}"]
        if kind == "diff":
            steps += ["let loop = (v(outp) - v(outm)) / (v(ginp) - v(ginm))"]
        else:
            steps += ["let loop = -0.5 * (v(outp) + v(outm)) / v(gsenp)"]
        steps += ["let loop_re = real(loop)", "let loop_im = imag(loop)",
                  f"wrdata {tag}.dat loop_re loop_im", f"echo study: {tag} done"]
        return steps

    def state(calibrate):
        return [f"alter vcal dc={vddh * calibrate:g}", f"alter vcalb dc={vddh * (1 - calibrate):g}"]

    def shift(differential, common):
        return [f"alter vshp dc={common + differential / 2:g}", f"alter vshm dc={common - differential / 2:g}"]

    # closed switches, operating point
    control += state(1) + shift(0, 0)
    control += ["op", f"print {' '.join(f'v({node})' for node in nodes.split())} > op_closed.txt",
                f"print {currents} >> op_closed.txt", "echo study: op done"]
    control += ac_run("diff_closed", "diff") + ac_run("cm_closed", "cm")
    control += state(0) + ac_run("diff_open", "diff") + ac_run("cm_open", "cm")

    # gain over the control swing and the input common mode, switches closed
    control += state(1)
    for vod in (0.3, 0.6, -0.3, -0.6):
        control += shift(vod, 0) + ac_run(f"diff_vod{vod:+.1f}", "diff", "dec 1 1 10")
        control += ["op", f"print v(outp) v(outm) v(xota.fp) v(xota.fm) v(xota.sp) v(xota.sm) v(xota.tail) > op_vod{vod:+.1f}.txt"] + ac_run(f"cm_vod{vod:+.1f}", "cm")
    for common in (-0.2, 0.2):
        control += shift(0, common) + ac_run(f"diff_icm{common:+.1f}", "diff", "dec 1 1 10")
        control += ["op", f"print v(outp) v(outm) v(ginp) v(ginm) > op_icm{common:+.1f}.txt"]
    control += [".endc", ".end", ""]
    return "\n".join(lines + control)


def mc_netlist(design, samples):
    """Copies of the OTA in unity-gain feedback, each with its own loop break for the DC gain"""
    lines = ["* calibration OTA copies for offset and gain over mismatch", f'.lib "{LIBRARY}" tt_mm', ".include ota.spice",
             "vddh vddh 0 3.3", "vcmref vcmref 0 0.9", "vinjp injp 0 dc 0 ac 0.5", "vinjm injm 0 dc 0 ac -0.5"]
    for k in range(samples):
        lines += [
            f"l{k}p outm{k} ginp{k} 1g",
            f"l{k}m outp{k} ginm{k} 1g",
            f"c{k}p ginp{k} injp 1",
            f"c{k}m ginm{k} injm 1",
            f"x{k} vddh 0 ginp{k} ginm{k} outp{k} outm{k} vcmref outp{k} outm{k} ota",
            f"c{k}hp outp{k} 0 5p",
            f"c{k}hm outm{k} 0 5p",
        ]
    lines += [".end", ""]
    return "\n".join(lines)


MATCHED = (("mp1", "pfet"), ("mp2", "pfet"), ("mn1", "nfet"), ("mn2", "nfet"), ("ms1", "pfet"), ("ms2", "pfet"),
           ("mc1", "nfet"), ("mc2", "nfet"), ("mq1", "pfet"), ("mq2", "pfet"))


def mc_driver(samples, seeds):
    lines = [
        "* calibration OTA mismatch draw",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set width=8000",
        "option numdgt=9",
    ]
    for draw, seed in enumerate(seeds):
        lines += [f"setseed {seed}", "source mc_netlist.spice" if draw == 0 else "mc_source", "op"]
        offsets = " ".join(f"v(outp{k})-v(outm{k})" for k in range(samples))
        lines += [f"print {offsets} > mc_offset{draw}.txt"]
        shifts = " ".join(f"@m.x{k}.x{name}.msky130_fd_pr__{kind}_g5v0d10v5[delvto]" for k in range(samples)
                          for name, kind in MATCHED)
        lines += [f"print {shifts} > mc_vt{draw}.txt", "ac lin 1 1 1"]
        for k in range(samples):
            lines.append(f"let g{k} = real((v(outp{k}) - v(outm{k})) / (v(ginp{k}) - v(ginm{k})))")
        lines += ["print " + " ".join(f"g{k}" for k in range(samples)) + f" > mc_gain{draw}.txt",
                  f"echo study: mc draw {draw + 1} done"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    sizes_file = HERE / (sys.argv[1] if len(sys.argv) > 1 else "sizes.json")
    run = HERE / (sys.argv[2] if len(sys.argv) > 2 else "run")
    design = json.loads(sizes_file.read_text())
    run.mkdir(exist_ok=True)
    (run / "ota.spice").write_text(ota_netlist(design))
    for corner in CORNERS:
        folder = run / corner
        folder.mkdir(exist_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "ota.spice").write_text(ota_netlist(design))
        (folder / "bench.spice").write_text(bench(design, corner))
    folder = run / "mc"
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "ota.spice").write_text(ota_netlist(design))
    (folder / "mc_netlist.spice").write_text(mc_netlist(design, 30))
    (folder / "mc.spice").write_text(mc_driver(30, (11, 12, 13, 14)))
    print(f"wrote {run}: ota.spice, five corner benches and the mismatch deck", flush=True)
