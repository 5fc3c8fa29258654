import argparse
import json
import pathlib
import shutil
import subprocess
import sys

CORNERS = ("tt_1p20V_25C", "ss_1p08V_125C")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--zarthchar", required=True)
    parser.add_argument("--root", required=True)
    parser.add_argument("--work", required=True)
    parser.add_argument("--extracted", required=True, help="build/extracted of make library")
    args = parser.parse_args()

    root = pathlib.Path(args.root)
    cases_dir = root / "tests/cases/char"
    work = pathlib.Path(args.work)
    cases = json.loads((cases_dir / "cases.json").read_text())
    folders = {"built": pathlib.Path(args.extracted), "stuck": work / "stuck", "empty": work / "empty"}
    for cell in ("zarth_inv_1", "zarth_tap", "zarth_fill_1"):
        if not (folders["built"] / f"{cell}.spice").is_file():
            print(f"FAIL {folders['built']}/{cell}.spice is missing; run make library first")
            return 1
    shutil.rmtree(work / "stuck", ignore_errors=True)
    folders["stuck"].mkdir(parents=True)
    folders["empty"].mkdir(parents=True, exist_ok=True)
    # inverter without its nmos
    netlist = (folders["built"] / "zarth_inv_1.spice").read_text().splitlines()
    kept = [line for line in netlist if "sg13_lv_nmos" not in line]
    if len(kept) != len(netlist) - 1:
        print("FAIL the extracted zarth_inv_1 does not hold exactly one sg13_lv_nmos")
        return 1
    (folders["stuck"] / "zarth_inv_1.spice").write_text("\n".join(kept) + "\n")
    failures = 0

    for name, case in sorted(cases.items()):
        out = work / name
        shutil.rmtree(out, ignore_errors=True)
        (out / "lib").mkdir(parents=True)
        for corner in CORNERS:
            (out / "lib" / f"zarth_{corner}.lib").write_text("stale\n")

        command = [args.zarthchar, "--corners", str(cases_dir / case.get("corners", "corners_small.json")),
                   "--cells", str(cases_dir / case["cells"]), "--lef", str(root / "lef/zarth.lef"),
                   "--no-extract", "--extracted", str(folders[case["extracted"]]), "--out", str(out),
                   "--jobs", "2"]
        if "ngspice" in case:
            command += ["--ngspice", str(cases_dir / case["ngspice"])]
        run = subprocess.run(command, capture_output=True, text=True)
        (work / f"{name}.log").write_text(run.stdout + run.stderr)

        problems = []
        if run.returncode != case["exit"]:
            problems.append(f"exit {run.returncode}, expected {case['exit']}: {run.stderr.strip()[-300:]}")
        for part in case.get("says", []):
            if part not in run.stderr:
                problems.append(f"message lacks '{part}'")
        left = sorted(path.name for path in (out / "lib").iterdir())
        if case["exit"] == 0:
            for corner in CORNERS:
                lib = out / "lib" / f"zarth_{corner}.lib"
                text = lib.read_text() if lib.exists() else ""
                for cell in ("zarth_inv_1", "zarth_tap", "zarth_fill_1"):
                    if f"cell ({cell})" not in text:
                        problems.append(f"{lib.name} lacks {cell}")
                if 'index_1 ("0.0186, 0.3294")' not in text or 'index_2 ("0.001, 0.0648")' not in text:
                    problems.append(f"{lib.name} lacks the 2 by 2 grid")
            if any(item.endswith(".part") for item in left):
                problems.append(f"left behind: {left}")
        elif left:
            problems.append(f"left behind: {left}")

        print(("FAIL " if problems else "PASS ") + name + ("" if not problems else ": " + "; ".join(problems)))
        failures += bool(problems)

    print(f"zarthchar_cli: {failures} of {len(cases)} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
