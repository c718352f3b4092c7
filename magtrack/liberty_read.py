"""Liberty reader."""
from __future__ import annotations

import os
import re
from dataclasses import dataclass, field

# Tokens: a quoted string, one punctuation mark, or a bare word (a name or a number).
TOKEN = re.compile(r'\s*(?:("(?:[^"\\\n]|\\.)*")|([(){}:;,])|([^\s(){}:;,"]+))')
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
BRACE = re.compile(r'"(?:[^"\\\n]|\\.)*"|[{}]')
BARE_BRACE = re.compile(r"[{}]")
PLAIN_STRINGS = re.compile(r'(?:[^"]+|"[^"\n{}\\]*")*')
PUNCTUATION = {"(", ")", "{", "}", ":", ";", ","}

# Table groups of a timing or internal_power group
TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")


class LibertyReadError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    args: list
    pos: int                # offset of the group's name in the file's text
    attributes: dict = field(default_factory=dict)      # simple attributes: name -> text
    complex: dict = field(default_factory=dict)         # complex attributes: name -> list of args
    groups: list = field(default_factory=list)


@dataclass
class Table:
    kind: str
    index_1: tuple          # input slew, ns; empty in a scalar table
    index_2: tuple          # load, pF; empty in a scalar table or a table of one variable
    values: tuple           # one row per index_1 entry, one column per index_2 entry (one column if 1-D)
    where: str
    variables: tuple = ()   # the template's variable_1, variable_2; empty in a scalar table

    def at(self, slew: float, load: float) -> float:
        """Bilinear interpolation in the table's own indices; a point outside the grid raises."""
        if not self.index_1:
            return self.values[0][0]
        if not self.index_2:
            raise LibertyReadError(f"{self.where}: a table of one variable has no load axis")
        i, t = _segment(self.index_1, slew, f"{self.where}: slew {slew}")
        j, u = _segment(self.index_2, load, f"{self.where}: load {load}")
        v = self.values
        return ((1 - t) * (1 - u) * v[i][j] + t * (1 - u) * v[i + 1][j]
                + (1 - t) * u * v[i][j + 1] + t * u * v[i + 1][j + 1])


@dataclass
class Pin:
    name: str
    where: str
    attributes: dict
    timing: dict            # related pin -> list of {table kind: Table}, one per timing group
    power: dict             # related pin -> list of {table kind: Table}, one per internal_power group
    timing_attributes: dict = field(default_factory=dict)   # related pin -> each timing group's attributes

    def number(self, name: str) -> float:
        return _number_attribute(self.attributes, name, self.where)

    def groups(self, related: str) -> list[tuple[dict, dict]]:
        """Each timing group related to RELATED: its attributes (when, timing_sense) and its tables."""
        if related not in self.timing:
            raise LibertyReadError(f"{self.where}: no timing group related to pin {related}")
        attributes = self.timing_attributes.get(related, [{}] * len(self.timing[related]))
        return list(zip(attributes, self.timing[related]))

    def table(self, related: str, kind: str) -> Table:
        """The one table of KIND related to RELATED; none, or one in each of several groups, raises."""
        power = kind in POWER_TABLES
        group = "internal_power" if power else "timing"
        if kind not in POWER_TABLES + TIMING_TABLES:
            raise LibertyReadError(f"{self.where}: {kind} is not a table this reader keeps")
        source = self.power if power else self.timing
        if related not in source:
            raise LibertyReadError(f"{self.where}: no {group} group related to pin {related}")
        found = [tables[kind] for tables in source[related] if kind in tables]
        if not found:
            raise LibertyReadError(f"{self.where}: no {kind} table related to pin {related}")
        if len(found) > 1:
            raise LibertyReadError(f"{self.where}: {len(found)} {group} groups related to pin {related} "
                                   f"hold {kind}; which one is meant is not known")
        return found[0]


@dataclass
class Cell:
    name: str
    where: str
    attributes: dict
    leakage: dict           # when -> nW
    pins: dict

    def number(self, name: str) -> float:
        return _number_attribute(self.attributes, name, self.where)

    def pin(self, name: str) -> Pin:
        if name not in self.pins:
            raise LibertyReadError(f"{self.where}: no pin {name}")
        return self.pins[name]

    def leakage_when(self, when: str) -> float:
        if when not in self.leakage:
            raise LibertyReadError(f"{self.where}: no leakage_power when {when}")
        return self.leakage[when]


