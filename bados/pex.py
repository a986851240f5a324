"""Parasitic extraction with merged fingers"""

import math
import os
import re
import shutil
import subprocess
import tempfile
from collections import Counter
from pathlib import Path

from bados.errors import BadosError
from bados.sizes import read_sizes

MAGIC_RCFILE = Path("libs.tech/magic/sky130A.magicrc")
KIT = "sky130A"

# Every Magic script of the project reads the layout and opens its top cell first
LOAD_SCRIPT = """\
crashbackups stop
drc off
gds read {gds}
if {{[cellname list exists {cell}] eq 0}} {{ puts "bados: no cell {cell}"; quit -noprompt }}
load {cell}
select top cell
expand
"""

# Magic writes every finger as a device of its own. Parallel fingers of one device are merged
# here, because the pulse benches pay for each device at each of their 75,000 time points.
EXTRACT_SCRIPT = LOAD_SCRIPT + """\
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge conservative
extract no resistance
extract do aliases
extract all
ext2spice -o {netlist}
puts "bados: extraction finished"
quit -noprompt
"""

SUFFIXES = (("meg", 1e6), ("k", 1e3), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15))
AREA_KEYS = ("ad", "as", "pd", "ps")
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
MIM_KEYS = ("w", "l", "m")


def number(text, where):
    value = text.strip().lower()
    scale = 1.0
    for suffix, factor in SUFFIXES:
        if value.endswith(suffix):
            value, scale = value[: -len(suffix)], factor
            break
    try:
        result = float(value) * scale
    except ValueError:
        raise BadosError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(result):
        raise BadosError(f"{where}: {text!r} is not finite")
    return result


def join_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def merge_device(line, where):
    """A device line with M parallel fingers written as one device of nf = M and summed geometry.

    The kit's mismatch model scales with the instance's own w, so M copies of one finger would
    share one draw; a single device of the whole width draws as the schematic's device does.
    """
    fields = line.split()
    if len(fields) < 7:
        raise BadosError(f"{where}: device line has {len(fields)} fields: {line!r}")
    params = {}
    for field in fields[6:]:
        key, separator, value = field.partition("=")
        if not separator or not value:
            raise BadosError(f"{where}: parameter {field!r} is not key=value")
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise BadosError(f"{where}: device {fields[0]} has no {key}")
    multiple = number(params.pop("m", "1"), where)
    if multiple < 1 or abs(multiple - round(multiple)) > 1e-9:
        raise BadosError(f"{where}: device {fields[0]} has M = {multiple:g}, not a whole count")
    multiple = int(round(multiple))
    if "nf" in params and number(params["nf"], where) != 1:
        raise BadosError(f"{where}: device {fields[0]} already has nf = {params['nf']}")
    merged = {"w": f"{number(params['w'], where) * multiple:.6g}", "l": f"{number(params['l'], where):.6g}"}
    for key in AREA_KEYS:
        if key in params:
            merged[key] = f"{number(params[key], where) * multiple:.6g}"
    merged["nf"] = str(multiple)
    return " ".join(fields[:6] + [f"{key}={value}" for key, value in merged.items()])


def is_mim(line):
    return any(field.lower() == MIM_MODEL for field in line.split()[1:])


def read_mim(line, where):
    """A MIM line as (name, top, bottom, w, l, plates); Magic writes no nf and M only for parallel plates"""
    fields = line.split()
    if len(fields) < 4 or fields[3].lower() != MIM_MODEL:
        raise BadosError(f"{where}: MIM line is not 'name top bottom {MIM_MODEL} w=.. l=..': {line!r}")
    params = {}
    for field in fields[4:]:
        key, separator, value = field.partition("=")
        if not separator or not value:
            raise BadosError(f"{where}: parameter {field!r} is not key=value")
        key = key.lower()
        if key not in MIM_KEYS:
            raise BadosError(f"{where}: MIM {fields[0]} has {key}, which a MIM does not take")
        if key in params:
            raise BadosError(f"{where}: MIM {fields[0]} gives {key} twice")
        params[key] = value
    sides = []
    for key in ("w", "l"):
        if key not in params:
            raise BadosError(f"{where}: MIM {fields[0]} has no {key}")
        sides.append(number(params[key], where))
        if sides[-1] <= 0:
            raise BadosError(f"{where}: MIM {fields[0]} has {key} = {params[key]}, not a positive side")
    plates = number(params.get("m", "1"), where)
    if plates < 1 or abs(plates - round(plates)) > 1e-9:
        raise BadosError(f"{where}: MIM {fields[0]} has M = {plates:g}, not a whole count")
    return fields[0], fields[1], fields[2], sides[0], sides[1], int(round(plates))


