import argparse
import json
import pathlib
import shutil
import subprocess
import sys


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--zarthgen", required=True)
    parser.add_argument("--root", required=True)
    parser.add_argument("--work", required=True)
    args = parser.parse_args()

    root = pathlib.Path(args.root)
    work = pathlib.Path(args.work)
    cases = json.loads((root / "tests/cases/stick/cases.json").read_text())
    good = root / "cells/zarth_inv_1.stick"
    failures = 0

    for name, expected in sorted(cases.items()):
        stick = root / "tests/cases/stick" / name
        cell = stick.stem
        out = work / cell
        shutil.rmtree(out, ignore_errors=True)
        (out / "gds").mkdir(parents=True)
        stale = out / "gds" / f"{cell}.gds"
        stale.write_bytes(b"stale")

        run = subprocess.run(
            [args.zarthgen, "--template", str(root / "tech/template.json"), "--out", str(out), str(good), str(stick)],
            capture_output=True, text=True)
        where = f"{stick}:{expected['line']}: {expected['item']}: "
        problems = []
        if run.returncode == 0:
            problems.append("zarthgen exited 0")
        if where not in run.stderr or expected["says"] not in run.stderr:
            problems.append(f"message lacks '{where}...{expected['says']}': {run.stderr.strip()}")
        if stale.exists():
            problems.append(f"{stale.name} is still there")
        if not (out / "gds/zarth_inv_1.gds").exists():
            problems.append("the good cell was not written")
        lef = (out / "lef/zarth.lef").read_text() if (out / "lef/zarth.lef").exists() else ""
        if "MACRO zarth_inv_1\n" not in lef:
            problems.append("the library LEF lacks the good cell")
        if f"MACRO {cell}\n" in lef:
            problems.append("the library LEF holds the refused cell")
        print(("FAIL " if problems else "PASS ") + name + ("" if not problems else ": " + "; ".join(problems)))
        failures += bool(problems)

    out = work / "library"
    shutil.rmtree(out, ignore_errors=True)
    sticks = sorted(str(path) for path in (root / "cells").glob("*.stick"))
    run = subprocess.run([args.zarthgen, "--template", str(root / "tech/template.json"), "--out", str(out), *sticks],
                         capture_output=True, text=True)
    site = (out / "lef/zarth_site.lef").read_text() if run.returncode == 0 else ""
    ok = run.returncode == 0 and "SITE zarth_core" in site and "SIZE 0.48 BY 6.3 ;" in site and "SYMMETRY Y ;" in site
    print(("PASS" if ok else "FAIL") + " library and site" + ("" if ok else ": " + run.stderr.strip()))
    failures += not ok

    print(f"zarthgen_cli: {failures} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
