import argparse
import concurrent.futures
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

PASS, MISS, FAIL = "PASS", "MISS", "FAIL"
CONFIG = "signoff/zarth.toml"
LIMITS = "signoff/zarth.limits.toml"
CASES = "tests/cases/retention"
BENCHES = ("retention_rdff_1", "hold_rdff_1", "sleep_cycle")
CORNERS = {"tt_1p20V_25C": 1.20, "ss_1p08V_125C": 1.08}
TYPICAL = "tt_1p20V_25C"
LIBERTY = "lib/zarth_tt_1p20V_25C.lib"
INVERTER = "cells/zarth_inv_1.spice"

# the window is narrower than a factor of 2, so any ratio that it takes moves out when doubled or halved
ENERGY_WINDOW = (0.8, 1.4)
# values held by the four flip-flops of the sleep cycle, and the nets that a wake charges for each; CLKB is
# on the gated rails, and the deck ties D of a flip-flop holding 1 to VVDD
PATTERN = (0, 1, 0, 1)
HIGH_NODES = {0: ("x", "b", "clkb"), 1: ("a", "r", "q", "f1", "f2", "clkb", "d")}
ROW_LINE = re.compile(r"^row (\S+), (met|missed|not measured|measured)( on the schematic)?: (.*)$")
ERROR_LINE = re.compile(r"^\s*(Error|ERROR|Fatal)\b|error:|failed!|Timestep too small|simulation\(s\) aborted|"
                        r"Warning from checkvalid|no such vector", re.M)


class CheckError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise CheckError(f"{what}: cannot read '{text.strip()}'")
    if not math.isfinite(value):
        raise CheckError(f"{what}: '{text.strip()}' is not a finite number")
    return value


# logs and sign-off output

def figures(log, names, where):
    errors = [line for line in log.splitlines() if ERROR_LINE.search(line)]
    if errors:
        raise CheckError(f"{where}: ngspice reports '{errors[0].strip()}'")
    values = {}
    for name in names:
        lines = re.findall(rf"^{re.escape(name)} = (.*)$", log, re.M)
        if len(lines) != 1:
            raise CheckError(f"{where}: {len(lines)} lines of {name}")
        values[name] = number(lines[0], f"{where}: {name}")
    return values


def printed(log, name):
    return bool(re.search(rf"^{re.escape(name)} = ", log, re.M))


def row_statuses(output, rows, where):
    statuses = {}
    for line in output.splitlines():
        if line.startswith("row "):
            match = ROW_LINE.match(line)
            if not match:
                raise CheckError(f"{where}: cannot read '{line.strip()}'")
            if match[1] in statuses:
                raise CheckError(f"{where}: row {match[1]} printed twice")
            statuses[match[1]] = (match[2], match[4])
    missing = [row for row in rows if row not in statuses]
    if missing:
        raise CheckError(f"{where}: no line for row {', '.join(missing)}")
    return {row: statuses[row] for row in rows}


def bench_rows(root, bench):
    limits = tomllib.loads((root / LIMITS).read_text())
    rows = [row["name"] for row in limits.get("spec", []) if row.get("figure", "").split(".")[0] == bench]
    if not rows:
        raise CheckError(f"{LIMITS} has no row of bench {bench}")
    return rows


# deck variants and sign-off runs

def edited(text, edits, where):
    for edit in edits:
        count = edit.get("count", 1)
        found = text.count(edit["old"])
        if found != count:
            raise CheckError(f"{where}: '{edit['old'][:60]}' occurs {found} times, expected {count}")
        text = text.replace(edit["old"], edit["new"])
    return text


def configuration(text, bench, deck, where):
    pattern = rf'(\[\[bench\]\]\nname = "{re.escape(bench)}"\ndeck = )"[^"\n]*"'
    changed, count = re.subn(pattern, lambda match: f'{match[1]}"{deck}"', text)
    if count != 1:
        raise CheckError(f"{where}: {count} [[bench]] entries named {bench} with a deck")
    return changed


