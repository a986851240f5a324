"""Device lookup tables"""

import hashlib
import json
import math
import os
import time
import zipfile
import zlib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from bados import kit as kits
from bados import spice
from bados.errors import BadosError

# Raise SWEEP_VERSION whenever the deck or the stored quantities change,
# so that every table is swept again.
SWEEP_VERSION = "1"
TABLE_FORMAT = "1"

QUANTITIES = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdd", "vth", "vdsat")
PER_WIDTH = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdd")
MODEL_PARAMS = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdd", "cgso", "cgdo", "capbd", "vth", "vdsat")
AXES = ("finger_width", "length", "vsb", "vds", "vgs")
AXIS_NAMES = {"finger_width": "finger_width", "length": "L", "vsb": "VSB", "vds": "VDS", "vgs": "VGS"}
META = ("device", "corner", "process", "polarity", "kit", "key", "format")

REDUCED_SWEEP = {
    "finger_widths": (1.0, 2.0),
    "lengths": (0.15, 0.5, 1.0),
    "vgs_step": 0.1,
    "vds_step": 0.3,
    "vsb": (0.0, 0.3),
}


@dataclass(frozen=True)
class Sweep:
    finger_widths: tuple
    lengths: tuple
    vsb: tuple
    vgs_step: float
    vds_step: float
    vgs_top: float
    vds_top: float

    @property
    def vgs(self):
        return grid(self.vgs_top, self.vgs_step)

    @property
    def vds(self):
        return grid(self.vds_top, self.vds_step)

    @property
    def shape(self):
        return (len(self.finger_widths), len(self.lengths), len(self.vsb), len(self.vds), len(self.vgs))


def grid(top, step):
    return np.round(np.arange(round(top / step) + 1) * step, 9)


def top_of_range(supply, step):
    """The first grid point at or above the supply."""
    return round(math.ceil(supply / step - 1e-9) * step, 9)


def make_sweep(device, corner, reduced=False):
    supply = corner.supply(device)
    settings = {
        "finger_widths": device.finger_widths,
        "lengths": device.lengths,
        "vsb": device.vsb,
        "vgs_step": device.vgs_step,
        "vds_step": device.vds_step,
    }
    if reduced:
        settings.update(REDUCED_SWEEP)
    return Sweep(
        finger_widths=tuple(float(value) for value in settings["finger_widths"]),
        lengths=tuple(float(value) for value in settings["lengths"]),
        vsb=tuple(float(value) for value in settings["vsb"]),
        vgs_step=settings["vgs_step"],
        vds_step=settings["vds_step"],
        vgs_top=top_of_range(supply, settings["vgs_step"]),
        vds_top=top_of_range(supply, settings["vds_step"]),
    )


def table_name(device_name, corner_name):
    return f"{device_name}_{corner_name}"


def table_path(directory, device_name, corner_name):
    return Path(directory) / f"{table_name(device_name, corner_name)}.npz"


def table_key(kit, device, corner, sweep):
    inputs = {
        "format": TABLE_FORMAT,
        "sweep_version": SWEEP_VERSION,
        "device": {"name": device.name, "model": device.model, "polarity": device.polarity},
        "process": corner.process,
        "temp": corner.temp,
        "sweep": asdict(sweep),
        "library": str(kit.library),
        "models": kit.model_digest(corner.process),
    }
    return hashlib.sha256(json.dumps(inputs, sort_keys=True).encode()).hexdigest()


def instance_name(width_index, length_index):
    return f"x{width_index}_{length_index}"


def parameter_vector(instance, device, parameter):
    return f"@m.{instance}.m{device.model}[{parameter}]"


