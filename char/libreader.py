from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import EscapedString, Group as ParsedGroup


class LibertyError(Exception):
    pass


def plain(value):
    return value.value if isinstance(value, EscapedString) else str(value)


class Group:
    def __init__(self, parsed, outer=None):
        self.kind = parsed.group_name
        self.args = [plain(arg) for arg in parsed.args]
        self.where = "" if outer is None else f"{outer} {self.title()}".strip()
        self.simple = {}
        self.complex = {}
        for attribute in parsed.attributes:
            if isinstance(attribute.value, list):
                self.complex.setdefault(attribute.name, []).append([plain(arg) for arg in attribute.value])
            else:
                self.simple[attribute.name] = plain(attribute.value)
        self.groups = []
        for child in parsed.groups:
            self.groups.append(Group(child, self.where))

    def title(self):
        return f"{self.kind} ({', '.join(self.args)})" if self.args else self.kind


class Reader:
    def __init__(self, path):
        self.path = path

    def fail(self, where, item, says):
        raise LibertyError(f"{self.path}: {where}: {item}: {says}" if where else f"{self.path}: {item}: {says}")

    def parse(self, source):
        try:
            top = parse_liberty(source)
        except LibertyParserError as error:
            # the package counts lines from 0
            line = getattr(error, "line_num", None)
            cause = getattr(error, "e", error)
            where = f"{self.path}:{line + 1}" if line is not None else self.path
            raise LibertyError(f"{where}: syntax: {type(cause).__name__} {cause}".rstrip()) from None
        if not isinstance(top, ParsedGroup) or top.group_name != "library":
            self.fail("", "library", "the file must hold exactly one library group")
        return Group(top)


def numbers(reader, text, where, item):
    try:
        return [float(field) for field in text.split(",") if field.strip()]
    except ValueError:
        reader.fail(where, item, f"cannot read the numbers \"{text}\"")


def number(reader, group, name):
    if name not in group.simple:
        return None
    try:
        return float(group.simple[name])
    except ValueError:
        reader.fail(group.where, name, f"cannot read the number \"{group.simple[name]}\"")


def text(group, name):
    return group.simple.get(name)


def index_of(reader, group, name):
    entries = group.complex.get(name)
    if entries is None:
        return None
    return numbers(reader, ",".join(entries[-1]), group.where, name)


def read_table(reader, group, templates):
    template = templates.get(group.args[0], {}) if group.args else {}
    index_1 = index_of(reader, group, "index_1")
    index_2 = index_of(reader, group, "index_2")
    if index_1 is None:
        index_1 = list(template.get("index_1", []))
    if index_2 is None:
        index_2 = list(template.get("index_2", []))
    if "values" not in group.complex:
        reader.fail(group.where, "values", "table has no values")
    values = [numbers(reader, row, group.where, "values") for row in group.complex["values"][-1]]

    if index_2 and not index_1:
        reader.fail(group.where, "index_2", "table has index_2 without index_1")
    if index_2:
        rows, columns = len(index_1), len(index_2)
    elif index_1:
        rows, columns = 1, len(index_1)
    else:
        rows, columns = 1, 1
    shape = [len(row) for row in values]
    if shape != [columns] * rows:
        reader.fail(group.where, "values", f"rows of {shape} numbers, the indices ask for {rows} rows of {columns}")
    return {"index_1": index_1, "index_2": index_2, "values": values}


def read_timing(reader, group, templates):
    timing = {name: text(group, name) for name in ("related_pin", "timing_sense", "timing_type", "when")}
    timing["where"] = group.where
    for child in group.groups:
        if child.kind in timing:
            reader.fail(child.where, child.kind, "table is given twice in one timing group")
        timing[child.kind] = read_table(reader, child, templates)
    return timing


def read_pin(reader, group, templates):
    timings = [child for child in group.groups if child.kind == "timing"]
    # timing groups carry no name, so they are told apart by their order
    for count, child in enumerate(timings, 1):
        child.where = f"{group.where} timing {count}"
        for table in child.groups:
            table.where = f"{child.where} {table.title()}"
    return {
        "direction": text(group, "direction"),
        "function": text(group, "function"),
        "capacitance": number(reader, group, "capacitance"),
        "timing": [read_timing(reader, child, templates) for child in timings],
        "where": group.where,
    }


def read_storage(reader, group):
    if len(group.args) != 2:
        reader.fail(group.where, group.kind, "a storage group names its state and the state's complement")
    return {"kind": group.kind, "names": list(group.args), "clocked_on": text(group, "clocked_on"),
            "next_state": text(group, "next_state"), "where": group.where}


def read_cell(reader, group, templates):
    pins = {}
    leakage = []
    storage = []
    for child in group.groups:
        if child.kind == "pin":
            if not child.args:
                reader.fail(child.where, "pin", "pin group has no name")
            pin = read_pin(reader, child, templates)
            for name in child.args:
                if name in pins:
                    reader.fail(child.where, name, "pin is given twice")
                pins[name] = pin
        elif child.kind in ("bus", "bundle"):
            reader.fail(child.where, child.kind, "bus and bundle groups are not read")
        elif child.kind == "leakage_power":
            value = number(reader, child, "value")
            if value is None:
                reader.fail(child.where, "value", "leakage_power has no value")
            leakage.append({"when": text(child, "when"), "value": value,
                            "related_pg_pin": text(child, "related_pg_pin")})
        elif child.kind in ("ff", "latch"):
            storage.append(read_storage(reader, child))
    return {"area": number(reader, group, "area"), "leakage_power": leakage, "pins": pins, "storage": storage,
            "where": group.where}


def read_library(path):
    """Return the library name, its simple attributes, templates and cells."""
    with open(path, encoding="utf-8") as handle:
        source = handle.read()
    reader = Reader(path)
    library = reader.parse(source)

    templates = {}
    for group in library.groups:
        if group.kind.endswith("_template") and group.args:
            templates[group.args[0]] = {
                "index_1": index_of(reader, group, "index_1") or [],
                "index_2": index_of(reader, group, "index_2") or [],
            }

    cells = {}
    for group in library.groups:
        if group.kind != "cell":
            continue
        if len(group.args) != 1:
            reader.fail(group.where, "cell", "cell group needs one name")
        name = group.args[0]
        if name in cells:
            reader.fail(group.where, "cell", "cell is given twice")
        cells[name] = read_cell(reader, group, templates)

    return {
        "name": library.args[0] if library.args else None,
        "attributes": dict(library.simple),
        "templates": templates,
        "cells": cells,
    }


def read_liberty(path):
    """Return the cells of a Liberty file by name. Every cell is a dict:

        area           float, or None
        leakage_power  list of {"when", "value", "related_pg_pin"}
        pins           name -> {"direction", "function", "capacitance", "timing", "where"}
        storage        list of {"kind", "names", "clocked_on", "next_state", "where"}
                       for each ff and latch group, as written (None when absent)
        where          the cell group, as "cell (NAME)"

    Every entry of a pin's "timing" list holds "related_pin", "timing_sense",
    "timing_type" and "when" as written (None when absent), "where", and its tables
    by group name (cell_rise, cell_fall, rise_transition, ...). A table is
    {"index_1": [...], "index_2": [...], "values": [[...], ...]} in the file's
    units. Rows of values follow index_1 and columns follow index_2. A table with
    one index has a single row, and a scalar table has no index and one value.
    An index left out of a table is taken from its lu_table_template.

    The file is parsed by the liberty-parser package, which keeps no line numbers,
    so a garbled file raises LibertyError naming the file and the line of a syntax
    error, or the file and the group path of any other fault.
    """
    return read_library(path)["cells"]
