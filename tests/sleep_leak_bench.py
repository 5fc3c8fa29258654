import argparse
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

CASES = "tests/cases/sleep_leak"
BENCH = "benches/sleep_leak/sleep_leak.py"
CORNERS = {"tt_1p20V_25C": ("tt", 1.20, 25), "ss_1p08V_125C": ("ss", 1.08, 125)}
POINT = "ss_1p08V_125C"
SPLIT_AGREEMENT = 0.01
# the hand figure holds every net at its logic level, while in the cell the floating core nets
# A and R rise by about a fifth of the supply at ss; a factor of 2 either way falls outside
HAND_WINDOW = (0.75, 1.33)

# set by main from --root
sleep_leak = None


class TestError(Exception):
    pass


# bench runs

def header(folder, corner, kit="ihp-sg13g2"):
    process, vdd, temperature = CORNERS[corner]
    if not os.environ.get("PDK_ROOT"):
        raise TestError("PDK_ROOT is not set")
    models = pathlib.Path(os.environ["PDK_ROOT"]) / kit / "libs.tech/ngspice/models"
    path = folder / "header.spice"
    path.write_text(f"* {corner}\n.lib {models / 'cornerMOSlv.lib'} mos_{process}\n.temp {temperature}\n.param vdd={vdd}\n")
    return path


def bench(root, folder, netlist, corner, edits=None, unset=(), kit="ihp-sg13g2", fake=None):
    """Runs the bench as the sign-off runs a command; returns its exit code, output and figures."""
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    process, vdd, temperature = CORNERS[corner]
    environment = dict(os.environ, SIGNOFF_CORNER=corner, SIGNOFF_PROCESS=process, SIGNOFF_VDD=str(vdd),
                       SIGNOFF_TEMP=str(temperature), SIGNOFF_SEED="1", SIGNOFF_DIR=str(folder.resolve()),
                       SIGNOFF_HEADER=str(header(folder, corner, kit).resolve()), SIGNOFF_NETLIST=str(netlist))
    if edits is not None:
        stand_in, real = fake
        environment.update(PATH=f"{stand_in}:{environment['PATH']}", SLEEP_LEAK_NGSPICE=real,
                           SLEEP_LEAK_EDITS=json.dumps(edits))
    for name in unset:
        environment.pop(name, None)
    done = subprocess.run([sys.executable, str(root / BENCH)], cwd=root, capture_output=True, text=True,
                          env=environment)
    (folder / "bench.log").write_text(done.stdout + done.stderr)
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M):
        if name in figures:
            raise TestError(f"{folder}: {name} printed twice")
        figures[name] = float(value)
    return done.returncode, done.stdout + done.stderr, figures


def fake_ngspice(work, root):
    real = shutil.which("ngspice")
    if not real:
        raise TestError("no ngspice on the PATH")
    folder = work / "fake"
    folder.mkdir(parents=True, exist_ok=True)
    launcher = folder / "ngspice"
    launcher.write_text(f'#!/bin/sh\nexec "{sys.executable}" "{root / CASES / "ngspice_edit.py"}" "$@"\n')
    launcher.chmod(0o755)
    return folder, real


# hand figure

def kit_devices(netlist):
    """(name, [drain, gate, source, body], model and parameters) of every kit transistor of the cell"""
    lines, inside = [], False
    for line in pathlib.Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1].lower() == "zarth_rdff_1":
            inside = True
        elif words[0].lower() == ".ends" and inside:
            break
        elif inside and words[0][0].lower() == "x":
            if not re.fullmatch(r"sg13_lv_[np]mos", words[5].lower()):
                raise TestError(f"{netlist}: {words[0]} is not a kit transistor")
            lines.append((words[0].lower(), [word.lower() for word in words[1:5]], " ".join(words[5:])))
    if not lines:
        raise TestError(f"{netlist}: no transistor of zarth_rdff_1")
    return lines