def sweep_deck(kit, device, corner, sweep):
    sign = device.sign
    lines = [
        f"* bados lut sweep of {device.name} at {corner.name}",
        f'.lib "{kit.library}" {corner.process}',
        f".temp {corner.temp}",
        "* DC iteration limits are the run's guard",
        ".options itl1=100 itl2=50",
        "vg g 0 0",
        "vd d 0 0",
        "vs s 0 0",
        "vb b 0 0",
    ]

    # one instance per finger width and length, all on the same four nodes
    for width_index, width in enumerate(sweep.finger_widths):
        for length_index, length in enumerate(sweep.lengths):
            name = instance_name(width_index, length_index)
            lines.append(f"{name} d g s b {device.model} w={width:g} l={length:g} nf=1")

    lines += [
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"echo {spice.PROGRESS_MARK} models loaded",
        "save v(d)",
    ]
    for width_index in range(len(sweep.finger_widths)):
        for length_index in range(len(sweep.lengths)):
            name = instance_name(width_index, length_index)
            lines.append("save " + " ".join(parameter_vector(name, device, p) for p in MODEL_PARAMS))

    # one nested DC sweep per body bias
    for index, vsb in enumerate(sweep.vsb):
        lines += [
            f"alter vb dc={-sign * vsb + 0.0:g}",
            f"dc vg 0 {sign * sweep.vgs_top:g} {sign * sweep.vgs_step:g} vd 0 {sign * sweep.vds_top:g} {sign * sweep.vds_step:g}",
            f"write vsb{index}.raw",
            f"echo {spice.PROGRESS_MARK} VSB {vsb:g} V swept",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def convert(raw, width):
    """Stored quantities of one instance from its model parameters.

    Capacitances include the overlap terms, which the model reports apart
    from its intrinsic cgg, cgs, cgd and cdd. cgs and cgd are stored as
    positive capacitances, and cdd includes the drain junction.
    """
    cgso, cgdo = raw["cgso"], raw["cgdo"]
    values = {
        "id": np.abs(raw["id"]),
        "gm": raw["gm"],
        "gds": raw["gds"],
        "gmbs": raw["gmbs"],
        "cgg": raw["cgg"] + cgso + cgdo,
        "cgs": cgso - raw["cgs"],
        "cgd": cgdo - raw["cgd"],
        "cdd": raw["cdd"] + cgdo + raw["capbd"],
    }
    values = {name: value / width for name, value in values.items()}
    values["vth"] = np.abs(raw["vth"])
    values["vdsat"] = np.abs(raw["vdsat"])
    return values


def read_sweep(run_dir, device, sweep):
    shape = sweep.shape
    nds, ngs = shape[3], shape[4]
    tables = {name: np.empty(shape, dtype=np.float32) for name in QUANTITIES}
    vgs_expected = device.sign * sweep.vgs[np.newaxis, :]
    vds_expected = device.sign * sweep.vds[:, np.newaxis]

    for vsb_index in range(len(sweep.vsb)):
        path = Path(run_dir) / f"vsb{vsb_index}.raw"
        raw = spice.read_raw(path, points=nds * ngs)

        # check that the sweep ran over the axes that the table states
        vgs = spice.vector(raw, "v-sweep", path).reshape(nds, ngs)
        vds = spice.vector(raw, "d", path).reshape(nds, ngs)
        if not (np.allclose(vgs, vgs_expected, atol=1e-6) and np.allclose(vds, vds_expected, atol=1e-6)):
            raise BadosError(f"{path}: swept voltages differ from the table axes")

        for width_index, width in enumerate(sweep.finger_widths):
            for length_index in range(len(sweep.lengths)):
                name = instance_name(width_index, length_index)
                params = {
                    p: spice.vector(raw, parameter_vector(name, device, p).lower(), path).reshape(nds, ngs)
                    for p in MODEL_PARAMS
                }
                for quantity, value in convert(params, width).items():
                    tables[quantity][width_index, length_index, vsb_index] = value
    for quantity, value in tables.items():
        if not np.all(np.isfinite(value)):
            raise BadosError(f"{run_dir}: {quantity} has non-finite values")
    return tables


def write_table(path, kit, device, corner, sweep, key, tables):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    contents = {
        "finger_width": np.array(sweep.finger_widths),
        "length": np.array(sweep.lengths),
        "vsb": np.array(sweep.vsb),
        "vds": sweep.vds,
        "vgs": sweep.vgs,
        "temp": np.array(float(corner.temp)),
        "supply": np.array(float(corner.supply(device))),
        "device": np.array(device.name),
        "corner": np.array(corner.name),
        "process": np.array(corner.process),
        "polarity": np.array(device.polarity),
        "kit": np.array(kit.name),
        "key": np.array(key),
        "format": np.array(TABLE_FORMAT),
    }
    contents.update(tables)

    # write beside the target and rename, so that a stopped run leaves no partial table
    partial = path.with_name(f".{path.name}.partial")
    with partial.open("wb") as stream:
        np.savez_compressed(stream, **contents)
    os.replace(partial, path)


def build_table(kit, device, corner, sweep, key, out_dir):
    name = table_name(device.name, corner.name)
    start = time.monotonic()
    run_dir = Path(out_dir) / "run" / name
    spice.say(name, f"sweeping {len(sweep.finger_widths) * len(sweep.lengths)} instances over {sweep.shape[2:]} (VSB, VDS, VGS)")
    spice.run_deck(sweep_deck(kit, device, corner, sweep), run_dir, name)
    tables = read_sweep(run_dir, device, sweep)
    path = table_path(out_dir, device.name, corner.name)
    write_table(path, kit, device, corner, sweep, key, tables)
    elapsed = time.monotonic() - start
    spice.say(name, f"wrote {path} ({path.stat().st_size / 1e6:.1f} MB) in {elapsed:.1f} s")
    return elapsed


def stored_key(path):
    if not Path(path).is_file():
        return None
    try:
        return LookupTable(path).key
    except BadosError:
        return None


def unique(names):
    return list(dict.fromkeys(names))


def build_tables(device_names, corner_names, out_dir, jobs=None, kit_name=None, reduced=False, force=False):
    """Sweep every table that is missing or out of date; return {name: seconds or None}."""
    kit = kits.Kit(kit_name)
    devices = [kits.device(name) for name in unique(device_names)]
    corners = [kits.corner(name) for name in unique(corner_names)]
    for corner in corners:
        kit.check_section(corner.process)
    spice.ngspice_program()
    jobs = os.cpu_count() if jobs is None else jobs
    if jobs < 1:
        raise BadosError(f"--jobs must be at least 1, not {jobs}")

    start = time.monotonic()
    pending = []
    results = {}
    for device in devices:
        for corner in corners:
            name = table_name(device.name, corner.name)
            sweep = make_sweep(device, corner, reduced)
            key = table_key(kit, device, corner, sweep)
            path = table_path(out_dir, device.name, corner.name)
            if not force and stored_key(path) == key:
                spice.say(name, f"{path} is up to date")
                results[name] = None
                continue
            pending.append((name, device, corner, sweep, key))

    print(f"lut: {len(pending)} table(s) to sweep with {min(jobs, max(len(pending), 1))} worker(s)", flush=True)
    failures = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {
            name: pool.submit(build_table, kit, device, corner, sweep, key, out_dir)
            for name, device, corner, sweep, key in pending
        }
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except BadosError as error:
                failures.append(f"{name}: {error}")

    elapsed = time.monotonic() - start
    for name, seconds in results.items():
        state = "up to date" if seconds is None else f"{seconds:.1f} s"
        print(f"lut: {name:24s} {state}", flush=True)
    print(f"lut: whole sweep took {elapsed:.1f} s wall time", flush=True)
    if failures:
        raise BadosError("table sweep failed:\n" + "\n".join(failures))
    return results


class LookupTable:
    """Interpolated device data of one table.

    Per-width quantities (id, gm, gds, gmbs, cgg, cgs, cgd, cdd) are per um
    of total width, vth and vdsat are per device. PMOS tables hold the
    magnitudes of VGS, VDS, VSB, id, vth and vdsat. Between two positive
    grid values a quantity is interpolated as its logarithm, otherwise
    linearly, with finger width and L on a log scale and the voltages on a
    linear one. Near threshold the current is exponential in VGS and VSB,
    where a linear blend would be off by tens of percent.
    """

    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise BadosError(f"lookup table {self.path} is missing; run bados lut")
        try:
            with np.load(self.path, allow_pickle=False) as archive:
                contents = {name: archive[name] for name in archive.files}
        except (OSError, ValueError, EOFError, KeyError, zipfile.BadZipFile, zlib.error) as error:
            raise BadosError(f"lookup table {self.path} is unreadable or truncated: {error}") from None

        missing = [name for name in AXES + QUANTITIES + META + ("temp", "supply") if name not in contents]
        if missing:
            raise BadosError(f"lookup table {self.path} lacks {', '.join(missing)}")
        if str(contents["format"]) != TABLE_FORMAT:
            raise BadosError(f"lookup table {self.path} has format {contents['format']}, expected {TABLE_FORMAT}")

        self.axes = {}
        for axis in AXES:
            values = np.asarray(contents[axis], dtype=float)
            if values.ndim != 1 or len(values) == 0 or np.any(np.diff(values) <= 0) or not np.all(np.isfinite(values)):
                raise BadosError(f"lookup table {self.path}: axis {axis} is not an increasing list")
            self.axes[axis] = values
        shape = tuple(len(self.axes[axis]) for axis in AXES)
        self.data = {}
        for quantity in QUANTITIES:
            if contents[quantity].shape != shape:
                raise BadosError(
                    f"lookup table {self.path}: {quantity} has shape {contents[quantity].shape}, axes give {shape}"
                )
            self.data[quantity] = np.asarray(contents[quantity], dtype=float)

        for name in META:
            setattr(self, name, str(contents[name]))
        self.temp = float(contents["temp"])
        self.supply = float(contents["supply"])
        self.name = table_name(self.device, self.corner)
        self._grids = {}

    # quantity grids

    def grid(self, quantity):
        if quantity not in self._grids:
            self._grids[quantity] = self._make_grid(quantity)
        return self._grids[quantity]

    def _make_grid(self, quantity):
        if quantity in self.data:
            return self.data[quantity]
        if quantity == "ft":
            with np.errstate(divide="ignore", invalid="ignore"):
                return self.data["gm"] / (2 * math.pi * self.data["cgg"])
        numerator, _, denominator = quantity.partition("_")
        if numerator in PER_WIDTH and denominator == "w":
            return self.data[numerator]
        if numerator in self.data and denominator in self.data:
            with np.errstate(divide="ignore", invalid="ignore"):
                return self.data[numerator] / self.data[denominator]
        known = ", ".join(QUANTITIES)
        raise BadosError(
            f"unknown quantity {quantity!r}; use one of {known}, ft, a per-width name such as id_w, "
            "or a ratio such as gm_id"
        )

    # interpolation

    def _finger_width(self, finger_width):
        if finger_width is None:
            if len(self.axes["finger_width"]) != 1:
                widths = ", ".join(f"{value:g}" for value in self.axes["finger_width"])
                raise BadosError(f"{self.name}: give finger_width, one of {widths} um")
            return self.axes["finger_width"][0]
        return finger_width

    def _brackets(self, axis, values):
        grid = self.axes[axis]
        values = np.asarray(values, dtype=float)
        tolerance = 1e-9 * max(1.0, float(np.max(np.abs(grid))))
        outside = ~((values >= grid[0] - tolerance) & (values <= grid[-1] + tolerance))
        if np.any(outside):
            bad = values[outside].flat[0]
            raise BadosError(
                f"{self.name}: {AXIS_NAMES[axis]} = {bad:g} is outside the swept range "
                f"{grid[0]:g} to {grid[-1]:g}"
            )
        if len(grid) == 1:
            zeros = np.zeros(values.shape, dtype=int)
            return zeros, zeros, np.zeros(values.shape)

        coordinates, points = grid, np.clip(values, grid[0], grid[-1])
        if axis in ("finger_width", "length"):
            coordinates, points = np.log(grid), np.log(points)
        low = np.clip(np.searchsorted(coordinates, points, side="right") - 1, 0, len(grid) - 2)
        fraction = (points - coordinates[low]) / (coordinates[low + 1] - coordinates[low])
        return low, low + 1, np.clip(fraction, 0.0, 1.0)

    def _interpolate(self, quantity, points):
        """Value of quantity at points, a dict of axis -> 1-d arrays of equal length."""
        grid = self.grid(quantity)
        brackets = [self._brackets(axis, points[axis]) for axis in AXES]

        # gather the 32 surrounding grid values, axes in AXES order
        corners = np.empty((2,) * len(AXES) + (len(points["vgs"]),))
        for corner in np.ndindex(*(2,) * len(AXES)):
            index = tuple(brackets[axis][side] for axis, side in enumerate(corner))
            corners[corner] = grid[index]

        # reduce VGS last, so that a lookup between two VGS points blends the
        # same two values that vgs_for finds on the curve
        width, length, vsb, vds, vgs = (bracket[2] for bracket in brackets)
        values = blend(corners[0], corners[1], width)
        values = blend(values[0], values[1], length)
        values = blend(values[0], values[1], vsb)
        values = blend(values[0], values[1], vds)
        return blend(values[0], values[1], vgs)

    def _points(self, L, VGS, VDS, VSB, finger_width):
        arrays = np.broadcast_arrays(
            *(np.asarray(value, dtype=float) for value in (finger_width, L, VSB, VDS, VGS))
        )
        shape = arrays[0].shape
        for axis, array in zip(AXES, arrays):
            if not np.all(np.isfinite(array)):
                raise BadosError(f"{self.name}: {AXIS_NAMES[axis]} is not a finite number")
        return shape, {axis: array.ravel() for axis, array in zip(AXES, arrays)}

    def _finish(self, quantity, values, shape, points):
        if not np.all(np.isfinite(values)):
            bad = int(np.flatnonzero(~np.isfinite(values))[0])
            where = ", ".join(f"{AXIS_NAMES[axis]} = {points[axis][bad]:g}" for axis in AXES)
            raise BadosError(f"{self.name}: {quantity} is undefined at {where}")
        values = values.reshape(shape)
        return float(values) if values.ndim == 0 else values

    def lookup(self, quantity, L, VGS=None, VDS=None, VSB=0.0, finger_width=None, gm_id=None):
        """Interpolated quantity at L, VDS, VSB and either VGS or a gm/ID value."""
        if (VGS is None) == (gm_id is None):
            raise BadosError(f"{self.name}: give exactly one of VGS and gm_id")
        if VDS is None:
            raise BadosError(f"{self.name}: give VDS")
        finger_width = self._finger_width(finger_width)
        if gm_id is not None:
            arrays = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (gm_id, L, VDS, VSB, finger_width)))
            VGS = np.array(
                [
                    self.vgs_for("gm_id", target, length, vds, vsb, width)
                    for target, length, vds, vsb, width in zip(*(array.ravel() for array in arrays))
                ]
            ).reshape(arrays[0].shape)
        shape, points = self._points(L, VGS, VDS, VSB, finger_width)
        return self._finish(quantity, self._interpolate(quantity, points), shape, points)

    def curve(self, quantity, L, VDS, VSB=0.0, finger_width=None):
        """quantity over every swept VGS at one L, VDS, VSB and finger width."""
        finger_width = self._finger_width(finger_width)
        vgs = self.axes["vgs"]
        _, points = self._points(L, vgs, VDS, VSB, finger_width)
        return vgs, self._interpolate(quantity, points)

    def vgs_for(self, quantity, value, L, VDS, VSB=0.0, finger_width=None):
        """The VGS at which quantity equals value; the crossing must be unique."""
        value, L, VDS, VSB = (float(number) for number in (value, L, VDS, VSB))
        vgs, curve = self.curve(quantity, L, VDS, VSB, finger_width)
        where = f"L = {L:g}, VDS = {VDS:g}, VSB = {VSB:g}"
        finite = np.isfinite(curve)
        if not finite.any():
            raise BadosError(f"{self.name}: {quantity} is undefined at {where}")
        crossings = []
        for k in range(len(vgs) - 1):
            low, high = curve[k], curve[k + 1]
            if not (finite[k] and finite[k + 1]) or (low - value) * (high - value) > 0:
                continue
            if low == high:
                crossing = vgs[k]
            elif low > 0 and high > 0 and value > 0:
                fraction = math.log(value / low) / math.log(high / low)
                crossing = vgs[k] + fraction * (vgs[k + 1] - vgs[k])
            else:
                crossing = vgs[k] + (value - low) / (high - low) * (vgs[k + 1] - vgs[k])
            if not crossings or abs(crossing - crossings[-1]) > 1e-9:
                crossings.append(crossing)
        if not crossings:
            raise BadosError(
                f"{self.name}: {quantity} = {value:g} is not reached for VGS {vgs[0]:g} to {vgs[-1]:g} V "
                f"at {where} (range {np.nanmin(curve[finite]):.4g} to {np.nanmax(curve[finite]):.4g})"
            )
        if len(crossings) > 1:
            found = ", ".join(f"{crossing:.4g}" for crossing in crossings)
            raise BadosError(
                f"{self.name}: {quantity} is not monotonic in VGS at {where}; it equals {value:g} at VGS = {found} V"
            )
        return float(crossings[0])


