"""Sizes files"""

import math
import numbers
from dataclasses import dataclass, field
from pathlib import Path

from bados.errors import BadosError
from bados.files import KINDS, read_toml, valid

DEVICE_FIELDS = ("name", "model", "drain", "gate", "source", "body", "finger_width", "length", "fingers", "group", "role")

# Kind of every device field; group and role may be empty
DEVICE_KINDS = {
    "name": "text", "model": "text", "drain": "text", "gate": "text", "source": "text", "body": "text",
    "finger_width": "positive", "length": "positive", "fingers": "count",
}
OPTIONAL_TEXT = ("group", "role")


@dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    finger_width: float
    length: float
    fingers: int
    group: str = ""
    role: str = ""

    @property
    def width(self):
        return self.fingers * self.finger_width

    @property
    def area(self):
        return self.width * self.length


@dataclass
class Sizes:
    name: str
    ports: list
    devices: list
    prediction: dict = field(default_factory=dict)

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise BadosError(f"cell {self.name} has no device {name}")


def read_sizes(path):
    path = Path(path)
    data = read_toml(path, "sizes file", "run bados size")
    where = f"sizes file {path}"

    unknown = sorted(set(data) - {"cell", "device", "prediction"})
    if unknown:
        raise BadosError(f"{where} has unknown tables {', '.join(unknown)}")
    cell = data.get("cell")
    if not isinstance(cell, dict):
        raise BadosError(f"{where} lacks its [cell] table")
    for key, kind in (("name", "text"), ("ports", "texts")):
        if key not in cell:
            raise BadosError(f"{where} lacks [cell] {key} ({KINDS[kind]})")
        if not valid(kind, cell[key]):
            raise BadosError(f"{where}: [cell] {key} = {cell[key]!r} must be {KINDS[kind]}")

    entries = data.get("device", [])
    if not isinstance(entries, list) or not entries:
        raise BadosError(f"{where} has no [[device]] entries")
    devices = [read_device(where, number, entry) for number, entry in enumerate(entries, start=1)]
    names = [device.name for device in devices]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise BadosError(f"{where} names a device twice: {', '.join(twice)}")

    prediction = data.get("prediction", {})
    if not isinstance(prediction, dict):
        raise BadosError(f"{where}: [prediction] must be a table")
    for key, value in prediction.items():
        if not valid("number", value):
            raise BadosError(f"{where}: [prediction] {key} = {value!r} must be {KINDS['number']}")
    return Sizes(cell["name"], list(cell["ports"]), devices, dict(prediction))


def read_device(where, number, entry):
    """One [[device]] entry, each field checked for presence and kind"""
    if not isinstance(entry, dict):
        raise BadosError(f"{where}: device entry {number} must be a table")
    label = f"device {entry.get('name', number)!s}"
    unknown = sorted(set(entry) - set(DEVICE_FIELDS))
    if unknown:
        raise BadosError(f"{where}: {label} has unknown keys {', '.join(unknown)}")
    for key, kind in DEVICE_KINDS.items():
        if key not in entry:
            raise BadosError(f"{where}: {label} lacks {key} ({KINDS[kind]})")
        if not valid(kind, entry[key]):
            raise BadosError(f"{where}: {label} has {key} = {entry[key]!r}, which must be {KINDS[kind]}")
    for key in OPTIONAL_TEXT:
        if not isinstance(entry.get(key, ""), str):
            raise BadosError(f"{where}: {label} has {key} = {entry[key]!r}, which must be a text string")
    return Device(**{key: entry[key] for key in DEVICE_FIELDS if key in entry})


def format_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, numbers.Integral):
        return str(int(value))
    if isinstance(value, numbers.Real):
        return repr(round(float(value), 6))
    if isinstance(value, str):
        escaped = value.replace("\\", "\\\\").replace('"', '\\"')
        return f'"{escaped}"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(format_value(item) for item in value) + "]"
    raise TypeError(f"cannot write {value!r} to TOML")


def write_sizes(path, sizes, header):
    lines = [f"# {line}" for line in header]
    lines += ["", "[cell]", f"name = {format_value(sizes.name)}", f"ports = {format_value(sizes.ports)}", ""]
    for device in sizes.devices:
        lines.append("[[device]]")
        for key in DEVICE_FIELDS:
            lines.append(f"{key} = {format_value(getattr(device, key))}")
        lines.append("")
    if sizes.prediction:
        lines.append("[prediction]")
        for key, value in sizes.prediction.items():
            lines.append(f"{key} = {format_value(value)}")
        lines.append("")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