@dataclass
class Library:
    name: str
    path: str
    attributes: dict
    complex: dict
    cells: dict

    def cell(self, name: str) -> Cell:
        if name not in self.cells:
            raise LibertyReadError(f"{self.path}: no cell {name}")
        return self.cells[name]


def _segment(index: tuple, x: float, what: str) -> tuple[int, float]:
    # Find the grid segment holding x and x's share along it.
    if not index[0] <= x <= index[-1]:
        raise LibertyReadError(f"{what} lies outside the grid {index[0]} to {index[-1]}; no extrapolation")
    if len(index) == 1:
        raise LibertyReadError(f"{what}: an index of one point cannot be interpolated")
    for k in range(len(index) - 1):
        if x <= index[k + 1]:
            return k, (x - index[k]) / (index[k + 1] - index[k])
    raise LibertyReadError(f"{what}: no segment found")


def _number(text: str, where: str) -> float:
    if not NUMBER.fullmatch(text.strip()):
        raise LibertyReadError(f"{where}: garbled number {text.strip()!r}")
    return float(text)


def _number_attribute(attributes: dict, name: str, where: str) -> float:
    if name not in attributes:
        raise LibertyReadError(f"{where}: no {name}")
    return _number(attributes[name], f"{where}: {name}")


def _unquote(text: str) -> str:
    return text[1:-1] if len(text) >= 2 and text[0] == text[-1] == '"' else text


def _numbers(args: list, where: str) -> list[float]:
    # Split quoted lists such as "0.01, 0.02" into numbers; an empty list raises.
    out = []
    for arg in args:
        for part in _unquote(arg).split(","):
            out.append(_number(part, where))
    if not out:
        raise LibertyReadError(f"{where}: no numbers")
    return out


