import re

TOKEN = re.compile(
    r'(?P<space>(?:[ \t\r\f]|\\\r?\n)+)'
    r'|(?P<newline>\n)'
    r'|(?P<comment>/\*.*?\*/)'
    r'|(?P<string>"(?:[^"\\]|\\.)*")'
    r'|(?P<punct>[(){}:;,])'
    r'|(?P<word>[^\s(){}:;,"\\/]+(?:/(?!\*)[^\s(){}:;,"\\/]*)*)',
    re.S,
)


class LibertyError(Exception):
    pass


class Group:
    def __init__(self, kind, args, line):
        self.kind = kind
        self.args = args
        self.line = line
        self.simple = {}
        self.complex = {}
        self.groups = []

    def title(self):
        return f"{self.kind} ({', '.join(self.args)})"


class Parser:
    def __init__(self, path, text):
        self.path = path
        self.tokens = list(self.tokenize(text))
        self.position = 0

    def fail(self, line, item, says):
        raise LibertyError(f"{self.path}:{line}: {item}: {says}")

    def tokenize(self, text):
        line = 1
        position = 0
        while position < len(text):
            match = TOKEN.match(text, position)
            if not match:
                if text.startswith("/*", position):
                    self.fail(line, "/*", "comment is not closed")
                if text[position] == '"':
                    self.fail(line, "string", "quote is not closed")
                self.fail(line, text[position], "unexpected character")
            kind = match.lastgroup
            value = match.group()
            if kind == "string":
                yield "string", value[1:-1].replace("\\\r\n", "").replace("\\\n", ""), line
            elif kind in ("punct", "word"):
                yield kind, value, line
            line += value.count("\n")
            position = match.end()

    def next(self):
        if self.position == len(self.tokens):
            return None, None, self.tokens[-1][2] if self.tokens else 1
        token = self.tokens[self.position]
        self.position += 1
        return token

    def parse(self):
        top = Group("file", [], 1)
        self.body(top, None)
        libraries = [group for group in top.groups if group.kind == "library"]
        if len(top.groups) != 1 or len(libraries) != 1 or top.simple or top.complex:
            self.fail(1, "library", "the file must hold exactly one library group")
        return libraries[0]

    def body(self, group, opened):
        while True:
            kind, value, line = self.next()
            if kind is None:
                if opened is not None:
                    self.fail(opened.line, opened.title(), "group is not closed at the end of the file")
                return
            if (kind, value) == ("punct", "}"):
                if opened is None:
                    self.fail(line, "}", "unbalanced brace")
                return
            if kind != "word":
                self.fail(line, value, "expected an attribute or group name")
            self.statement(group, value, line)

    def statement(self, group, name, line):
        kind, value, where = self.next()
        if (kind, value) == ("punct", ":"):
            words = []
            while True:
                kind, value, where = self.next()
                if (kind, value) == ("punct", ";"):
                    break
                if kind not in ("word", "string"):
                    self.fail(where, name, "simple attribute is not ended by ';'")
                words.append(value)
            if not words:
                self.fail(line, name, "attribute has no value")
            group.simple[name] = (" ".join(words), line)
            return
        if (kind, value) != ("punct", "("):
            self.fail(line, name, "expected ':' or '(' after the name")

        args = []
        expect_item = True
        while True:
            kind, value, where = self.next()
            if (kind, value) == ("punct", ")"):
                break
            if (kind, value) == ("punct", ",") and not expect_item:
                expect_item = True
                continue
            if kind in ("word", "string") and expect_item:
                args.append(value)
                expect_item = False
                continue
            self.fail(where, name, f"unexpected '{value}' in the argument list" if kind else "argument list is not closed")

        kind, value, where = self.next()
        if (kind, value) == ("punct", ";"):
            group.complex.setdefault(name, []).append((args, line))
        elif (kind, value) == ("punct", "{"):
            child = Group(name, args, line)
            group.groups.append(child)
            self.body(child, child)
        else:
            self.fail(where if kind else line, name, "expected ';' or '{' after the argument list")


def numbers(parser, text, line, item):
    try:
        return [float(field) for field in text.split(",") if field.strip()]
    except ValueError:
        parser.fail(line, item, f"cannot read the numbers \"{text}\"")


def number(parser, group, name):
    if name not in group.simple:
        return None
    text, line = group.simple[name]
    try:
        return float(text)
    except ValueError:
        parser.fail(line, name, f"cannot read the number \"{text}\"")


def text(group, name):
    return group.simple[name][0] if name in group.simple else None


def index_of(parser, group, name):
    entries = group.complex.get(name)
    if entries is None:
        return None
    args, line = entries[-1]
    return numbers(parser, ",".join(args), line, f"{group.kind} {name}")