def deck_path(root, bench):
    text = (root / CONFIG).read_text()
    match = re.findall(rf'\[\[bench\]\]\nname = "{re.escape(bench)}"\ndeck = "([^"\n]*)"', text)
    if len(match) != 1:
        raise CheckError(f"{CONFIG}: {len(match)} [[bench]] entries named {bench} with a deck")
    return root / match[0]


def simulate(root, folder, bench, corners, edits=(), path=None):
    """Runs signoff sim on a copy of the configuration whose bench reads the edited deck.
    Returns the output and the folder of the runs."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    deck.write_text(edited(deck_path(root, bench).read_text(), edits, folder))
    config = folder / "config.toml"
    config.write_text(configuration((root / CONFIG).read_text(), bench, str(deck.resolve()), folder))
    out = folder / "sim"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    if path:
        environment["PATH"] = f"{path}:{environment['PATH']}"
    command = ["signoff", "sim", str(config.resolve()), bench, "--corner", ",".join(corners), "-j", "1", "--out", str(out.resolve())]
    try:
        result = subprocess.run(command, cwd=root, capture_output=True, text=True, env=environment)
    except OSError as error:
        raise CheckError(f"cannot start signoff: {error}")
    output = result.stdout + result.stderr
    (folder / "sim.log").write_text(output)
    if result.returncode > 1:
        raise CheckError(f"{folder}: signoff sim exited with {result.returncode}: {output.strip().splitlines()[-1:]}")
    return output, out / "spec" / bench


def rerun(source, folder, cells):
    """Runs the deck of a sign-off run folder again on another netlist, with the sign-off's start-up file."""
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = source.parents[2] / "spice" / ".spiceinit"
    for path in (source / "run.sp", spiceinit):
        if not path.is_file():
            raise CheckError(f"no {path}")
    shutil.copy(source / "run.sp", folder / "run.sp")
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "cells.spice").write_text(cells)
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder.resolve()))
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    except OSError as error:
        raise CheckError(f"cannot start ngspice: {error}")
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise CheckError(f"{folder}: ngspice exited with {result.returncode}")
    return log


# netlists

def subcircuit(text, name, where):
    lines = text.replace("\n+", " ").splitlines()
    start = next((index for index, line in enumerate(lines)
                  if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1].lower() == name), None)
    if start is None:
        raise CheckError(f"{where}: no .subckt {name}")
    end = next((index for index in range(start + 1, len(lines)) if lines[index].strip().lower().startswith(".ends")), None)
    if end is None:
        raise CheckError(f"{where}: .subckt {name} has no .ends")
    return start, end, lines


def devices(body, where):
    found = []
    for line in body:
        words = line.split()
        if not words or words[0][0].lower() != "x":
            continue
        if len(words) < 6:
            raise CheckError(f"{where}: cannot read '{line.strip()}'")
        keys = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        if "w" not in keys:
            raise CheckError(f"{where}: no width in '{line.strip()}'")
        if not keys["w"].endswith("u"):
            raise CheckError(f"{where}: a width not in um in '{line.strip()}'")
        width = number(keys["w"][:-1], f"{where}: width in '{line.strip()}'")
        found.append({"nets": [word.lower() for word in words[1:5]], "model": words[5].lower(), "w": width})
    return found


def capacitors(body, where):
    found = []
    for line in body:
        words = line.split()
        if not words or words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise CheckError(f"{where}: cannot read '{line.strip()}'")
        found.append((words[1].lower(), words[2].lower(), number(words[3], f"{where}: '{line.strip()}'") * 1e15))
    return found


def on(net, names):
    return any(net == name or net.startswith(name + "__") for name in names)


def capacitance_ff(text, cell, names, gate_ff_per_um, where):
    """Wiring capacitance from the nets to every net outside them, and the gates on them."""
    start, end, lines = subcircuit(text, cell, where)
    body = lines[start + 1:end]
    total = 0.0
    for first, second, value in capacitors(body, where):
        if on(first, names) != on(second, names):
            total += value
    for device in devices(body, where):
        if on(device["nets"][1], names):
            total += device["w"] * gate_ff_per_um
    return total


