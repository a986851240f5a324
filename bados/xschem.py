"""Schematic and netlist"""

import os
import re
import shutil
import subprocess
from pathlib import Path

from bados import sizes
from bados.errors import BadosError

# xschem release whose file format is written
XSCHEM_VERSION = "3.4.7"
KIT_SYMBOLS = "sky130A/libs.tech/xschem/sky130_fd_pr"
KIT_RCFILE = "sky130A/libs.tech/xschem/xschemrc"
MODEL_PREFIX = "sky130_fd_pr__"

TERMINALS = ("drain", "gate", "source", "body")
SYMBOL_PINS = {"drain": "D", "gate": "G", "source": "S", "body": "B"}
SYMBOL_ATTRIBUTES = ("W", "L", "nf", "mult", "model", "spiceprefix")

# Magic writes a MIM as top plate then bottom plate, and the kit's subckt takes them as c0 then c1
PLATES = ("top", "bottom")
PLATE_PINS = {"top": "c0", "bottom": "c1"}
CAPACITOR_ATTRIBUTES = ("W", "L", "MF", "model", "spiceprefix")

NAME_PATTERN = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")

# xschem's own symbols that a schematic places; a cell of that name would shadow them
DRAWING_SYMBOLS = ("lab_pin", "ipin", "opin", "iopin")

# drawing grid, in xschem units
PORT_PITCH = 40
COLUMN_LEFT = 400
COLUMN_PITCH = 480
ROW_PITCH = 160
LEAD = 20
BODY_LEAD = 110
SYMBOL_HALF_WIDTH = 80
# room left of a subcell symbol for its input pins and labels
SYMBOL_CLEARANCE = 160

# relative difference allowed between a netlist value and the sizes
TOLERANCE = 1e-9


def add_parser(subparsers):
    parser = subparsers.add_parser(
        "schematic",
        help="write the xschem schematic of a block and netlist it",
        description="Writes BLOCK.sch and BLOCK.sym from a sizes file, then netlists the "
        "schematic with xschem into BLOCK.spice. A cell that BLOCK places as an [[instance]] is read "
        "from CELL.toml beside the sizes file and drawn first into the same folder.",
    )
    parser.add_argument("block", help="cell name, such as chargepump")
    parser.add_argument("--sizes", help="sizes file (default build/sizes/BLOCK.toml)")
    parser.add_argument("--sch-dir", default="build/xschem", help="folder for BLOCK.sch and BLOCK.sym")
    parser.add_argument("--netlist-dir", default="build/netlist", help="folder for BLOCK.spice")
    parser.set_defaults(func=run)


def run(args):
    sizes_path = Path(args.sizes or f"build/sizes/{args.block}.toml")
    cell = read_sizes(sizes_path)
    if cell.name != args.block:
        raise BadosError(f"{sizes_path} sizes cell {cell.name}, not {args.block}")
    cells = read_subcells(sizes_path, cell)

    kit = kit_root()
    sch_dir = Path(args.sch_dir)
    sch_dir.mkdir(parents=True, exist_ok=True)

    # subcells first, so that every symbol is in place before its parent is netlisted
    for drawn in list(cells.values()) + [cell]:
        schematic_path = sch_dir / f"{drawn.name}.sch"
        symbol_path = sch_dir / f"{drawn.name}.sym"
        write_text(schematic_path, schematic_text(drawn, kit_symbols(kit, drawn), cells))
        write_text(symbol_path, symbol_text(drawn, cells))
        print(f"bados schematic: wrote {schematic_path} and {symbol_path}")

    netlist_path = make_netlist(schematic_path, Path(args.netlist_dir), kit)
    check_netlist(netlist_path, cell, cells)
    if cells:
        check_sources(netlist_path, sch_dir)
    counts = f"{len(cell.devices)} devices" + (f", {len(cell.capacitors)} capacitors" if cell.capacitors else "")
    if cell.instances:
        noun = "instance" if len(cell.instances) == 1 else "instances"
        counts += f", {len(cell.instances)} {noun} of {', '.join(sorted(cells))}"
    print(f"bados schematic: wrote {netlist_path} ({counts})")


