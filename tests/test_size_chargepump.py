"""Charge pump sizing"""

import tomllib
from pathlib import Path

import pytest

from bados.cli import main
from bados.errors import BadosError
from bados.pelgrom import read_grid
from bados.size import size_block
from bados.sizes import read_sizes, write_sizes

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "spec" / "chargepump.toml"


def spec_with(tmp_path, section, key, value):
    text = SPEC.read_text()
    data = tomllib.loads(text)
    old = data[section][key]
    lines = text.splitlines()
    start = lines.index(f"[{section}]")
    for index in range(start, len(lines)):
        if lines[index].startswith(f"{key} = "):
            lines[index] = f"{key} = {value}"
            break
    path = tmp_path / "chargepump.toml"
    path.write_text("\n".join(lines) + "\n")
    new = tomllib.loads(path.read_text())[section][key]
    assert (new, type(new)) != (old, type(old))
    return path


def test_offset_first(tables):
    sizes = size_block("chargepump", SPEC, tables, tables / "pelgrom.json")
    prediction = sizes.prediction
    print(f"predicted mismatch {prediction['mismatch_3sigma_pct']:.3f} % at 3 sigma")
    assert prediction["mismatch_3sigma_pct"] <= 0.5
    assert prediction["nmos_cascode_drift_pct"] <= 0.1 and prediction["pmos_cascode_drift_pct"] <= 0.1
    outp_sink = sizes.device("MNOUTP")
    assert outp_sink.fingers <= 10
    assert all(isinstance(device.fingers, int) and device.fingers >= 1 for device in sizes.devices)

    # matched devices of one side share finger width and length
    for group in ("nmirror", "pmirror"):
        members = [device for device in sizes.devices if device.group == group]
        assert len({(device.finger_width, device.length) for device in members}) == 1


def test_sizes_round_trip(tables, tmp_path):
    sizes = size_block("chargepump", SPEC, tables, tables / "pelgrom.json")
    write_sizes(tmp_path / "sizes.toml", sizes, ["test"])
    again = read_sizes(tmp_path / "sizes.toml")
    assert [device.name for device in again.devices] == [device.name for device in sizes.devices]
    assert again.device("MPOUTP").width == pytest.approx(sizes.device("MPOUTP").width)


def test_unreachable_mismatch_fails(tables, tmp_path):
    spec = spec_with(tmp_path, "pump", "mismatch_3sigma_pct", 0.05)
    with pytest.raises(BadosError, match="the best reaches"):
        size_block("chargepump", spec, tables, tables / "pelgrom.json")


def test_reference_not_a_whole_ratio_fails(tables, tmp_path):
    spec = spec_with(tmp_path, "pump", "reference_ua", 30.0)
    with pytest.raises(BadosError, match=r"\[pump\] current_ua must be a whole multiple of \[pump\] reference_ua"):
        size_block("chargepump", spec, tables, tables / "pelgrom.json")


def test_missing_pelgrom_fails(tables, tmp_path):
    with pytest.raises(BadosError, match="missing"):
        size_block("chargepump", SPEC, tables, tmp_path / "pelgrom.json")


def test_garbled_spec_fails(tables, tmp_path):
    path = tmp_path / "chargepump.toml"
    path.write_text(SPEC.read_text().replace("[pump]", "[pump"))
    with pytest.raises(BadosError, match="not valid TOML"):
        size_block("chargepump", path, tables, tables / "pelgrom.json")


def test_spec_without_a_section_fails(tables, tmp_path):
    path = tmp_path / "chargepump.toml"
    path.write_text(SPEC.read_text().replace("[steering]", "[switches]"))
    with pytest.raises(BadosError, match="lacks"):
        size_block("chargepump", path, tables, tables / "pelgrom.json")


def test_unknown_block_fails(tables):
    with pytest.raises(BadosError, match="unknown block"):
        size_block("nokit_pump", SPEC, tables, tables / "pelgrom.json")