def group(text, kind, name, where):
    """The body of the Liberty group kind (name), up to its matching brace."""
    start = re.search(rf"\b{kind}\s*\(\s*{re.escape(name)}\s*\)\s*\{{", text)
    if not start:
        raise CheckError(f"{where}: no {kind} {name}")
    depth = 1
    for index in range(start.end(), len(text)):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            return text[start.end():index]
    raise CheckError(f"{where}: {kind} {name} is not closed")


def pin_capacitance_ff(liberty, cell, pin, where):
    body = group(group(liberty, "cell", cell, where), "pin", pin, f"{where}: {cell}")
    values = re.findall(r"^\s*capacitance\s*:\s*([^;]*);", body, re.M)
    if len(values) != 1:
        raise CheckError(f"{where}: {len(values)} capacitance lines in {cell} {pin}")
    return number(values[0], f"{where}: capacitance of {cell} {pin}") * 1000


def gate_ff_per_um(liberty, inverter, where):
    start, end, lines = subcircuit(inverter, "zarth_inv_1", where)
    width = sum(device["w"] for device in devices(lines[start + 1:end], where))
    if not width > 0:
        raise CheckError(f"{where}: zarth_inv_1 has no gate width")
    return pin_capacitance_ff(liberty, "zarth_inv_1", "A", where) / width


def hand_energy(cells, liberty, inverter, vdd, where):
    """Energy of one sleep cycle in fJ: VVDD and the nets that the wake charges, and the SAVE, RESTORE
    and SLEEP pins, each charged once to the supply. Diffusions, short-circuit current and the work of
    SAVE and RESTORE inside the cell are left out."""
    per_um = gate_ff_per_um(liberty, inverter, where)
    held = {value: capacitance_ff(cells, "zarth_rdff_1", ("vdd",) + HIGH_NODES[value], per_um, where) for value in (0, 1)}
    parts = {
        "tvdd": sum(held[value] for value in PATTERN) + capacitance_ff(cells, "zarth_hdrsw_x4", ("vdd",), per_um, where),
        "save": len(PATTERN) * capacitance_ff(cells, "zarth_rdff_1", ("save",), per_um, where),
        "restore": len(PATTERN) * capacitance_ff(cells, "zarth_rdff_1", ("restore",), per_um, where),
        "sleep": pin_capacitance_ff(liberty, "zarth_hdrsw_x4", "SLEEP", where),
    }
    energies = {name: value * vdd ** 2 for name, value in parts.items()}
    return sum(energies.values()), energies, held, per_um


def agrees(measured, hand, window=ENERGY_WINDOW):
    if not (hand > 0 and measured > 0):
        return False
    return window[0] <= measured / hand <= window[1]


def regated(text, pick, gate, least, where):
    """The netlist with the gate of every device of zarth_rdff_1 that pick selects moved to gate."""
    start, end, lines = subcircuit(text, "zarth_rdff_1", where)
    moved = 0
    for index in range(start + 1, end):
        words = lines[index].split()
        if words and words[0][0].lower() == "x" and len(words) >= 6 and pick(index, [word.lower() for word in words[1:6]]):
            words[2] = gate(words[5].lower())
            lines[index] = " ".join(words)
            moved += 1
    if moved < least:
        raise CheckError(f"{where}: {moved} devices to change, expected at least {least}")
    return "\n".join(lines) + "\n"


