"""Calibration amplifier benches on behavioural cells"""

import math
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
LOOPS = ROOT / "tests" / "cases" / "calamp_loops.spice"
HOLD = ROOT / "tests" / "cases" / "calamp_hold.spice"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")

# behavioural loops: DC gain and poles in Hz
DIFF = {"diff_gain": 1e4, "diff_p1": 1e3, "diff_margin": 75.0, "diff_offset": 0.0}
COMMON = {"cm_gain": 1e3, "cm_p1": 1e3, "cm_margin": 75.0}
BUFFER = {"gain": 100.0, "p1": 1e5, "margin": 75.0, "slope": 0.0, "curve": 0.0}
HOLD_DEFAULT = {"leak_p": 0.0, "leak_m": 0.0, "pedestal": 0.0, "step_m": 0.0, "step_at": 1.0}


def limit(row, bound):
    with open(ROOT / "signoff" / "sampler.limits.toml", "rb") as stream:
        rows = tomllib.load(stream)["spec"]
    return next(entry for entry in rows if entry["name"] == row)[bound]


def crossing(gain, p1, p2):
    """Unity-gain frequency and phase margin of gain/((1 + jf/p1)(1 + jf/p2))"""
    a = 1.0 / (p1 * p1 * p2 * p2)
    b = 1.0 / (p1 * p1) + 1.0 / (p2 * p2)
    c = 1.0 - gain * gain
    square = (-b + math.sqrt(b * b - 4.0 * a * c)) / (2.0 * a)
    frequency = math.sqrt(square)
    margin = 180.0 - math.degrees(math.atan(frequency / p1)) - math.degrees(math.atan(frequency / p2))
    return frequency, margin


def second_pole(gain, p1, margin):
    """The second pole that gives this phase margin, by bisection on a log scale"""
    low, high = p1 * 1e-3, p1 * abs(gain) * 1e4
    for _ in range(200):
        middle = math.sqrt(low * high)
        if crossing(gain, p1, middle)[1] < margin:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def loop_parameters(diff=None, common=None, buffer_p=None, buffer_m=None):
    diff = dict(DIFF, **(diff or {}))
    common = dict(COMMON, **(common or {}))
    values = {
        "diff_gain": diff["diff_gain"],
        "diff_p1": diff["diff_p1"],
        "diff_p2": diff.get("diff_p2") or second_pole(abs(diff["diff_gain"]), diff["diff_p1"], diff["diff_margin"]),
        "diff_offset": diff["diff_offset"],
        "cm_gain": common["cm_gain"],
        "cm_p1": common["cm_p1"],
        "cm_p2": common.get("cm_p2") or second_pole(common["cm_gain"], common["cm_p1"], common["cm_margin"]),
    }
    for side, given in (("p", buffer_p), ("m", buffer_m)):
        buffer = dict(BUFFER, **(given or {}))
        values[f"buf_{side}_gain"] = buffer["gain"]
        values[f"buf_{side}_p1"] = buffer["p1"]
        values[f"buf_{side}_p2"] = buffer.get("p2") or second_pole(buffer["gain"], buffer["p1"], buffer["margin"])
        values[f"buf_{side}_slope"] = buffer["slope"]
        values[f"buf_{side}_curve"] = buffer["curve"]
    return values


def run_deck(folder, bench, cell, parameters):
    """The deck as signoff writes it: the parameters, the cell, the deck without .end, the parameters again"""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH"
    folder.mkdir(parents=True, exist_ok=True)
    lines = (BENCHES / f"{bench}.sp").read_text().splitlines()
    assert lines[-1].strip().lower() == ".end", f"{bench}.sp does not end in .end"
    values = [".param vdd=1.8", ".param vddh=3.3"]
    values += [f".param {name}={value:.12g}" for name, value in parameters.items()]
    text = [lines[0], *values, f".include {cell}", *lines[1:-1], *values, ".end"]
    (folder / "run.sp").write_text("\n".join(text) + "\n")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    result = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures, log