# Sizes file

def read_sizes(path):
    """The sizes file, with the checks that a schematic needs on top of the common ones."""
    cell = sizes.read_sizes(path)
    where = f"sizes file {path}"
    if not isinstance(cell.name, str) or not NAME_PATTERN.match(cell.name):
        raise BadosError(f"{where}: cell name {cell.name!r} is not a plain name")
    if cell.name in DRAWING_SYMBOLS:
        raise BadosError(f"{where}: cell name {cell.name} is taken by an xschem symbol")
    if not cell.ports:
        raise BadosError(f"{where}: the cell has no ports")
    for port in cell.ports:
        if not NAME_PATTERN.match(port):
            raise BadosError(f"{where}: port {port!r} is not a plain net name")
    if len(set(cell.ports)) != len(cell.ports):
        raise BadosError(f"{where}: a port is listed twice in {cell.ports}")

    for device in cell.devices:
        for key in ("name", "model") + TERMINALS:
            value = getattr(device, key)
            if not isinstance(value, str) or not NAME_PATTERN.match(value):
                raise BadosError(f"{where}: {device.name} {key} {value!r} is not a plain name")
        if not isinstance(device.group, str) or (device.group and not NAME_PATTERN.match(device.group)):
            raise BadosError(f"{where}: {device.name} group {device.group!r} is neither empty nor a plain name")
    for capacitor in cell.capacitors:
        for key in ("name", "model") + PLATES:
            value = getattr(capacitor, key)
            if not NAME_PATTERN.match(value):
                raise BadosError(f"{where}: {capacitor.name} {key} {value!r} is not a plain name")
        if capacitor.group and not NAME_PATTERN.match(capacitor.group):
            raise BadosError(f"{where}: {capacitor.name} group {capacitor.group!r} is neither empty nor a plain name")
    for instance in cell.instances:
        for key in ("name", "cell"):
            value = getattr(instance, key)
            if not NAME_PATTERN.match(value):
                raise BadosError(f"{where}: instance {instance.name} {key} {value!r} is not a plain name")
        for port, net in instance.pins.items():
            for value in (port, net):
                if not NAME_PATTERN.match(value):
                    raise BadosError(f"{where}: instance {instance.name} pin {port} = {net!r}: "
                                     f"{value!r} is not a plain name")
        if instance.name[0] not in "Xx":
            raise BadosError(f"{where}: instance {instance.name} must begin with X, as a SPICE subckt call does")
        if instance.cell == cell.name:
            raise BadosError(f"{where}: instance {instance.name} places cell {cell.name} inside itself")

    # SPICE names ignore case, and xschem puts X before a device name
    netlisted = ["X" + part.name for part in cell.devices + cell.capacitors]
    for instance in cell.instances:
        same = [name for name in netlisted if name.lower() == instance.name.lower()]
        if same:
            raise BadosError(f"{where}: instance {instance.name} and device {same[0][1:]} "
                             f"both netlist as {instance.name}")
        netlisted.append(instance.name)

    # every port must reach a device, a capacitor or an instance
    nets = {getattr(device, terminal) for device in cell.devices for terminal in TERMINALS}
    nets |= {getattr(capacitor, plate) for capacitor in cell.capacitors for plate in PLATES}
    nets |= {net for instance in cell.instances for net in instance.pins.values()}
    for port in cell.ports:
        if port not in nets:
            raise BadosError(f"{where}: port {port} connects to no device")
    return cell


