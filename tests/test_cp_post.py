"""Charge pump bench post script"""

import functools
import importlib.util
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "cp_post.py"
spec = importlib.util.spec_from_file_location("cp_post", SCRIPT)
cp_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cp_post)

VOLTS = [round(0.7 + 0.01 * step, 3) for step in range(cp_post.POINTS)]

# pulse trains as in benches/cp.sp, widths (UP, DN) in ps at half swing
TRAIN = ((200, 100), (100, 200), (200, 100), (100, 200), (100, 100), (200, 100))
STEP_PS = 5
STOP_PS = 25000
EDGE_PS = 40
SUPPLY = 1.8
IDEAL = {"outp": (200e-6, 200e-6, 0.5e-15), "outm": (200e-6, 200e-6, 0.5e-15)}


def limit(row):
    with open(ROOT / "signoff" / "sampler.limits.toml", "rb") as stream:
        rows = tomllib.load(stream)["spec"]
    return next(entry for entry in rows if entry["name"] == row)["max"]


def ramp(time, start):
    """0 before start, 1 after start + EDGE_PS, linear between"""
    return min(1.0, max(0.0, (time - start) / EDGE_PS))


def train_level(time, train, control):
    """Control level, 0 to 1, of a train whose pulses all end at the reset of their period"""
    for k, widths in enumerate(train):
        reset = 1200 + 4000 * k
        width = widths[control]
        if reset - width - EDGE_PS <= time <= reset + EDGE_PS and width > 0:
            return ramp(time, reset - width - EDGE_PS / 2) - ramp(time, reset - EDGE_PS / 2)
    return 0.0


def fixed_current(time, fixed):
    """A triangle of charge fixed[k] in period k, 100 to 300 ps after its reset"""
    for k, charge in enumerate(fixed):
        offset = time - (1200 + 4000 * k + 100)
        if 0 <= offset <= 200:
            return charge / 100e-12 * (1 - abs(offset - 100) / 100)
    return 0.0


def write_pulse(path, outp=IDEAL["outp"], outm=IDEAL["outm"], train=TRAIN, settle=(0.0, 0.0)):
    """A pulse record with trapezoid current pulses of (source, sink, fixed charge) per output.

    settle adds that charge to the fixed charge of the sixth period, per output.
    """
    path.write_text(pulse_text(tuple(outp), tuple(outm), tuple(train), tuple(settle)))


@functools.cache
def pulse_text(outp, outm, train, settle):
    rows = [" time outp_current outm_current up_volts dn_volts vdd_volts"]
    fixed = {}
    for output, (_, _, charge), extra in (("outp", outp, settle[0]), ("outm", outm, settle[1])):
        fixed[output] = [charge] * 5 + [charge + extra]
    for time in range(0, STOP_PS + 1, STEP_PS):
        up, down = train_level(time, train, 0), train_level(time, train, 1)
        # UP sources into outp and sinks from outm; DN the reverse
        outp_current = outp[0] * up - outp[1] * down + fixed_current(time, fixed["outp"])
        outm_current = outm[0] * down - outm[1] * up + fixed_current(time, fixed["outm"])
        values = (time * 1e-12, outp_current, outm_current, SUPPLY * up, SUPPLY * down, SUPPLY)
        rows.append(" ".join(f"{value:.9e}" for value in values))
    return "\n".join(rows) + "\n"


def write_pulses(folder, levels=None):
    """The three pulse records, each level given as keyword arguments of write_pulse"""
    for name, level in zip(cp_post.PULSE_FILES, levels or [{}] * 3):
        write_pulse(folder / name, **level)


