"""Charge pump bench post script"""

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


def limit(row):
    with open(ROOT / "signoff" / "sampler.limits.toml", "rb") as stream:
        rows = tomllib.load(stream)["spec"]
    return next(entry for entry in rows if entry["name"] == row)["max"]


def write_run(folder, outp=(400e-6, 400e-6), outm=(400e-6, 400e-6), leak=(0.0, 0.0), at=None, skip=None):
    """Bench files for constant source and sink currents, (source, sink) per output.

    at = (index, outp, outm) replaces the currents at one sweep point.
    """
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
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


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
