#!/usr/bin/env python
# Calibration hold path netlists and benches
import json
import os
import sys
from pathlib import Path

LIBRARY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
CORNERS = {
    "tt": ("tt", 27, 3.3, 1.8),
    "ss_hot": ("ss", 125, 2.97, 1.62),
    "ff_cold": ("ff", -40, 3.63, 1.98),
    "sf": ("sf", 27, 3.3, 1.8),
    "fs": ("fs", 27, 3.3, 1.8),
}
LEVELS = (0.6, 0.9, 1.2)
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
GEOMETRY = ("ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' "
            "pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'")

# delay-line control load: thin-oxide gate of about 0.1, 0.3 and 0.6 pF at 0.9 V
VCDL_WIDTHS = {"small": 12, "nominal": 40, "large": 80}

# droop bench timing, seconds
T_RAMP = 0.2e-6
T_OPEN = 2.0e-6
T_RAIL = 0.1e-6
T_RAIL_RISE = 0.5e-6
T_SETTLE = 1.0e-6
T_WINDOW = 100e-6

# simulator settings of the droop bench, and the two sets that judge them
OPTIONS = {
    "tight": {"options": "method=gear gmin=1e-15 abstol=1e-14 vntol=1e-9 reltol=1e-5", "max_step": 50e-9},
    "fine": {"options": "method=gear gmin=1e-15 abstol=1e-15 vntol=1e-10 reltol=1e-6", "max_step": 10e-9},
    "default": {"options": "method=gear", "max_step": 200e-9},
}


def mos(name, d, g, s, b, entry, kind=None):
    kind = kind or f"{entry['kind']}_g5v0d10v5"
    return f"X{name} {d} {g} {s} {b} sky130_fd_pr__{kind} L={entry['L']:g} W={entry['W']:g} nf={entry['nf']} {GEOMETRY}"


def mim(name, top, bottom, side):
    return f"X{name} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 w={side:g} l={side:g}"


def cells(design):
    """Hold buffer, hold path of one side, level shifter and delay-line load"""
    z = design["sizes"]
    c = design["choices"]
    hold = z["hold_cap"]
    pull_down = {"kind": "nfet", "W": c["shifter_pull_down"][0], "L": c["shifter_pull_down"][1], "nf": 1}
    pull_up = {"kind": "pfet", "W": c["shifter_pull_up"][0], "L": c["shifter_pull_up"][1], "nf": 1}
    driver_n = {"kind": "nfet", "W": c["driver_nfet"][0], "L": c["driver_nfet"][1], "nf": 1}
    driver_p = {"kind": "pfet", "W": c["driver_pfet"][0], "L": c["driver_pfet"][1], "nf": 1}
    lines = [
        "* hold buffer: PMOS pair in its own well, NMOS mirror, inp is the + input",
        ".subckt holdbuf vddh vss inp inm out vbt offset=0",
        mos("mt", "tail", "vbt", "vddh", "vddh", z["tail"]),
        mos("mpa", "x", "inp", "tail", "tail", z["pair"]),
        mos("mpb", "out", "inm", "tail", "tail", z["pair"]),
        mos("mna", "x", "x", "vss", "vss", z["mirror"]),
        mos("mnb", "out", "x", "vss", "vss", z["mirror"]),
        "* offset current of the study, zero in the design",
        "ioff x vss {offset}",
        ".ends holdbuf",
        "",
        "* buffer bias: PMOS diode of the tail mirror",
        ".subckt holdbias vddh vss vbt",
        mos("mr", "vbt", "vbt", "vddh", "vddh", z["tail_reference"]),
        f"iref vbt vss {z['currents']['reference_ua']:g}u",
        ".ends holdbias",
        "",
        "* delay-line control input: thin-oxide gate",
        ".subckt vcdlload ctl vss width=40",
        "Xg vss ctl vss vss sky130_fd_pr__nfet_01v8 L=1 W={width} nf={width/4} " + GEOMETRY,
        ".ends vcdlload",
        "",
        "* hold path of one side: T-switch, hold capacitor, buffer, decap and delay-line load",
        "* the inner switch's body is 'body': mid (own p-well) in the design, vss in the alternative",
        ".subckt holdpath vddh vss ota cal calb ctl vbt mid body offset=0",
        mos("ms1", "ota", "cal", "mid", "vss", z["switch"]),
        mos("ms2", "hold", "cal", "mid", "body", z["inner"]),
        mos("ms3", "mid", "calb", "ctl", "vss", z["tie"]),
        *[mim(f"ch{k}", "hold", "vss", hold["side_um"]) for k in range(hold["plates"])],
        "Xbuf vddh vss hold ctl ctl vbt holdbuf offset={offset}",
        mim("cd", "ctl", "vss", z["decap"]["side_um"]),
        "Xload ctl vss vcdlload width=40",
        ".ends holdpath",
        "",
        "* reference without switches: the hold node is charged by an ideal source that is exactly zero once open",
        ".subckt holdref vddh vss src gate ctl vbt",
        "bchg vss hold i = 1m * (v(src) - v(hold)) * v(gate)",
        *[mim(f"ch{k}", "hold", "vss", hold["side_um"]) for k in range(hold["plates"])],
        "Xbuf vddh vss hold ctl ctl vbt holdbuf",
        mim("cd", "ctl", "vss", z["decap"]["side_um"]),
        "Xload ctl vss vcdlload width=40",
        ".ends holdref",
        "",
        "* cal_en from VDD to VDDH: cross-coupled shifter, then two inverters per output",
        "* cal follows the fast pull-down of b and calb the slow rise of a, so the switches open before the tie closes",
        ".subckt levelshift vdd vddh vss en cal calb",
        "Xin enb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 " + GEOMETRY,
        "Xip enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 " + GEOMETRY,
        mos("mna", "a", "en", "vss", "vss", pull_down),
        mos("mnb", "b", "enb", "vss", "vss", pull_down),
        mos("mpa", "a", "b", "vddh", "vddh", pull_up),
        mos("mpb", "b", "a", "vddh", "vddh", pull_up),
        mos("mb1n", "b1", "b", "vss", "vss", driver_n),
        mos("mb1p", "b1", "b", "vddh", "vddh", driver_p),
        mos("mb2n", "cal", "b1", "vss", "vss", driver_n),
        mos("mb2p", "cal", "b1", "vddh", "vddh", driver_p),
        mos("ma1n", "a1", "a", "vss", "vss", driver_n),
        mos("ma1p", "a1", "a", "vddh", "vddh", driver_p),
        mos("ma2n", "calb", "a1", "vss", "vss", driver_n),
        mos("ma2p", "calb", "a1", "vddh", "vddh", driver_p),
        ".ends levelshift",
        "",
    ]
    return "\n".join(lines)


