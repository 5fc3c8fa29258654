#!/usr/bin/env python3
import argparse
import collections
import json
import pathlib
import subprocess
import sys

import klayout.db as db

DBU = 0.001
UNITS_RECORD = 0x0305

Content = collections.namedtuple("Content", "cells shapes labels problems")


def expected(case):
    shapes = collections.Counter(
        (shape["layer"], shape["datatype"], *shape["box"]) for shape in case.get("shapes", [])
    )
    labels = collections.Counter(
        (label["layer"], label["datatype"], label["x"], label["y"], label["text"])
        for label in case.get("labels", [])
    )
    return Content([case["cell"]], shapes, labels, [])


def read_back(path):
    layout = db.Layout()
    layout.read(str(path))

    cells = [cell.name for cell in layout.each_cell()]
    shapes = collections.Counter()
    labels = collections.Counter()
    problems = []
    if abs(layout.dbu - DBU) > 1e-12:
        problems.append(f"database unit {layout.dbu} um")

    for cell in layout.each_cell():
        for instance in cell.each_inst():
            problems.append(f"instance {instance} in {cell.name}")
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            for shape in cell.shapes(index).each():
                if shape.is_box():
                    box = shape.box
                    shapes[(info.layer, info.datatype, box.left, box.bottom, box.right, box.top)] += 1
                elif shape.is_text():
                    text = shape.text
                    labels[(info.layer, info.datatype, text.x, text.y, text.string)] += 1
                    if text.halign != db.HAlign.HAlignCenter or text.valign != db.VAlign.VAlignCenter:
                        problems.append(f"text {text.string!r} on {info} is not centred")
                    if text.trans.rot != 0 or text.trans.is_mirror():
                        problems.append(f"text {text.string!r} on {info} is rotated or mirrored")
                else:
                    problems.append(f"unexpected {shape} on {info}")

    return Content(cells, shapes, labels, problems)


def describe(kind, item, count):
    return f"{kind} {item[0]}/{item[1]} {item[2:]} x{count}"


def compare(expect, found):
    differences = list(found.problems)
    if found.cells != expect.cells:
        differences.append(f"cells {found.cells}, expected {expect.cells}")
    for kind, wanted, got in (
        ("shape", expect.shapes, found.shapes),
        ("label", expect.labels, found.labels),
    ):
        differences += [f"missing {describe(kind, item, count)}" for item, count in (wanted - got).items()]
        differences += [f"extra {describe(kind, item, count)}" for item, count in (got - wanted).items()]
    return differences


def run_driver(driver, case_path, gds_path):
    if gds_path.exists():
        gds_path.unlink()
    return subprocess.run(
        [str(driver), str(case_path), str(gds_path)], capture_output=True, text=True
    )


def refused(path):
    try:
        db.Layout().read(str(path))
    except Exception:
        return True
    return False


def units_bytes(path):
    data = path.read_bytes()
    position = 0
    while position + 4 <= len(data):
        length = int.from_bytes(data[position : position + 2], "big")
        kind = int.from_bytes(data[position + 2 : position + 4], "big")
        if kind == UNITS_RECORD:
            return data[position + 4 : position + length]
        if length < 4:
            break
        position += length
    return None


def check_case(driver, case_path, work):
    case = json.loads(case_path.read_text())
    gds_path = work / (case_path.stem + ".gds")
    result = run_driver(driver, case_path, gds_path)
    if result.returncode != 0:
        return None, [f"driver exited {result.returncode}: {result.stderr.strip()}"]
    expect = expected(case)
    found = read_back(gds_path)
    return (expect, found, gds_path), compare(expect, found)