def write_run(folder, outp=(400e-6, 400e-6), outm=(400e-6, 400e-6), leak=(0.0, 0.0), at=None, skip=None):
    """Bench files for constant source and sink currents, (source, sink) per output, and ideal pulse records.

    at = (index, outp, outm) replaces the currents at one sweep point.
    """
    write_pulses(folder)
    rows = {"up": [], "dn": [], "both": [], "off": []}
    for index, volts in enumerate(VOLTS):
        (p_source, p_sink), (m_source, m_sink) = outp, outm
        if at and at[0] == index:
            (p_source, p_sink), (m_source, m_sink) = at[1], at[2]
        # UP sources into outp and sinks from outm, DN the reverse; the off branches leak
        rows["up"].append((volts, p_source + leak[0], -m_sink + leak[1]))
        rows["dn"].append((volts, -p_sink + leak[0], m_source + leak[1]))
        rows["both"].append((volts, p_source - p_sink, m_source - m_sink))
        rows["off"].append((volts, leak[0], leak[1]))
    for name, table in rows.items():
        if name == skip:
            continue
        lines = [f" v-sweep force_v {name}_outp {name}_outm"]
        lines += [f"{v - 0.9:.9e} {v:.9e} {p:.9e} {m:.9e}" for v, p, m in table]
        (folder / f"cp_{name}.dat").write_text("\n".join(lines) + "\n")


def run_script(folder):
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures.setdefault(name, []).append(float(value))
    single = {name: values[0] for name, values in figures.items() if name != "pulse_ua"}
    if "pulse_ua" in figures:
        single["pulse_ua"] = figures["pulse_ua"]
    return result.returncode, single, result.stderr


def run_pulses(folder, levels):
    write_run(folder)
    write_pulses(folder, levels)
    return run_script(folder)


def pump(source=200e-6, sink=200e-6, fixed=0.5e-15):
    return (source, sink, fixed)


def test_mismatch_2_02_either_order(tmp_path):
    print("(392, 400) and (400, 392) uA at outp")
    for currents in ((392e-6, 400e-6), (400e-6, 392e-6)):
        write_run(tmp_path, outp=currents)
        status, figures, _ = run_script(tmp_path)
        assert status == 0
        assert figures["mismatch_pct"] == pytest.approx(2.0202, abs=1e-3)
        assert figures["mismatch_pct"] > limit("cp_mismatch")


def test_just_inside_the_limit(tmp_path):
    write_run(tmp_path, outp=(400e-6, 392.1e-6))
    status, figures, _ = run_script(tmp_path)
    assert status == 0
    assert figures["mismatch_pct"] == pytest.approx(100 * 7.9 / 396.05, abs=1e-3)
    assert figures["mismatch_pct"] < limit("cp_mismatch")


def test_worst_output_in_both_orders(tmp_path):
    print("outp worse, then outm worse")
    write_run(tmp_path, outp=(400e-6, 396e-6), outm=(400e-6, 392e-6))
    assert run_script(tmp_path)[1]["mismatch_pct"] == pytest.approx(2.0202, abs=1e-3)
    write_run(tmp_path, outp=(400e-6, 392e-6), outm=(400e-6, 396e-6))
    assert run_script(tmp_path)[1]["mismatch_pct"] == pytest.approx(2.0202, abs=1e-3)


def test_worst_point_in_both_sweep_ends(tmp_path):
    print("worst at the first and at the last sweep point")
    for index in (0, cp_post.POINTS - 1):
        write_run(tmp_path, at=(index, (400e-6, 392e-6), (400e-6, 400e-6)))
        status, figures, _ = run_script(tmp_path)
        assert status == 0
        assert figures["mismatch_pct"] == pytest.approx(2.0202, abs=1e-3)
        assert figures["worst_volts"] == pytest.approx(VOLTS[index])


def test_leakage_is_taken_out_of_the_superposition(tmp_path):
    write_run(tmp_path, outp=(400e-6, 398e-6), leak=(1e-6, -1e-6))
    status, figures, _ = run_script(tmp_path)
    assert status == 0
    assert figures["leak_ua"] == pytest.approx(1.0, abs=1e-6)


def test_both_on_that_disagrees_fails(tmp_path):
    write_run(tmp_path)
    table = (tmp_path / "cp_both.dat").read_text().splitlines()
    fields = table[5].split()
    fields[2] = f"{8e-6:.9e}"
    table[5] = " ".join(fields)
    (tmp_path / "cp_both.dat").write_text("\n".join(table) + "\n")
    status, figures, error = run_script(tmp_path)
    assert status != 0 and "mismatch_pct" not in figures
    assert "both on" in error


