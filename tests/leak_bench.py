import argparse
import pathlib
import re
import subprocess
import sys
import tomllib

STAND_IN = """
.subckt {cell} VDD VSS
rleak VDD VSS {ohms}
.ends {cell}
"""


def run_bench(deck, cell, ohms, folder, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    text = deck.read_text().replace("{vdd}", str(vdd))
    if ohms is not None:
        text = text.replace(".control", STAND_IN.format(cell=cell, ohms=ohms) + ".control", 1)
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "run.log").write_text(log)
    if run.returncode != 0 or re.search(r"^Error", log, re.M):
        return None
    found = re.findall(r"^leak_na = (\S+)$", log, re.M)
    return float(found[-1]) if len(found) == 1 else None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--root", required=True)
    parser.add_argument("--work", required=True)
    args = parser.parse_args()
    root = pathlib.Path(args.root)
    work = pathlib.Path(args.work)

    config = tomllib.loads((root / "signoff/zarth.toml").read_text())
    benches = {bench["name"]: root / bench["deck"] for bench in config["bench"] if "deck" in bench}
    rows = {row["figure"]: row["max"] for row in config["spec"]}
    vdd = 1.2
    failures = 0

    for cell, bench in (("zarth_tap", "leak_tap"), ("zarth_fill_1", "leak_fill_1")):
        limit_na = rows[f"{bench}.leak_na"]
        deck = benches[bench]
        limit_ohms = vdd / (limit_na * 1e-9)

        # a resistor just inside and just past the row's limit, and no stand-in at all
        cases = [
            ("inside", limit_ohms * 1.05, lambda value: value is not None and 0 < value <= limit_na),
            ("past", limit_ohms * 0.95, lambda value: value is not None and value > limit_na),
            ("sense", 1e6, lambda value: value is not None and abs(value - 1200) < 1e-6 * 1200),
            ("missing_cell", None, lambda value: value is None),
        ]
        for name, ohms, expected in cases:
            value = run_bench(deck, cell, ohms, work / bench / name, vdd)
            good = expected(value)
            print(f"{'PASS' if good else 'FAIL'} {bench} {name}: leak_na = {value} (limit {limit_na})")
            failures += not good

    print(f"leak_bench: {failures} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