def read_table(parser, group, templates):
    item = group.title()
    template = templates.get(group.args[0], {}) if group.args else {}
    index_1 = index_of(parser, group, "index_1")
    index_2 = index_of(parser, group, "index_2")
    if index_1 is None:
        index_1 = list(template.get("index_1", []))
    if index_2 is None:
        index_2 = list(template.get("index_2", []))
    if "values" not in group.complex:
        parser.fail(group.line, item, "table has no values")
    args, line = group.complex["values"][-1]
    values = [numbers(parser, row, line, item) for row in args]

    if index_2 and not index_1:
        parser.fail(line, item, "table has index_2 without index_1")
    if index_2:
        rows, columns = len(index_1), len(index_2)
    elif index_1:
        rows, columns = 1, len(index_1)
    else:
        rows, columns = 1, 1
    shape = [len(row) for row in values]
    if shape != [columns] * rows:
        parser.fail(line, item, f"values have rows of {shape} numbers, the indices ask for {rows} rows of {columns}")
    return {"index_1": index_1, "index_2": index_2, "values": values}


def read_timing(parser, group, templates):
    timing = {name: text(group, name) for name in ("related_pin", "timing_sense", "timing_type", "when")}
    timing["line"] = group.line
    for child in group.groups:
        if child.kind in timing:
            parser.fail(child.line, child.title(), "table is given twice in one timing group")
        timing[child.kind] = read_table(parser, child, templates)
    return timing


def read_pin(parser, group, templates):
    return {
        "direction": text(group, "direction"),
        "function": text(group, "function"),
        "capacitance": number(parser, group, "capacitance"),
        "timing": [read_timing(parser, child, templates) for child in group.groups if child.kind == "timing"],
        "line": group.line,
    }


def read_cell(parser, group, templates):
    pins = {}
    leakage = []
    for child in group.groups:
        if child.kind == "pin":
            if not child.args:
                parser.fail(child.line, "pin", "pin group has no name")
            pin = read_pin(parser, child, templates)
            for name in child.args:
                if name in pins:
                    parser.fail(child.line, f"pin ({name})", "pin is given twice")
                pins[name] = pin
        elif child.kind in ("bus", "bundle"):
            parser.fail(child.line, child.title(), "bus and bundle groups are not read")
        elif child.kind == "leakage_power":
            value = number(parser, child, "value")
            if value is None:
                parser.fail(child.line, child.title(), "leakage_power has no value")
            leakage.append({"when": text(child, "when"), "value": value,
                            "related_pg_pin": text(child, "related_pg_pin")})
    return {"area": number(parser, group, "area"), "leakage_power": leakage, "pins": pins, "line": group.line}


def read_library(path):
    """Return the library name, its simple attributes, templates and cells."""
    with open(path, encoding="utf-8") as handle:
        source = handle.read()
    parser = Parser(path, source)
    library = parser.parse()

    templates = {}
    for group in library.groups:
        if group.kind.endswith("_template") and group.args:
            templates[group.args[0]] = {
                "index_1": index_of(parser, group, "index_1") or [],
                "index_2": index_of(parser, group, "index_2") or [],
            }

    cells = {}
    for group in library.groups:
        if group.kind != "cell":
            continue
        if len(group.args) != 1:
            parser.fail(group.line, group.title(), "cell group needs one name")
        name = group.args[0]
        if name in cells:
            parser.fail(group.line, group.title(), "cell is given twice")
        cells[name] = read_cell(parser, group, templates)

    return {
        "name": library.args[0] if library.args else None,
        "attributes": {name: value for name, (value, line) in library.simple.items()},
        "templates": templates,
        "cells": cells,
    }


def read_liberty(path):
    """Return the cells of a Liberty file by name. Every cell is a dict:

        area           float, or None
        leakage_power  list of {"when", "value", "related_pg_pin"}
        pins           name -> {"direction", "function", "capacitance", "timing"}
        line           line of the cell group

    Every entry of a pin's "timing" list holds "related_pin", "timing_sense",
    "timing_type" and "when" as written (None when absent), "line", and its tables
    by group name (cell_rise, cell_fall, rise_transition, ...). A table is
    {"index_1": [...], "index_2": [...], "values": [[...], ...]} in the file's
    units. Rows of values follow index_1 and columns follow index_2. A table with
    one index has a single row, and a scalar table has no index and one value.
    An index left out of a table is taken from its lu_table_template.

    A garbled file raises LibertyError, whose message names the file, the line
    and the item.
    """
    return read_library(path)["cells"]