def test_swapped_sense_fails(tmp_path):
    write_run(tmp_path, outp=(-400e-6, 400e-6))
    status, figures, error = run_script(tmp_path)
    assert status != 0 and "mismatch_pct" not in figures


def test_missing_file_fails(tmp_path):
    write_run(tmp_path, skip="dn")
    status, figures, error = run_script(tmp_path)
    assert status != 0 and "mismatch_pct" not in figures
    assert "missing" in error


def test_missing_current_column_fails(tmp_path):
    write_run(tmp_path)
    text = (tmp_path / "cp_up.dat").read_text().replace("up_outm", "up_other")
    (tmp_path / "cp_up.dat").write_text(text)
    status, figures, error = run_script(tmp_path)
    assert status != 0 and "mismatch_pct" not in figures


def test_garbled_line_fails(tmp_path):
    write_run(tmp_path)
    table = (tmp_path / "cp_off.dat").read_text().splitlines()
    table[7] = table[7].replace("e", "x", 1)
    (tmp_path / "cp_off.dat").write_text("\n".join(table) + "\n")
    status, figures, error = run_script(tmp_path)
    assert status != 0 and "mismatch_pct" not in figures


def test_truncated_sweep_fails(tmp_path):
    write_run(tmp_path)
    table = (tmp_path / "cp_up.dat").read_text().splitlines()
    (tmp_path / "cp_up.dat").write_text("\n".join(table[:-3]) + "\n")
    status, figures, error = run_script(tmp_path)
    assert status != 0 and "points" in error


def test_no_run_folder_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env={"PATH": "/usr/bin"})
    assert result.returncode != 0 and "mismatch_pct" not in result.stdout


def test_pulse_mismatch_just_past_the_limit_either_order(tmp_path):
    print("outp pulses of (200, 196) and (196, 200) uA give 2.02 %, past the limit")
    for outp in (pump(200e-6, 196e-6), pump(196e-6, 200e-6)):
        status, figures, error = run_pulses(tmp_path, [{"outp": outp}] * 3)
        assert status == 0, error
        assert figures["pulse_mismatch_pct"] == pytest.approx(100 * 4 / 198, abs=1e-4)
        assert figures["pulse_mismatch_pct"] > limit("cp_pulse_mismatch")


def test_pulse_mismatch_just_inside_the_limit(tmp_path):
    print("outm pulses of (200, 196.1) uA give 1.97 %, inside the limit")
    status, figures, error = run_pulses(tmp_path, [{"outm": pump(200e-6, 196.1e-6)}] * 3)
    assert status == 0, error
    assert figures["pulse_mismatch_pct"] == pytest.approx(100 * 3.9 / 198.05, abs=1e-4)
    assert figures["pulse_mismatch_pct"] < limit("cp_pulse_mismatch")


def test_pulse_worst_output_in_both_orders(tmp_path):
    print("outp worse, then outm worse, with the worst output reported")
    for outp, outm, flag in ((pump(200e-6, 192e-6), pump(200e-6, 196e-6), 0), (pump(200e-6, 196e-6), pump(200e-6, 192e-6), 1)):
        status, figures, error = run_pulses(tmp_path, [{"outp": outp, "outm": outm}] * 3)
        assert status == 0, error
        assert figures["pulse_mismatch_pct"] == pytest.approx(100 * 8 / 196, abs=1e-4)
        assert figures["pulse_worst_outm"] == flag


def test_pulse_worst_level_in_each_place(tmp_path):
    print("worst mismatch at the bottom, middle and top level in turn, with its voltage")
    for worst, volts in ((0, 0.7), (1, 0.9), (2, 1.1)):
        levels = [{"outp": pump(200e-6, 196e-6)} for _ in range(3)]
        levels[worst] = {"outp": pump(200e-6, 192e-6)}
        status, figures, error = run_pulses(tmp_path, levels)
        assert status == 0, error
        assert figures["pulse_mismatch_pct"] == pytest.approx(100 * 8 / 196, abs=1e-4)
        assert figures["pulse_worst_volts"] == pytest.approx(volts)


