import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

DECK = "benches/dynamic/dynamic_rdff_1.sp"
CORNER = ("ss", 125, 1.08)
BAND = 0.10
OPEN_NS = 0.6
AGREEMENT = 0.02
# the last bracket of the deck, in decades of the time
STEP = 8 / 2 ** 14
SHORT_STEPS = "foreach step 0 1 2 3 4 5\n"
LEAK_OHMS = "1g"


class BenchError(Exception):
    pass


def kit_files(work):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    kit = pathlib.Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice"
    init = "set num_threads=1\n" + "".join(f"osdi '{kit / 'osdi' / name}'\n" for name in ("psp103.osdi", "psp103_nqs.osdi"))
    process, temperature, vdd = CORNER
    header = f".lib {kit / 'models/cornerMOSlv.lib'} mos_{process}\n.temp {temperature}\n.param vdd={vdd}\n"
    return init, header


def run(work, name, text):
    """The deck as the sign-off runs it: its title, then the models and the cell, then the rest."""
    folder = work / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    init, header = kit_files(work)
    (folder / ".spiceinit").write_text(init)
    (folder / "deck.sp").write_text(text.replace("HEADER\n", header, 1))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "OMP_NUM_THREADS": "1"})
    log = done.stdout + done.stderr
    (folder / "deck.log").write_text(log)
    return log


def bench_text(root, netlist, deck=None):
    lines = (deck or (root / DECK).read_text()).split("\n", 1)
    return f"{lines[0]}\nHEADER\n.include {netlist}\n{lines[1]}"


def figures(log):
    errors = re.findall(r"^Error.*$", log, re.M)
    keeps = {int(bit): float(value) for bit, value in re.findall(r"^storing (\d) keeps q for (\S+) ns$", log, re.M)}
    found = re.findall(r"^clk_high_max_ns = (\S+)$", log, re.M)
    return errors, keeps, float(found[0]) if len(found) == 1 else None


def direct_time(root, work, netlist, bit, guess):
    """When Q leaves its band in one clock-high phase that does not end, from one transient with a fine step."""
    vdd = CORNER[2]
    text = (root / DECK).read_text()
    circuit = text[:text.index(".control")].replace(".param thigh_log=0", ".param thigh_log=12")
    level = vdd * (1 - BAND) if bit else vdd * BAND
    stop = 1.5 * guess * 1e-9
    control = "\n".join([".control", f"tran 1p {stop:g} 0 {stop / 5000:g}",
                         f"meas tran t_leave when v(q{bit})={level:g} {'fall' if bit else 'rise'}=1 from={OPEN_NS + 0.1:g}n",
                         'echo "zc t_leave $&t_leave"', ".endc", ".end", ""])
    log = run(work, f"direct{bit}", bench_text(root, netlist, circuit + control))
    found = re.search(r"^zc t_leave (\S+)$", log, re.M)
    if not found or "failed!" in log:
        raise BenchError(f"the single transient storing {bit} gave no time, see {work / f'direct{bit}'}")
    return float(found.group(1)) * 1e9 - OPEN_NS


def leaky(text, instance):
    """The deck with a resistor from node b of one instance to ground, which shortens the time of its bit alone."""
    line = f"x{instance} d{instance} clk "
    if line not in text:
        raise BenchError(f"{DECK}: no instance x{instance}")
    return text.replace(".option reltol", f"rleak x{instance}.b 0 {LEAK_OHMS}\n.option reltol", 1)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--root", required=True)
    parser.add_argument("--netlist", required=True, help="the extracted zarth_rdff_1")
    parser.add_argument("--work", required=True)
    args = parser.parse_args()
    root = pathlib.Path(args.root).resolve()
    work = pathlib.Path(args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    netlist = pathlib.Path(args.netlist).resolve()
    failures = 0

    try:
        if not netlist.is_file():
            raise BenchError(f"no extracted netlist at {netlist}")

        # the deck at ss against a single transient of each bit
        errors, keeps, figure = figures(run(work, "bench", bench_text(root, netlist)))
        if errors or sorted(keeps) != [0, 1] or figure is None:
            raise BenchError(f"the deck at ss gave {errors or 'no figure'}, see {work / 'bench'}")
        print(f"deck at ss: storing 0 {keeps[0]:.6g} ns, storing 1 {keeps[1]:.6g} ns, clk_high_max_ns {figure:.6g}")
        for bit in (0, 1):
            direct = direct_time(root, work, netlist, bit, keeps[bit])
            ratio = keeps[bit] / direct
            ok = abs(ratio - 1) < AGREEMENT
            print(("PASS " if ok else "FAIL ") + f"storing {bit}: deck {keeps[bit]:.6g} ns, single transient "
                  f"{direct:.6g} ns, ratio {ratio:.4f}, within {AGREEMENT:.0%} asked")
            failures += not ok

        # the figure is the shorter bit, whichever it is
        short = bench_text(root, netlist).replace(
            "foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15\n", SHORT_STEPS)
        if short == bench_text(root, netlist):
            raise BenchError(f"{DECK}: no step list to shorten")
        # a stored 0 keeps b high, so a resistor to ground on its instance makes bit 0 the shorter
        for name, text, shorter in (("as_drawn", short, 1), ("bit0_leaks", leaky(short, 0), 0)):
            errors, found, figure = figures(run(work, name, text))
            ok = (not errors and sorted(found) == [0, 1] and found[shorter] < found[1 - shorter]
                  and figure == found[shorter])
            print(("PASS " if ok else "FAIL ") + f"{name}: storing 0 {found.get(0)} ns, storing 1 {found.get(1)} ns, "
                  f"clk_high_max_ns {figure}, expected the time of bit {shorter}")
            failures += not ok

        # an upper end just short of the longer bit's time is refused, just past it is not
        limit = math.log10(max(keeps.values()))
        for name, high, refused in (("short_end", limit - 2 * STEP, True), ("past_end", limit + 2 * STEP, False)):
            text = short.replace("set high = 8\n", f"set high = {high:.6f}\n")
            errors, found, figure = figures(run(work, name, text))
            said = any("not bracketed" in line for line in errors)
            ok = (said and figure is None) if refused else (not errors and figure is not None)
            print(("PASS " if ok else "FAIL ") + f"upper end {high:.6f} ({name}): {errors or figure}")
            failures += not ok

        # a missing cell voids the run
        errors, found, figure = figures(run(work, "missing_netlist", bench_text(root, work / "absent.spice")))
        ok = bool(errors) and figure is None
        print(("PASS " if ok else "FAIL ") + f"a missing netlist gives {errors[:1] or figure}")
        failures += not ok
    except (BenchError, OSError, ValueError) as error:
        print(f"FAIL {error}")
        failures += 1

    print(f"dynamic_bench: {failures} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
