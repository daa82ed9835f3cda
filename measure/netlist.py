# ==============================================================================
# netlist.py    SPICE subcircuit reader and HBT lister
# ==============================================================================

import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

from measure import MeasureError

KIT_PORTS = {
    "npn13g2":      4,
    "sg13_hv_nmos": 4,
    "sg13_hv_pmos": 4,
    "rppd":         3,
    "rhigh":        3,
    "cap_cmim":     2,
    "cparasitic":   2,
    "ptap1":        2,
    "ntap1":        2,
}
HBT = "npn13g2"


@dataclass
class Instance:
    name: str
    nodes: list
    subckt: str
    params: dict
    where: str


@dataclass
class Subcircuit:
    name: str
    ports: list
    params: dict
    where: str
    instances: list = field(default_factory=list)


class Device(NamedTuple):
    path: str
    collector: str
    emitter: str


# ------------------------------------------------------------------------------
# Lines and tokens
# ------------------------------------------------------------------------------

def _strip_comment(text):
    text = text.split(";", 1)[0]
    return re.split(r"(?:^|\s)\$", text, maxsplit=1)[0].rstrip()


def _logical_lines(path, seen):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")

    # A file is read once, however often it is named or included
    if path.resolve() in seen:
        return
    seen.add(path.resolve())

    # Join continuations first, so an .include is only ever a line of its own
    joined = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        if raw.lstrip().startswith("*"):
            continue
        text = _strip_comment(raw).strip()
        if not text:
            continue
        if text.startswith("+"):
            if not joined:
                raise MeasureError(f"{path}:{number}: continuation with no line to continue")
            joined[-1][1] += " " + text[1:]
        else:
            joined.append([f"{path}:{number}", text])

    for where, text in joined:
        words = text.split(None, 1)
        if words[0].lower() in (".include", ".inc"):
            if len(words) < 2:
                raise MeasureError(f"{where}: .include names no file")
            name = words[1].strip().strip("\"'")
            yield from _logical_lines(path.parent / name, seen)
        else:
            yield where, text.lower()


def _tokens(text):
    text = re.sub(r"\s*=\s*", "=", text)
    tokens = []
    current = ""
    depth = 0
    quoted = False
    for char in text:
        if char == "'":
            quoted = not quoted
        elif not quoted and char in "{(":
            depth += 1
        elif not quoted and char in "})":
            depth -= 1
        if char.isspace() and depth == 0 and not quoted:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += char
    if current:
        tokens.append(current)
    return tokens


def _split_params(tokens):
    for index, token in enumerate(tokens):
        if "=" in token or token == "params:":
            positional = tokens[:index]
            named = tokens[index:]
            break
    else:
        positional = tokens
        named = []
    params = {}
    for token in named:
        if token == "params:":
            continue
        key, _, value = token.partition("=")
        params[key] = value
    return positional, params


# ------------------------------------------------------------------------------
# Library
# ------------------------------------------------------------------------------

def read_library(paths):
    library = {}
    global_nodes = set()
    seen = set()
    for path in paths:
        current = None
        for where, text in _logical_lines(path, seen):
            tokens = _tokens(text)
            keyword = tokens[0]

            if keyword == ".subckt":
                if current is not None:
                    raise MeasureError(f"{where}: .subckt inside {current.name}, nesting is not supported")
                if len(tokens) < 2:
                    raise MeasureError(f"{where}: .subckt without a name")
                ports, params = _split_params(tokens[2:])
                current = Subcircuit(tokens[1], ports, params, where)
            elif keyword == ".ends":
                if current is None:
                    raise MeasureError(f"{where}: .ends without .subckt")
                # ngspice keeps the first definition of a subcircuit and
                # ignores the others, as the sign-off's netlists rely on: a
                # block's extraction comes before any schematic of it
                library.setdefault(current.name, current)
                current = None
            elif keyword == ".global":
                global_nodes.update(tokens[1:])
            elif keyword == ".end":
                break
            elif keyword.startswith("x") and current is not None:
                positional, params = _split_params(tokens[1:])
                if not positional:
                    raise MeasureError(f"{where}: instance {keyword} names no subcircuit")
                current.instances.append(
                    Instance(keyword, positional[:-1], positional[-1], params, where))

        if current is not None:
            raise MeasureError(f"{current.where}: .subckt {current.name} has no .ends")
    return library, global_nodes


# ------------------------------------------------------------------------------
# Flattening
# ------------------------------------------------------------------------------