def single(figures, name):
    assert name in figures, f"{name} was not printed"
    assert len(figures[name]) == 1, f"{name} was printed {len(figures[name])} times"
    return figures[name][0]


def levels(parameters, shift):
    """DC hold levels (holdp, holdm) with the deck's feedback shifts of +-shift"""
    common = 0.9 * parameters["cm_gain"] / (1.0 + parameters["cm_gain"])
    gain = parameters["diff_gain"]
    difference = gain / (1.0 + gain) * (2.0 * shift + parameters["diff_offset"])
    return common + difference / 2.0, common - difference / 2.0


def buffer_margins(parameters):
    """Phase margin of each side at each hold level that the buffer deck sets"""
    margins = []
    for shift in (0.0, 0.3, -0.3):
        for side, level in zip("pm", levels(parameters, shift)):
            offset = level - 0.9
            gain = parameters[f"buf_{side}_gain"] * (
                1.0 + parameters[f"buf_{side}_slope"] * offset + parameters[f"buf_{side}_curve"] * offset * offset
            )
            margins.append(crossing(gain, parameters[f"buf_{side}_p1"], parameters[f"buf_{side}_p2"])[1])
    return margins


# ota bench


def test_ota_figures_of_a_known_loop(tmp_path):
    print("80 dB, 75 degrees differential, 75 degrees CMFB, 1.2 mV offset")
    parameters = loop_parameters(diff={"diff_offset": 1.2e-3})
    figures, log = run_deck(tmp_path, "ota", LOOPS, dict(parameters, calibrate=1))
    unity, margin = crossing(parameters["diff_gain"], parameters["diff_p1"], parameters["diff_p2"])
    print(f"  printed {figures}")
    assert single(figures, "dc_gain_db") == pytest.approx(80.0, abs=1e-3)
    assert single(figures, "pm_deg") == pytest.approx(margin, abs=0.05)
    assert single(figures, "ugbw_mhz") == pytest.approx(unity / 1e6, rel=2e-3)
    assert single(figures, "cmfb_pm_deg") == pytest.approx(75.0, abs=0.05)
    assert single(figures, "offset_mv") == pytest.approx(1.2 * 1e4 / (1e4 + 1), rel=1e-6)


def test_ota_offset_keeps_its_sign(tmp_path):
    for offset in (0.7e-3, -0.7e-3):
        print(f"offset of {offset * 1e3:+.1f} mV")
        figures, _ = run_deck(tmp_path, "ota", LOOPS, dict(loop_parameters(diff={"diff_offset": offset}), calibrate=1))
        assert single(figures, "offset_mv") == pytest.approx(1e3 * offset * 1e4 / (1e4 + 1), rel=1e-6)


def test_ota_gain_either_side_of_the_limit(tmp_path):
    bound = limit("ota_dc_gain", "min")
    for gain_db in (bound - 0.1, bound + 0.1):
        print(f"DC gain of {gain_db:.1f} dB")
        parameters = loop_parameters(diff={"diff_gain": 10 ** (gain_db / 20)})
        figures, _ = run_deck(tmp_path, "ota", LOOPS, dict(parameters, calibrate=1))
        value = single(figures, "dc_gain_db")
        assert value == pytest.approx(gain_db, abs=1e-3)
        assert (value >= bound) == (gain_db > bound)


def test_ota_positive_feedback_reads_negative_gain(tmp_path):
    print("input pair swapped: loop gain of -80 dB sign, and no margin")
    parameters = loop_parameters(diff={"diff_gain": -1e4})
    figures, log = run_deck(tmp_path, "ota", LOOPS, dict(parameters, calibrate=1))
    value = single(figures, "dc_gain_db")
    assert value == pytest.approx(-80.0, abs=1e-3)
    assert value < limit("ota_dc_gain", "min")
    assert not {"pm_deg", "ugbw_mhz"} & set(figures)
    assert "pm_deg is not measured" in log
    assert "error" not in log.lower()