def header(corner, title):
    process, temp, vddh, vdd = CORNERS[corner]
    return [f"* {title} at {corner}", f'.lib "{LIBRARY}" {process}', f".temp {temp}", ".include cells.spice",
            f"vddh vddh 0 {vddh}", f"vdd vdd 0 {vdd}"]


def loop_bench(design, corner):
    """Loop gain of the buffer with its load, broken at the feedback gate for AC only"""
    lines = header(corner, "hold buffer loop gain")
    lines += ["vin in 0 0.9", "Xbias vddh 0 vbt holdbias"]
    z = design["sizes"]
    for name, width in VCDL_WIDTHS.items():
        lines += [
            f"* {name} delay-line load",
            f"Xbuf_{name} vddh 0 in g_{name} out_{name} vbt holdbuf",
            mim(f"cd_{name}", f"out_{name}", "0", z["decap"]["side_um"]),
            f"Xload_{name} out_{name} 0 vcdlload width={width}",
            f"lfb_{name} out_{name} g_{name} 1g",
            f"cfb_{name} g_{name} inj 1",
        ]
    lines += ["vinj inj 0 dc 0 ac 1"]
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    for level in LEVELS:
        tag = f"{level:.1f}"
        control += [f"alter vin dc={level}", "op"]
        prints = []
        for name in VCDL_WIDTHS:
            prints += [f"v(out_{name})", f"v(xbuf_{name}.tail)", f"v(xbuf_{name}.x)",
                       f"@m.xload_{name}.xg.msky130_fd_pr__nfet_01v8[cgg]",
                       f"@m.xbuf_{name}.xmt.msky130_fd_pr__pfet_g5v0d10v5[id]"]
        control += [f"print {' '.join(prints)} > op_{tag}.txt", "ac dec 20 1 1e10"]
        vectors = []
        for name in VCDL_WIDTHS:
            control += [f"let loop_{name} = -v(out_{name}) / v(g_{name})",
                        f"let re_{name} = real(loop_{name})", f"let im_{name} = imag(loop_{name})"]
            vectors += [f"re_{name}", f"im_{name}"]
        control += [f"wrdata loop_{tag}.dat {' '.join(vectors)}", f"echo study: loop at {tag} V done"]
    control += [".endc", ".end", ""]
    return "\n".join(lines + control)