def test_pulse_currents_keep_their_roles(tmp_path):
    print("outp source, outp sink, outm source, outm sink printed in that order, rising and falling")
    for currents in ((201, 202, 203, 204), (204, 203, 202, 201)):
        amps = [1e-6 * value for value in currents]
        level = {"outp": pump(amps[0], amps[1]), "outm": pump(amps[2], amps[3])}
        status, figures, error = run_pulses(tmp_path, [level] * 3)
        assert status == 0, error
        assert figures["pulse_ua"] == pytest.approx(list(currents), abs=1e-4)


def test_pulse_current_farthest_from_200_on_either_side(tmp_path):
    print("outp source of 195, 203, 200 uA gives 195; of 197, 206, 200 uA gives 206")
    for sources, farthest in (((195, 203, 200), 195), ((197, 206, 200), 206)):
        levels = [{"outp": pump(1e-6 * value, 200e-6)} for value in sources]
        status, figures, error = run_pulses(tmp_path, levels)
        assert status == 0, error
        assert figures["pulse_ua"] == pytest.approx([farthest, 200, 200, 200], abs=1e-4)


def test_fixed_charge_largest_with_its_sign(tmp_path):
    print("fixed charges of +1, -3, +2 fC give -3 fC; of -1, +3 fC on outm give +3 fC")
    levels = [{"outp": pump(fixed=charge)} for charge in (1e-15, -3e-15, 2e-15)]
    status, figures, error = run_pulses(tmp_path, levels)
    assert status == 0, error
    assert figures["fixed_fc"] == pytest.approx(-3.0, abs=1e-4)
    levels = [{"outp": pump(fixed=-1e-15), "outm": pump(fixed=3e-15)}] * 3
    status, figures, error = run_pulses(tmp_path, levels)
    assert status == 0, error
    assert figures["fixed_fc"] == pytest.approx(3.0, abs=1e-4)


def test_settling_largest_with_its_sign(tmp_path):
    print("sixth period 0.4 fC above the third at outp, then 0.6 fC below at outm")
    # Q3 = 200 uA x 200 ps - 200 uA x 100 ps + F = 20 fC + 1 fC at outp, -20 fC + 1 fC at outm
    ideal = {"outp": pump(fixed=1e-15), "outm": pump(fixed=1e-15)}
    levels = [ideal, dict(ideal, settle=(0.4e-15, 0.0)), ideal]
    status, figures, error = run_pulses(tmp_path, levels)
    assert status == 0, error
    assert figures["settling_pct"] == pytest.approx(100 * 0.4 / 21, abs=1e-4)
    levels = [ideal, dict(ideal, settle=(0.4e-15, -0.6e-15)), ideal]
    status, figures, error = run_pulses(tmp_path, levels)
    assert status == 0, error
    assert figures["settling_pct"] == pytest.approx(100 * -0.6 / -19, abs=1e-4)


def test_slope_from_two_widths_by_hand(tmp_path):
    print("200 uA over 100 ps is 20 fC: Q3 (UP 200 ps) less Q5 (UP 100 ps) at outp")
    write_pulse(tmp_path / "cp_pulse1.dat", outp=pump(200e-6, 180e-6, 0.0))
    record = cp_post.read_record(str(tmp_path / "cp_pulse1.dat"))
    charges = [cp_post.charge(record["time"], record["outp_current"], *cp_post.window(period)) for period in (2, 4)]
    assert charges[0] - charges[1] == pytest.approx(200e-6 * 100e-12, rel=1e-9)
    assert charges[0] - charges[1] == pytest.approx(20e-15, rel=1e-9)
    # Q5 = 200 uA x 100 ps - 180 uA x 100 ps = 2 fC
    assert charges[1] == pytest.approx(2e-15, rel=1e-9)
    _, outputs = cp_post.fit_level(record, "cp_pulse1.dat")
    assert outputs["outp"]["source"] == pytest.approx(200e-6, rel=1e-9)
    assert outputs["outp"]["sink"] == pytest.approx(180e-6, rel=1e-9)


