import argparse
import csv
import json
import pathlib
import shutil
import subprocess
import sys

OFF_CEILING_PW = 1e4
SWITCH = "zarth_hdrsw_x4"
FLOP = "zarth_rdff_1"
FLOP_LINES = ("ff (IQ, IQN) {", 'clocked_on : "!CLK";', 'next_state : "D";', "clock : true;",
              "timing_type : falling_edge;", "timing_type : setup_falling;", "timing_type : hold_falling;",
              "timing_type : min_pulse_width;", "pg_type : backup_power;", "pg_type : backup_ground;",
              "related_power_pin : TVDD;", "lu_table_template (constraint_2x2) {", "lu_table_template (pulse_2) {")
FLOP_SPECIFY = ("(negedge CLK => (Q +: D)) = (", "$setuphold(negedge CLK, posedge D, ", "$setuphold(negedge CLK, negedge D, ")
# two kinds, two bits and a 2 by 2 table for setup and hold, two widths and two bits for the pulses,
# each in every state of the balloon that the cell list names
FLOP_SEARCHES = 2 * 2 * 4 + 2 * 2 * 2
SWITCH_LINES = ("switch_cell_type : coarse_grain;", "switch_pin : true;", 'pg_function : "TVDD";',
                'switch_function : "SLEEP";', "pg_type : internal_power;", "related_power_pin : TVDD;")


def switch_problems(root, lib, work):
    """The switch as the project's Liberty reader and specify.py see it."""
    sys.path.insert(0, str(root / "char"))
    import libreader as liberty

    text = lib.read_text()
    problems = [f"{lib.name} lacks '{line}'" for line in SWITCH_LINES if line not in text]
    try:
        cell = liberty.read_liberty(lib)[SWITCH]
    except (liberty.LibertyError, KeyError) as error:
        return problems + [f"libreader.py on {lib.name}: {error!r}"]
    sleep = cell["pins"].get("SLEEP")
    if list(cell["pins"]) != ["SLEEP"] or not sleep or sleep["timing"] or not (sleep["capacitance"] or 0) > 0:
        problems.append(f"libreader.py reads the pins of {SWITCH} as {cell['pins']}")
    whens = sorted(leak["when"] for leak in cell["leakage_power"])
    if whens != ["!SLEEP", "SLEEP"] or not all(leak["value"] > 0 for leak in cell["leakage_power"]):
        problems.append(f"libreader.py reads the leakage of {SWITCH} as {cell['leakage_power']}")

    model = root / "tests/cases/char" / f"{SWITCH}.v"
    out = work / "verilog"
    run = subprocess.run([sys.executable, str(root / "char/specify.py"), "--lib", str(lib), "--out", str(out),
                          str(model)], capture_output=True, text=True)
    made = out / model.name
    if run.returncode != 0 or not made.exists():
        problems.append(f"specify.py exited {run.returncode}: {run.stderr.strip()}")
    elif "specify" in made.read_text().split("\n", 1)[1]:
        problems.append(f"specify.py wrote a specify block into {made.name}")
    return problems


def flop_problems(root, out, corners, states):
    """The flip-flop's Liberty lines, its searches in the balloon states named, and the specify block written
    from its Liberty."""
    problems = []
    for corner in corners:
        text = (out / "lib" / f"zarth_{corner}.lib").read_text()
        problems += [f"zarth_{corner}.lib lacks '{line}'" for line in FLOP_LINES if line not in text]
    searches = out / "char/constraints.csv"
    rows = list(csv.DictReader(searches.open())) if searches.exists() else []
    inside = [float(row["low_ns"]) <= float(row["result_ns"]) <= float(row["high_ns"]) for row in rows]
    expected = FLOP_SEARCHES * len(states) * len(corners)
    if len(rows) != expected or not all(inside):
        problems.append(f"constraints.csv holds {len(rows)} searches, {inside.count(False)} of them outside their "
                        f"bracket, where {expected} inside were expected")
    found = sorted({int(row["retained"]) for row in rows})
    if found != sorted(states):
        problems.append(f"constraints.csv holds searches in the balloon states {found}, where the cell list names "
                        f"{sorted(states)}")
    model = root / "verilog" / f"{FLOP}.v"
    lib = out / "lib" / f"zarth_{corners[0]}.lib"
    run = subprocess.run([sys.executable, str(root / "char/specify.py"), "--lib", str(lib), "--out", str(out / "verilog"),
                          str(model)], capture_output=True, text=True)
    made = out / "verilog" / model.name
    if run.returncode != 0 or not made.exists():
        problems.append(f"specify.py exited {run.returncode}: {run.stderr.strip()}")
    else:
        problems += [f"{made.name} lacks '{line}'" for line in FLOP_SPECIFY if line not in made.read_text()]
    return problems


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
    for cell in ("zarth_inv_1", "zarth_tap", "zarth_fill_1", SWITCH, FLOP):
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
        for corner in ("tt_1p20V_25C", "ss_1p08V_125C"):
            (out / "lib" / f"zarth_{corner}.lib").write_text("stale\n")

        command = [args.zarthchar, "--corners", str(cases_dir / case.get("corners", "corners_small.json")),
                   "--cells", str(cases_dir / case["cells"]),
                   "--lef", str(cases_dir / case["lef"] if "lef" in case else root / "lef/zarth.lef"),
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
        corners = [entry["name"] for entry in json.loads(
            (cases_dir / case.get("corners", "corners_small.json")).read_text())["corners"]] if case["exit"] == 0 else []
        if case["exit"] == 0:
            cells = [cell["name"] for cell in json.loads((cases_dir / case["cells"]).read_text())["cells"]]
            for corner in corners:
                lib = out / "lib" / f"zarth_{corner}.lib"
                text = lib.read_text() if lib.exists() else ""
                for cell in cells:
                    if f"cell ({cell})" not in text:
                        problems.append(f"{lib.name} lacks {cell}")
                if 'index_1 ("0.0186, 0.3294")' not in text or 'index_2 ("0.001, 0.0648")' not in text:
                    problems.append(f"{lib.name} lacks the 2 by 2 grid")
                if SWITCH in cells and lib.exists():
                    problems += switch_problems(root, lib, out / corner)
            if FLOP in cells and not problems:
                flop = next(cell for cell in json.loads((cases_dir / case["cells"]).read_text())["cells"]
                            if cell["name"] == FLOP)
                problems += flop_problems(root, out, corners, flop["retained_states"])
            if SWITCH in cells:
                summary = out / "char/switches.csv"
                rows = list(csv.DictReader(summary.open())) if summary.exists() else []
                if sorted(row["corner"] for row in rows) != sorted(corners):
                    problems.append(f"switches.csv rows {rows}")
                # an off state read with SLEEP low would carry the on-current into the grounded rail, milliamperes
                for row in rows:
                    if not 0 < float(row["off_leakage_pw"]) < OFF_CEILING_PW or not float(row["on_leakage_pw"]) > 0:
                        problems.append(f"{row['corner']}: off leakage {row['off_leakage_pw']} pW and on leakage "
                                        f"{row['on_leakage_pw']} pW, where 0 < off < {OFF_CEILING_PW} pW and on > 0")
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