def droop_bench(design, corner, setting):
    """Hold, open, watch: design (body on mid), alternative (body on vss), offsets, reference"""
    process, temp, vddh, vdd = CORNERS[corner]
    option = OPTIONS[setting]
    lines = header(corner, f"hold droop, {setting} settings")
    lines += [f".options {option['options']}", "Xbias vddh 0 vbt holdbias",
              f"ven en 0 pwl(0 {vdd} {T_OPEN:g} {vdd} {T_OPEN + 100e-12:g} 0)",
              f"vgate gate 0 pwl(0 1 {T_OPEN:g} 1 {T_OPEN + 100e-12:g} 0)", ".nodeset v(gate)=1"]
    copies = []
    for level in LEVELS:
        tag = f"{int(round(level * 10)):02d}"
        before = (f"0 0.9 {T_RAMP:g} 0.9 {2 * T_RAMP:g} {level} {T_OPEN + T_RAIL:g} {level}")
        lines += [f"* held at {level} V"]
        for variant, body in (("mid", None), ("vss", "0")):
            shifter = f"ls{variant}{tag}"
            lines += [f"Xls{variant}{tag} vdd vddh 0 en cal_{shifter} calb_{shifter} levelshift"]
            for side, rail in (("up", vddh), ("down", 0.0)):
                name = f"{variant}{tag}{side}"
                lines += [
                    f"vsrc_{name} src_{name} 0 pwl({before} {T_OPEN + T_RAIL + T_RAIL_RISE:g} {rail})",
                    f"ro_{name} src_{name} ota_{name} 1k",
                    f"co_{name} ota_{name} 0 {design['choices']['c_o_pf']:g}p",
                    f"Xp_{name} vddh 0 ota_{name} cal_{shifter} calb_{shifter} ctl_{name} vbt mid_{name} "
                    f"{body or f'mid_{name}'} holdpath",
                ]
                copies.append((name, level, variant, side, shifter))
        # offset copies of the design: a current drawn from the mirror diode moves the output by about offset / gm
        for offset in (2.2e-6, -2.2e-6):
            name = f"os{'p' if offset > 0 else 'm'}{tag}"
            lines += [f"vsrc_{name} src_{name} 0 pwl({before} {T_OPEN + T_RAIL + T_RAIL_RISE:g} 0)",
                      f"ro_{name} src_{name} ota_{name} 1k",
                      f"co_{name} ota_{name} 0 {design['choices']['c_o_pf']:g}p",
                      f"Xp_{name} vddh 0 ota_{name} cal_lsmid{tag} calb_lsmid{tag} ctl_{name} vbt mid_{name} mid_{name} holdpath "
                      f"offset={offset:g}"]
            copies.append((name, level, f"offset{'+' if offset > 0 else '-'}", "down", f"lsmid{tag}"))
        name = f"ref{tag}"
        lines += [f"vsrc_{name} src_{name} 0 pwl({before})",
                  f"Xr_{name} vddh 0 src_{name} gate ctl_{name} vbt holdref"]
        copies.append((name, level, "reference", "none", None))

    start, stop = T_OPEN + T_SETTLE, T_OPEN + T_SETTLE + T_WINDOW
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
               f"tran 1n {stop + 0.5e-6:g} 0 {option['max_step']:g}"]
    for variant in ("mid", "vss"):
        for level in LEVELS:
            shifter = f"ls{variant}{int(round(level * 10)):02d}"
            control += [f"meas tran topen_{shifter} when v(cal_{shifter})={vddh / 2:g} fall=1",
                        f"meas tran ttie_{shifter} when v(calb_{shifter})={vddh / 2:g} rise=1"]
    saved = " ".join(f"v(ctl_{name}) v({'xr' if variant == 'reference' else 'xp'}_{name}.hold)"
                     for name, level, variant, *_ in copies)
    control += [f"wrdata droop{'' if setting == 'tight' else '_' + setting}.dat {saved}", "echo study: droop done", ".endc", ".end", ""]
    meta = {"copies": copies, "window_us": [start * 1e6, stop * 1e6], "open_us": T_OPEN * 1e6, "setting": setting}
    return "\n".join(lines + control), meta


def write(design, run, corners, settings):
    run.mkdir(parents=True, exist_ok=True)
    (run / "cells.spice").write_text(cells(design))
    for corner in corners:
        folder = run / corner
        folder.mkdir(exist_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "cells.spice").write_text(cells(design))
        (folder / "loop.spice").write_text(loop_bench(design, corner))
        for setting in settings:
            deck, meta = droop_bench(design, corner, setting)
            (folder / f"droop_{setting}.spice").write_text(deck)
            (folder / f"droop_{setting}.json").write_text(json.dumps(meta, indent=1))
        print(f"wrote {folder}", flush=True)


if __name__ == "__main__":
    design = json.loads(Path(sys.argv[1]).read_text())
    run = Path(sys.argv[2])
    corners = sys.argv[3].split(",") if len(sys.argv) > 3 else list(CORNERS)
    settings = sys.argv[4].split(",") if len(sys.argv) > 4 else ["tight"]
    write(design, run, corners, settings)
