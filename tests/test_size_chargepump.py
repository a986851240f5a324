"""Charge pump sizing"""

import tomllib
from pathlib import Path

import pytest

from bados.errors import BadosError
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
    assert tomllib.loads(path.read_text())[section][key] != old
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
    with pytest.raises(BadosError, match="whole multiple"):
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
    path.write_text(SPEC.read_text().replace("[switch]", "[switches]"))
    with pytest.raises(BadosError, match="lacks"):
        size_block("chargepump", path, tables, tables / "pelgrom.json")


def test_unknown_block_fails(tables):
    with pytest.raises(BadosError, match="unknown block"):
        size_block("nokit_pump", SPEC, tables, tables / "pelgrom.json")