def hbts(paths, top, instance="xdut", nets=None):
    library, global_nodes = read_library(paths)
    top = top.lower()
    if top not in library:
        raise MeasureError(f"top subcircuit {top} is not defined")
    ports = library[top].ports
    nets = ports if nets is None else [net.lower() for net in nets]
    if len(nets) != len(ports):
        raise MeasureError(f"{top} has {len(ports)} ports, {len(nets)} nets given")

    devices = []
    _walk(library, global_nodes, library[top], instance.lower(), dict(zip(ports, nets)), (top,), devices)
    return devices


def _walk(library, global_nodes, subckt, path, connections, stack, devices):
    def node_name(node):
        if node in ("0", "gnd"):
            return "0"
        if node in connections:
            return connections[node]
        if node in global_nodes:
            return node
        return f"{path}.{node}"

    for instance in subckt.instances:
        nodes = [node_name(node) for node in instance.nodes]
        inner = f"{path}.{instance.name}"

        if instance.subckt in library:
            child = library[instance.subckt]
            if len(nodes) != len(child.ports):
                raise MeasureError(f"{instance.where}: {instance.name} gives {len(nodes)} nodes, "
                                   f"{child.name} has {len(child.ports)} ports")
            if child.name in stack:
                raise MeasureError(f"{instance.where}: {child.name} instantiates itself")
            _walk(library, global_nodes, child, inner, dict(zip(child.ports, nodes)),
                  stack + (child.name,), devices)
        elif instance.subckt in KIT_PORTS:
            if len(nodes) != KIT_PORTS[instance.subckt]:
                raise MeasureError(f"{instance.where}: {instance.name} gives {len(nodes)} nodes, "
                                   f"{instance.subckt} has {KIT_PORTS[instance.subckt]} ports")
            if instance.subckt == HBT:
                devices.append(Device(inner, nodes[0], nodes[2]))
        else:
            raise MeasureError(f"{instance.where}: {instance.name} uses undefined subcircuit {instance.subckt}")


# ------------------------------------------------------------------------------
# Blocks as the whole-macro benches see them
# ------------------------------------------------------------------------------

# Instance path of each block under track_hold
BLOCK_PATHS = {
    "bias_cell":     ("xbias",),
    "clock_input":   ("xcki",),
    "clock_buffer":  ("xch", "xclk"),
    "input_buffer":  ("xch", "xin"),
    "sample_switch": ("xch", "xsw"),
    "output_buffer": ("xch", "xout"),
}
SCHEMATICS = Path(__file__).resolve().parent.parent / "spice"


def flat_names(block, top="track_hold", schematics=SCHEMATICS):
    """Net names of a block in the flat extraction of the top cell, where an
    inner net x1/n is named x1_n: a dict from the flat name to the block's own."""
    library, _ = read_library(sorted(Path(schematics).glob("*.spice")))
    subckt = library[top]
    names = {port: port for port in subckt.ports}
    prefix = []
    for name in BLOCK_PATHS[block]:
        matches = [instance for instance in subckt.instances if instance.name == name]
        if len(matches) != 1 or matches[0].subckt not in library:
            raise MeasureError(f"{subckt.name} has no block instance {name}")
        child = library[matches[0].subckt]

        def flat(node):
            if node in ("0", "gnd"):
                return "0"
            return names.get(node, "_".join(prefix + [node]))

        names = {port: flat(node) for port, node in zip(child.ports, matches[0].nodes)}
        prefix = prefix + [name]
        subckt = child

    result = {}
    for instance in subckt.instances:
        for node in instance.nodes:
            if node not in ("0", "gnd"):
                result[names.get(node, "_".join(prefix + [node]))] = node
    return result


def block_view(cells, block, top="track_hold", schematics=SCHEMATICS):
    """A block's instances as the whole-macro benches simulate them, with the
    block's own net names, and the path under which ngspice names them.

    cells.spice holds the top cell either as a schematic, whose blocks are
    subcircuits of their own, or as the flat extraction of the drawn macro,
    in which every block's devices sit in the top cell itself."""
    library, _ = read_library([cells])
    if top not in library:
        raise MeasureError(f"{cells}: no {top}")
    instances = library[top].instances
    if any(instance.subckt in library for instance in instances):
        if block not in library:
            raise MeasureError(f"{cells}: no {block}")
        return library[block].instances, ".".join(("xdut",) + BLOCK_PATHS[block])
    names = flat_names(block, top, schematics)
    local = [Instance(instance.name, [names.get(node, "") for node in instance.nodes], instance.subckt,
                      instance.params, instance.where) for instance in instances]
    return local, "xdut"