def convert(text, cell, ports, source):
    """The merged netlist of Magic, with nf in place of M and the ports in the schematic's order"""
    lines = join_lines(text)
    header = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt ")]
    if len(header) != 1:
        raise BadosError(f"{source}: expected one .subckt, found {len(header)}")
    start = header[0]
    fields = lines[start].split()
    if fields[1] != cell:
        raise BadosError(f"{source}: the .subckt is {fields[1]}, not {cell}")
    if sorted(fields[2:]) != sorted(ports):
        raise BadosError(f"{source}: ports {' '.join(fields[2:])} are not the cell's {' '.join(ports)}")
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if not ends or ends[0] < start:
        raise BadosError(f"{source}: the .subckt of {cell} has no .ends")

    body, capacitors = [], []
    devices = 0
    for number_, line in enumerate(lines[start + 1:ends[0]], start=start + 2):
        where = f"{source} line {number_}"
        # Magic notes a floating node after a dollar sign
        line = line.split("$", 1)[0].rstrip()
        if not line.strip() or line.startswith("*"):
            continue
        kind = line[0].upper()
        if kind == "X" and is_mim(line):
            read_mim(line, where)
            body.append(line)
        elif kind == "X":
            body.append(merge_device(line, where))
            devices += 1
        elif kind == "C":
            parts = line.split()
            if len(parts) != 4:
                raise BadosError(f"{where}: capacitor line is not 'name node node value': {line!r}")
            capacitors.append((*sorted(parts[1:3]), number(parts[3], where), parts[3]))
        else:
            raise BadosError(f"{where}: unexpected element {line.split()[0]}")
    if devices == 0:
        raise BadosError(f"{source}: the .subckt of {cell} holds no device")

    # Magic lists the coupling capacitors in no fixed order, so they are sorted by their
    # nets and named again, which makes the netlist the same for the same layout
    capacitors.sort()
    body += [f"C{index} {first} {second} {text}" for index, (first, second, _, text) in enumerate(capacitors)]
    return [f".subckt {cell} {' '.join(ports)}"] + body + [".ends"], devices


def net_names(lines):
    """Nets of a converted netlist: all of them, and those that reach a MOS device"""
    nets, device_nets = set(), set()
    for line in lines:
        fields = line.split()
        if line.lower().startswith(".subckt"):
            nets.update(fields[2:])
        elif line.startswith("X") and is_mim(line):
            nets.update(fields[1:3])
        elif line.startswith("X"):
            nets.update(fields[1:5])
            device_nets.update(fields[1:5])
        elif line.startswith("C"):
            nets.update(fields[1:3])
    return nets, device_nets


def check_capacitors(lines, sizes, source):
    """The MIM plates of a converted netlist against the sizes file's capacitors; returns them as read_mim reads them.

    Plates are summed by nets and sides, because Magic writes parallel plates as lines of their own or
    as one line with M. A net the layout leaves without a label has a name of Magic's making, so a net
    named on one side only matches any other such net. The kit's MIM model is symmetric in w and l, so
    a plate turned by 90 degrees matches its entry.
    """
    extracted, extracted_device_nets = net_names(lines)
    device_nets = {net for device in sizes.devices for net in (device.drain, device.gate, device.source, device.body)}
    named = set(sizes.ports) | device_nets
    named |= {net for capacitor in sizes.capacitors for net in (capacitor.top, capacitor.bottom)}
    shared = extracted & named

    def key(top, bottom, width, length):
        nets = tuple(net if net in shared else "" for net in (top, bottom))
        return nets + tuple(sorted((round(width * 1000), round(length * 1000))))

    mims = [read_mim(line, source) for line in lines if line.startswith("X") and is_mim(line)]
    found, expected = Counter(), Counter()
    for _, top, bottom, width, length, plates in mims:
        found[key(top, bottom, width, length)] += plates
    for capacitor in sizes.capacitors:
        expected[key(capacitor.top, capacitor.bottom, capacitor.width, capacitor.length)] += capacitor.count

    problems = []
    for top, bottom, first, second in sorted(set(found) | set(expected)):
        counts = found[top, bottom, first, second], expected[top, bottom, first, second]
        if counts[0] != counts[1]:
            nets = f"{top or '(unnamed)'} to {bottom or '(unnamed)'}"
            problems.append(f"{first / 1000:g} x {second / 1000:g} um plates from {nets}: "
                            f"{counts[0]} in the layout, {counts[1]} in the sizes file")

    # find a plate whose label is right but which sits apart from the devices of its net
    for name, top, bottom, *_ in mims:
        for net in (top, bottom):
            if net in shared and net in device_nets and net not in extracted_device_nets:
                problems.append(f"{name} has a plate on {net}, which reaches no MOS device in the layout")
    if problems:
        raise BadosError(f"{source}: the MIM capacitors differ from the sizes file:\n  " + "\n  ".join(problems))
    return mims