def read_subcells(sizes_path, cell):
    """Sizes of every cell below cell, by name and deepest first, each read from the folder of sizes_path"""
    folder = Path(sizes_path).parent
    cells = {}

    def visit(parent, where, chain):
        for instance in parent.instances:
            if instance.cell in chain:
                raise BadosError(f"{where}: instance {instance.name} places cell {instance.cell}, "
                                 f"which contains {parent.name}")
            if instance.cell not in cells:
                path = folder / f"{instance.cell}.toml"
                print(f"bados schematic: reading cell {instance.cell} from {path}")
                subcell = read_sizes(path)
                if subcell.name != instance.cell:
                    raise BadosError(f"{path} sizes cell {subcell.name}, not {instance.cell}")
                visit(subcell, f"sizes file {path}", chain + [subcell.name])
                cells[subcell.name] = subcell
            check_pins(where, instance, cells[instance.cell])

    visit(cell, f"sizes file {sizes_path}", [cell.name])
    return cells


def check_pins(where, instance, subcell):
    """The pins of an instance must be exactly the ports of its cell."""
    unknown = [pin for pin in instance.pins if pin not in subcell.ports]
    if unknown:
        raise BadosError(f"{where}: instance {instance.name} has pins {', '.join(unknown)}, which are not ports "
                         f"of cell {subcell.name} ({' '.join(subcell.ports)})")
    missing = [port for port in subcell.ports if port not in instance.pins]
    if missing:
        raise BadosError(f"{where}: instance {instance.name} lacks pins {', '.join(missing)} "
                         f"of cell {subcell.name}")


def format_number(value):
    text = f"{round(float(value), 6):.6f}".rstrip("0").rstrip(".")
    return "0" if text in ("", "-0") else text


# Kit symbols

def kit_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise BadosError("PDK_ROOT is not set; it must point at the folder that holds sky130A")
    if not (Path(root) / KIT_SYMBOLS).is_dir():
        raise BadosError(f"no xschem symbols of the kit in {Path(root) / KIT_SYMBOLS}")
    return Path(root)


def kit_symbols(kit, cell):
    """Kit symbol of every model in the cell"""
    symbols = {model: read_symbol(kit, model) for model in sorted({device.model for device in cell.devices})}
    for model in sorted({capacitor.model for capacitor in cell.capacitors}):
        symbols[model] = read_symbol(kit, model, PLATE_PINS.values(), CAPACITOR_ATTRIBUTES)
    return symbols


def read_symbol(kit, model, pin_names=SYMBOL_PINS.values(), needed=SYMBOL_ATTRIBUTES):
    path = kit / KIT_SYMBOLS / f"{model}.sym"
    if not path.is_file():
        raise BadosError(f"model {model} has no xschem symbol in the kit ({path} not found)")
    text = path.read_text()

    # pin centres
    pins = {}
    for match in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{([^}]*)\}", text, re.MULTILINE):
        fields = dict(re.findall(r"(\w+)=(\S+)", match.group(5)))
        x1, y1, x2, y2 = (float(match.group(i)) for i in range(1, 5))
        pins[fields.get("name")] = ((x1 + x2) / 2, (y1 + y2) / 2)
    for pin in pin_names:
        if pin not in pins:
            raise BadosError(f"{path}: symbol has no pin {pin}")

    # attributes the instance sets, read off the template in the K block
    block = re.search(r"^K \{(.*?)^V \{", text, re.MULTILINE | re.DOTALL)
    start = block.group(1).find("template=") if block else -1
    if start < 0:
        raise BadosError(f"{path}: symbol has no template")
    template = block.group(1)[start + len("template="):].lstrip('"')
    attributes = dict(re.findall(r"(?:^|\s)(\w+)=([^\s\"\\]+)", template))
    for attribute in needed:
        if attribute not in attributes:
            raise BadosError(f"{path}: symbol template has no {attribute}")
    return {"name": f"sky130_fd_pr/{model}.sym", "pins": pins, "spiceprefix": attributes["spiceprefix"]}


# Schematic

