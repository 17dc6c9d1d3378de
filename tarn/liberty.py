# ==============================================================================
# tarn/liberty.py : reader of Liberty text, tables and expressions
# ==============================================================================

import math
import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Tokens
# ------------------------------------------------------------------------------

# A backslash before the line end joins two lines, inside a string too
TOKEN = re.compile(r"""
    (?P<space>[ \t\r\f\v]+|\\[ \t]*\r?\n)
  | (?P<newline>\n)
  | (?P<block>/\*.*?\*/)
  | (?P<open_block>/\*)
  | (?P<line>//[^\n]*)
  | (?P<string>"(?:[^"\\\n]|\\[ \t]*\r?\n|\\.)*")
  | (?P<open_string>")
  | (?P<mark>[(){}:;,])
  | (?P<word>(?:[^\s(){}:;,"\\/]|/(?![*/]))+)
""", re.VERBOSE | re.DOTALL)

CONTINUED = re.compile(r"\\[ \t]*\r?\n")

# Where the common groups may open; a group out of place points at a lost or extra '}'
PARENTS = {
    "cell":                 ("library",),
    "lu_table_template":    ("library",),
    "power_lut_template":   ("library",),
    "operating_conditions": ("library",),
    "pin":                  ("cell", "bus", "bundle", "test_cell"),
    "bus":                  ("cell", "test_cell"),
    "bundle":               ("cell", "test_cell"),
    "test_cell":            ("cell",),
    "leakage_power":        ("cell",),
    "latch":                ("cell", "test_cell"),
    "ff":                   ("cell", "test_cell"),
    "timing":               ("pin", "bus", "bundle"),
    "internal_power":       ("pin", "bus", "bundle"),
}


@dataclass(frozen=True)
class Token:
    kind: str      # mark, string or word
    text: str
    line: int


def tokens(text, path):
    found, position, line = [], 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LibertyError(f"{path}:{line}: cannot read {text[position:].splitlines()[0][:40]!r}")
        kind = match.lastgroup
        if kind == "open_block":
            raise LibertyError(f"{path}:{line}: comment is not closed by the end of the file")
        if kind == "open_string":
            raise LibertyError(f"{path}:{line}: string is not closed on its line")
        if kind == "string":
            found.append(Token("string", CONTINUED.sub("", match.group()[1:-1]), line))
        elif kind in ("mark", "word"):
            found.append(Token(kind, match.group(), line))
        line += match.group().count("\n")
        position = match.end()
    return found


# ------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------

@dataclass
class Group:
    kind: str
    names: list
    path: str
    line: int
    parent: "Group" = None
    attributes: dict = field(default_factory=dict)   # name: (value, line)
    complex: list = field(default_factory=list)      # (name, [arguments], line)
    groups: list = field(default_factory=list)

    @property
    def name(self):
        return self.names[0] if self.names else ""

    def where(self, line=None):
        return f"{self.path}:{self.line if line is None else line}"

    def title(self):
        return f"{self.kind} ({', '.join(self.names)})"

    def get(self, name, default=None):
        return self.attributes[name][0] if name in self.attributes else default

    def line_of(self, name):
        return self.attributes[name][1] if name in self.attributes else self.line

    def arguments(self, name):
        """Arguments of the first complex attribute of that name, or None."""
        return next((arguments for key, arguments, _ in self.complex if key == name), None)

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind, name):
        found = [group for group in self.groups if group.kind == kind and name in group.names]
        if len(found) > 1:
            raise LibertyError(f"{found[1].where()}: a second {kind} ({name}) in {self.title()}")
        return found[0] if found else None

    def walk(self):
        yield self
        for group in self.groups:
            yield from group.walk()


def value_of(token, path):
    if token.kind == "mark":
        raise LibertyError(f"{path}:{token.line}: expected a value, found {token.text!r}")
    return token.text


