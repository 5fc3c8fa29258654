import argparse
import csv
import json
import os
import pathlib
import re
import subprocess
import sys

DECK = """* switching threshold of {cell} by a dc sweep, {corner}
.lib {models}/cornerMOSlv.lib mos_{process}
.temp {temp}
.include {netlist}
vdd vdd 0 {vdd}
vss vss 0 0
vin a 0 0
xdut a y vdd vss {cell}
.control
dc vin 0 {vdd} 0.1m
meas dc vm when v(y)=v(a)
echo "zc vm $&vm"
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--root", required=True)
    parser.add_argument("--build", required=True)
    parser.add_argument("--work", required=True)
    parser.add_argument("--tolerance-mv", type=float, default=1.0)
    args = parser.parse_args()
    root = pathlib.Path(args.root)
    build = pathlib.Path(args.build)
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice"

    corners = {entry["name"]: entry for entry in json.loads((root / "char/corners.json").read_text())["corners"]}
    with open(build / "char/thresholds.csv") as table:
        rows = [row for row in csv.DictReader(table) if row["cell"] == "zarth_inv_1"]
    if sorted(row["corner"] for row in rows) != sorted(corners):
        print(f"FAIL thresholds.csv holds {[row['corner'] for row in rows]}, not one row for each corner")
        return 1

    failures = 0
    for row in rows:
        corner = corners[row["corner"]]
        folder = pathlib.Path(args.work) / row["corner"]
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(
            "set num_threads=1\n" + "".join(f"osdi '{kit}/osdi/{name}'\n" for name in ("psp103.osdi", "psp103_nqs.osdi")))
        (folder / "run.sp").write_text(DECK.format(
            cell="zarth_inv_1", corner=row["corner"], models=kit / "models", process=corner["process"],
            temp=corner["temp"], vdd=corner["vdd"], netlist=build.resolve() / "extracted/zarth_inv_1.spice"))
        run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
        found = re.findall(r"^zc vm (\S+)$", run.stdout, re.M)
        if run.returncode != 0 or re.search(r"^Error", run.stdout + run.stderr, re.M) or len(found) != 1:
            print(f"FAIL {row['corner']}: the sweep gave no threshold (see {folder}/run.sp)")
            failures += 1
            continue
        swept = float(found[0])
        searched = float(row["threshold_v"])
        good = abs(swept - searched) * 1000 <= args.tolerance_mv
        print(f"{'PASS' if good else 'FAIL'} {row['corner']}: bisection {searched:.4f} V, sweep {swept:.4f} V")
        failures += not good
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