class _Parser:
    """Recursive descent over one file's text; cells not asked for are skipped by brace count."""

    def __init__(self, text: str, path: str, wanted):
        # Blank comments and line continuations, keeping the line count for messages.
        text = re.sub(r"/\*.*?\*/", lambda m: "\n" * m.group().count("\n"), text, flags=re.S)
        if "/*" in text:
            raise LibertyReadError(f"{path}: a comment is not closed")
        self.text = re.sub(r"\\(?=\r?\n)", " ", text)

        # Count bare braces alone when no string holds a brace or an escape: ten times faster on the kit's file.
        self.braces = BARE_BRACE if PLAIN_STRINGS.fullmatch(self.text) else BRACE
        self.path = path
        self.wanted = wanted
        self.pos = 0

    def where(self, pos=None) -> str:
        return f"{self.path}:{self.text.count(chr(10), 0, self.pos if pos is None else pos) + 1}"

    def token(self):
        m = TOKEN.match(self.text, self.pos)
        if not m or m.end() == self.pos:
            if self.text[self.pos:].strip():
                raise LibertyReadError(f"{self.where()}: cannot read {self.text[self.pos:self.pos + 20]!r}")
            return None
        self.pos = m.end()
        return m.group(1) or m.group(2) or m.group(3)

    def expect(self, want: str):
        got = self.token()
        if got != want:
            raise LibertyReadError(f"{self.where()}: {want!r} expected, {got!r} found")

    def peek(self):
        keep = self.pos
        got = self.token()
        self.pos = keep
        return got

    def skip_group(self):
        # Step over a group's body by counting braces; the opening brace is already read.
        depth = 1
        for m in self.braces.finditer(self.text, self.pos):
            if m.group() == "{":
                depth += 1
            elif m.group() == "}":
                depth -= 1
                if depth == 0:
                    self.pos = m.end()
                    return
        raise LibertyReadError(f"{self.where()}: a group is not closed")

    def arguments(self) -> list:
        args, current = [], []
        while True:
            tok = self.token()
            if tok is None:
                raise LibertyReadError(f"{self.where()}: ')' expected, end of file found")
            if tok == ")":
                if current:
                    args.append(" ".join(current))
                return args
            if tok == ",":
                args.append(" ".join(current))
                current = []
            elif tok in PUNCTUATION:
                raise LibertyReadError(f"{self.where()}: {tok!r} inside an argument list")
            else:
                current.append(tok)

    def body(self, group: Group):
        # Read statements up to the group's closing brace.
        while True:
            start = self.pos
            name = self.token()
            if name is None:
                raise LibertyReadError(f"{self.where(start)}: group {group.kind} is not closed")
            if name == "}":
                return
            if name in PUNCTUATION or name.startswith('"'):
                raise LibertyReadError(f"{self.where()}: a name expected, {name!r} found")
            sep = self.token()

            # Simple attribute: NAME : VALUE ;
            if sep == ":":
                value = self.token()
                if value is None or value in PUNCTUATION:
                    raise LibertyReadError(f"{self.where()}: no value for {name}")
                self.expect(";")
                group.attributes[name] = _unquote(value)
                continue
            if sep != "(":
                raise LibertyReadError(f"{self.where()}: ':' or '(' expected after {name}, {sep!r} found")
            args = self.arguments()

            # Complex attribute: NAME (ARGS) ;
            if self.peek() != "{":
                if self.peek() == ";":
                    self.token()
                group.complex.setdefault(name, []).append(args)
                continue

            # Group: NAME (ARGS) { ... }; a cell not asked for is stepped over.
            self.token()
            if name == "cell" and self.wanted is not None and (not args or _unquote(args[0]) not in self.wanted):
                self.skip_group()
                continue
            child = Group(name, [_unquote(a) for a in args], start)
            self.body(child)
            group.groups.append(child)

    def library(self) -> Group:
        top = Group("file", [], 0)
        name = self.token()
        if name != "library":
            raise LibertyReadError(f"{self.where()}: 'library' expected, {name!r} found")
        self.expect("(")
        args = self.arguments()
        self.expect("{")
        lib = Group("library", [_unquote(a) for a in args], 0)
        self.body(lib)
        if self.token() is not None:
            raise LibertyReadError(f"{self.where()}: text after the library group")
        top.groups.append(lib)
        return lib


def _templates(lib: Group) -> dict:
    """Template name -> tuple of its variables, from lu_table_template and power_lut_template."""
    out = {}
    for g in lib.groups:
        if g.kind in ("lu_table_template", "power_lut_template") and g.args:
            variables = []
            for k in (1, 2, 3):
                if f"variable_{k}" in g.attributes:
                    variables.append(g.attributes[f"variable_{k}"])
            out[g.args[0]] = tuple(variables)
    return out