class Reader:
    def __init__(self, text, path):
        self.path = path
        self.tokens = tokens(text, path)
        self.position = 0

    def peek(self, offset=0):
        index = self.position + offset
        return self.tokens[index] if index < len(self.tokens) else None

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def expect(self, mark, after):
        token = self.take()
        if token is None:
            raise LibertyError(f"{self.path}:{after.line}: expected {mark!r} after {after.text!r}, "
                               "found the end of the file")
        if token.kind != "mark" or token.text != mark:
            raise LibertyError(f"{self.path}:{token.line}: expected {mark!r} after {after.text!r}, "
                               f"found {token.text!r}")
        return token

    def arguments(self, opening):
        found, last = [], opening
        while True:
            token = self.take()
            if token is None:
                raise LibertyError(f"{self.path}:{opening.line}: '(' is not closed by the end of the file")
            if token.kind == "mark" and token.text == ")":
                if found and last.text == "," and last.kind == "mark":
                    raise LibertyError(f"{self.path}:{token.line}: argument missing before ')'")
                return found
            if token.kind == "mark" and token.text == ",":
                if last is opening or (last.kind == "mark" and last.text == ","):
                    raise LibertyError(f"{self.path}:{token.line}: argument missing before ','")
            elif token.kind == "mark":
                raise LibertyError(f"{self.path}:{token.line}: cannot read {token.text!r} in the arguments "
                                   f"of the line {opening.line}")
            else:
                if last is not opening and not (last.kind == "mark" and last.text == ","):
                    raise LibertyError(f"{self.path}:{token.line}: ',' missing before {token.text!r}")
                found.append(token.text)
            last = token

    def statement(self, group):
        name = self.take()
        if name.kind != "word":
            raise LibertyError(f"{self.path}:{name.line}: cannot read {name.text!r} where a name should start")
        token = self.take()
        if token is None:
            raise LibertyError(f"{self.path}:{name.line}: {name.text} ends with the file")
        if token.kind == "mark" and token.text == ":":
            value = self.take()
            if value is None:
                raise LibertyError(f"{self.path}:{token.line}: {name.text} has no value")
            text = value_of(value, self.path)
            self.expect(";", value)
            if name.text in group.attributes:
                raise LibertyError(f"{self.path}:{name.line}: {name.text} is given twice in {group.title()}, "
                                   f"first on line {group.attributes[name.text][1]}")
            group.attributes[name.text] = (text, name.line)
            return None
        if token.kind == "mark" and token.text == "(":
            arguments = self.arguments(token)
            closing = self.peek(-1)
            after = self.take()
            if after is not None and after.kind == "mark" and after.text == ";":
                group.complex.append((name.text, arguments, name.line))
                return None
            if after is not None and after.kind == "mark" and after.text == "{":
                # No Liberty group nests in its own kind, so this is where a '}' went missing
                title = f"{name.text} ({', '.join(arguments)})"
                outer = group
                while outer is not None and outer.kind != name.text:
                    outer = outer.parent
                if outer is not None:
                    raise LibertyError(f"{self.path}:{name.line}: {title} opens inside {outer.title()} "
                                       f"of line {outer.line}, which is not closed")
                if name.text in PARENTS and group.kind not in PARENTS[name.text]:
                    raise LibertyError(f"{self.path}:{name.line}: {title} opens in "
                                       f"{group.title() if group.kind else 'no group'}, not in a "
                                       f"{' or '.join(PARENTS[name.text])}; a '}}' before it is one too many")
                child = Group(name.text, arguments, self.path, name.line, group)
                group.groups.append(child)
                return child
            found = "the end of the file" if after is None else repr(after.text)
            raise LibertyError(f"{self.path}:{closing.line}: expected ';' or '{{' after {name.text} (...), "
                               f"found {found}")
        raise LibertyError(f"{self.path}:{token.line}: cannot read {name.text!r} followed by {token.text!r}")

    def read(self):
        top = Group("", [], self.path, 1)
        stack = [top]
        while self.peek() is not None:
            token = self.peek()
            if token.kind == "mark" and token.text == "}":
                self.take()
                if len(stack) == 1:
                    raise LibertyError(f"{self.path}:{token.line}: '}}' closes no group")
                stack.pop()
                continue
            if token.kind == "mark" and token.text == ";":
                self.take()
                continue
            child = self.statement(stack[-1])
            if child is not None:
                stack.append(child)
        if len(stack) > 1:
            group = stack[-1]
            raise LibertyError(f"{group.where()}: {group.title()} is not closed by the end of the file")
        if len(top.groups) != 1 or top.attributes or top.complex:
            raise LibertyError(f"{self.path}: expected one library group, found "
                               f"{len(top.groups)} groups and {len(top.attributes) + len(top.complex)} "
                               "attributes at the top")
        library = top.groups[0]
        library.parent = None
        if library.kind != "library":
            raise LibertyError(f"{library.where()}: the top group is {library.kind}, not library")
        return library


def parse(text, path="<text>"):
    """The library group of Liberty text, with every table checked."""
    library = Reader(text, str(path)).read()
    for group in library.walk():
        if group.arguments("values") is not None:
            table(group, library)
    return library


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LibertyError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: cannot read ({error})") from None
    return parse(text, path)


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

@dataclass
class Table:
    group: Group
    variables: list    # template variables, one an axis
    indices: list      # index values, one list an axis
    values: list       # nested lists, index_1 outermost

    def at(self, positions):
        """The value at one position on each axis."""
        value = self.values
        for position in positions:
            value = value[position]
        return value


