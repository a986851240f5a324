"""Process kit and devices"""

import hashlib
import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from bados.errors import BadosError
from bados.files import read_toml

KIT_NAME = "sky130A"
LIBRARY = Path("libs.tech/combined/sky130.lib.spice")
MODEL_PREFIX = "sky130_fd_pr__"
LIMITS_FILE = Path(__file__).resolve().parent.parent / "signoff" / "sampler.limits.toml"

# The steering switches of the pump sit near mid-supply, so thin devices are swept to 1.2 V of back bias
THIN_VSB = (0.0, 0.3, 0.6, 0.9, 1.2)

# The amplifier's PMOS input pair sits about 1 V below VDDH, so thick devices are swept to 1.5 V
THICK_VSB = (0.0, 0.25, 0.5, 0.75, 1.0, 1.25, 1.5)

# Every edge of the kit's L bins is a swept length, because a lookup
# interpolates within one bin only (thin bins 0.15, 0.18, 0.25, 0.5, 1, 2, 4, 8 um,
# thick bins 0.5, 0.6, 0.8, 1, 2, 4, 8 um). The short thick bins get a node
# inside each, because the threshold moves fast with L below 1 um.
THIN_LENGTHS = (
    0.15, 0.155, 0.17, 0.18, 0.19, 0.205, 0.23, 0.25, 0.28, 0.31, 0.35, 0.42, 0.5,
    0.6, 0.7, 0.85, 1.0, 1.2, 1.6, 2.0, 3.0, 4.0, 5.0, 6.0, 8.0, 10.0,
)
# The lvt model's current bends sharply just above the 2 um bin edge, so its
# sweep has four more lengths there.
LVT_LENGTHS = tuple(sorted(THIN_LENGTHS + (2.1, 2.2, 2.35, 2.75)))
THICK_LENGTHS = (
    0.5, 0.55, 0.6, 0.7, 0.8, 0.9, 1.0, 1.2, 1.6, 2.0, 2.5, 3.0, 4.0, 5.0, 6.0, 8.0, 10.0,
)
LAYOUT_FINGER_WIDTHS = (1.0, 2.0, 4.0, 8.0)


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str
    min_length: float
    min_width: float
    supply: str
    lengths: tuple
    finger_widths: tuple = LAYOUT_FINGER_WIDTHS
    vgs_step: float = 0.05
    vds_step: float = 0.1
    vds_fine_step: float = 0.025
    vds_fine_top: float = 0.2
    vsb: tuple = (0.0, 0.3, 0.6)

    @property
    def model(self):
        return MODEL_PREFIX + self.name

    @property
    def sign(self):
        return 1.0 if self.polarity == "n" else -1.0


# Device catalogue
# VDS is swept in fine steps up to vds_fine_top, where the current bends
# most, and in vds_step above. The thick-oxide sweeps use coarser VDS steps
# so that a table stays under 10 MB over the wider 3.3 V range.
THICK_STEPS = {"vds_step": 0.15, "vds_fine_step": 0.05, "vds_fine_top": 0.3}
DEVICES = {
    device.name: device
    for device in (
        Device("nfet_01v8", "n", 0.15, 0.36, "vdd", THIN_LENGTHS, vsb=THIN_VSB),
        Device("pfet_01v8", "p", 0.15, 0.42, "vdd", THIN_LENGTHS, vsb=THIN_VSB),
        Device("nfet_01v8_lvt", "n", 0.15, 0.42, "vdd", LVT_LENGTHS, vsb=THIN_VSB),
        Device("nfet_g5v0d10v5", "n", 0.5, 0.42, "vddh", THICK_LENGTHS, vsb=THICK_VSB, **THICK_STEPS),
        Device("pfet_g5v0d10v5", "p", 0.5, 0.42, "vddh", THICK_LENGTHS, vsb=THICK_VSB, **THICK_STEPS),
    )
}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    supplies: dict = field(default_factory=dict)

    def supply(self, device):
        return self.supplies[device.supply]


def device(name):
    if name not in DEVICES:
        raise BadosError(f"unknown device {name!r}; known devices: {', '.join(DEVICES)}")
    return DEVICES[name]


