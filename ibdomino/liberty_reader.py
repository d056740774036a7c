import bisect
import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(ValueError):
    def __init__(self, path, line, message):
        self.path = path
        self.line = line
        super().__init__(f"{path}:{line}: {message}" if line else f"{path}: {message}")


# TOKENS
# A backslash is only taken as a line continuation, also inside strings (the kit's statetables
# use it there). Anything the pattern does not match is an error at that spot.
TOKEN = re.compile(r"""
    (?P<space> (?: [ \t\r\n\f] | \\[ \t]*\r?\n )+ )
  | (?P<comment> /\*.*?\*/ )
  | (?P<string> " (?: [^"\\\n] | \\[ \t]*\r?\n )* " )
  | (?P<punct> [{}():;,] )
  | (?P<word> (?: [^\s{}():;,"\\/] | /(?!\*) )+ )
""", re.S | re.X)

CONTINUATION = re.compile(r"\\[ \t]*\r?\n")


@dataclass
class Token:
    kind: str
    text: str
    line: int


def _tokens(path, text):
    newlines = [match.start() for match in re.finditer("\n", text)]
    found = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        line = bisect.bisect_left(newlines, position) + 1
        if not match:
            rest = text[position:position + 2]
            if rest.startswith("/*"):
                raise LibertyError(path, line, "comment is never closed")
            if rest.startswith('"'):
                raise LibertyError(path, line, "string is never closed on its line")
            if rest.startswith("\\"):
                raise LibertyError(path, line, "backslash is not at the end of a line")
            raise LibertyError(path, line, f"cannot read {text[position:].splitlines()[0][:40]!r}")
        if match.lastgroup == "string":
            found.append(Token("string", CONTINUATION.sub("", match.group()[1:-1]), line))
        elif match.lastgroup in ("punct", "word"):
            found.append(Token(match.lastgroup, match.group(), line))
        position = match.end()
    return found


# GENERIC SYNTAX
@dataclass
class Complex:
    values: list        # argument texts, quotes removed
    lines: list         # line of each argument
    line: int


@dataclass
class Group:
    kind: str
    args: list
    line: int
    attributes: dict = field(default_factory=dict)    # simple attributes, name -> text
    lines: dict = field(default_factory=dict)         # line of each simple attribute
    complex: dict = field(default_factory=dict)       # name -> [Complex], in file order
    groups: list = field(default_factory=list)

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


class _Parser:
    def __init__(self, path, tokens):
        self.path = path
        self.tokens = tokens
        self.index = 0

    def error(self, line, message):
        return LibertyError(self.path, line, message)

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def take(self, context_line, context):
        token = self.peek()
        if token is None:
            raise self.error(context_line, f"file ends inside {context}")
        self.index += 1
        return token

    def statement(self, parent):
        start = self.take(parent.line, self._where(parent))
        if start.kind != "word":
            raise self.error(start.line, f"expected an attribute or group name, found {start.text!r}")
        name = start.text
        after = self.take(start.line, name)

        if after.text == ":" and after.kind == "punct":
            value = self.take(start.line, name)
            if value.kind not in ("word", "string"):
                raise self.error(value.line, f"attribute {name} has no value")
            end = self.take(start.line, name)
            if end.text != ";" or end.kind != "punct":
                raise self.error(start.line, f"attribute {name} must end with ';' after its one value")
            if name in parent.attributes:
                raise self.error(start.line, f"attribute {name} is given twice in {self._where(parent)}")
            parent.attributes[name] = value.text
            parent.lines[name] = start.line
            return

        if after.text != "(" or after.kind != "punct":
            raise self.error(start.line, f"{name} is neither 'name : value ;' nor 'name (...)'")
        values, lines = self.arguments(name, start.line)
        end = self.take(start.line, name)
        if end.kind == "punct" and end.text == ";":
            parent.complex.setdefault(name, []).append(Complex(values, lines, start.line))
        elif end.kind == "punct" and end.text == "{":
            group = Group(name, values, start.line)
            self.body(group)
            parent.groups.append(group)
        else:
            raise self.error(start.line, f"{name} (...) must be followed by ';' or '{{'")

    def arguments(self, name, line):
        values, lines = [], []
        token = self.take(line, name)
        if token.kind == "punct" and token.text == ")":
            return values, lines
        while True:
            if token.kind not in ("word", "string"):
                raise self.error(token.line, f"expected a value in {name} (...), found {token.text!r}")
            values.append(token.text)
            lines.append(token.line)
            token = self.take(line, name)
            if token.kind == "punct" and token.text == ")":
                return values, lines
            if token.kind != "punct" or token.text != ",":
                raise self.error(token.line, f"values of {name} (...) must be separated by commas")
            token = self.take(line, name)

    def body(self, group):
        while True:
            token = self.peek()
            if token is None:
                raise self.error(group.line, f"{self._where(group)} is never closed")
            if token.kind == "punct" and token.text == "}":
                self.index += 1
                return
            self.statement(group)

    @staticmethod
    def _where(group):
        return f"{group.kind} ({', '.join(group.args)})" if group.kind else "the file"