def stack_devices(lines, start, end, names):
    """Indices of the devices in series from a diffusion on names, followed through every net that joins
    exactly two diffusions and no gate or port."""
    ports = [word.lower() for word in lines[start].split()[2:]]
    devices = []
    for index in range(start + 1, end):
        words = lines[index].split()
        if words and words[0][0].lower() == "x" and len(words) >= 6:
            devices.append((index, [word.lower() for word in words[1:4]]))
    ends, gates = {}, set()
    for index, nets in devices:
        for net in (nets[0], nets[2]):
            ends.setdefault(net, []).append(index)
        gates.add(nets[1])
    found = set()
    for index, nets in devices:
        if on(nets[0], names) == on(nets[2], names):
            continue
        current, net = index, nets[2] if on(nets[0], names) else nets[0]
        found.add(index)
        while len(ends.get(net, [])) == 2 and net not in gates and net not in ports:
            following = [other for other in ends[net] if other != current]
            if len(following) != 1:
                break
            current = following[0]
            found.add(current)
            diffusions = dict(devices)[current]
            net = diffusions[2] if diffusions[0] == net else diffusions[0]
    return found


def restore_from_bl(text, where):
    """The BLB-gated devices of the RESTORE stacks, found by connection from A, gated by BL."""
    start, end, lines = subcircuit(text, "zarth_rdff_1", where)
    stacks = stack_devices(lines, start, end, ("a",))
    return regated(text, lambda index, nets: index in stacks and on(nets[1], ("blb",)), lambda model: "bl", 2, where)


def transparent_master(text, where):
    """T1 always on: its NMOS gate on TVDD and its PMOS gate on TVSS."""
    def pick(index, nets):
        ends = {nets[0], nets[2]}
        return any(on(net, ("d",)) for net in ends) and any(on(net, ("a",)) for net in ends)
    return regated(text, pick, lambda model: "TVDD" if model.endswith("nmos") else "TVSS", 2, where)


def balloon_on_vdd(text, where):
    start, end, lines = subcircuit(text, "zarth_rdff_1", where)
    moved = 0
    for index in range(start + 1, end):
        words = lines[index].split()
        if not words or words[0][0].lower() != "x" or len(words) < 6 or words[5].lower() != "sg13_lv_pmos":
            continue
        nets = [word.lower() for word in words[1:4]]
        for side, other in ((0, 2), (2, 0)):
            if nets[side] == "tvdd" and on(nets[other], ("bl", "blb")) and on(nets[1], ("bl", "blb")):
                words[1 + side] = "VDD"
                lines[index] = " ".join(words)
                moved += 1
    if moved < 2:
        raise CheckError(f"{where}: {moved} balloon PMOS on TVDD, expected at least 2")
    return "\n".join(lines) + "\n"


# checks of the checks

