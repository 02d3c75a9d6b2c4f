"""Cell netlists extracted from the kit's layouts"""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .config import LIBRARY_PREFIX

EXTRACT_TCL = Path(__file__).parent / "extract.tcl"


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Supply:
    rail: str
    pg_type: str


# supply ports of the kit's cells, each on the ground or power rail
SUPPLIES = {
    "VGND": Supply("ground", "primary_ground"),
    "VNB": Supply("ground", "pwell"),
    "VPB": Supply("power", "nwell"),
    "VPWR": Supply("power", "primary_power"),
}


def pg_pins(ports):
    """Liberty pg_pin names and types of the supply ports, in port order."""
    return [[port, SUPPLIES[port].pg_type] for port in ports if port in SUPPLIES]


def instance_line(name, cell, ports, signals, rails):
    """An X line of CELL with its ports in order.

    SIGNALS gives the net of every signal port and RAILS the net of each rail ("ground", "power").
    """
    unknown = [port for port in signals if port not in ports]
    if unknown:
        raise NetlistError(f"{name}: {cell} has no port {', '.join(unknown)}")
    nets = []
    for port in ports:
        if port in SUPPLIES:
            if port in signals:
                raise NetlistError(f"{name}: port {port} of {cell} is a supply and takes no signal net")
            net = rails.get(SUPPLIES[port].rail)
        else:
            net = signals.get(port)
        if not net:
            raise NetlistError(f"{name}: port {port} of {cell} is left unconnected")
        nets.append(net)
    return f"{name} {' '.join(nets)} {cell}"


def kit_paths(kit_root, cell):
    ref = Path(kit_root) / "libs.ref" / LIBRARY_PREFIX
    return {
        "mag": ref / "mag" / f"{cell}.mag",
        "spice": ref / "spice" / f"{LIBRARY_PREFIX}.spice",
        "lef": ref / "lef" / f"{LIBRARY_PREFIX}.lef",
        "magicrc": Path(kit_root) / "libs.tech" / "magic" / f"{Path(kit_root).name}.magicrc",
    }


def subckt_ports(text, cell):
    pattern = re.compile(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", re.IGNORECASE | re.MULTILINE)
    match = pattern.search(text)
    if not match:
        raise NetlistError(f"no .subckt {cell} found")
    ports = []
    for word in match.group(1).split():
        if "=" in word:
            break
        ports.append(word)
    # continuation lines
    rest = text[match.end():].splitlines()[1:]
    for line in rest:
        if not line.startswith("+"):
            break
        ports.extend(w for w in line[1:].split() if "=" not in w)
    return ports


def kit_ports(kit_root, cell):
    return subckt_ports(kit_paths(kit_root, cell)["spice"].read_text(), cell)


def extract(kit_root, cell, out_dir):
    """Extract CELL with Magic, C-only, into OUT_DIR/CELL.spice and check its port order."""
    paths = kit_paths(kit_root, cell)
    for key in ("mag", "spice", "magicrc"):
        if not paths[key].is_file():
            raise NetlistError(f"kit file {paths[key]} does not exist")
    if shutil.which("magic") is None:
        raise NetlistError("magic is not on PATH")
    out_dir = Path(out_dir).resolve()
    work = out_dir / "work" / cell
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # work on a copy, because Magic writes its .ext beside the layout
    shutil.copy(paths["mag"], work / paths["mag"].name)
    out = out_dir / f"{cell}.spice"
    # the kit's magicrc finds its technology through PDK_ROOT and falls back to a folder under HOME, so it is
    # pointed at the kit that the configuration names
    env = dict(os.environ, PDK_ROOT=str(Path(kit_root).absolute().parent), BISTABLE_CELL=cell,
               BISTABLE_OUT=str(out.with_suffix(".tmp")))
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(paths["magicrc"]), str(EXTRACT_TCL)],
        cwd=work,
        env=env,
        stdin=subprocess.DEVNULL,
        capture_output=True,
        text=True,
        check=False,
    )
    (work / "magic.log").write_text(result.stdout + result.stderr)
    temporary = out.with_suffix(".tmp")
    if result.returncode != 0 or not temporary.is_file():
        raise NetlistError(f"Magic failed to extract {cell}; see {work / 'magic.log'}")
    text = temporary.read_text()

    # the port order must be the kit's
    extracted = subckt_ports(text, cell)
    expected = kit_ports(kit_root, cell)
    if extracted != expected:
        raise NetlistError(f"{cell}: extracted ports {extracted} differ from the kit's {expected}")
    devices = [line for line in text.splitlines() if line[:1].upper() == "X"]
    capacitors = [line for line in text.splitlines() if line[:1].upper() == "C"]
    if not devices or not capacitors:
        raise NetlistError(f"{cell}: extraction holds {len(devices)} devices and {len(capacitors)} capacitors")
    temporary.write_text(canonical(text))
    os.replace(temporary, out)
    return out


def extracted(netlist_dir, cell):
    """Path of CELL's extracted netlist, which `bistable netlist` must have written."""
    path = Path(netlist_dir) / f"{cell}.spice"
    if not path.is_file():
        raise NetlistError(f"{path} does not exist; run `bistable netlist` first")
    return path


def canonical(text):
    """Capacitor lines sorted by their nodes and value and numbered afresh.

    Magic writes the coupling capacitors of one layout in a different order and numbering on every
    run, so the file's hash, which enters the provenance, would change with nothing changed.
    """
    lines = text.splitlines()
    positions = [number for number, line in enumerate(lines) if re.match(r"^C\S*\s", line)]
    if not positions:
        return text
    if positions != list(range(positions[0], positions[-1] + 1)):
        raise NetlistError("capacitor lines of the extraction are not one block")
    bodies = sorted(lines[number].split(None, 1)[1] for number in positions)
    lines[positions[0]:positions[-1] + 1] = [f"C{index} {body}" for index, body in enumerate(bodies)]
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


def lef_area(kit_root, cell):
    """Cell area in square microns from the kit's LEF SIZE."""
    text = kit_paths(kit_root, cell)["lef"].read_text()
    match = re.search(
        rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}\s*$", text, re.MULTILINE | re.DOTALL
    )
    if not match:
        raise NetlistError(f"no MACRO {cell} in the kit's LEF")
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", match.group(1), re.MULTILINE)
    if not size:
        raise NetlistError(f"MACRO {cell} has no SIZE")
    return float(size.group(1)) * float(size.group(2))
