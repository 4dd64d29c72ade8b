import os
import pathlib
import re
from dataclasses import dataclass, field
from decimal import Decimal

from gomrail import MeasureError

KIT_MOS = re.compile(r"sky130_fd_pr__([np])fet_\w+")
KIT_PREFIX = "sky130_fd_pr__"
MEASURED_MOS = re.compile(r"sky130_fd_pr__([np])fet_01v8(?:_lvt|_hvt)?")
# Magic writes the parasitic ps2dn diode of a deep n-well when the extraction keeps it.
KIT_PASSIVE = re.compile(r"sky130_fd_pr__(?:res_high_po(?:_\w+)?|cap_mim_m3_[12]|diode_pd2nw_05v5|diode_pw2nd_05v5"
                         r"|model__parasitic__diode_ps2dn)")
GROUND = ("0", "gnd")

# A plain number with an optional SPICE scale suffix (10u, 2.5n, 1e-5, 2meg)
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)
SCALE = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "meg": 6, "g": 9, "t": 12}
PARAM = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)")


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
    return classify(path, kit_root)[0]


def classify(path, kit_root=None):
    """Every MOS of a deck and the number of kit passives beside them.

    A kit instance that is neither a measured MOS nor a known passive, or an instance of
    a subcircuit that the deck does not define, stops the reading.
    """
    deck = parse(path, kit_root)
    devices = []
    passives = []
    _walk(deck, deck.top, "", {}, (), devices, passives)
    return devices, len(passives)


def spice_number(text):
    """The value of a plain SPICE number, or None for anything else."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        return None
    mantissa, suffix = match.groups()
    return float(Decimal(mantissa).scaleb(SCALE[suffix.lower()] if suffix else 0))


def deck_parameters(path, names):
    """The named .param values of a deck, each set exactly once to a plain number."""
    try:
        text = pathlib.Path(path).read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise NetlistError(f"cannot read deck {path}: {error.strerror}") from None
    found = {}
    for where, line in _join((f"{path}:{number}", line.strip())
                             for number, line in enumerate(text.splitlines()[1:], 2)
                             if line.strip() and not line.lstrip().startswith("*")):
        if line.split()[0].lower() != ".param":
            continue
        for name, value in PARAM.findall(line):
            name = name.lower()
            if name not in names:
                continue
            if name in found:
                raise NetlistError(f"{where}: .param {name} is set a second time")
            found[name] = spice_number(value)
            if found[name] is None:
                raise NetlistError(f"{where}: .param {name}={value} is not a plain number")
    missing = [name for name in names if name not in found]
    if missing:
        raise NetlistError(f"{path} sets no .param {', '.join(missing)}")
    return {name: found[name] for name in names}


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

def _walk(deck, lines, prefix, ports, chain, devices, passives):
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
                _walk(deck, subckt.lines, prefix + first + ".", mapping, chain + (cell,), devices, passives)
                continue
            match = MEASURED_MOS.fullmatch(cell)
            if match:
                if len(nodes) != 4:
                    raise NetlistError(f"{where}: {first} has {len(nodes)} nodes, a {cell} has 4")
                devices.append(Mos(prefix + first, match.group(1), *(net(node) for node in nodes)))
            elif KIT_PASSIVE.fullmatch(cell):
                passives.append(prefix + first)
            elif cell.startswith(KIT_PREFIX):
                raise NetlistError(f"{where}: {prefix + first} is a {cell}, which is neither a measured MOS "
                                   f"nor a known passive of the kit")
            else:
                raise NetlistError(f"{where}: {prefix + first} names subcircuit {cell}, which the deck does not define")
        elif first.startswith("m"):
            if len(tokens) < 6:
                raise NetlistError(f"{where}: {first} needs drain, gate, source, bulk and a model")
            kind = _model_kind(prefix + first, tokens[5], deck.models, where)
            devices.append(Mos(prefix + first, kind, *(net(node) for node in tokens[1:5])))
        else:
            for model in (token for token in tokens[1:] if "=" not in token and token.startswith(KIT_PREFIX)):
                if not KIT_PASSIVE.fullmatch(model):
                    raise NetlistError(f"{where}: {prefix + first} is a {model}, which is neither a measured MOS "
                                       f"nor a known passive of the kit")
                passives.append(prefix + first)


def _instance(tokens, where):
    body = tokens[1:]
    for index, token in enumerate(body):
        if "=" in token or token == "params:":
            body = body[:index]
            break
    if not body:
        raise NetlistError(f"{where}: {tokens[0]} names no subcircuit")
    return body[:-1], body[-1]


def _model_kind(name, model, models, where):
    declared = models.get(model)
    if declared in ("nmos", "pmos"):
        return declared[0]
    match = MEASURED_MOS.fullmatch(model)
    if match:
        return match.group(1)
    if model.startswith(KIT_PREFIX):
        raise NetlistError(f"{where}: {name} is a {model}, which is not a measured MOS of the kit")
    raise NetlistError(f"{where}: cannot tell whether model {model} of {name} is n or p")
