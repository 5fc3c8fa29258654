import argparse
import json
import pathlib
import re
import sys
import tomllib


class AreaError(Exception):
    pass


def macro_size(lef_text, cell):
    """width and height of one macro's SIZE, in um"""
    blocks = re.findall(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", lef_text, re.M | re.S)
    if len(blocks) != 1:
        raise AreaError(f"{len(blocks)} macros {cell}, expected 1")
    sizes = re.findall(r"^\s*SIZE\s+(.*?)\s*;\s*$", blocks[0], re.M)
    if len(sizes) != 1:
        raise AreaError(f"{cell}: {len(sizes)} SIZE lines, expected 1")
    found = re.fullmatch(r"(\d+(?:\.\d+)?) BY (\d+(?:\.\d+)?)", sizes[0])
    if not found:
        raise AreaError(f"{cell}: cannot read SIZE '{sizes[0]}'")
    return float(found.group(1)), float(found.group(2))


def area_rows(limits_text, cell):
    """(name, max, stretch) of every row whose figure is the cell's area"""
    rows = [(row["name"], float(row["max"]), bool(row.get("stretch", False)))
            for row in tomllib.loads(limits_text).get("spec", [])
            if row.get("figure") == f"{cell}.area_um2" and "max" in row]
    if not rows:
        raise AreaError(f"no row on {cell}.area_um2")
    return rows


def judge(lef_text, limits_text, cell):
    """the placement area and, for each row, whether it is met"""
    width, height = macro_size(lef_text, cell)
    area = width * height
    return area, [(name, limit, stretch, area <= limit) for name, limit, stretch in area_rows(limits_text, cell)]


def cases(folder):
    failures = 0
    for case in json.loads((folder / "cases.json").read_text()):
        lef = case["lef"].replace("\\n", "\n")
        limits = (folder / case["limits"]).read_text() if case.get("limits") else ""
        try:
            area, rows = judge(lef, limits, case["cell"])
            got = {name: met for name, _, _, met in rows}
            problem = None if case.get("met") == got else f"gave {got} at {area:.4f} um2"
        except (AreaError, tomllib.TOMLDecodeError) as error:
            problem = None if case.get("fails", "") and case["fails"] in str(error) else f"failed with '{error}'"
        print(("PASS" if problem is None else "FAIL") + f" case {case['name']}" + (f": {problem}" if problem else ""))
        failures += problem is not None
    return failures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--root", required=True)
    parser.add_argument("--cell", default="zarth_rdff_1")
    args = parser.parse_args()
    root = pathlib.Path(args.root)
    failures = cases(root / "tests/cases/area")

    try:
        area, rows = judge((root / "lef/zarth.lef").read_text(), (root / "signoff/zarth.limits.toml").read_text(),
                           args.cell)
    except (AreaError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"FAIL {args.cell}: {error}")
        return 1
    for name, limit, stretch, met in rows:
        # a stretch row gates nothing, as in the sign-off
        status = "PASS" if met else ("MISS" if stretch else "FAIL")
        print(f"{status} {name}: {args.cell} is {area:.4f} um2 by its LEF size, at most {limit:g} um2")
        failures += status == "FAIL"
    print(f"cell_area: {failures} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