def test_ota_latched_loop_never_reads_positive(tmp_path):
    print("a latched loop far below unity, of either sign")
    for gain, expected in ((-1e-10, -200.0), (1e-10, -200.0)):
        parameters = loop_parameters(diff={"diff_gain": gain, "diff_p2": 1e7})
        figures, log = run_deck(tmp_path, "ota", LOOPS, dict(parameters, calibrate=1))
        value = single(figures, "dc_gain_db")
        assert value == pytest.approx(expected, abs=1e-3)
        assert not {"pm_deg", "ugbw_mhz"} & set(figures)
        assert "error" not in log.lower()


def test_ota_margin_either_side_of_the_limit(tmp_path):
    bound = limit("ota_phase_margin", "min")
    for margin in (bound - 0.2, bound + 0.2):
        print(f"differential margin of {margin:.1f} degrees")
        parameters = loop_parameters(diff={"diff_margin": margin})
        figures, _ = run_deck(tmp_path, "ota", LOOPS, dict(parameters, calibrate=1))
        value = single(figures, "pm_deg")
        assert value == pytest.approx(margin, abs=0.05)
        assert (value >= bound) == (margin > bound)


def test_cmfb_margin_either_side_of_the_limit_in_both_states(tmp_path):
    bound = limit("cmfb_phase_margin", "min")
    for calibrate in (0, 1):
        for margin in (bound - 0.2, bound + 0.2):
            print(f"calibrate = {calibrate}, CMFB margin of {margin:.1f} degrees")
            parameters = loop_parameters(common={"cm_margin": margin})
            figures, _ = run_deck(tmp_path, "ota", LOOPS, dict(parameters, calibrate=calibrate))
            value = single(figures, "cmfb_pm_deg")
            assert value == pytest.approx(margin, abs=0.05)
            assert (value >= bound) == (margin > bound)


def test_ota_open_switches_print_only_the_cmfb_margin(tmp_path):
    print("calibrate = 0 shorts otap to otam")
    figures, log = run_deck(tmp_path, "ota", LOOPS, dict(loop_parameters(), calibrate=0))
    assert single(figures, "cmfb_pm_deg") == pytest.approx(75.0, abs=0.05)
    assert not {"dc_gain_db", "pm_deg", "ugbw_mhz", "offset_mv"} & set(figures)
    assert "error" not in log.lower()


def test_ota_default_closes_the_switches(tmp_path):
    print("no calibrate parameter from outside")
    figures, _ = run_deck(tmp_path, "ota", LOOPS, loop_parameters())
    assert single(figures, "pm_deg") == pytest.approx(75.0, abs=0.05)


def test_ota_loop_without_unity_gain_prints_no_margin(tmp_path):
    print("differential gain of 0.5, then CMFB gain of 0.5")
    parameters = loop_parameters(diff={"diff_gain": 0.5, "diff_p2": 1e7})
    figures, log = run_deck(tmp_path, "ota", LOOPS, dict(parameters, calibrate=1))
    assert not {"pm_deg", "ugbw_mhz"} & set(figures)
    assert "pm_deg is not measured" in log
    parameters = loop_parameters(common={"cm_gain": 0.5, "cm_p2": 1e7})
    figures, log = run_deck(tmp_path, "ota", LOOPS, dict(parameters, calibrate=1))
    assert "cmfb_pm_deg" not in figures
    assert "cmfb_pm_deg is not measured" in log