def self_checks(root, cases, report):
    folder = root / CASES
    good = folder / "good_log.txt"
    try:
        values = figures(good.read_text(), ("q_error_v", "control_error_v"), good)
        report(values == {"q_error_v": 2.6e-05, "control_error_v": 6e-06}, "log reader: good log", f"{values}")
    except CheckError as error:
        report(False, "log reader: good log", str(error))
    for name in ("missing_log.txt", "twice_log.txt", "garbled_log.txt", "error_log.txt"):
        try:
            figures((folder / name).read_text(), ("q_error_v", "control_error_v"), name)
            report(False, f"log reader: {name} is refused", "it was read")
        except CheckError as error:
            report(True, f"log reader: {name} is refused", str(error))

    rows = ["retention_rdff_1_q", "retention_rdff_1_control", "retention_rdff_1_balloon", "retention_rdff_1_collapse"]
    try:
        statuses = row_statuses((folder / "sim_good.txt").read_text(), rows, "sim_good.txt")
        wanted = ["met", "missed", "not measured", "met"]
        report([statuses[row][0] for row in rows] == wanted, "row reader: good output", f"{[statuses[row][0] for row in rows]}")
    except CheckError as error:
        report(False, "row reader: good output", str(error))
    for name in ("sim_garbled.txt", "sim_missing.txt"):
        try:
            row_statuses((folder / name).read_text(), rows, name)
            report(False, f"row reader: {name} is refused", "it was read")
        except CheckError as error:
            report(True, f"row reader: {name} is refused", str(error))

    for text, edits, name in (("a b a", [{"old": "c", "new": "d"}], "absent"), ("a b a", [{"old": "a", "new": "d"}], "twice")):
        try:
            edited(text, edits, "edit")
            report(False, f"deck edit: a pattern {name} is refused", "it was applied")
        except CheckError as error:
            report(True, f"deck edit: a pattern {name} is refused", str(error))
    try:
        configuration((root / CONFIG).read_text(), "no_such_bench", "x.sp", CONFIG)
        report(False, "configuration: a bench that is not there is refused", "it was written")
    except CheckError as error:
        report(True, "configuration: a bench that is not there is refused", str(error))

    # hand capacitances of a cut-down netlist, summed in cases.json
    hand = cases["hand"]
    small = (folder / hand["file"]).read_text()
    liberty = (folder / hand["liberty"]).read_text()
    inverter = (folder / hand["inverter"]).read_text()
    try:
        energy, energies, held, per_um = hand_energy(small, liberty, inverter, hand["vdd"], hand["file"])
        vdd2 = hand["vdd"] ** 2
        checks = {"gate_ff_per_um": (per_um, hand["gate_ff_per_um"]), "flip_flop_0_ff": (held[0], hand["flip_flop_0_ff"]),
                  "flip_flop_1_ff": (held[1], hand["flip_flop_1_ff"]),
                  "save_ff": (energies["save"] / vdd2 / len(PATTERN), hand["save_ff"]),
                  "restore_ff": (energies["restore"] / vdd2 / len(PATTERN), hand["restore_ff"]),
                  "sleep_ff": (energies["sleep"] / vdd2, hand["sleep_ff"]), "energy_fj": (energy, hand["energy_fj"])}
        for name, (got, expected) in checks.items():
            report(abs(got - expected) <= 1e-6 * expected, f"hand calculation: {name} of {hand['file']}",
                   f"{got:.6g} against {expected:.6g} summed by hand")
    except CheckError as error:
        report(False, f"hand calculation of {hand['file']}", str(error))
    for name in ("no_cell.spice", "garbled_cap.spice", "no_width.spice"):
        try:
            hand_energy((folder / name).read_text(), liberty, inverter, hand["vdd"], name)
            report(False, f"hand calculation: {name} is refused", "it was read")
        except CheckError as error:
            report(True, f"hand calculation: {name} is refused", str(error))
    for cell, pin in (("zarth_garbled", "A"), ("zarth_inv_1", "Y"), ("nokit_inv", "A")):
        try:
            pin_capacitance_ff(liberty, cell, pin, hand["liberty"])
            report(False, f"liberty reader: {cell} {pin} is refused", "it was read")
        except CheckError as error:
            report(True, f"liberty reader: {cell} {pin} is refused", str(error))

    # mutations of the cut-down netlists
    for function, name, file, expected in ((restore_from_bl, "restore from BL", hand["file"], " a bl r1 "),
                                           (restore_from_bl, "restore from BL", "restore_new_order.spice", "X5 net_12 bl TVDD "),
                                           (transparent_master, "transparent master", hand["file"], " a TVDD D "),
                                           (balloon_on_vdd, "balloon on VDD", hand["file"], " VDD bl blb ")):
        try:
            changed = function((folder / file).read_text(), file)
            report(expected in changed, f"mutation: {name} of {file}", f"'{expected.strip()}' in the result")
        except CheckError as error:
            report(False, f"mutation: {name} of {file}", str(error))
        for other in ("no_cell.spice", "bare.spice"):
            try:
                function((folder / other).read_text(), other)
                report(False, f"mutation: {name} of {other} is refused", "it was changed")
            except CheckError as error:
                report(True, f"mutation: {name} of {other} is refused", str(error))

    # the window, just inside and just past both ends, doubled and halved
    for ratio, expected in ((ENERGY_WINDOW[0] * 1.001, True), (ENERGY_WINDOW[0] * 0.999, False),
                            (ENERGY_WINDOW[1] * 0.999, True), (ENERGY_WINDOW[1] * 1.001, False)):
        report(agrees(ratio * 100.0, 100.0) == expected, f"window: {ratio:.4f} of the hand energy is {'taken' if expected else 'refused'}", "")
    for ratio in (ENERGY_WINDOW[0] * 1.001, ENERGY_WINDOW[1] * 0.999):
        report(not agrees(2 * ratio * 100.0, 100.0) and not agrees(ratio / 2 * 100.0, 100.0),
               f"window: {ratio:.4f} doubled and halved is refused", "")
    report(not agrees(100.0, 0.0) and not agrees(-100.0, 100.0), "window: a zero hand energy or a negative energy is refused", "")