def _table(g: Group, templates: dict, where: str) -> Table:
    """One table group; a missing index, a grid that does not fit its indices or a garbled number raises."""
    where = f"{where} {g.kind}"

    # Read a scalar table, Liberty's built-in template of one value and no index.
    if g.args[:1] == ["scalar"]:
        if any(k in g.complex for k in ("index_1", "index_2")) or len(g.complex.get("values", [])) != 1:
            raise LibertyReadError(f"{where}: a scalar table holds one values attribute and no index")
        numbers = _numbers(g.complex["values"][0], f"{where} values")
        if len(numbers) != 1:
            raise LibertyReadError(f"{where}: {len(numbers)} values in a scalar table")
        return Table(g.kind, (), (), ((numbers[0],),), where)
    if not g.args or g.args[0] not in templates:
        raise LibertyReadError(f"{where}: template {g.args[:1]} is not defined")
    variables = templates[g.args[0]]
    if len(variables) not in (1, 2):
        raise LibertyReadError(f"{where}: template {g.args[0]} has {len(variables)} variables; one or two expected")

    # Take each index from the table itself: both files' templates hold placeholders 1 to 7, not a grid.
    indices = []
    for k in range(1, len(variables) + 1):
        key = f"index_{k}"
        if key not in g.complex:
            raise LibertyReadError(f"{where}: no {key}")
        if len(g.complex[key]) != 1:
            raise LibertyReadError(f"{where}: {key} given {len(g.complex[key])} times")
        index = tuple(_numbers(g.complex[key][0], f"{where} {key}"))
        if any(b <= a for a, b in zip(index, index[1:])):
            raise LibertyReadError(f"{where}: {key} does not rise strictly")
        indices.append(index)
    if len(variables) == 1 and "index_2" in g.complex:
        raise LibertyReadError(f"{where}: index_2 in a table of one variable")

    # Check the grid: one row per index_1 entry, one column per index_2 entry; a 1-D table is one row.
    if "values" not in g.complex or len(g.complex["values"]) != 1:
        raise LibertyReadError(f"{where}: no values, or more than one")
    rows = g.complex["values"][0]
    if len(variables) == 1:
        numbers = _numbers(rows, f"{where} values")
        if len(rows) != 1 or len(numbers) != len(indices[0]):
            raise LibertyReadError(f"{where}: {len(numbers)} values for {len(indices[0])} entries of index_1")
        return Table(g.kind, indices[0], (), tuple((n,) for n in numbers), where, variables)
    if len(rows) != len(indices[0]):
        raise LibertyReadError(f"{where}: {len(rows)} rows of values for {len(indices[0])} entries of index_1")
    values = []
    for r, row in enumerate(rows):
        numbers = _numbers([row], f"{where} values row {r + 1}")
        if len(numbers) != len(indices[1]):
            raise LibertyReadError(f"{where}: values row {r + 1} has {len(numbers)} numbers for "
                                   f"{len(indices[1])} entries of index_2")
        values.append(tuple(numbers))
    return Table(g.kind, indices[0], indices[1], tuple(values), where, variables)


def _pin(g: Group, templates: dict, cell_where: str) -> Pin:
    where = f"{cell_where} pin {g.args[0]}"
    timing, power, attributes = {}, {}, {}
    for child in g.groups:
        if child.kind not in ("timing", "internal_power"):
            continue

        # Key each group by its related pin; an input pin's internal_power may have none, kept under "".
        if child.kind == "timing":
            if "related_pin" not in child.attributes:
                raise LibertyReadError(f"{where}: timing group without related_pin")
            names, target = TIMING_TABLES, timing
        else:
            names, target = POWER_TABLES, power
        related = child.attributes.get("related_pin", "")
        if child.kind == "timing":
            attributes.setdefault(related, []).append(dict(child.attributes))
        tables = {}
        for t in child.groups:
            if t.kind in names:
                if t.kind in tables:
                    raise LibertyReadError(f"{where}: two {t.kind} tables in one {child.kind} group")
                tables[t.kind] = _table(t, templates, f"{where} {child.kind}({related})")
        target.setdefault(related, []).append(tables)
    return Pin(g.args[0], where, g.attributes, timing, power, attributes)


def _cell(g: Group, templates: dict, path: str) -> Cell:
    where = f"{path} cell {g.args[0]}"
    leakage, pins = {}, {}
    for child in g.groups:
        if child.kind == "leakage_power":
            when = child.attributes.get("when", "")
            leakage[when] = _number_attribute(child.attributes, "value", f"{where} leakage_power({when})")
        elif child.kind == "pin":
            if not child.args:
                raise LibertyReadError(f"{where}: pin group without a name")
            pins[child.args[0]] = _pin(child, templates, where)
    return Cell(g.args[0], where, g.attributes, leakage, pins)


def read_liberty(path: str, cells=None) -> Library:
    """Library of the given cells (all when None); a cell asked for and not found raises."""
    if not os.path.isfile(path):
        raise LibertyReadError(f"{path}: no such Liberty file")
    with open(path) as fh:
        text = fh.read()
    wanted = None if cells is None else list(cells)
    lib = _Parser(text, path, wanted).library()
    templates = _templates(lib)
    found = {}
    for g in lib.groups:
        if g.kind == "cell":
            if not g.args:
                raise LibertyReadError(f"{path}: cell group without a name")
            found[g.args[0]] = _cell(g, templates, path)
    library = Library(lib.args[0] if lib.args else "", path, lib.attributes, lib.complex, found)
    for name in wanted or []:
        library.cell(name)
    return library