def port_direction(port, devices, pins=()):
    """ipin, opin or iopin for a port, from the MOS terminals and the kinds of instance pins it reaches;
    capacitor plates do not count."""
    terminals = {(device.model, terminal) for device in devices for terminal in TERMINALS
                 if getattr(device, terminal) == port}
    kinds = {terminal for _, terminal in terminals}
    pins = set(pins)
    if "body" in kinds or "iopin" in pins:
        return "iopin"
    if (kinds or pins) and kinds <= {"gate"} and pins <= {"ipin"}:
        return "ipin"
    drain_models = {model for model, terminal in terminals if terminal == "drain"}
    driven = "opin" in pins or (any(model.startswith("nfet") for model in drain_models)
                                and any(model.startswith("pfet") for model in drain_models))
    if kinds <= {"drain"} and pins <= {"opin"} and driven:
        return "opin"
    return "iopin"


def port_kinds(cell, cells):
    """Kind of each port of cell, in port order; cells holds the sizes of its subcells by name."""
    pins = {}
    for instance in cell.instances:
        subcell = cells[instance.cell]
        for port, kind in zip(subcell.ports, port_kinds(subcell, cells)):
            pins.setdefault(instance.pins[port], []).append(kind)
    return [port_direction(port, cell.devices, pins.get(port, ())) for port in cell.ports]


def columns(devices):
    """Devices by group, in order of first appearance, the ungrouped ones last."""
    groups = {}
    for device in devices:
        if device.group:
            groups.setdefault(device.group, []).append(device)
    loose = [device for device in devices if not device.group]
    result = list(groups.items())
    if loose:
        result.append(("no group", loose))
    return result


def schematic_text(cell, symbols, cells=None):
    lines = [
        f"v {{xschem version={XSCHEM_VERSION} file_version=1.2",
        f"* Written by bados schematic {cell.name}. Run it again rather than edit this file.",
        "}",
        "G {}",
        "K {}",
        "V {}",
        "S {}",
        "E {}",
    ]
    label_count = 0

    def label(x, y, net, flip):
        nonlocal label_count
        label_count += 1
        lines.append(f"C {{lab_pin.sym}} {format_number(x)} {format_number(y)} 0 {flip} "
                     f"{{name=l{label_count} lab={net}}}")

    def wire(x1, y1, x2, y2, net):
        lines.append(f"N {format_number(x1)} {format_number(y1)} {format_number(x2)} {format_number(y2)} "
                     f"{{lab={net}}}")

    # title and ports
    lines.append(f"T {{{cell.name}}} 0 -200 0 0 0.6 0.6 {{}}")
    lines.append("T {ports} -40 -80 0 0 0.4 0.4 {}")
    for index, (port, kind) in enumerate(zip(cell.ports, port_kinds(cell, cells or {}))):
        lines.append(f"C {{{kind}.sym}} 0 {index * PORT_PITCH} 0 0 "
                     f"{{name=p{index + 1} lab={port} sim_pinnumber={index + 1}}}")

    # devices and capacitors, one column per group
    for column, (group, devices) in enumerate(columns(cell.devices + cell.capacitors)):
        x = COLUMN_LEFT + column * COLUMN_PITCH
        lines.append(f"T {{{group}}} {x - 60} -80 0 0 0.4 0.4 {{}}")
        for row, device in enumerate(devices):
            y = row * ROW_PITCH
            symbol = symbols[device.model]
            if isinstance(device, sizes.Capacitor):
                lines.append(f"C {{{symbol['name']}}} {x} {y} 0 0 {{name={device.name}")
                lines.append(f"W={format_number(device.width)}")
                lines.append(f"L={format_number(device.length)}")
                lines.append(f"MF={device.count}")
                lines.append(f"model={device.model}")
                lines.append(f"spiceprefix={symbol['spiceprefix']}")
                lines.append("}")
                for plate in PLATES:
                    net = getattr(device, plate)
                    pin_x, pin_y = symbol["pins"][PLATE_PINS[plate]]
                    pin_x += x
                    pin_y += y
                    end_y = pin_y - LEAD if pin_y < y else pin_y + LEAD
                    wire(pin_x, pin_y, pin_x, end_y, net)
                    label(pin_x, end_y, net, 1)
                continue
            lines.append(f"C {{{symbol['name']}}} {x} {y} 0 0 {{name={device.name}")
            lines.append(f"L={format_number(device.length)}")
            lines.append(f"W={format_number(device.width)}")
            lines.append(f"nf={device.fingers}")
            lines.append("mult=1")
            lines.append(f"model={device.model}")
            lines.append(f"spiceprefix={symbol['spiceprefix']}")
            lines.append("}")
            for terminal in TERMINALS:
                net = getattr(device, terminal)
                pin_x, pin_y = symbol["pins"][SYMBOL_PINS[terminal]]
                pin_x += x
                pin_y += y
                if terminal == "gate":
                    label(pin_x, pin_y, net, 0)
                elif terminal == "body":
                    # lead the body out between the symbol's texts so that its label stays clear of them
                    wire(pin_x, pin_y, pin_x + BODY_LEAD, pin_y, net)
                    label(pin_x + BODY_LEAD, pin_y, net, 1)
                else:
                    end_y = pin_y - LEAD if pin_y < y else pin_y + LEAD
                    wire(pin_x, pin_y, pin_x, end_y, net)
                    label(pin_x, end_y, net, 1)

    # instances of subcells in a column of their own, each pin led out to its net label
    if cell.instances:
        x = COLUMN_LEFT + len(columns(cell.devices + cell.capacitors)) * COLUMN_PITCH + SYMBOL_CLEARANCE
        lines.append(f"T {{instances}} {x - 60} -80 0 0 0.4 0.4 {{}}")
        y = 0
        for instance in cell.instances:
            subcell = cells[instance.cell]
            top, bottom, pins = symbol_pins(subcell.ports, port_kinds(subcell, cells))
            y -= top
            lines.append(f"C {{{subcell.name}.sym}} {x} {y} 0 0 {{name={instance.name}}}")
            for port in subcell.ports:
                net = instance.pins[port]
                pin_x, pin_y = pins[port]
                pin_x += x
                pin_y += y
                end_x = pin_x - LEAD if pin_x < x else pin_x + LEAD
                wire(pin_x, pin_y, end_x, pin_y, net)
                label(end_x, pin_y, net, 0 if pin_x < x else 1)
            y += bottom + ROW_PITCH
    return "\n".join(lines) + "\n"