def blend(low, high, fraction):
    """Interpolate between low and high, as logarithms where both are positive."""
    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
        values = low + fraction * (high - low)
        positive = (low > 0) & (high > 0)
        logarithms = np.log(np.where(positive, low, 1.0)), np.log(np.where(positive, high, 1.0))
        geometric = np.exp(logarithms[0] + fraction * (logarithms[1] - logarithms[0]))
        values = np.where(positive, geometric, values)
    values = np.where(fraction == 0, low, values)
    return np.where(fraction == 1, high, values)


def load_table(device_name, corner_name="tt", directory="build/lut", kit_name=None):
    """Open the table of one device and corner, checking kit, device and corner names."""
    kits.Kit(kit_name)
    kits.device(device_name)
    kits.corner(corner_name)
    table = LookupTable(table_path(directory, device_name, corner_name))
    if table.device != device_name or table.corner != corner_name:
        raise BadosError(f"{table.path} holds {table.device} at {table.corner}, not {device_name} at {corner_name}")
    return table


def add_parser(subparsers):
    parser = subparsers.add_parser("lut", help="sweep device lookup tables with ngspice")
    parser.add_argument("--devices", nargs="+", default=["nfet_01v8", "pfet_01v8"], help="kit device names")
    parser.add_argument("--corners", nargs="+", default=["tt"], help="corner names of the limits file")
    parser.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: the number of cores)")
    parser.add_argument("--out", default="build/lut", help="folder of the tables")
    parser.add_argument("--kit", default=None, help=f"process kit (default {kits.KIT_NAME})")
    parser.add_argument("--force", action="store_true", help="sweep even tables that are up to date")
    parser.add_argument("--reduced", action="store_true", help="small sweep for tests")
    parser.set_defaults(func=run)
    return parser


def run(args):
    build_tables(args.devices, args.corners, args.out, args.jobs, args.kit, args.reduced, args.force)
