"""Sizes files"""

import math
import numbers
import re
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

CAPACITOR_FIELDS = ("name", "model", "top", "bottom", "width", "length", "count", "group", "role")
CAPACITOR_KINDS = {
    "name": "text", "model": "text", "top": "text", "bottom": "text",
    "width": "positive", "length": "positive", "count": "count",
}
CAPACITOR_MODELS = ("cap_mim_m3_1",)
# plate sides, um, that the MIM template draws
PLATE_MIN = 2.0
PLATE_MAX = 30.0

INSTANCE_FIELDS = ("name", "cell", "pins", "role")
INSTANCE_KINDS = {"name": "text", "cell": "text"}
PIN_KIND = "a table of port names to net names, each a text string"

# TOML keys that need no quotes
BARE_KEY = re.compile(r"[A-Za-z0-9_-]+\Z")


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
class Capacitor:
    name: str
    model: str
    top: str
    bottom: str
    width: float
    length: float
    count: int
    group: str = ""
    role: str = ""

    @property
    def area(self):
        return self.count * self.width * self.length


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict
    role: str = ""


@dataclass
class Sizes:
    name: str
    ports: list
    devices: list
    prediction: dict = field(default_factory=dict)
    capacitors: list = field(default_factory=list)
    instances: list = field(default_factory=list)

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise BadosError(f"cell {self.name} has no device {name}")

    def capacitor(self, name):
        for capacitor in self.capacitors:
            if capacitor.name == name:
                return capacitor
        raise BadosError(f"cell {self.name} has no capacitor {name}")

    def instance(self, name):
        for instance in self.instances:
            if instance.name == name:
                return instance
        raise BadosError(f"cell {self.name} has no instance {name}")


def read_sizes(path):
    path = Path(path)
    data = read_toml(path, "sizes file", "run bados size")
    where = f"sizes file {path}"

    unknown = sorted(set(data) - {"cell", "device", "capacitor", "instance", "prediction"})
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

    entries = data.get("capacitor", [])
    if not isinstance(entries, list):
        raise BadosError(f"{where}: capacitors must be [[capacitor]] entries")
    capacitors = [read_capacitor(where, number, entry) for number, entry in enumerate(entries, start=1)]

    entries = data.get("instance", [])
    if not isinstance(entries, list):
        raise BadosError(f"{where}: instances must be [[instance]] entries")
    instances = [read_instance(where, number, entry) for number, entry in enumerate(entries, start=1)]

    # devices, capacitors and instances share one set of names
    names = [device.name for device in devices] + [capacitor.name for capacitor in capacitors]
    names += [instance.name for instance in instances]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise BadosError(f"{where} names a device twice: {', '.join(twice)}")

    prediction = data.get("prediction", {})
    if not isinstance(prediction, dict):
        raise BadosError(f"{where}: [prediction] must be a table")
    for key, value in prediction.items():
        if not valid("number", value):
            raise BadosError(f"{where}: [prediction] {key} = {value!r} must be {KINDS['number']}")
    return Sizes(cell["name"], list(cell["ports"]), devices, dict(prediction), capacitors, instances)


def check_entry(where, what, number, entry, fields, kinds):
    """Presence and kind of each field of one entry; returns its label for messages"""
    if not isinstance(entry, dict):
        raise BadosError(f"{where}: {what} entry {number} must be a table")
    label = f"{what} {entry.get('name', number)!s}"
    unknown = sorted(set(entry) - set(fields))
    if unknown:
        raise BadosError(f"{where}: {label} has unknown keys {', '.join(unknown)}")
    for key, kind in kinds.items():
        if key not in entry:
            raise BadosError(f"{where}: {label} lacks {key} ({KINDS[kind]})")
        if not valid(kind, entry[key]):
            raise BadosError(f"{where}: {label} has {key} = {entry[key]!r}, which must be {KINDS[kind]}")
    for key in OPTIONAL_TEXT:
        if not isinstance(entry.get(key, ""), str):
            raise BadosError(f"{where}: {label} has {key} = {entry[key]!r}, which must be a text string")
    return label


def read_device(where, number, entry):
    """One [[device]] entry, each field checked for presence and kind"""
    check_entry(where, "device", number, entry, DEVICE_FIELDS, DEVICE_KINDS)
    return Device(**{key: entry[key] for key in DEVICE_FIELDS if key in entry})


def read_capacitor(where, number, entry):
    """One [[capacitor]] entry: the checks of a device, a known model and plate sides the template draws"""
    label = check_entry(where, "capacitor", number, entry, CAPACITOR_FIELDS, CAPACITOR_KINDS)
    if entry["model"] not in CAPACITOR_MODELS:
        raise BadosError(f"{where}: {label} has model = {entry['model']!r}, which must be one of "
                         f"{', '.join(CAPACITOR_MODELS)}")
    for key in ("width", "length"):
        if not PLATE_MIN <= entry[key] <= PLATE_MAX:
            raise BadosError(f"{where}: {label} has {key} = {entry[key]!r}, which must be "
                             f"{PLATE_MIN:g} to {PLATE_MAX:g} um")
    if entry["top"] == entry["bottom"]:
        raise BadosError(f"{where}: {label} has both plates on net {entry['top']}")
    return Capacitor(**{key: entry[key] for key in CAPACITOR_FIELDS if key in entry})


def read_instance(where, number, entry):
    """One [[instance]] entry: name, cell, a table of pins and an optional role"""
    label = check_entry(where, "instance", number, entry, INSTANCE_FIELDS, INSTANCE_KINDS)
    pins = entry.get("pins")
    if pins is None:
        raise BadosError(f"{where}: {label} lacks pins ({PIN_KIND})")
    if not isinstance(pins, dict) or not pins \
            or not all(valid("text", port) and valid("text", net) for port, net in pins.items()):
        raise BadosError(f"{where}: {label} has pins = {pins!r}, which must be {PIN_KIND}")
    return Instance(entry["name"], entry["cell"], dict(pins), entry.get("role", ""))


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
    if isinstance(value, dict):
        items = [f"{key if BARE_KEY.match(key) else format_value(key)} = {format_value(item)}"
                 for key, item in value.items()]
        return "{" + ", ".join(items) + "}"
    raise TypeError(f"cannot write {value!r} to TOML")


def write_sizes(path, sizes, header):
    lines = [f"# {line}" for line in header]
    lines += ["", "[cell]", f"name = {format_value(sizes.name)}", f"ports = {format_value(sizes.ports)}", ""]
    for device in sizes.devices:
        lines.append("[[device]]")
        for key in DEVICE_FIELDS:
            lines.append(f"{key} = {format_value(getattr(device, key))}")
        lines.append("")
    for capacitor in sizes.capacitors:
        lines.append("[[capacitor]]")
        for key in CAPACITOR_FIELDS:
            lines.append(f"{key} = {format_value(getattr(capacitor, key))}")
        lines.append("")
    for instance in sizes.instances:
        lines.append("[[instance]]")
        for key in INSTANCE_FIELDS:
            lines.append(f"{key} = {format_value(getattr(instance, key))}")
        lines.append("")
    if sizes.prediction:
        lines.append("[prediction]")
        for key, value in sizes.prediction.items():
            lines.append(f"{key} = {format_value(value)}")
        lines.append("")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