# bench cases

def run_case(root, work, case, corner):
    name, bench = case["name"], case["bench"]
    path = str((root / CASES / "failing_ngspice").resolve()) if case.get("failing_ngspice") else None
    output, runs = simulate(root, work / name, bench, [corner], case["edits"], path)
    statuses = row_statuses(output, bench_rows(root, bench), work / name)
    expect = case["expect"]
    problems = []
    if expect.get("no_value"):
        problems += [f"{row} {status}" for row, (status, _) in statuses.items() if status != "not measured"]
    log_path = runs / corner / "run.log"
    log = log_path.read_text() if log_path.is_file() else ""
    problems += [f"{figure} printed" for figure in expect.get("absent", []) if printed(log, figure)]
    first = next(iter(statuses.values()))[1]
    if "reason" in expect and expect["reason"] not in first:
        problems.append(f"the sign-off does not say '{expect['reason']}'")
    if "log" in expect and expect["log"] not in log:
        problems.append(f"the log does not say '{expect['log']}'")
    wanted = expect.get("figures", {})
    values = figures(log, list(wanted), log_path) if wanted else {}
    for figure, (low, high) in wanted.items():
        if (low is not None and values[figure] < low) or (high is not None and values[figure] > high):
            problems.append(f"{figure} = {values[figure]:.4g} outside [{low}, {high}]")
    if "breakeven_saving" in expect:
        found = figures(log, ("cycle_energy_fj", "awake_leakage_na", "breakeven_us"), log_path)
        hand = found["cycle_energy_fj"] / (CORNERS[corner] * expect["breakeven_saving"] * found["awake_leakage_na"])
        if abs(found["breakeven_us"] / hand - 1) > 1e-3:
            problems.append(f"breakeven_us = {found['breakeven_us']:.6g}, energy over the saving gives {hand:.6g}")
    text = "; ".join(f"{row} {status}" for row, (status, _) in statuses.items())
    if values:
        text += "; " + ", ".join(f"{figure} = {value:.4g}" for figure, value in values.items())
    return (FAIL if problems else PASS), f"case {name} at {corner}", (", ".join(problems) + " | " if problems else "") + text


def clean_runs(root, work, bench):
    output, runs = simulate(root, work / f"clean_{bench}", bench, list(CORNERS))
    results = []
    for row, (status, detail) in row_statuses(output, bench_rows(root, bench), work / f"clean_{bench}").items():
        results.append((PASS if status == "met" else MISS, f"design {row}", f"{status}: {detail}"))
    return results, runs


def sense(root, work, runs, bench, mutate, names, least, label):
    source = runs / TYPICAL
    where = f"sense {bench} {label} at {TYPICAL}"
    cells = mutate((source / "cells.spice").read_text(), source / "cells.spice")
    log = rerun(source, work / f"sense_{bench}_{label.replace(' ', '_')}", cells)
    values = figures(log, names, where)
    low = [name for name in names if values[name] < least]
    text = ", ".join(f"{name} = {value:.4g}" for name, value in values.items())
    return (FAIL if low else PASS), where, (f"below {least:.3g} V: {', '.join(low)} | " if low else "") + text