def count(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def numbers(text, where, what):
    try:
        found = [float(part) for part in text.split(",")]
    except ValueError:
        found = []
    if not found or not all(math.isfinite(value) for value in found):
        raise LibertyError(f"{where}: {what} holds something that is not a number: {text!r}")
    return found


def templates(library):
    found = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for group in library.children(kind):
            found[group.name] = group
    return found


def table(group, library):
    """A lookup table with its axes, checked against its index lists."""
    where = group.where(next((line for key, _, line in group.complex if key == "values"), group.line))
    rows = group.arguments("values")
    if rows is None:
        raise LibertyError(f"{group.where()}: {group.title()} has no values")
    values = [numbers(row, where, f"{group.kind} values") for row in rows]
    if group.name == "scalar":
        if sum(len(row) for row in values) != 1:
            raise LibertyError(f"{where}: scalar {group.kind} holds "
                               f"{count(sum(len(row) for row in values), 'value')}, not one")
        return Table(group, [], [], values[0][0])

    template = templates(library).get(group.name)
    if template is None:
        raise LibertyError(f"{group.where()}: {group.title()} names no lu_table_template or power_lut_template")
    variables, indices = [], []
    for number in (1, 2, 3):
        variable = template.get(f"variable_{number}")
        own = group.arguments(f"index_{number}")
        inherited = template.arguments(f"index_{number}")
        if variable is None:
            if own is not None:
                raise LibertyError(f"{where}: {group.kind} has index_{number}, "
                                   f"which its template {template.name} lacks")
            break
        chosen = own if own is not None else inherited
        if chosen is None or len(chosen) != 1:
            raise LibertyError(f"{where}: {group.kind} has no single index_{number}, nor has its template")
        variables.append(variable)
        indices.append(numbers(chosen[0], where, f"index_{number}"))
    if not variables:
        raise LibertyError(f"{template.where()}: template {template.name} has no variable_1")

    if len(indices) == 1:
        flat = [value for row in values for value in row]
        if len(flat) != len(indices[0]):
            raise LibertyError(f"{where}: {group.kind} holds {count(len(flat), 'value')} for "
                               f"{len(indices[0])} in index_1")
        return Table(group, variables, indices, flat)
    if len(indices) > 2:
        raise LibertyError(f"{where}: {group.kind} has three axes, which are not read")
    if len(values) != len(indices[0]):
        raise LibertyError(f"{where}: {group.kind} holds {count(len(values), 'row')} for "
                           f"{len(indices[0])} in index_1")
    for number, row in enumerate(values, 1):
        if len(row) != len(indices[1]):
            raise LibertyError(f"{where}: {group.kind} row {number} holds {count(len(row), 'value')} for "
                               f"{len(indices[1])} in index_2")
    return Table(group, variables, indices, values)


# ------------------------------------------------------------------------------
# Boolean expressions
# ------------------------------------------------------------------------------

EXPRESSION_TOKEN = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)|([01](?![A-Za-z0-9_]))|([!'&*|+^()])")
CONSTANTS = ("0", "1")


class Expression:
    """Liberty's boolean grammar: ! and ' above ^, above & * and a space, above | +."""

    def __init__(self, text, names, what="an input of the module"):
        self.text, self.names, self.what, self.parts = text, names, what, []
        position = 0
        while position < len(text):
            if text[position].isspace():
                position += 1
                continue
            match = EXPRESSION_TOKEN.match(text, position)
            if not match:
                self.fail(f"has {text[position:]!r}, which cannot be read")
            self.parts.append(match.group())
            position = match.end()
        if not self.parts:
            self.fail("is empty")
        self.position = 0
        self.tree = self.any()
        if self.position < len(self.parts):
            self.fail(f"has {' '.join(self.parts[self.position:])!r} left over")

    def fail(self, message):
        raise ValueError(f"{self.text!r} {message}")

    def peek(self):
        return self.parts[self.position] if self.position < len(self.parts) else None

    def chain(self, kind, operators, below, adjacent=False):
        items = [below()]
        while True:
            part = self.peek()
            if part is not None and part in operators:
                self.position += 1
            elif not (adjacent and part is not None and (part in "!(" or part[0].isalnum() or part[0] == "_")):
                break
            items.append(below())
        return items[0] if len(items) == 1 else (kind, items)

    def any(self):
        return self.chain("or", ("|", "+"), self.every)

    def every(self):
        return self.chain("and", ("&", "*"), self.either, adjacent=True)

    def either(self):
        return self.chain("xor", ("^",), self.unary)

    def unary(self):
        part = self.peek()
        if part == "!":
            self.position += 1
            node = ("not", self.unary())
        else:
            node = self.primary()
        while self.peek() == "'":
            self.position += 1
            node = ("not", node)
        return node

    def primary(self):
        part = self.peek()
        if part is None:
            self.fail("ends where an operand should follow")
        self.position += 1
        if part == "(":
            node = self.any()
            if self.peek() != ")":
                self.fail("has a '(' that is not closed")
            self.position += 1
            return node
        if part in CONSTANTS:
            return ("constant", part)
        if part[0].isalpha() or part[0] == "_":
            if part not in self.names:
                self.fail(f"names {part}, which is not {self.what}")
            return ("name", part)
        self.fail(f"has {part!r} where an operand should be")

    def evaluate(self, levels, node=None):
        """The expression's value for a mapping of names to levels."""
        kind, content = self.tree if node is None else node
        if kind == "name":
            return bool(levels[content])
        if kind == "constant":
            return content == "1"
        if kind == "not":
            return not self.evaluate(levels, content)
        values = [self.evaluate(levels, item) for item in content]
        if kind == "and":
            return all(values)
        if kind == "or":
            return any(values)
        return sum(values) % 2 == 1