def load_corners(path=LIMITS_FILE):
    path = Path(path)
    data = read_toml(path, "corner file")

    corners = {}
    for entry in data.get("corner", []):
        try:
            name = entry["name"]
            params = entry.get("params", {})
            supplies = {"vdd": float(entry["vdd"]), "vddh": float(params["vddh"])}
            corners[name] = Corner(name, entry["process"], float(entry["temp"]), supplies)
        except (KeyError, TypeError, ValueError) as error:
            raise BadosError(f"corner entry {entry!r} in {path} lacks a field or value: {error}") from None
    if not corners:
        raise BadosError(f"corner file {path} has no [[corner]] entries")
    return corners


def corner(name, path=LIMITS_FILE):
    corners = load_corners(path)
    if name not in corners:
        raise BadosError(f"unknown corner {name!r}; corners in {path}: {', '.join(corners)}")
    return corners[name]


class Kit:
    def __init__(self, name=None):
        name = KIT_NAME if name is None else name
        if name != KIT_NAME:
            raise BadosError(f"unknown kit {name!r}; this tool supports {KIT_NAME} only")
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise BadosError("PDK_ROOT is not set; it must name the folder that holds sky130A")
        self.name = name
        self.library = Path(root) / name / LIBRARY
        self._digests = {}
        self._bins = {}
        if not self.library.is_file():
            raise BadosError(f"model library {self.library} is missing")

    def sections(self):
        text = self.library.read_text(errors="replace")
        return re.findall(r"^\.lib\s+(\S+)\s*$", text, flags=re.MULTILINE | re.IGNORECASE)

    def check_section(self, section):
        if section not in self.sections():
            raise BadosError(f"model library {self.library} has no section {section!r}")

    def model_files(self, section):
        """The library and every file that its section includes, in include order."""
        self.check_section(section)
        text = self.library.read_text(errors="replace")
        body = re.search(
            rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl",
            text,
            flags=re.MULTILINE | re.DOTALL | re.IGNORECASE,
        ).group(1)
        files = [self.library]
        seen = {self.library.resolve()}
        pending = [(line, self.library.parent) for line in body.splitlines()]
        while pending:
            line, folder = pending.pop(0)
            match = re.match(r"^\s*\.include\s+\"?([^\"\s]+)\"?", line, flags=re.IGNORECASE)
            if not match:
                continue
            path = (folder / match.group(1)).resolve()
            if path in seen:
                continue
            if not path.is_file():
                raise BadosError(f"model file {path}, included from section {section}, is missing")
            seen.add(path)
            files.append(path)
            nested = path.read_text(errors="replace").splitlines()
            pending = [(nested_line, path.parent) for nested_line in nested] + pending
        return files

    def model_digest(self, section):
        if section not in self._digests:
            digest = hashlib.sha256()
            for path in self.model_files(section):
                digest.update(str(path).encode())
                digest.update(path.read_bytes())
            self._digests[section] = digest.hexdigest()
        return self._digests[section]

    def length_bins(self, device, section):
        """Edges in um of the L bins of the device's models in section, from their lmin and lmax."""
        key = (device.name, section)
        if key in self._bins:
            return self._bins[key]
        pattern = re.compile(
            rf"^\.subckt\s+{re.escape(device.model)}\s(.*?)^\.ends",
            flags=re.MULTILINE | re.DOTALL | re.IGNORECASE,
        )
        for path in self.model_files(section):
            match = pattern.search(path.read_text(errors="replace"))
            if match:
                break
        else:
            raise BadosError(f"model library {self.library}, section {section}, has no subcircuit {device.model}")
        values = re.findall(r"\bl(?:min|max)\s*=\s*([0-9.eE+-]+)", match.group(1), flags=re.IGNORECASE)
        try:
            edges = sorted({round(float(value) * 1e6, 6) for value in values})
        except ValueError:
            raise BadosError(f"{path}: an lmin or lmax of {device.model} is not a number") from None
        if len(edges) < 2 or not all(math.isfinite(edge) and edge > 0 for edge in edges):
            raise BadosError(f"{path}: {device.model} has no L bins (lmin, lmax)")
        self._bins[key] = tuple(edges)
        return self._bins[key]