def levels(devices, bit):
    """logic level of each net in sleep; nets that only an off device reaches stay None"""
    # the clock inverter is on the gated rails, so CLKB falls with VDD
    known = {"tvdd": 1, "tvss": 0, "vss": 0, "vdd": 0, "d": 0, "clk": 0, "save": 0, "restore": 0,
             "a": 0, "x": 0, "b": 0, "r": 0, "q": 0, "clkb": 0, "saveb": 1, "restoreb": 1, "bl": bit, "blb": 1 - bit}
    level = {net: known.get(re.sub(r"__\d+$", "", net)) for _, nets, _ in devices for net in nets}
    changed = True
    while changed:
        changed = False
        for _, (drain, gate, source, _), model in devices:
            on = level[gate] == (1 if model.lower().startswith("sg13_lv_nmos") else 0)
            for near, far in ((drain, source), (source, drain)):
                if on and level[near] is None and level[far] is not None:
                    level[near] = level[far]
                    changed = True
    return level


def hand_figure(folder, netlist, corner, bit):
    """Every transistor alone between ideal sources at the logic levels of sleep, the two halves of a
    stack that no on device reaches sharing their middle net; the current drawn from the high source."""
    vdd = CORNERS[corner][1]
    folder.mkdir(parents=True, exist_ok=True)
    devices = kit_devices(netlist)
    level = levels(devices, bit)
    lines = [f"zarth_rdff_1 hand figure of the sleep current, stored {bit}, {corner}",
             f".include {header(folder, corner)}", f"vhigh high 0 {vdd}"]
    for name, nets, model in devices:
        ends = ["high" if level[net] == 1 else "0" if level[net] == 0 else f"float_{net}" for net in nets]
        lines.append(f"{name} {' '.join(ends)} {model}")
    lines += [".control", "op", "print i(vhigh)", ".endc", ".end"]
    (folder / "hand.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text(sleep_leak.rdff.spiceinit(sleep_leak.ROOT))
    done = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = done.stdout + done.stderr
    (folder / "hand.log").write_text(log)
    found = re.findall(r"^i\(vhigh\) = (\S+)$", log, re.M)
    if done.returncode != 0 or re.search(r"^\s*Error", log, re.M) or len(found) != 1:
        raise TestError(f"the hand figure gave no current, see {folder / 'hand.log'}")
    return -float(found[0])


# checks

def measurement(root, work, netlist, label):
    """bit currents of the bench against their own split and against the hand figure"""
    results = []
    folder = work / f"point_{label}"
    code, output, figures = bench(root, folder, netlist, POINT)
    if code != 0:
        return [(False, f"{label} at {POINT}: the bench failed: {output.strip().splitlines()[-1:]}")], None
    for bit in sleep_leak.BITS:
        total = figures[f"bit{bit}_current_na"]
        parts = sum(figures[f"bit{bit}_{group}_{kind}_na"] for group in sleep_leak.GROUPS for kind in sleep_leak.KINDS)
        ratio = parts / total
        results.append((abs(ratio - 1) <= SPLIT_AGREEMENT,
                        f"{label} at {POINT} stored {bit}: {total:.6f} nA from TVDD, {parts:.6f} nA in its "
                        f"{len(sleep_leak.GROUPS) * len(sleep_leak.KINDS)} parts, ratio {ratio:.6f}, "
                        f"within {SPLIT_AGREEMENT:.0%} asked"))
        hand = hand_figure(folder / f"hand{bit}", netlist, POINT, bit) * 1e9
        ratio = total / hand
        results.append((HAND_WINDOW[0] <= ratio <= HAND_WINDOW[1],
                        f"{label} at {POINT} stored {bit}: {total:.6f} nA against {hand:.6f} nA by hand, "
                        f"ratio {ratio:.4f}, {HAND_WINDOW[0]} to {HAND_WINDOW[1]} asked"))
    worst = max(sleep_leak.BITS, key=lambda bit: figures[f"bit{bit}_current_na"])
    results.append((figures.get("bit_current_na") == figures[f"bit{worst}_current_na"],
                    f"{label} at {POINT}: bit_current_na {figures.get('bit_current_na')} nA is that of "
                    f"stored {worst}"))
    return results, figures


def edits_of(case, natural, netlist):
    vdd = CORNERS[POINT][1]
    edits = list(case.get("edits", []))
    if "rail" in case:
        rail = case["rail"]
        edge = sleep_leak.rdff.RAIL_WINDOW + rail["beyond"]
        volts = (1 - edge) * vdd if rail["level"] else edge * vdd
        edits.append({"set": rail["name"], "value": f"{volts:.9e}"})
    if "split" in case:
        split = case["split"]
        bit = split["bit"]
        ratio = natural[f"bit{bit}_split_na"] / natural[f"bit{bit}_current_na"]
        target = 1 + split["side"] * (sleep_leak.SPLIT_WINDOW + split["beyond"])
        edits.append({"scale": rf"^i\(vtvdd{bit}\)$", "factor": ratio / target})
    if "device" in case:
        device = case["device"]
        name, _, model = kit_devices(netlist)[0]
        model = model.split()[0].lower()
        text = device["value"]
        if text == "opposite":
            text = "1.000000e+00" if model.endswith("pmos") else "-1.000000e+00"
        edits.append({"set": f"@n.xbit{device['bit']}.{name}.n{model}[{device['quantity']}]", "value": text})
    return edits


def case_run(root, work, fake, netlist, case, natural):
    folder = work / "cases" / case["name"]
    cases = root / CASES
    if "netlist" in case:
        netlist = cases / case["netlist"]
    if "add" in case:
        folder.mkdir(parents=True, exist_ok=True)
        text = netlist.read_text()
        end = re.search(r"^\.ends\b.*$", text, re.M | re.I)
        if not end:
            raise TestError(f"{netlist}: no .ends")
        netlist = folder.parent / f"{case['name']}.spice"
        netlist.write_text(text[:end.start()] + "\n".join(case["add"]) + "\n" + text[end.start():])
    edits = edits_of(case, natural, netlist)
    code, output, figures = bench(root, folder, netlist, POINT, edits=edits, unset=case.get("unset", ()),
                                  kit=case.get("kit", "ihp-sg13g2"), fake=fake)
    last = (output.strip().splitlines() or ["no output"])[-1]
    if case["expect"] == "fail":
        good = code != 0 and case["says"] in output and "bit_current_na" not in figures
        return good, f"{case['name']}: exit {code}, '{last}', expected a failure saying '{case['says']}'"
    good = code == 0 and "bit_current_na" in figures
    text = f"{case['name']}: exit {code}"
    if good and "worst" in case:
        worst = case["worst"]
        others = [bit for bit in sleep_leak.BITS if bit != worst]
        good = (figures["worst_bit"] == worst and figures["bit_current_na"] == figures[f"bit{worst}_current_na"]
                and all(figures[f"bit{worst}_current_na"] > figures[f"bit{bit}_current_na"] for bit in others))
        text += (f", stored 0 {figures['bit0_current_na']} nA, stored 1 {figures['bit1_current_na']} nA, "
                 f"bit_current_na {figures['bit_current_na']} nA, expected that of stored {worst}")
    elif not good:
        text += f", '{last}'"
    return good, text + ", expected to pass"


def main():
    global sleep_leak
    parser = argparse.ArgumentParser()
    parser.add_argument("--root", required=True)
    parser.add_argument("--netlist", required=True, help="the extracted zarth_rdff_1")
    parser.add_argument("--work", required=True)
    args = parser.parse_args()
    root = pathlib.Path(args.root).resolve()
    work = pathlib.Path(args.work).resolve()
    netlist = pathlib.Path(args.netlist).resolve()
    work.mkdir(parents=True, exist_ok=True)
    passed = failed = 0

    def report(good, text):
        nonlocal passed, failed
        print(("PASS " if good else "FAIL ") + text)
        passed += good
        failed += not good

    try:
        sys.path.insert(0, str(root / "benches/sleep_leak"))
        import sleep_leak as module
        sleep_leak = module
        if not netlist.is_file():
            raise TestError(f"no extracted netlist at {netlist}")
        cases = json.loads((root / CASES / "cases.json").read_text())
        if cases["corner"] != POINT:
            raise TestError(f"{CASES}/cases.json is written for {cases['corner']}, the test runs at {POINT}")

        figures = {}
        for label, path in (("extracted", netlist), ("schematic", root / "cells/zarth_rdff_1.spice")):
            results, figures[label] = measurement(root, work, path, label)
            for good, text in results:
                report(good, text)
        natural = figures["extracted"]
        if natural is None:
            raise TestError("the bench gave no figures on the extracted cell")

        fake = fake_ngspice(work, root)
        for case in cases["runs"]:
            report(*case_run(root, work, fake, netlist, case, natural))
    except (TestError, OSError, KeyError, IndexError, ValueError) as error:
        report(False, f"{type(error).__name__}: {error}")

    print(f"sleep_leak_bench: {passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