def test_widths_are_measured(tmp_path):
    print("UP of 150 ps in the fourth period moves 10 fC more, and the fit follows it")
    train = list(TRAIN)
    train[3] = (150, 200)
    status, figures, error = run_pulses(tmp_path, [{"train": tuple(train)}] * 3)
    assert status == 0, error
    assert figures["pulse_ua"] == pytest.approx([200] * 4, abs=1e-4)
    record = cp_post.read_record(str(tmp_path / "cp_pulse0.dat"))
    assert cp_post.pulse_width(record, "up_volts", 3, "cp_pulse0.dat") == pytest.approx(150e-12, rel=1e-9)


def failing(tmp_path, text):
    """The pulse part fails: no pulse figure, the reason on stderr, the steady figures kept"""
    status, figures, error = run_script(tmp_path)
    print(f"  {error.strip()}")
    assert status == 0 and "mismatch_pct" in figures
    assert not {"pulse_mismatch_pct", "pulse_ua", "fixed_fc", "settling_pct"} & set(figures)
    assert "pulse figures not measured" in error and text in error


def test_missing_pulse_file_fails(tmp_path):
    print("no top-level pulse record")
    write_run(tmp_path)
    (tmp_path / "cp_pulse2.dat").unlink()
    failing(tmp_path, "missing")


def test_missing_pulse_column_fails(tmp_path):
    print("a pulse record without its dn_volts column")
    write_run(tmp_path)
    record = tmp_path / "cp_pulse1.dat"
    record.write_text(record.read_text().replace("dn_volts", "dn_other", 1))
    failing(tmp_path, "lacks the columns dn_volts")


def test_garbled_pulse_line_fails(tmp_path):
    print("a pulse line with a letter in a number, then one with nan")
    for bad in ("1.0x-04", "nan"):
        write_run(tmp_path)
        record = tmp_path / "cp_pulse0.dat"
        lines = record.read_text().splitlines()
        fields = lines[2000].split()
        fields[1] = bad
        lines[2000] = " ".join(fields)
        record.write_text("\n".join(lines) + "\n")
        failing(tmp_path, "line 2001")


def test_truncated_pulse_record_fails(tmp_path):
    print("a pulse record cut off in its sixth period")
    write_run(tmp_path)
    record = tmp_path / "cp_pulse1.dat"
    lines = record.read_text().splitlines()
    record.write_text("\n".join(lines[:-200]) + "\n")
    failing(tmp_path, "too few periods")


def test_pulse_missing_in_a_kept_period_fails(tmp_path):
    print("no DN pulse in the fifth period")
    train = list(TRAIN)
    train[4] = (100, 0)
    write_run(tmp_path)
    write_pulses(tmp_path, [{"train": tuple(train)}] * 3)
    failing(tmp_path, "period 5: DN crosses half of v(vdd) 0 times")


def test_widths_that_cannot_be_fitted_fail(tmp_path):
    print("equal widths in every period, then widths that move together")
    for train in (((100, 100),) * 6, ((200, 100), (100, 200), (200, 200), (100, 100), (100, 100), (200, 200))):
        write_run(tmp_path)
        write_pulses(tmp_path, [{"train": train}] * 3)
        failing(tmp_path, "fit")


def test_pulse_current_of_the_wrong_sense_fails(tmp_path):
    print("outm sink that sources instead")
    write_run(tmp_path)
    write_pulses(tmp_path, [{"outm": pump(200e-6, -200e-6)}] * 3)
    failing(tmp_path, "own sense")


def test_unsettled_train_fails(tmp_path):
    print("sixth period off by 3 fC, a residual of 1.5 fC on about 60 fC of pulse charge")
    write_run(tmp_path)
    write_pulses(tmp_path, [{}, {"settle": (3e-15, 0.0)}, {}])
    failing(tmp_path, "has not settled")
    print("off by 2 fC, a residual of 1 fC, passes")
    write_pulses(tmp_path, [{}, {"settle": (2e-15, 0.0)}, {}])
    status, figures, error = run_script(tmp_path)
    assert status == 0, error