def parse(path):
    """The generic group tree of a Liberty file, its one library group."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(path, None, "no such Liberty file")
    parser = _Parser(path, _tokens(path, path.read_text()))
    top = Group("", [], 1)
    while (token := parser.peek()) is not None:
        if token.kind == "punct" and token.text == "}":
            raise parser.error(token.line, "'}' closes no group")
        parser.statement(top)
    if top.attributes or top.complex:
        line = min([*top.lines.values(), *[entry[0].line for entry in top.complex.values()]])
        raise parser.error(line, "attribute outside the library group")
    if [group.kind for group in top.groups] != ["library"]:
        line = top.groups[1].line if len(top.groups) > 1 else (top.groups[0].line if top.groups else 1)
        raise parser.error(line, "file must hold exactly one library group")
    library = top.groups[0]
    if len(library.args) != 1:
        raise parser.error(library.line, "library group must have one name")
    return library


# OBJECT MODEL
@dataclass
class Template:
    name: str
    kind: str
    variables: list     # variable_1, variable_2, ... in order
    indices: dict       # index_1 etc. that the template itself gives
    line: int


@dataclass
class Table:
    kind: str           # cell_rise, rise_power, ...
    template: str
    index_1: list
    index_2: list
    values: list        # rows by index_1, columns by index_2; one row for a 1-D or scalar table
    line: int


@dataclass
class Arc:
    kind: str           # timing or internal_power
    attributes: dict
    tables: dict        # table kind -> Table
    line: int
    group: Group

    @property
    def related_pins(self):
        return self.attributes.get("related_pin", "").split()

    @property
    def timing_type(self):
        return self.attributes.get("timing_type", "combinational")


@dataclass
class Pin:
    name: str
    attributes: dict
    timing: list
    internal_power: list
    line: int
    group: Group


@dataclass
class Cell:
    name: str
    attributes: dict
    pins: dict
    line: int
    group: Group


@dataclass
class Library:
    name: str
    attributes: dict
    cells: dict
    templates: dict
    path: Path
    group: Group


def _numbers(path, text, line, what):
    entries = [entry.strip() for entry in text.split(",")]
    try:
        return [float(entry) for entry in entries]
    except ValueError:
        raise LibertyError(path, line, f"{what} {text!r} is not a list of numbers") from None


def _one(path, group, name):
    """Arguments of a complex attribute that a group may give at most once."""
    entries = group.complex.get(name, [])
    if len(entries) > 1:
        raise LibertyError(path, entries[1].line, f"{name} is given twice in {group.kind}")
    return entries[0] if entries else None


def _index(path, group, name):
    entry = _one(path, group, name)
    if entry is None:
        return None
    if len(entry.values) != 1:
        raise LibertyError(path, entry.line, f"{name} must be one quoted list")
    numbers = _numbers(path, entry.values[0], entry.line, name)
    if any(later <= earlier for earlier, later in zip(numbers, numbers[1:])):
        raise LibertyError(path, entry.line, f"{name} does not rise strictly")
    return numbers


def _template(path, group):
    if len(group.args) != 1:
        raise LibertyError(path, group.line, f"{group.kind} must have one name")
    variables = []
    while f"variable_{len(variables) + 1}" in group.attributes:
        variables.append(group.attributes[f"variable_{len(variables) + 1}"])
    indices = {}
    for number in range(1, 4):
        index = _index(path, group, f"index_{number}")
        if index is not None:
            if number > len(variables):
                raise LibertyError(path, group.line, f"{group.args[0]} gives index_{number} but no variable_{number}")
            indices[f"index_{number}"] = index
    return Template(group.args[0], group.kind, variables, indices, group.line)


def _table(path, group, templates):
    if len(group.args) != 1:
        raise LibertyError(path, group.line, f"table {group.kind} must name one template")
    name = group.args[0]
    if name == "scalar":
        dimensions, inherited = 0, {}
    elif name in templates:
        dimensions, inherited = len(templates[name].variables), templates[name].indices
    else:
        raise LibertyError(path, group.line, f"table {group.kind} uses template {name}, which the library does not define")
    if dimensions > 2:
        raise LibertyError(path, group.line, f"table {group.kind} has {dimensions} dimensions, this reader takes two")

    indices = []
    for number in range(1, 3):
        own = _index(path, group, f"index_{number}")
        if own is not None and number > dimensions:
            raise LibertyError(path, group.line, f"table {group.kind} gives index_{number}, template {name} has no such variable")
        index = own if own is not None else inherited.get(f"index_{number}")
        if number <= dimensions and index is None:
            raise LibertyError(path, group.line, f"table {group.kind} has no index_{number}, nor has template {name}")
        indices.append(index or [])

    entry = _one(path, group, "values")
    rows = [_numbers(path, text, line, "values row") for text, line in zip(entry.values, entry.lines)]
    width = len(indices[1]) if dimensions == 2 else (len(indices[0]) if dimensions == 1 else 1)
    height = len(indices[0]) if dimensions == 2 else 1
    if len(rows) != height:
        raise LibertyError(path, entry.line, f"table {group.kind} has {len(rows)} values rows, expected {height}")
    for row, line in zip(rows, entry.lines):
        if len(row) != width:
            raise LibertyError(path, line, f"values row of {group.kind} has {len(row)} entries, expected {width}")
    return Table(group.kind, name, indices[0], indices[1], rows, group.line)


def _arc(path, group, templates):
    tables = {}
    for child in group.groups:
        if "values" not in child.complex:
            continue
        if child.kind in tables:
            raise LibertyError(path, child.line, f"{group.kind} gives {child.kind} twice")
        tables[child.kind] = _table(path, child, templates)
    return Arc(group.kind, group.attributes, tables, group.line, group)


def _cell(path, group, templates):
    if len(group.args) != 1:
        raise LibertyError(path, group.line, "cell must have one name")
    pins = {}
    for pin_group in group.children("pin"):
        if not pin_group.args:
            raise LibertyError(path, pin_group.line, f"pin of {group.args[0]} has no name")
        timing = [_arc(path, child, templates) for child in pin_group.children("timing")]
        power = [_arc(path, child, templates) for child in pin_group.children("internal_power")]
        for name in pin_group.args:
            if name in pins:
                raise LibertyError(path, pin_group.line, f"pin {name} of {group.args[0]} is given twice")
            pins[name] = Pin(name, pin_group.attributes, timing, power, pin_group.line, pin_group)
    return Cell(group.args[0], group.attributes, pins, group.line, group)


def read(path):
    path = Path(path)
    library = parse(path)

    templates = {}
    for group in library.groups:
        if group.kind.endswith("_template"):
            template = _template(path, group)
            if template.name in templates:
                raise LibertyError(path, group.line, f"template {template.name} is defined twice")
            templates[template.name] = template

    cells = {}
    for group in library.children("cell"):
        cell = _cell(path, group, templates)
        if cell.name in cells:
            raise LibertyError(path, group.line, f"cell {cell.name} is defined twice")
        cells[cell.name] = cell
    return Library(library.args[0], library.attributes, cells, templates, path, library)
