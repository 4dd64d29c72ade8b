import os
import pathlib
import re
from dataclasses import dataclass, field

from gomrail import MeasureError

KIT_MOS = re.compile(r"sky130_fd_pr__([np])fet_\w+")
GROUND = ("0", "gnd")


class NetlistError(MeasureError):
    pass


@dataclass(frozen=True)
class Mos:
    name: str  # hierarchical, e.g. xdut.xclamp.xmu
    kind: str  # "n" or "p"
    drain: str
    gate: str
    source: str
    bulk: str


@dataclass
class Subckt:
    name: str
    ports: list
    lines: list = field(default_factory=list)


@dataclass
class Deck:
    top: list = field(default_factory=list)
    subckts: dict = field(default_factory=dict)
    models: dict = field(default_factory=dict)
    globals: set = field(default_factory=set)


def pdk_root():
    return pathlib.Path(os.environ.get("PDK_ROOT") or "/opt/pdk")


def flatten(path, kit_root=None):
    """Every MOS of a deck, named and connected as seen from its top level."""
    deck = parse(path, kit_root)
    devices = []
    _walk(deck, deck.top, "", {}, (), devices)
    return devices


# READING

def parse(path, kit_root=None):
    kit_root = pathlib.Path(os.path.normpath(kit_root or pdk_root()))
    lines = _join(_physical_lines(pathlib.Path(path), kit_root, (), title=True))
    deck = Deck()
    current = None
    for where, text in lines:
        tokens = re.sub(r"\s*=\s*", "=", text.lower()).split()
        word = tokens[0]
        if word == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside .subckt {current.name}")
            if len(tokens) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            ports = []
            for token in tokens[2:]:
                if "=" in token or token == "params:":
                    break
                ports.append(token)
            current = Subckt(tokens[1], ports)
            if current.name in deck.subckts:
                raise NetlistError(f"{where}: subcircuit {current.name} is defined twice")
            deck.subckts[current.name] = current
        elif word == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            current = None
        elif word == ".model" and len(tokens) >= 3:
            kind = re.match(r"[a-z]*", tokens[2]).group()
            deck.models[tokens[1]] = kind
            deck.models.setdefault(tokens[1].split(".")[0], kind)  # binned models: nch.1, nch.2
        elif word == ".global":
            deck.globals.update(tokens[1:])
        elif current is not None:
            current.lines.append((where, tokens))
        else:
            deck.top.append((where, tokens))
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current.name} has no .ends")
    return deck


def _physical_lines(path, kit_root, chain, title=False):
    try:
        text = path.read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise NetlistError(f"cannot read netlist {path}: {error.strerror}") from None
    lines = text.splitlines()
    in_control = False
    for number, line in enumerate(lines, 1):
        # The first line of a deck is its title, whatever it holds.
        if title and number == 1:
            continue
        where = f"{path}:{number}"
        if line.lstrip().startswith("*"):
            continue
        line = re.split(r";|(?<!\S)\$(?!\S)", line, maxsplit=1)[0].strip()
        if not line:
            continue
        word = line.split()[0].lower()
        if in_control:
            in_control = word != ".endc"
            continue
        if word == ".control":
            in_control = True
        elif word in (".include", ".inc"):
            yield from _include(line, path, where, kit_root, chain)
        elif word == ".end":
            return
        elif word not in (".lib", ".endl"):
            yield where, line
    if in_control:
        raise NetlistError(f"{path}: .control without .endc")


def _include(line, path, where, kit_root, chain):
    parts = line.split(maxsplit=1)
    if len(parts) < 2:
        raise NetlistError(f"{where}: .include without a file")
    target = pathlib.Path(parts[1].strip().strip("\"'")).expanduser()
    target = pathlib.Path(os.path.normpath(path.parent / target))
    if "/libs.tech/" in target.as_posix() or target.is_relative_to(kit_root):
        return
    if not target.is_file():
        raise NetlistError(f"{where}: included file {target} does not exist")
    if target in chain:
        raise NetlistError(f"{where}: {target} includes itself")
    yield from _physical_lines(target, kit_root, chain + (path,))


def _join(lines):
    joined = []
    for where, line in lines:
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"{where}: continuation line with nothing to continue")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((where, line))
    return joined


# FLATTENING

def _walk(deck, lines, prefix, ports, chain, devices):
    def net(name):
        if name in GROUND:
            return "0"
        if name in ports:
            return ports[name]
        if name in deck.globals:
            return name
        return prefix + name

    for where, tokens in lines:
        first = tokens[0]
        if first.startswith("x"):
            nodes, cell = _instance(tokens, where)
            if cell in deck.subckts:
                subckt = deck.subckts[cell]
                if len(nodes) != len(subckt.ports):
                    raise NetlistError(f"{where}: {first} has {len(nodes)} nodes and {cell} has {len(subckt.ports)} ports")
                if cell in chain:
                    raise NetlistError(f"{where}: {cell} instantiates itself")
                mapping = dict(zip(subckt.ports, (net(node) for node in nodes)))
                _walk(deck, subckt.lines, prefix + first + ".", mapping, chain + (cell,), devices)
                continue
            match = KIT_MOS.fullmatch(cell)
            if match:
                if len(nodes) != 4:
                    raise NetlistError(f"{where}: {first} has {len(nodes)} nodes, a {cell} has 4")
                devices.append(Mos(prefix + first, match.group(1), *(net(node) for node in nodes)))
        elif first.startswith("m"):
            if len(tokens) < 6:
                raise NetlistError(f"{where}: {first} needs drain, gate, source, bulk and a model")
            kind = _model_kind(tokens[5], deck.models, where)
            devices.append(Mos(prefix + first, kind, *(net(node) for node in tokens[1:5])))


def _instance(tokens, where):
    body = tokens[1:]
    for index, token in enumerate(body):
        if "=" in token or token == "params:":
            body = body[:index]
            break
    if not body:
        raise NetlistError(f"{where}: {tokens[0]} names no subcircuit")
    return body[:-1], body[-1]


def _model_kind(model, models, where):
    declared = models.get(model)
    if declared in ("nmos", "pmos"):
        return declared[0]
    match = KIT_MOS.fullmatch(model)
    if match:
        return match.group(1)
    raise NetlistError(f"{where}: cannot tell whether model {model} is n or p")
