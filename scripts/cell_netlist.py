# SPICE subcircuit reader

import re

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
PASSIVE_NODES = {"rppd": 3, "cap_cmim": 2}


class NetlistError(ValueError):
    pass


class Device:
    def __init__(self, name, drain, gate, source, bulk, model, w, l, ng):
        self.name = name
        self.drain = drain
        self.gate = gate
        self.source = source
        self.bulk = bulk
        self.model = model
        self.w = w
        self.l = l
        self.ng = ng

    @property
    def pmos(self):
        return self.model == "sg13_lv_pmos"

    @property
    def finger(self):
        return self.w / self.ng

    def nets(self):
        return (self.drain, self.gate, self.source)

    def __repr__(self):
        return (f"{self.name} {self.drain} {self.gate} {self.source} {self.bulk} {self.model} "
                f"w={self.w:g}u l={self.l:g}u ng={self.ng}")


class Passive:
    """A kit resistor (two ends and the bulk) or a MIM capacitor (top plate first)."""

    def __init__(self, name, nodes, model, w, l, bends):
        self.name = name
        self.nodes = nodes
        self.model = model
        self.w = w
        self.l = l
        self.bends = bends

    @property
    def ends(self):
        return tuple(self.nodes[:2])

    def __repr__(self):
        return f"{self.name} {' '.join(self.nodes)} {self.model} w={self.w:g}u l={self.l:g}u"


def parse_value(text):
    """Value of a SPICE number with an optional scale suffix, in SI units."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SCALE[match.group(2)]
    return value


def logical_lines(text):
    """Lines with comments removed and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"[$;]", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def read_subcircuit(text, name):
    """Ports and MOS devices of subcircuit NAME; any other element is an error."""
    ports, devices, _ = read_elements(text, name, passives=False)
    return ports, devices


def read_elements(text, name, passives=True):
    """Ports, MOS devices and, with PASSIVES, the rppd and cap_cmim instances of subcircuit NAME."""
    ports = None
    found = []
    devices = []
    inside = False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) > 1 and words[1].lower() == name.lower():
                if ports is not None:
                    raise NetlistError(f"subcircuit {name} defined twice")
                ports = [word for word in words[2:] if "=" not in word]
                inside = True
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if keyword.startswith("."):
            raise NetlistError(f"unexpected control line in {name}: {line}")
        model = next((word.lower() for word in reversed(words[1:]) if "=" not in word), "")
        if passives and model in PASSIVE_NODES:
            found.append(read_passive(words))
        else:
            devices.append(read_device(words))
    if ports is None:
        raise NetlistError(f"no subcircuit {name}")
    if not devices and not found:
        raise NetlistError(f"subcircuit {name} holds no device")
    names = [element.name.lower() for element in devices + found]
    if len(set(names)) != len(names):
        raise NetlistError(f"duplicate device names in {name}")
    return ports, devices, found


def split_instance(words):
    """Return (name, nodes, parameters) of a kit subcircuit instance line."""
    name = words[0]
    if not name.lower().startswith("x"):
        raise NetlistError(f"only kit subcircuit instances are drawn: {' '.join(words)}")
    params = {}
    nodes = []
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
        else:
            nodes.append(word)
    return name, nodes, params


def read_device(words):
    name, nodes, params = split_instance(words)
    if len(nodes) != 5 or nodes[-1].lower() not in MOS_MODELS:
        raise NetlistError(f"not an sg13_lv MOS instance: {' '.join(words)}")
    for key in ("w", "l", "ng"):
        if key not in params:
            raise NetlistError(f"{name} has no {key}")
    if "m" in params and parse_value(params["m"]) != 1:
        raise NetlistError(f"{name} has m, which the layout does not draw")
    ng = parse_value(params["ng"])
    if ng < 1 or ng != int(ng):
        raise NetlistError(f"{name} has ng={params['ng']}")
    width = parse_value(params["w"]) * 1e6
    length = parse_value(params["l"]) * 1e6
    if width <= 0 or length <= 0:
        raise NetlistError(f"{name} has a size that is not positive")
    drain, gate, source, bulk, model = nodes
    return Device(name, drain, gate, source, bulk, model.lower(), round(width, 6), round(length, 6), int(ng))


def read_passive(words):
    name, nodes, params = split_instance(words)
    model = nodes.pop().lower()
    if len(nodes) != PASSIVE_NODES[model]:
        raise NetlistError(f"{name} has {len(nodes)} nodes, and {model} takes {PASSIVE_NODES[model]}")
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{name} has no {key}")
    if "m" in params and parse_value(params["m"]) != 1:
        raise NetlistError(f"{name} has m, which the layout does not draw")
    width = parse_value(params["w"]) * 1e6
    length = parse_value(params["l"]) * 1e6
    bends = parse_value(params.get("b", "0"))
    if width <= 0 or length <= 0:
        raise NetlistError(f"{name} has a size that is not positive")
    if bends != int(bends) or bends < 0:
        raise NetlistError(f"{name} has b={params['b']}")
    return Passive(name, nodes, model, round(width, 6), round(length, 6), int(bends))


def read_file(path, name):
    with open(path) as handle:
        return read_subcircuit(handle.read(), name)


def read_file_elements(path, name):
    with open(path) as handle:
        return read_elements(handle.read(), name)


def duplicate_instances(text):
    """Instance names that appear more than once in one subcircuit, as {subcircuit: [names]}.

    SPICE names are compared without case, as ngspice compares them. A subcircuit that is
    not closed, a nested .subckt or an .ends outside a subcircuit is an error.
    """
    duplicates = {}
    current = None
    seen = set()
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f".subckt inside subcircuit {current}")
            if len(words) < 2:
                raise NetlistError(".subckt with no name")
            current = words[1]
            seen = set()
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends outside a subcircuit")
            current = None
        elif current is not None and not keyword.startswith("."):
            if keyword in seen:
                duplicates.setdefault(current, []).append(words[0])
            seen.add(keyword)
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return duplicates