def check_truncation(gds_path, work):
    data = gds_path.read_bytes()
    cuts = {"half": len(data) // 2 + 1, "no ENDLIB": len(data) - 4, "short ENDLIB": len(data) - 2}
    accepted = []
    for name, cut in cuts.items():
        path = work / f"truncated_{cut}.gds"
        path.write_bytes(data[:cut])
        if not refused(path):
            accepted.append(f"{name} ({cut} of {len(data)} bytes)")
    return [f"truncated stream was read: {cut}" for cut in accepted]


def check_wrong_expectation(expect, found):
    original = next(iter(sorted(expect.shapes)))
    moved = (*original[:2], original[2] + 1, original[3], original[4] + 1, original[5])
    shapes = expect.shapes.copy()
    shapes[original] -= 1
    shapes += collections.Counter()
    shapes[moved] += 1
    differences = compare(expect._replace(shapes=shapes), found)
    wanted = {
        f"missing {describe('shape', moved, 1)}",
        f"extra {describe('shape', original, 1)}",
    }
    if set(differences) != wanted:
        return [f"a shape moved by 1 nm gave {differences}, expected {sorted(wanted)}"]
    return []


def check_units(gds_path, work):
    reference = db.Layout()
    reference.dbu = DBU
    reference.create_cell("reference")
    reference_path = work / "reference_units.gds"
    reference.write(str(reference_path))
    ours, theirs = units_bytes(gds_path), units_bytes(reference_path)
    if ours is None or ours != theirs:
        return [f"UNITS {ours.hex() if ours else None}, klayout writes {theirs.hex() if theirs else None}"]
    return []


def check_malformed(driver, work):
    malformed = {
        "missing cell": {"shapes": []},
        "short box": {"cell": "bad", "shapes": [{"layer": 8, "datatype": 0, "box": [0, 0, 10]}]},
        "fractional coordinate": {
            "cell": "bad",
            "shapes": [{"layer": 8, "datatype": 0, "box": [0, 0, 10.5, 10]}],
        },
        "unknown key": {"cell": "bad", "lables": []},
        "empty box": {"cell": "bad", "shapes": [{"layer": 8, "datatype": 0, "box": [0, 0, 0, 10]}]},
        "negative layer": {"cell": "bad", "shapes": [{"layer": -8, "datatype": 0, "box": [0, 0, 10, 10]}]},
        "text without x": {"cell": "bad", "labels": [{"layer": 8, "datatype": 25, "y": 0, "text": "A"}]},
    }
    failures = []
    for index, (name, case) in enumerate(malformed.items()):
        case_path = work / f"malformed_{index}.json"
        case_path.write_text(json.dumps(case))
        gds_path = work / f"malformed_{index}.gds"
        result = run_driver(driver, case_path, gds_path)
        if result.returncode == 0 or not result.stderr.strip():
            failures.append(f"{name}: exit {result.returncode}, message {result.stderr.strip()!r}")
        elif gds_path.exists():
            failures.append(f"{name}: rejected but left {gds_path.name}")
    broken = work / "malformed_syntax.json"
    broken.write_text('{"cell": "bad", "shapes": [')
    result = run_driver(driver, broken, work / "malformed_syntax.gds")
    if result.returncode == 0 or not result.stderr.strip():
        failures.append(f"invalid JSON: exit {result.returncode}")
    return failures


def main():
    parser = argparse.ArgumentParser(description="write GDS cases with the driver and read them back with klayout")
    parser.add_argument("--driver", required=True, type=pathlib.Path)
    parser.add_argument("--cases", required=True, type=pathlib.Path)
    parser.add_argument("--work", required=True, type=pathlib.Path)
    args = parser.parse_args()

    args.work.mkdir(parents=True, exist_ok=True)
    args.driver = args.driver.resolve()
    cases = sorted(args.cases.glob("*.json"))
    if not cases or not args.driver.is_file():
        print(f"FAIL setup: no cases in {args.cases}" if not cases else f"FAIL setup: no driver {args.driver}")
        print("gds_readback: 0 passed, 1 failed")
        return 1

    passed = failed = 0

    def report(name, differences, detail=""):
        nonlocal passed, failed
        if differences:
            failed += 1
            print(f"FAIL {name}: " + "; ".join(differences))
        else:
            passed += 1
            print(f"PASS {name}" + (f": {detail}" if detail else ""))

    # cases
    written = []
    for case_path in cases:
        try:
            outcome, differences = check_case(args.driver, case_path, args.work)
        except Exception as error:
            outcome, differences = None, [f"{type(error).__name__}: {error}"]
        detail = ""
        if outcome:
            expect = outcome[0]
            written.append((outcome, not differences))
            detail = (
                f"cell {expect.cells[0]}, {sum(expect.shapes.values())} shapes, "
                f"{sum(expect.labels.values())} labels"
            )
        report(case_path.stem, differences, detail)

    # self checks
    if not written:
        report("self-checks", ["no case was written"])
    else:
        largest = max((outcome[2] for outcome, _ in written), key=lambda path: path.stat().st_size)
        report("truncated stream refused", check_truncation(largest, args.work), largest.name)
        clean = [outcome for outcome, matched in written if matched and outcome[0].shapes]
        if clean:
            expect, found, gds_path = clean[0]
            report("shape moved by 1 nm reported", check_wrong_expectation(expect, found), gds_path.name)
        else:
            report("shape moved by 1 nm reported", ["no matching case has a shape"])
        report("units match klayout", check_units(largest, args.work))
    report("malformed cases rejected", check_malformed(args.driver, args.work))

    print(f"gds_readback: {passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