def energy_check(root, runs):
    source = runs / TYPICAL
    names = ("cycle_energy_fj", "e_tvdd_fj", "e_save_fj", "e_restore_fj", "e_sleep_fj")
    measured = figures((source / "run.log").read_text(), names, source / "run.log")
    vdd = CORNERS[TYPICAL]
    total, parts, held, per_um = hand_energy((source / "cells.spice").read_text(), (root / LIBERTY).read_text(),
                                             (root / INVERTER).read_text(), vdd, source / "cells.spice")
    results = []
    for figure, hand in (("cycle_energy_fj", total), ("e_tvdd_fj", parts["tvdd"]), ("e_save_fj", parts["save"]),
                         ("e_restore_fj", parts["restore"]), ("e_sleep_fj", parts["sleep"])):
        ratio = measured[figure] / hand if hand else float("nan")
        # the hand figure of TVDD leaves out the short-circuit current of the cells while VVDD ramps and the
        # charge of the save phase, which are large on the mixed cell; a disagreement there is a listed miss
        missed = MISS if figure in ("cycle_energy_fj", "e_tvdd_fj") else FAIL
        results.append((PASS if agrees(measured[figure], hand) else missed, f"energy {figure} at {TYPICAL}",
                        f"{measured[figure]:.4g} fJ against {hand:.4g} fJ by hand, ratio {ratio:.3f}, "
                        f"window {ENERGY_WINDOW[0]} to {ENERGY_WINDOW[1]}"))
    results.append((PASS, f"energy hand inputs at {TYPICAL}",
                    f"gate {per_um:.3f} fF/um from zarth_inv_1, flip-flop holding 0 {held[0]:.2f} fF, holding 1 {held[1]:.2f} fF"))
    return results


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--root", required=True)
    parser.add_argument("--work", required=True)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    root = pathlib.Path(args.root).resolve()
    work = pathlib.Path(args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    cases = json.loads((root / CASES / "cases.json").read_text())
    results = []

    def report(good, name, text):
        results.append((PASS if good else FAIL, name, text))

    self_checks(root, cases, report)

    def guarded(function, *arguments, name=""):
        try:
            found = function(*arguments)
            return found if isinstance(found, list) else [found]
        except CheckError as error:
            return [(FAIL, name, str(error))]

    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        cleans = {bench: pool.submit(clean_runs, root, work, bench) for bench in BENCHES}
        jobs = [pool.submit(guarded, run_case, root, work, case, cases["corner"], name=f"case {case['name']}")
                for case in cases["cases"]]
        runs = {}
        for bench, job in cleans.items():
            try:
                found, runs[bench] = job.result()
                results += found
            except CheckError as error:
                results.append((FAIL, f"design {bench}", str(error)))
        later = []
        if "retention_rdff_1" in runs:
            later.append(pool.submit(guarded, sense, root, work, runs["retention_rdff_1"], "retention_rdff_1", restore_from_bl,
                                     ("q_error_0_v", "q_error_1_v"), 0.9 * CORNERS[TYPICAL], "restore from BL",
                                     name="sense retention_rdff_1 restore from BL"))
            later.append(pool.submit(guarded, sense, root, work, runs["retention_rdff_1"], "retention_rdff_1", balloon_on_vdd,
                                     ("balloon_droop_v",), 0.5 * CORNERS[TYPICAL], "balloon on VDD",
                                     name="sense retention_rdff_1 balloon on VDD"))
        if "hold_rdff_1" in runs:
            # the loop of the mixed cell holds a 0 against an always-on T1 with D at 1, so the rows are judged
            later.append(pool.submit(guarded, sense, root, work, runs["hold_rdff_1"], "hold_rdff_1", transparent_master,
                                     ("q_error_v", "toggle_error_v"),
                                     0.9 * CORNERS[TYPICAL], "transparent master", name="sense hold_rdff_1 transparent master"))
        if "sleep_cycle" in runs:
            later.append(pool.submit(guarded, energy_check, root, runs["sleep_cycle"], name="energy check"))
        for job in jobs + later:
            results += job.result()

    for status, name, text in results:
        print(f"{status} {name}: {text}")
    failed = [name for status, name, _ in results if status == FAIL]
    missed = [name for status, name, _ in results if status == MISS]
    print(f"retention_checks: {len(results)} results, {len(failed)} failed, {len(missed)} missed")
    for name in missed:
        print(f"  miss: {name}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