def test_steering_pairs_and_their_drivers(tables):
    sizes = size_block("chargepump", SPEC, tables, tables / "pelgrom.json")
    devices = {device.name: device for device in sizes.devices}
    print("each current is steered by a same-type pair on one source, into its output or its dump node")
    pairs = {"MPSWP": ("MPDMP", "outp", "dmp"), "MPSWM": ("MPDMM", "outm", "dmm"),
             "MNSWP": ("MNDMP", "outp", "dmp"), "MNSWM": ("MNDMM", "outm", "dmm")}
    for name, (partner, output, dump) in pairs.items():
        switch, other = devices[name], devices[partner]
        assert switch.model == other.model and switch.source == other.source
        assert (switch.drain, other.drain) == (output, dump)
        assert (switch.fingers, switch.finger_width, switch.length) == (other.fingers, other.finger_width, other.length)
    print("each switch gate is the inverse of the control that turns its switch on")
    drives = {"gsp": "up", "gdp": "upb", "gsm": "dn", "gdm": "dnb", "hsp": "dnb", "hdp": "dn", "hsm": "upb", "hdm": "up"}
    for gate, control in drives.items():
        inverter = [device for device in sizes.devices if device.drain == gate and device.gate == control]
        assert sorted(device.model for device in inverter) == ["nfet_01v8", "pfet_01v8"], gate


def test_driver_load_counts_the_wiring(tables, tmp_path):
    light = size_block("chargepump", SPEC, tables, tables / "pelgrom.json")
    heavy = size_block("chargepump", spec_with(tmp_path, "driver", "wire_ff", 200.0), tables, tables / "pelgrom.json")
    print(f"PMOS-switch driver: {light.device('MNDRVSP').fingers} fingers at 40 fF of wiring, "
          f"{heavy.device('MNDRVSP').fingers} at 200 fF")
    assert heavy.device("MNDRVSP").fingers > light.device("MNDRVSP").fingers
    print("the turning-on side of each driver is the stronger one")
    assert heavy.device("MNDRVSP").fingers == heavy.device("MPDRVSP").fingers
    assert heavy.device("MPDRVHSP").fingers == 4 * heavy.device("MNDRVHSP").fingers


def test_dump_decoupling_follows_its_budget(tables, tmp_path):
    normal = size_block("chargepump", SPEC, tables, tables / "pelgrom.json")
    loose = size_block("chargepump", spec_with(tmp_path, "pump", "pulse_error_pct", 0.5), tables, tables / "pelgrom.json")
    ratio = loose.prediction["dump_decap_pf"] / normal.prediction["dump_decap_pf"]
    print(f"twice the dump-step budget needs {ratio:.3f} times the capacitance")
    assert ratio == pytest.approx(0.5, rel=0.05)
    assert loose.prediction["dump_step_error_pct"] <= 0.5


def test_device_past_the_model_bins_fails(tables, tmp_path):
    print("a quarter of the dump-step budget asks for a decoupling device over 1000 um wide")
    with pytest.raises(BadosError, match="MNCDP would be .* um wide"):
        size_block("chargepump", spec_with(tmp_path, "pump", "pulse_error_pct", 0.0625), tables,
                   tables / "pelgrom.json")


def test_bias_diode_takes_the_worst_corner_in_either_order(tables):
    from bados.lut import load_table
    from bados.size import chargepump

    spec = tomllib.loads(SPEC.read_text())
    ntable, nhot = load_table("nfet_01v8", "tt", tables), load_table("nfet_01v8", "ss_hot", tables)
    nmirror, pmirror, _ = chargepump.choose_mirrors(
        ntable, load_table("pfet_01v8", "tt", tables), spec,
        read_grid(tables / "pelgrom.json", "nfet_01v8"),
        read_grid(tables / "pelgrom.json", "pfet_01v8"))
    cascode = chargepump.size_cascode(ntable, 11.0, 4.0, nmirror.vds, 0.9 - nmirror.vds, 200e-6, 1,
                                      [0.5], nmirror, 1.0, 0.2)
    feed = lambda name, vgs: 20e-6
    edges = {"tt": 0.7, "ss_hot": 0.61}
    choices = []
    for order in (("tt", "ss_hot"), ("ss_hot", "tt")):
        tables_in_order = {name: {"tt": ntable, "ss_hot": nhot}[name] for name in order}
        length, margins = chargepump.choose_diode(tables_in_order, nmirror, cascode, 200e-6, feed, 1.0,
                                                  (0.15, 10.0), {name: edges[name] for name in order}, 0.06)
        worst = min(min(m["mirror_margin"], m["cascode_margin"]) for m in margins.values())
        print(f"corners {order}: diode {length} um, worst margin {worst:.4f} V")
        choices.append((length, round(worst, 9)))
    assert choices[0] == choices[1]