def symbol_box(ports, kinds):
    """Top and bottom of the symbol box, and the ports on its left and on its right"""
    left = [port for port, kind in zip(ports, kinds) if kind == "ipin"]
    right = [port for port, kind in zip(ports, kinds) if kind != "ipin"]
    rows = max(len(left), len(right))
    top = -20 * ((rows + 1) // 2) - 20
    bottom = top + 20 * (rows + 1)
    return top, bottom, left, right


def symbol_pins(ports, kinds):
    """Top and bottom of the symbol box, and the centre of each pin, as symbol_text draws them"""
    top, bottom, left, right = symbol_box(ports, kinds)
    pins = {port: (-SYMBOL_HALF_WIDTH - 20, top + 20 * (left.index(port) + 1)) for port in left}
    pins.update({port: (SYMBOL_HALF_WIDTH + 20, top + 20 * (right.index(port) + 1)) for port in right})
    return top, bottom, pins


def symbol_text(cell, cells=None):
    """A box symbol with inputs on the left and the other ports on the right."""
    ports = cell.ports
    kinds = port_kinds(cell, cells or {})
    top, bottom, left, right = symbol_box(ports, kinds)
    half_width = SYMBOL_HALF_WIDTH
    lines = [
        f"v {{xschem version={XSCHEM_VERSION} file_version=1.2",
        f"* Written by bados schematic {cell.name}. Run it again rather than edit this file.",
        "}",
        "G {}",
        "K {type=subcircuit",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        "}",
        "V {}",
        "S {}",
        "E {}",
        f"L 4 -{half_width} {top} {half_width} {top} {{}}",
        f"L 4 {half_width} {top} {half_width} {bottom} {{}}",
        f"L 4 {half_width} {bottom} -{half_width} {bottom} {{}}",
        f"L 4 -{half_width} {bottom} -{half_width} {top} {{}}",
    ]
    direction = {"ipin": "in", "opin": "out", "iopin": "inout"}

    # pins in port order, which sets the subckt port order
    for number, (port, kind) in enumerate(zip(ports, kinds), start=1):
        if kind == "ipin":
            y = top + 20 * (left.index(port) + 1)
            lines.append(f"L 4 -{half_width + 20} {y} -{half_width} {y} {{}}")
            lines.append(f"B 5 {-half_width - 22.5} {y - 2.5} {-half_width - 17.5} {y + 2.5} "
                         f"{{name={port} dir={direction[kind]} sim_pinnumber={number}}}")
            lines.append(f"T {{{port}}} {-half_width + 5} {y - 6} 0 0 0.2 0.2 {{}}")
        else:
            y = top + 20 * (right.index(port) + 1)
            lines.append(f"L 4 {half_width} {y} {half_width + 20} {y} {{}}")
            lines.append(f"B 5 {half_width + 17.5} {y - 2.5} {half_width + 22.5} {y + 2.5} "
                         f"{{name={port} dir={direction[kind]} sim_pinnumber={number}}}")
            lines.append(f"T {{{port}}} {half_width - 5} {y - 6} 0 1 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} -{half_width} {top - 30} 0 0 0.3 0.3 {{}}")
    lines.append(f"T {{@name}} {half_width} {top - 30} 0 1 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def write_text(path, text):
    with open(path, "w", encoding="utf-8", newline="\n") as stream:
        stream.write(text)


# Netlist

def xschem_command(schematic_path, netlist_dir, kit):
    # The schematic's own folder goes first in the search path, so that a subcell symbol and
    # schematic are found there before any of the same name in the kit's libraries.
    folder = str(schematic_path.parent.resolve())
    if any(character in folder for character in ':{}\\"'):
        raise BadosError(f"the schematic folder {folder} holds a character that the xschem search path cannot take")
    return [
        "xschem", "-n", "-s", "-q", "-x",
        "--tcl", f"set top_is_subckt 1; set undo_type memory; "
                 f"set XSCHEM_LIBRARY_PATH [join [list {{{folder}}} $XSCHEM_LIBRARY_PATH] :]",
        "--rcfile", str(kit / KIT_RCFILE),
        "-o", str(netlist_dir.resolve()),
        "-N", f"{schematic_path.stem}.spice",
        str(schematic_path.resolve()),
    ]


def make_netlist(schematic_path, netlist_dir, kit):
    if shutil.which("xschem") is None:
        raise BadosError("xschem is not on PATH")
    netlist_dir.mkdir(parents=True, exist_ok=True)
    netlist_path = netlist_dir / f"{schematic_path.stem}.spice"
    netlist_path.unlink(missing_ok=True)

    # xschem keeps its settings and recent files there, and an empty home lacks the folder
    (Path.home() / ".xschem").mkdir(parents=True, exist_ok=True)

    command = xschem_command(schematic_path, netlist_dir, kit)
    result = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if result.returncode != 0:
        output = (result.stdout + result.stderr).strip()
        raise BadosError(f"xschem failed with status {result.returncode} on {schematic_path}"
                         + (f":\n{output}" if output else ""))
    if not netlist_path.is_file():
        raise BadosError(f"xschem wrote no netlist {netlist_path}")
    return netlist_path


def join_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    return lines


def read_subckts(path):
    """Every subckt of a netlist in file order: name, ports, instance lines and the schematic xschem named."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise BadosError(f"netlist {path} not found") from None

    subckts = []
    subckt = None
    source = None
    for line in join_lines(text):
        lower = line.lower()
        if not line or line.startswith("*"):
            if "is missing" in lower:
                raise BadosError(f"{path}: {line.lstrip('* ')}")
            if lower.startswith("** sch_path:"):
                source = line.split(":", 1)[1].strip()
            continue
        if lower.startswith((".lib", ".include", ".inc ")):
            raise BadosError(f"{path}: the netlist loads models ({line})")
        if lower.startswith(".subckt"):
            if subckt is not None:
                raise BadosError(f"{path}: .subckt inside .subckt {subckt['name']}")
            words = line.split()
            if len(words) < 2:
                raise BadosError(f"{path}: .subckt line without a name")
            if any(done["name"] == words[1] for done in subckts):
                raise BadosError(f"{path}: .subckt {words[1]} is defined twice")
            subckt = {"name": words[1], "ports": words[2:], "instances": [], "source": source}
            source = None
            continue
        if lower.startswith(".ends"):
            if subckt is None:
                raise BadosError(f"{path}: .ends without .subckt")
            subckts.append(subckt)
            subckt = None
            continue
        if subckt is None:
            raise BadosError(f"{path}: line outside the subckt: {line}")
        subckt["instances"].append(parse_instance(path, line))

    if subckt is not None:
        raise BadosError(f"{path}: .subckt {subckt['name']} has no .ends")
    if not subckts:
        raise BadosError(f"{path}: no .subckt")
    return subckts


def read_netlist(path):
    """The one subckt of a flat netlist: name, ports and instance lines."""
    subckts = read_subckts(path)
    if len(subckts) > 1:
        raise BadosError(f"{path}: more than one .subckt")
    return subckts[0]


def parse_instance(path, line):
    if line[0].upper() != "X":
        raise BadosError(f"{path}: unexpected line in the subckt: {line}")
    first_parameter = re.search(r"\s\w+=", line)
    head = line[:first_parameter.start()] if first_parameter else line
    rest = line[first_parameter.start():] if first_parameter else ""
    words = head.split()
    if len(words) < 3:
        raise BadosError(f"{path}: instance without nets and model: {line}")

    # values may be quoted expressions with spaces
    parameters = {}
    for match in re.finditer(r"(\w+)=('[^']*'|\S+)", rest):
        parameters[match.group(1).lower()] = match.group(2)
    leftover = re.sub(r"(\w+)=('[^']*'|\S+)", "", rest).strip()
    if leftover:
        raise BadosError(f"{path}: unparsed text {leftover!r} in {line}")
    return {"name": words[0], "nets": words[1:-1], "model": words[-1], "parameters": parameters}


def parameter_number(path, instance, key):
    text = instance["parameters"].get(key)
    if text is None:
        raise BadosError(f"{path}: {instance['name']} has no {key}")
    try:
        return float(text)
    except ValueError:
        raise BadosError(f"{path}: {instance['name']} {key}={text} is not a number") from None


def check_instance(path, found, name, nets, model, sizes, multiplier, problems):
    """Nets, model, sizes and multiplier of one netlisted instance against the sizes file"""
    instance = found.get(name)
    if instance is None:
        problems.append(f"{name} is missing")
        return
    if instance["nets"] != nets:
        problems.append(f"{name} nets {' '.join(instance['nets'])}, expected {' '.join(nets)}")
    if instance["model"] != MODEL_PREFIX + model:
        problems.append(f"{name} model {instance['model']}, expected {MODEL_PREFIX + model}")
    for key, value in sizes:
        number = parameter_number(path, instance, key)
        if abs(number - value) > TOLERANCE * max(1.0, abs(value)):
            problems.append(f"{name} {key.upper()}={format_number(number)}, expected {format_number(value)}")
    for key in ("mult", "m"):
        if key in instance["parameters"] and parameter_number(path, instance, key) != multiplier:
            problems.append(f"{name} {key}={instance['parameters'][key]}, expected {multiplier}")


def check_netlist(path, cell, cells=None):
    """Holds a netlist to the sizes it was drawn from: the top subckt to cell, and each subckt below it
    to the sizes of its own cell in cells. Returns the top subckt."""
    if not cell.instances:
        subckt = read_netlist(path)
        check_subckt(path, path, subckt, cell, {})
        return subckt

    cells = cells or {}
    needed = [cell.name]
    for name in needed:
        drawn = cell if name == cell.name else cells.get(name)
        if drawn is None:
            raise BadosError(f"no sizes of cell {name} to check {path} against")
        needed += [instance.cell for instance in drawn.instances if instance.cell not in needed]

    subckts = read_subckts(path)
    if subckts[0]["name"] != cell.name:
        raise BadosError(f"{path}: .subckt {subckts[0]['name']} comes first, expected {cell.name}")
    names = [subckt["name"] for subckt in subckts]
    missing = [name for name in needed if name not in names]
    if missing:
        raise BadosError(f"{path}: no .subckt {', '.join(missing)}")
    extra = [name for name in names if name not in needed]
    if extra:
        raise BadosError(f"{path}: .subckt {', '.join(extra)} is not in the sizes")
    for subckt in subckts:
        drawn = cell if subckt["name"] == cell.name else cells[subckt["name"]]
        check_subckt(path, f"{path} .subckt {drawn.name}", subckt, drawn, cells)
    return subckts[0]


def check_sources(path, folder):
    """Each subckt of a netlist must come from the schematic of its own name in folder."""
    for subckt in read_subckts(path):
        expected = (Path(folder) / f"{subckt['name']}.sch").resolve()
        if subckt["source"] is None:
            raise BadosError(f"{path}: .subckt {subckt['name']} names no schematic")
        if Path(subckt["source"]).resolve() != expected:
            raise BadosError(f"{path}: .subckt {subckt['name']} was drawn from {subckt['source']}, "
                             f"not from {expected}")


def check_subckt(path, where, subckt, cell, cells):
    """One subckt against the sizes of its cell; where names it in messages."""
    if subckt["name"] != cell.name:
        raise BadosError(f"{where}: .subckt {subckt['name']}, expected {cell.name}")
    if subckt["ports"] != cell.ports:
        raise BadosError(f"{where}: ports {' '.join(subckt['ports'])}, expected {' '.join(cell.ports)}")

    found = {}
    for instance in subckt["instances"]:
        if instance["name"] in found:
            raise BadosError(f"{where}: {instance['name']} is listed twice")
        found[instance["name"]] = instance

    problems = []
    expected_names = set()
    for device in cell.devices:
        nets = [getattr(device, terminal) for terminal in TERMINALS]
        sizes = (("l", device.length), ("w", device.width), ("nf", device.fingers))
        check_instance(path, found, "X" + device.name, nets, device.model, sizes, 1, problems)
        expected_names.add("X" + device.name)
    for capacitor in cell.capacitors:
        nets = [getattr(capacitor, plate) for plate in PLATES]
        sizes = (("l", capacitor.length), ("w", capacitor.width), ("mf", capacitor.count))
        check_instance(path, found, "X" + capacitor.name, nets, capacitor.model, sizes, capacitor.count, problems)
        expected_names.add("X" + capacitor.name)
    for instance in cell.instances:
        check_subcell_instance(found, instance, cells[instance.cell], problems)
        expected_names.add(instance.name)
    for name in found:
        if name not in expected_names:
            problems.append(f"{name} is not in the sizes file")
    if problems:
        raise BadosError(f"{where} differs from the sizes:\n  " + "\n  ".join(problems))
    return subckt


def check_subcell_instance(found, instance, subcell, problems):
    """Nets and cell of one netlisted subcell instance, its nets in the port order of the cell"""
    line = found.get(instance.name)
    if line is None:
        problems.append(f"{instance.name} is missing")
        return
    nets = [instance.pins[port] for port in subcell.ports]
    if line["nets"] != nets:
        problems.append(f"{instance.name} nets {' '.join(line['nets'])}, expected {' '.join(nets)}")
    if line["model"] != subcell.name:
        problems.append(f"{instance.name} cell {line['model']}, expected {subcell.name}")
    if line["parameters"]:
        problems.append(f"{instance.name} has parameters {' '.join(sorted(line['parameters']))}, expected none")
