"""Sizes files"""

import math
import numbers
from dataclasses import dataclass, field
from pathlib import Path

from bados.errors import BadosError
from bados.files import read_toml

DEVICE_FIELDS = ("name", "model", "drain", "gate", "source", "body", "finger_width", "length", "fingers", "group", "role")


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

    try:
        cell = data["cell"]
        name, ports = str(cell["name"]), [str(port) for port in cell["ports"]]
        devices = []
        for entry in data["device"]:
            unknown = set(entry) - set(DEVICE_FIELDS)
            if unknown:
                raise BadosError(f"sizes file {path}: device {entry.get('name')} has unknown keys {sorted(unknown)}")
            device = Device(**{key: entry[key] for key in DEVICE_FIELDS if key in entry})
            check_device(path, device)
            devices.append(device)
    except (KeyError, TypeError) as error:
        raise BadosError(f"sizes file {path} lacks a field: {error}") from None
    if not devices:
        raise BadosError(f"sizes file {path} has no devices")
    names = [device.name for device in devices]
    if len(set(names)) != len(names):
        raise BadosError(f"sizes file {path} names a device twice")
    return Sizes(name, ports, devices, dict(data.get("prediction", {})))


def check_device(path, device):
    if isinstance(device.fingers, bool) or not isinstance(device.fingers, int) or device.fingers < 1:
        raise BadosError(f"sizes file {path}: {device.name} needs a whole, positive number of fingers")
    for key in ("finger_width", "length"):
        value = getattr(device, key)
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise BadosError(f"sizes file {path}: {device.name} has {key} = {value!r}")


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