def test_spec_without_startup_fails(tables, tmp_path):
    path = tmp_path / "chargepump.toml"
    path.write_text(SPEC.read_text().replace("[startup]", "[start]"))
    with pytest.raises(BadosError, match="lacks"):
        size_block("chargepump", path, tables, tables / "pelgrom.json")


# Bad specification values, refused before any table is read

def refuse(tmp_path, capsys, spec, message):
    """bados size exits with status 2, names the file and the key, and writes nothing"""
    out = tmp_path / "out" / "chargepump.toml"
    status = main(["size", "chargepump", "--spec", str(spec), "--lut", str(tmp_path / "no_tables"),
                   "--out", str(out)])
    error = capsys.readouterr().err
    print(error.strip())
    assert status == 2
    assert error.startswith("bados size: error: specification ")
    assert str(spec) in error and message in error
    assert not out.exists() and not out.parent.exists()


@pytest.mark.parametrize("section, key, value, message", [
    ("pump", "current_ua", '"200"', "[pump] current_ua = '200' must be a positive number"),
    ("pump", "current_ua", "-200.0", "[pump] current_ua = -200.0 must be a positive number"),
    ("pump", "reference_ua", "-20.0", "[pump] reference_ua = -20.0 must be a positive number"),
    ("pump", "current_ua", "0.0", "[pump] current_ua = 0.0 must be a positive number"),
    ("mirror", "max_nmos_fingers", "10.0", "[mirror] max_nmos_fingers = 10.0 must be a whole number"),
    ("mirror", "max_nmos_fingers", "true", "[mirror] max_nmos_fingers = True must be a whole number"),
    ("mirror", "nmos", "7", "[mirror] nmos = 7 must be a text string"),
    ("mirror", "nmos", '"pfet_01v8"', "[mirror] nmos = 'pfet_01v8' must be one of nfet_01v8"),
    ("mirror", "pmos", '"pfet_99v9"', "[mirror] pmos = 'pfet_99v9' must be one of pfet_01v8"),
    ("supply", "corner", '"nokit_tt"', "[supply] corner = 'nokit_tt' must be one of tt"),
    ("cascode", "lengths", "[0.5, 0.35]", "[cascode] lengths = [0.5, 0.35] must be a list of positive numbers"),
    ("cascode", "lengths", "[]", "[cascode] lengths = [] must be a list of positive numbers"),
    ("cascode", "lengths", '["0.5"]', "[cascode] lengths = ['0.5'] must be a list of positive numbers"),
    ("driver", "wire_ff", "-1.0", "[driver] wire_ff = -1.0 must be a number of zero or more"),
    ("pump", "hold_swing", "0.9", "[pump] hold_swing = 0.9 must be under half of [supply] vdd"),
])
def test_bad_spec_value_is_refused(tmp_path, capsys, section, key, value, message):
    refuse(tmp_path, capsys, spec_with(tmp_path, section, key, value), message)


def test_negative_current_and_reference_name_both_keys(tmp_path, capsys):
    spec = spec_with(tmp_path, "pump", "current_ua", "-200.0")
    text = spec.read_text().replace("reference_ua = 20.0", "reference_ua = -20.0")
    spec.write_text(text)
    refuse(tmp_path, capsys, spec, "[pump] current_ua = -200.0 must be a positive number; "
                                   "[pump] reference_ua = -20.0 must be a positive number")


def test_missing_and_unknown_keys_are_named(tmp_path, capsys):
    spec = tmp_path / "chargepump.toml"
    spec.write_text(SPEC.read_text().replace("drift_pct = 0.1", "drift = 0.1"))
    refuse(tmp_path, capsys, spec, "lacks [pump] drift_pct (a positive number)")
    spec.write_text(SPEC.read_text() + "\n[extra]\nvalue = 1\n")
    refuse(tmp_path, capsys, spec, "has unknown keys [extra]")
    spec.write_text(SPEC.read_text().replace("drift_pct = 0.1", "drift_pct = 0.1\ndrift_ppm = 3"))
    refuse(tmp_path, capsys, spec, "has unknown keys [pump] drift_ppm")


def test_size_writes_under_build_by_default(tables, tmp_path, monkeypatch):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "chargepump.toml").write_text(SPEC.read_text())
    monkeypatch.chdir(tmp_path)
    assert main(["size", "chargepump", "--lut", str(tables)]) == 0
    assert (tmp_path / "build" / "sizes" / "chargepump.toml").is_file()
    assert not (tmp_path / "design").exists()
