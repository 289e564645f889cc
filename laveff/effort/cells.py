import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from laveff import kit

CELLS = "cells.toml"
EXTRACTED = kit.ROOT / "cells" / "extracted"
SENSES = ("positive_unate", "negative_unate")


class CellError(ValueError):
    pass


# BOOLEAN FUNCTIONS
# Liberty function syntax: ! (or a trailing ') for not, & or * for and, | or + for or, ^ for xor.

TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([01])|(.))")


def _tokens(text):
    tokens = []
    for name, constant, other in TOKEN.findall(text):
        if name:
            tokens.append(("name", name))
        elif constant:
            tokens.append(("const", int(constant)))
        elif other.strip():
            tokens.append(("op", other))
    return tokens


class Function:
    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.position = 0
        self.tree = self._or()
        if self.position != len(self.tokens):
            raise CellError(f"function '{text}': cannot read past token {self.position + 1}")
        self.pins = sorted({value for kind, value in self.tokens if kind == "name"})

    def _peek(self):
        return self.tokens[self.position][1] if self.position < len(self.tokens) else None

    def _take(self):
        if self.position >= len(self.tokens):
            raise CellError(f"function '{self.text}' ends early")
        token = self.tokens[self.position]
        self.position += 1
        return token

    def _or(self):
        node = self._xor()
        while self._peek() in ("|", "+"):
            self._take()
            node = ("or", node, self._xor())
        return node

    def _xor(self):
        node = self._and()
        while self._peek() == "^":
            self._take()
            node = ("xor", node, self._and())
        return node

    def _and(self):
        node = self._not()
        while self._peek() in ("&", "*"):
            self._take()
            node = ("and", node, self._not())
        return node

    def _not(self):
        if self._peek() == "!":
            self._take()
            return ("not", self._not())
        node = self._atom()
        while self._peek() == "'":
            self._take()
            node = ("not", node)
        return node

    def _atom(self):
        kind, value = self._take()
        if kind == "name":
            return ("pin", value)
        if kind == "const":
            return ("const", value)
        if value == "(":
            node = self._or()
            if self._take() != ("op", ")"):
                raise CellError(f"function '{self.text}': unbalanced parenthesis")
            return node
        raise CellError(f"function '{self.text}': unexpected '{value}'")

    def __call__(self, levels):
        return self._eval(self.tree, levels)

    def _eval(self, node, levels):
        kind = node[0]
        if kind == "pin":
            if node[1] not in levels:
                raise CellError(f"function '{self.text}': no level for pin {node[1]}")
            return int(levels[node[1]])
        if kind == "const":
            return node[1]
        if kind == "not":
            return 1 - self._eval(node[1], levels)
        left, right = self._eval(node[1], levels), self._eval(node[2], levels)
        return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


# ARCS

@dataclass(frozen=True)
class Arc:
    cell: str
    pin: str
    output: str
    sense: str
    states: tuple          # each a tuple of (side pin, level)

    @property
    def name(self):
        return f"{self.pin}->{self.output}"

    @property
    def inverting(self):
        return self.sense == "negative_unate"


def state_text(state):
    return " ".join(f"{pin}={level}" for pin, level in state) or "-"


def parse_state(text, where):
    if text.strip() == "-":
        return ()
    pairs = []
    for item in text.split():
        match = re.fullmatch(r"([A-Za-z_]\w*)=([01])", item)
        if not match:
            raise CellError(f"{where}: side state '{text}' is not of the form PIN=0 PIN=1")
        pairs.append((match.group(1), int(match.group(2))))
    return tuple(sorted(pairs))


def derive_arcs(cell, function, output):
    """Every arc that the function allows: for each input pin, the side states under which
    the output follows it, grouped by sense. A pin that is non-unate gives two arcs."""
    arcs = []
    for pin in function.pins:
        others = [other for other in function.pins if other != pin]
        by_sense = {sense: [] for sense in SENSES}
        for levels in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, levels))
            low, high = function({**side, pin: 0}), function({**side, pin: 1})
            if low != high:
                by_sense["positive_unate" if high else "negative_unate"].append(tuple(sorted(side.items())))
        for sense in SENSES:
            if by_sense[sense]:
                arcs.append(Arc(cell, pin, output, sense, tuple(by_sense[sense])))
    return arcs


def load(names=None):
    """Arcs of the cells in config/cells.toml, checked against each cell's function."""
    config = kit.load_config(CELLS)
    where = f"configuration config/{CELLS}"
    cells = config.get("cells")
    if not isinstance(cells, dict) or not cells:
        raise CellError(f"{where}: no [cells] table")
    result = {}
    for name in names or list(cells):
        if name not in cells:
            raise CellError(f"{where}: no cell {name}")
        entry = cells[name]
        for key in ("output", "function", "arcs"):
            if key not in entry:
                raise CellError(f"{where}: cells.{name}.{key} is missing")
        function = Function(entry["function"])
        arcs = []
        for index, item in enumerate(entry["arcs"]):
            at = f"{where}: cells.{name}.arcs[{index}]"
            for key in ("pin", "sense", "states"):
                if key not in item:
                    raise CellError(f"{at}.{key} is missing")
            if item["sense"] not in SENSES:
                raise CellError(f"{at}.sense '{item['sense']}' is not one of {', '.join(SENSES)}")
            states = tuple(parse_state(text, at) for text in item["states"])
            arcs.append(Arc(name, item["pin"], entry["output"], item["sense"], states))
        derived = derive_arcs(name, function, entry["output"])
        if sorted(map(_key, arcs)) != sorted(map(_key, derived)):
            said = "; ".join(f"{a.pin} {a.sense} {[state_text(s) for s in a.states]}" for a in derived)
            raise CellError(f"{where}: arcs of {name} differ from its function '{function.text}', which gives {said}")
        result[name] = arcs
    return result


def _key(arc):
    return (arc.pin, arc.sense, tuple(sorted(arc.states)))


def netlist_path(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        raise CellError(f"extracted netlist {path} is missing")
    return path


def ports(netlist_text, cell):
    for line in netlist_text.splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return fields[2:]
    raise CellError(f"no .subckt {cell} in the netlist")


def check_ports(arcs, netlist_file):
    """Every pin that an arc names is a port of the cell's netlist, so no deck runs with an open input."""
    for arc in arcs:
        found = ports(Path(netlist_file).read_text(), arc.cell)
        named = [arc.pin, arc.output] + [pin for state in arc.states for pin, _ in state]
        for pin in named:
            if pin not in found:
                raise CellError(f"configuration config/{CELLS}: cells.{arc.cell} names pin {pin}, which is not "
                                f"a port of {netlist_file} ({' '.join(found)})")