def kit_file(path):
    """A file of the kit's set-up under $PDK_ROOT"""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BadosError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    found = Path(root) / KIT / path
    if not found.is_file():
        raise BadosError(f"{found} is missing")
    return found


def run_magic(script, folder, name, finished, timeout=None):
    """Run a Magic script as NAME.tcl in folder with the kit's set-up; its output, which must hold `finished`"""
    if shutil.which("magic") is None:
        raise BadosError("magic is not on PATH")
    rcfile = kit_file(MAGIC_RCFILE)
    folder = Path(folder)
    (folder / f"{name}.tcl").write_text(script)
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), f"{name}.tcl"], cwd=folder,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=timeout)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0 or finished not in output:
        tail = "\n  ".join(output.strip().splitlines()[-8:])
        raise BadosError(f"Magic stopped early in {name} (status {result.returncode}):\n  {tail}")
    return output


def extract(cell, gds, out, sizes_path):
    """Run Magic on the GDS and write the merged netlist"""
    gds, out = Path(gds), Path(out)
    if not gds.is_file():
        raise BadosError(f"layout {gds} is missing; run bados layout")
    sizes = read_sizes(sizes_path)
    if sizes.name != cell:
        raise BadosError(f"sizes file {sizes_path} describes {sizes.name}, not {cell}")
    with tempfile.TemporaryDirectory(prefix="bados_pex_") as folder:
        folder = Path(folder)
        shutil.copy(gds, folder / "layout.gds")
        print(f"bados pex: extracting {cell} from {gds} with Magic")
        run_magic(EXTRACT_SCRIPT.format(gds="layout.gds", cell=cell, netlist="merged.spice"), folder,
                  "extract", "bados: extraction finished")
        merged = folder / "merged.spice"
        if not merged.is_file():
            raise BadosError(f"Magic wrote no netlist for {cell}")
        lines, devices = convert(merged.read_text(errors="replace"), cell, sizes.ports, merged.name)
        mims = check_capacitors(lines, sizes, merged.name)
        fingers = sum(int(re.search(r"\bnf=(\d+)", line).group(1)) for line in lines
                      if line.startswith("X") and not is_mim(line))

    out.parent.mkdir(parents=True, exist_ok=True)
    header = [f"* {cell}: generated by `bados pex {cell}` from {gds}; do not edit.",
              "* Magic's extraction with the parallel fingers of each device merged."]
    out.write_text("\n".join(header + lines) + "\n")
    counts = f"{devices} devices from {fingers} fingers"
    if mims:
        counts += f", {len(mims)} MIM lines of {sum(mim[5] for mim in mims)} plates"
    print(f"bados pex: wrote {out} ({counts})")
    return out


def add_parser(subparsers):
    parser = subparsers.add_parser("pex", help="extract a cell's layout with Magic, merging parallel fingers")
    parser.add_argument("cell", help="cell name, as in [cell] name of the sizes file")
    parser.add_argument("--gds", help="layout to extract (default build/gds/CELL.gds)")
    parser.add_argument("--sizes", help="sizes file that gives the port order and the MIM capacitors "
                        "(default build/sizes/CELL.toml)")
    parser.add_argument("--out", help="netlist to write (default build/pex/CELL.spice)")
    parser.set_defaults(func=run)


def run(args):
    extract(args.cell, args.gds or f"build/gds/{args.cell}.gds", args.out or f"build/pex/{args.cell}.spice",
            args.sizes or f"build/sizes/{args.cell}.toml")