def test_ota_loop_that_never_falls_to_unity_prints_no_margin(tmp_path):
    print("40 dB up to 10 THz on the differential loop, then on the CMFB loop")
    parameters = loop_parameters(diff={"diff_gain": 100.0, "diff_p1": 1e13, "diff_p2": 1e13})
    figures, log = run_deck(tmp_path, "ota", LOOPS, dict(parameters, calibrate=1))
    assert single(figures, "dc_gain_db") == pytest.approx(40.0, abs=1e-3)
    assert not {"pm_deg", "ugbw_mhz"} & set(figures)
    assert "meas ac loop_unity_hz when loop_db=0 fall=1 failed" in log
    parameters = loop_parameters(common={"cm_gain": 100.0, "cm_p1": 1e13, "cm_p2": 1e13})
    figures, log = run_deck(tmp_path, "ota", LOOPS, dict(parameters, calibrate=0))
    assert "cmfb_pm_deg" not in figures
    assert "meas ac cmfb_unity_hz when cmfb_db=0 fall=1 failed" in log


def test_ota_without_the_inner_outputs_prints_no_loop_figure(tmp_path):
    print("a cell whose OTA outputs are not named otap and otam")
    cell = tmp_path / "renamed.spice"
    cell.write_text(re.sub(r"\bota([pm])\b", r"amp_out\1", LOOPS.read_text()))
    figures, log = run_deck(tmp_path / "run", "ota", cell, dict(loop_parameters(), calibrate=1))
    print(f"  printed {sorted(figures)}")
    assert not {"dc_gain_db", "pm_deg", "ugbw_mhz", "cmfb_pm_deg"} & set(figures)
    assert "Error" in log


# buffer bench


def test_buffer_margin_of_a_known_loop(tmp_path):
    print("both buffers at 75 degrees")
    parameters = loop_parameters()
    figures, _ = run_deck(tmp_path, "buffer", LOOPS, parameters)
    assert single(figures, "pm_deg") == pytest.approx(75.0, abs=0.05)


def test_buffer_least_side_in_both_orders(tmp_path):
    for worse in "pm":
        print(f"{worse} side at 64 degrees, the other at 72")
        sides = {side: {"margin": 64.0 if side == worse else 72.0} for side in "pm"}
        parameters = loop_parameters(buffer_p=sides["p"], buffer_m=sides["m"])
        figures, _ = run_deck(tmp_path, "buffer", LOOPS, parameters)
        assert single(figures, "pm_deg") == pytest.approx(64.0, abs=0.05)


def test_buffer_least_level_in_each_place(tmp_path):
    print("gain rising or falling with the hold level, or largest at 0.9 V, on either side")
    cases = (
        ("p", {"slope": 2.0}),
        ("p", {"slope": -2.0}),
        ("p", {"curve": -8.0}),
        ("m", {"slope": 2.0}),
        ("m", {"slope": -2.0}),
        ("m", {"curve": -8.0}),
    )
    places = set()
    for side, shape in cases:
        given = {"p2": second_pole(100.0, 1e5, 70.0), **shape}
        other = {"margin": 75.0}
        parameters = loop_parameters(buffer_p=given if side == "p" else other, buffer_m=given if side == "m" else other)
        margins = buffer_margins(parameters)
        places.add(margins.index(min(margins)))
        figures, _ = run_deck(tmp_path, "buffer", LOOPS, parameters)
        value = single(figures, "pm_deg")
        print(f"  {side} {shape}: {value:.3f} degrees, expected {min(margins):.3f} of {[round(m, 2) for m in margins]}")
        assert value == pytest.approx(min(margins), abs=0.05)
        assert sorted(margins)[1] - min(margins) > 1.0, "the least margin must stand alone"
    assert places == set(range(6)), "the cases must put the least margin at every side and level"


def test_buffer_margin_either_side_of_the_limit(tmp_path):
    bound = limit("buffer_phase_margin", "min")
    for margin in (bound - 0.2, bound + 0.2):
        print(f"m side at {margin:.1f} degrees")
        parameters = loop_parameters(buffer_m={"margin": margin})
        figures, _ = run_deck(tmp_path, "buffer", LOOPS, parameters)
        value = single(figures, "pm_deg")
        assert value == pytest.approx(margin, abs=0.05)
        assert (value >= bound) == (margin > bound)


def test_buffer_without_unity_gain_prints_no_margin(tmp_path):
    print("p buffer gain of 0.5")
    parameters = loop_parameters(buffer_p={"gain": 0.5, "p2": 1e7})
    figures, log = run_deck(tmp_path, "buffer", LOOPS, parameters)
    assert "pm_deg" not in figures
    assert "no unity-gain crossing" in log


# droop bench


def droop(folder, vhold=0.9, **given):
    return run_deck(folder, "droop", HOLD, {"vhold": vhold, **dict(HOLD_DEFAULT, **given)})


def test_droop_larger_side_in_both_orders(tmp_path):
    for leak_p, leak_m in ((10e-12, 20e-12), (20e-12, 10e-12)):
        print(f"leakage of {leak_p * 1e12:.0f} pA and {leak_m * 1e12:.0f} pA")
        figures, _ = droop(tmp_path, leak_p=leak_p, leak_m=leak_m)
        assert single(figures, "droop_mv") == pytest.approx(0.4, rel=1e-3)


def test_droop_either_side_of_the_limit(tmp_path):
    bound = limit("hold_droop", "max")
    for leak in (49.9e-12, 50.1e-12):
        expected = 1e3 * leak * 100e-6 / 5e-12
        print(f"{leak * 1e12:.1f} pA on 5 pF for 100 us: {expected:.3f} mV")
        figures, _ = droop(tmp_path, leak_m=leak)
        value = single(figures, "droop_mv")
        assert value == pytest.approx(expected, rel=1e-3)
        assert (value <= bound) == (expected < bound)


def test_droop_rising_hold_counts(tmp_path):
    print("p hold node charged by 30 pA")
    figures, _ = droop(tmp_path, leak_p=-30e-12, leak_m=5e-12)
    assert single(figures, "droop_mv") == pytest.approx(0.6, rel=1e-3)


def test_droop_at_each_hold_level(tmp_path):
    for level in (0.6, 0.9, 1.2):
        print(f"held at {level} V")
        figures, log = droop(tmp_path, vhold=level, leak_p=10e-12)
        assert single(figures, "droop_mv") == pytest.approx(0.2, rel=1e-3)
        held = single(figures, "held_p")
        assert held == pytest.approx(level, abs=2e-3)


def test_droop_ignores_the_pedestal_before_the_window(tmp_path):
    print("5 mV pedestal at opening, no leakage")
    figures, _ = droop(tmp_path, pedestal=5e-3)
    assert single(figures, "droop_mv") < 1e-4


def test_droop_counts_a_step_late_in_the_window(tmp_path):
    print("2 mV step on ctrlm at 100 us")
    figures, _ = droop(tmp_path, step_m=2e-3, step_at=100e-6)
    assert single(figures, "droop_mv") == pytest.approx(2.0, rel=1e-3)


def test_droop_missing_port_fails(tmp_path):
    print("a cell without ctrlm")
    cell = tmp_path / "short.spice"
    cell.write_text(HOLD.read_text().replace("cal_en cal_rst ctrlp ctrlm\n", "cal_en cal_rst ctrlp\n", 1))
    figures, log = run_deck(tmp_path / "run", "droop", cell, dict(HOLD_DEFAULT, vhold=0.9))
    assert "droop_mv" not in figures
    assert "Too many parameters" in log


def test_droop_run_that_stops_early_fails(tmp_path):
    print("a hold node that runs away at 50 us, so the transient stops")
    cell = tmp_path / "runaway.spice"
    text = HOLD.read_text().replace(
        "ileakp holdp vss {leak_p}", "ileakp holdp vss {leak_p}\nbrunaway holdp vss i = time > 50u ? 1/(60u - time) : 0"
    )
    cell.write_text(text)
    figures, log = run_deck(tmp_path / "run", "droop", cell, dict(HOLD_DEFAULT, vhold=0.9))
    assert "droop_mv" not in figures
    assert "the transient stopped early" in log
