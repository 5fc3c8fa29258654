import argparse
import concurrent.futures
import json
import math
import pathlib
import shutil
import sys

PASS, MISS, FAIL = "PASS", "MISS", "FAIL"
TARGET_FC = 10.0
# the second simulation strikes just below and just above the bisected charge
CONFIRM_FACTORS = (0.95, 1.05)
# simulated drop of SAVEB over the drop of the lumped node
STRIKE_WINDOW = (0.6, 1.1)

# set by main from --root
ROOT = None
rdff = None


def volts(values):
    return ", ".join(f"{name} = {value:.4g} V" for name, value in values.items())


def drop_agrees(simulated, hand, window=STRIKE_WINDOW):
    if not (hand > 0 and simulated > 0):
        return False
    return window[0] <= simulated / hand <= window[1]


def condition(node):
    return "sleep" if rdff.asleep(node) else "hold"


def injected(netlist, node, state):
    return netlist.with_lines(rdff.injection(netlist.node(node), state == 1, rdff.strike_time(node)))


# design checks, each returns (status, name, text, row)

def critical_charge(work, netlist, corner, node, state, bracket=None, tag=""):
    vdd = rdff.CORNERS[corner][1]
    bracket = bracket or rdff.BRACKET_FC
    name = f"critical charge {corner} {node.upper()} holding {state} in {condition(node)}{tag}"
    folder = work / "charge" / f"{corner}_{node}_{state}{tag.replace(' ', '_').replace(',', '')}"
    try:
        deck = rdff.bisection_deck(corner, netlist, "cell.spice", node, state, bracket)
        log = rdff.run(folder, deck, ROOT, cell_text=injected(netlist, node, state))
        critical, held = rdff.read_bisection(log, state, vdd, bracket, where=folder, partner=rdff.asleep(node))
    except rdff.BenchError as error:
        return FAIL, name, str(error), None
    text = f"critical charge {critical:.2f} fC (holds at {held:.2f} fC), target at least {TARGET_FC:g} fC"
    row = (corner, node.upper(), state, condition(node), critical, held)
    return (PASS if critical >= TARGET_FC else MISS), name, text, row


def confirm_charge(work, netlist, corner, node, state, result):
    """single strikes just below and just above the bisected charge, which must hold and flip"""
    vdd = rdff.CORNERS[corner][1]
    name = f"second simulation {corner} {node.upper()} holding {state}"
    if result[0] == FAIL or result[3] is None:
        return FAIL, name, "no bisected charge to confirm", None
    critical = result[3][4]
    outcomes = []
    try:
        for factor in CONFIRM_FACTORS:
            charge = factor * critical
            folder = work / "confirm" / f"{corner}_{node}_{state}_{factor:g}"
            log = rdff.run(folder, rdff.strike_deck_at(corner, netlist, "cell.spice", node, state, charge),
                           ROOT, cell_text=injected(netlist, node, state))
            outcomes.append(rdff.read_strike(log, state, vdd, charge, where=folder))
    except rdff.BenchError as error:
        return FAIL, name, str(error), None
    words = ", ".join(f"{factor:g} x {critical:.2f} fC {'flips' if flip else 'holds'}"
                      for factor, flip in zip(CONFIRM_FACTORS, outcomes))
    # a disagreement means that the bisection cannot be trusted, so it fails the run
    return (PASS if outcomes == [False, True] else FAIL), name, words, None


def injected_charge(work, netlist, corner, node, state):
    charge_fc = rdff.STRIKE_FC
    name = f"injected charge {corner} {charge_fc:g} fC into {node.upper()} holding {state} in {condition(node)}"
    folder = work / "charge" / f"{corner}_{node}_{state}_integral"
    try:
        deck = rdff.charge_deck(corner, netlist, "cell.spice", node, state, charge_fc)
        log = rdff.run(folder, deck, ROOT, cell_text=injected(netlist, node, state))
        measured = rdff.figures(log, ("q_integral",), folder)["q_integral"] * 1e15
    except rdff.BenchError as error:
        return FAIL, name, str(error), None
    amplitude = charge_fc * 1e-15 / (rdff.TAU_FALL - rdff.TAU_RISE)
    analytic = amplitude * (rdff.TAU_FALL - rdff.TAU_RISE) * 1e15
    text = (f"integral of the source current {measured:.4f} fC, I0 (tau_fall - tau_rise) = "
            f"{amplitude * 1e6:.2f} uA x 90 ps = {analytic:.4f} fC, window {rdff.CHARGE_WINDOW:.0%}")
    # a failed comparison means that the injection itself is wrong, so it fails the run
    return (PASS if rdff.charge_agrees(measured, analytic) else FAIL), name, text, None


def set_up(values, saved, vdd):
    """None when the balloon holds saved and the core the inverse, else what is wrong"""
    if not rdff.at_rail(values["bl_before"], saved, vdd):
        return f"the balloon does not hold {saved}"
    if not rdff.at_rail(values["q_before"], 1 - saved, vdd):
        return f"the core does not hold {1 - saved}"
    return None


def restore(work, netlist, corner, saved, pulsed=True, tag=""):
    """the SAVE result of the run (pulsed runs only) and the restore or control result"""
    vdd = rdff.CORNERS[corner][1]
    other = 1 - saved
    what = "restore" if pulsed else "no restore"
    name = f"{what} {corner} balloon {saved} over core {other}{tag}"
    save_name = f"save {corner} {other} then {saved}{tag}"
    folder = work / "restore" / f"{corner}_{saved}_{'pulsed' if pulsed else 'control'}{tag.replace(' ', '_').replace(',', '')}"
    try:
        log = rdff.run(folder, rdff.restore_deck(corner, netlist, netlist.path, saved, pulsed), ROOT)
        values = rdff.figures(log, ("bl_first", "bl_before", "q_before", "a_end", "q_end"), folder)
    except rdff.BenchError as error:
        return [(FAIL, name, str(error), None)]
    results = []

    if pulsed:
        first, second = values["bl_first"], values["bl_before"]
        text = f"BL after the first SAVE {first:.4g} V, after the second {second:.4g} V"
        if not rdff.at_rail(first, other, vdd):
            results.append((MISS, save_name, f"the first SAVE did not write {other}, {text}", None))
        elif not rdff.at_rail(second, saved, vdd):
            results.append((MISS, save_name, f"the second SAVE did not write {saved} over {other}, {text}", None))
        else:
            results.append((PASS, save_name, text, None))

    row = (corner, saved, "pulsed" if pulsed else "none", values["bl_first"], values["bl_before"],
           values["q_before"], values["a_end"], values["q_end"])
    problem = set_up(values, saved, vdd)
    expected = saved if pulsed else other
    if problem:
        results.append((MISS, name, f"not set up, {problem}, {volts(values)}", row + ("not set up",)))
    elif rdff.at_rail(values["a_end"], expected, vdd) and rdff.at_rail(values["q_end"], expected, vdd):
        results.append((PASS, name, f"{volts(values)}, A and Q end at {expected}", row + (f"ends at {expected}",)))
    else:
        results.append((MISS, name, f"A and Q do not end at {expected}, {volts(values)}", row + (f"not at {expected}",)))
    return results


def strike(work, netlist, corner, node):
    """hold: balloon at 1, core at 0 and D at 1 with CLK low"""
    vdd = rdff.CORNERS[corner][1]
    name = f"strike {corner} {rdff.STRIKE_FC:g} fC on {node.upper()} in hold, balloon 1, core 0, CLK low"
    folder = work / "strike" / f"{corner}_{node}"
    try:
        cell = netlist.with_lines(rdff.injection(netlist.node(node), True, rdff.RESTORE_AT))
        log = rdff.run(folder, rdff.strike_deck(corner, netlist, "cell.spice", node), ROOT, cell_text=cell)
        values = rdff.figures(log, ("bl_first", "q_before", "bl_before", "node_least", "bl_least", "blb_most",
                                    "a_most", "q_end", "bl_end"), folder)
    except rdff.BenchError as error:
        return FAIL, name, str(error), None
    row = (corner, node.upper(), "hold", values["node_least"], values["blb_most"], values["bl_least"],
           values["a_most"])
    problem = set_up(values, 1, vdd)
    if problem:
        return MISS, name, f"not set up, {problem}, {volts(values)}", row + ("not set up",)
    held = (rdff.at_rail(values["bl_least"], 1, vdd) and rdff.at_rail(values["blb_most"], 0, vdd)
            and rdff.at_rail(values["q_end"], 0, vdd) and rdff.at_rail(values["bl_end"], 1, vdd))
    return (PASS if held else MISS), name, volts(values), row + ("held" if held else "disturbed",)


def sleep_strike(work, netlist, corner, node):
    """sleep: balloon at 1, VDD and every input at 0 V; A is the output of the RESTORE path"""
    vdd = rdff.CORNERS[corner][1]
    name = f"strike {corner} {rdff.STRIKE_FC:g} fC on {node.upper()} in sleep, balloon 1, VDD at 0 V"
    folder = work / "strike" / f"{corner}_{node}_sleep"
    try:
        cell = netlist.with_lines(rdff.injection(netlist.node(node), True, rdff.SLEEP_STRIKE_NS))
        log = rdff.run(folder, rdff.sleep_strike_deck(corner, netlist, "cell.spice", node), ROOT, cell_text=cell)
        values = rdff.figures(log, ("bl_before", "blb_before", "a_before", "node_least", "bl_least", "blb_most",
                                    "a_most", "bl_end", "blb_end"), folder)
    except rdff.BenchError as error:
        return FAIL, name, str(error), None
    row = (corner, node.upper(), "sleep", values["node_least"], values["blb_most"], values["bl_least"],
           values["a_most"])
    if not (rdff.at_rail(values["bl_before"], 1, vdd) and rdff.at_rail(values["blb_before"], 0, vdd)
            and rdff.at_rail(values["a_before"], 0, vdd)):
        return MISS, name, f"not set up, {volts(values)}", row + ("not set up",)
    held = (rdff.at_rail(values["bl_least"], 1, vdd) and rdff.at_rail(values["blb_most"], 0, vdd)
            and rdff.at_rail(values["a_most"], 0, vdd)
            and rdff.at_rail(values["bl_end"], 1, vdd) and rdff.at_rail(values["blb_end"], 0, vdd))
    return (PASS if held else MISS), name, volts(values), row + ("held" if held else "disturbed",)


def lumped_estimate(work, netlist, corner):
    """the capacitance of SAVEB in the hold strike and the drop of a lumped node of that capacitance"""
    vdd = rdff.CORNERS[corner][1]
    folder = work / "strike" / f"{corner}_saveb_capacitance"
    log = rdff.run(folder, rdff.capacitance_deck(corner, netlist, netlist.path, "saveb"), ROOT)
    values = rdff.figures(log, ("node_capacitance", "bl_level", "a_level"), folder)
    if not (rdff.at_rail(values["bl_level"], 1, vdd) and rdff.at_rail(values["a_level"], 0, vdd)):
        raise rdff.BenchError(f"{folder}: not in the hold strike state, {volts(values)}")
    folder = work / "strike" / f"{corner}_on_device"
    log = rdff.run(folder, rdff.on_device_deck(corner, netlist, "saveb", "save", values["node_capacitance"]), ROOT)
    values.update(rdff.figures(log, ("threshold", "i_saturated", "i_open", "lumped_drop"), folder))
    values["opening"] = rdff.read_opening(log, values["threshold"], where=folder)[0]
    return values


def strike_estimate(corner, estimate, strike_result):
    """the simulated drop of SAVEB in hold against the drop of the lumped node"""
    vdd = rdff.CORNERS[corner][1]
    name = f"strike hand estimate {corner} SAVEB"
    try:
        values = estimate.result()
    except rdff.BenchError as error:
        return FAIL, name, str(error), None
    if strike_result[0] == FAIL or strike_result[3] is None:
        return FAIL, name, "no strike on SAVEB to compare", None
    simulated = vdd - strike_result[3][3]
    hand = values["lumped_drop"]
    peak = rdff.STRIKE_FC * 1e-15 / (rdff.TAU_FALL - rdff.TAU_RISE) * rdff.pulse_peak_fraction()
    row = (corner, values["i_saturated"] * 1e6, peak * 1e6, values["node_capacitance"] * 1e15, hand, simulated,
           values["threshold"], values["opening"])
    text = (f"pulse peak {peak * 1e6:.1f} uA, on device {values['i_saturated'] * 1e6:.1f} uA saturated, "
            f"node {values['node_capacitance'] * 1e15:.2f} fF, lumped drop {hand:.3f} V, simulated drop {simulated:.3f} V, "
            f"ratio {simulated / hand if hand else float('nan'):.3f}, window {STRIKE_WINDOW[0]:g} to {STRIKE_WINDOW[1]:g}, "
            f"threshold {values['threshold']:.3f} V at {rdff.THRESHOLD_CURRENT * 1e6:g} uA, "
            f"the lumped node reaches it above {values['opening']:.2f} fC")
    # a disagreement means that the strike figure cannot be trusted, so it fails the run
    return (PASS if drop_agrees(simulated, hand) else FAIL), name, text, row


# checks of the checks, each returns a list of (name, problem or None)

def expect(action, case, error_type):
    try:
        value = action()
    except error_type as error:
        if case["expect"] != "fail":
            return f"failed with '{error}'"
        if case.get("says", "") not in str(error):
            return f"message '{error}' lacks '{case['says']}'"
        return None
    if case["expect"] == "fail":
        return f"gave {value!r}, expected a failure"
    if case["expect"] == "pass":
        return None
    if isinstance(case["expect"], float):
        return None if math.isclose(value, case["expect"], rel_tol=1e-6) else f"gave {value!r}, expected {case['expect']!r}"
    return None if value == case["expect"] else f"gave {value!r}, expected {case['expect']!r}"


def window_cases():
    results = []
    for corner, (_, vdd, _) in rdff.CORNERS.items():
        for level, edge in ((1, 0.9 * vdd), (0, 0.1 * vdd)):
            inside = edge * (1 + 1e-4) if level else edge * (1 - 1e-4)
            outside = edge * (1 - 1e-4) if level else edge * (1 + 1e-4)
            good = rdff.at_rail(inside, level, vdd) and not rdff.at_rail(outside, level, vdd)
            results.append((f"rail window {corner} level {level}: {inside:.6g} V taken, {outside:.6g} V refused",
                            None if good else "wrong side"))
    for ratio, taken in ((1.0199, True), (1.0201, False), (0.9801, True), (0.9799, False), (-1.0, False), (2.0, False), (0.5, False)):
        good = rdff.charge_agrees(10.0 * ratio, 10.0) == taken
        results.append((f"charge window: {ratio:g} of the analytic charge is {'taken' if taken else 'refused'}",
                        None if good else "wrong side"))
    results.append(("charge window: an analytic charge of zero is refused",
                    None if not rdff.charge_agrees(0.0, 0.0) else "taken"))
    low, high = STRIKE_WINDOW
    for ratio, taken in ((high * 0.999, True), (high * 1.001, False), (low * 1.001, True), (low * 0.999, False),
                         (2.0, False), (0.5, False), (-1.0, False)):
        good = drop_agrees(0.25 * ratio, 0.25) == taken
        results.append((f"strike window: {ratio:.4f} of the hand drop is {'taken' if taken else 'refused'}",
                        None if good else "wrong side"))
    pairs = [("A holding 1", 16.47), ("R holding 0", 23.1)]
    for order, given in (("forwards", pairs), ("backwards", pairs[::-1])):
        picked = rdff.least(given)
        results.append((f"least critical charge, {order}", None if picked == pairs[0] else f"picked {picked}"))
    results.append(("least of nothing fails", expect(lambda: rdff.least([]), {"expect": "fail"}, rdff.BenchError)))
    return results


def file_cases(cases_folder):
    cases = json.loads((cases_folder / "cases.json").read_text())
    results = []
    for case in cases["bisection"]:
        text = (cases_folder / case["log"]).read_text() if case["log"] else ""
        bracket = tuple(case.get("bracket", rdff.BRACKET_FC))
        problem = expect(lambda: rdff.read_bisection(text, case["state"], case["vdd"], bracket, where=case["name"],
                                                     partner=case.get("partner", False))[0],
                         case, rdff.BenchError)
        results.append((case["name"], problem))
    for case in cases["strikes"]:
        results.append((case["name"], expect(lambda: rdff.read_strike(case["text"], case["state"], case["vdd"],
                                                                      case["charge"], where=case["name"],
                                                                      partner=case.get("partner", False)),
                                             case, rdff.BenchError)))
    for case in cases["openings"]:
        text = (cases_folder / case["log"]).read_text() if case["log"] else ""
        results.append((case["name"], expect(lambda: rdff.read_opening(text, case["threshold"], where=case["name"])[0],
                                             case, rdff.BenchError)))
    for case in cases["logs"]:
        results.append((case["name"], expect(lambda: rdff.check_log(case["text"], case["name"]), case, rdff.BenchError)))
    for case in cases["figures"]:
        results.append((case["name"], expect(lambda: rdff.figures(case["text"], case["names"], case["name"]),
                                             case, rdff.BenchError)))
    for case in cases["netlists"]:
        def action():
            netlist = rdff.Netlist(cases_folder / case["file"])
            if case.get("on_device"):
                deck = rdff.on_device_deck("tt_1p20V_25C", netlist, "saveb", "save", case.get("capacitance", 4e-15))
                return deck.count("\nxdrain")
            if case.get("plant"):
                planted = rdff.restore_from_bl(netlist).splitlines()
                return sum(before != after for before, after in zip(netlist.lines, planted))
            return netlist.node(case.get("node", "a"))
        results.append((case["name"], expect(action, case, rdff.BenchError)))
    return results


def run_cases(work, netlist, corner, cases_folder):
    """checks of the checks that run ngspice"""
    results = []
    for node, bracket, says in (("a", (60.0, 100.0), "both ends flip"), ("a", (1.0, 2.0), "both ends hold"),
                                ("bl", (1.0, 2.0), "both ends hold")):
        status, name, text, _ = critical_charge(work / "cases", netlist, corner, node, 1, bracket,
                                                f", bracket {bracket[0]:g} to {bracket[1]:g} fC")
        good = status == FAIL and says in text
        results.append((f"real bisection of {node.upper()} in {condition(node)} from {bracket[0]:g} fC to "
                        f"{bracket[1]:g} fC fails: {text}", None if good else f"read as {status}"))

    # a capture read past the end of the transient
    deck = rdff.capture_deck(corner, netlist, netlist.path, 1, rdff.SLEWS_NS[0], 0.0)
    lines = deck.splitlines()
    cut = [line if not line.startswith("tran ") else "tran 5p 10n 0 5p" for line in lines]
    folder = work / "cases" / "measure_past_end"
    try:
        log = rdff.run(folder, "\n".join(cut) + "\n", ROOT)
        rdff.figures(log, ("q_new",), folder)
        results.append(("a measure past the end of the transient fails", "it passed"))
    except rdff.BenchError as error:
        results.append((f"a measure past the end of the transient fails: {error}", None))

    folder = work / "cases" / "ngspice_exit"
    try:
        rdff.run(folder, deck, ROOT, ngspice=cases_folder / "failing_ngspice.sh")
        results.append(("an ngspice that exits with 1 fails", "it passed"))
    except rdff.BenchError as error:
        results.append((f"an ngspice that exits with 1 fails: {error}", None))

    try:
        rdff.header("kit check", corner, netlist.path, kit="nokit")
        results.append(("a kit named nokit fails", "it passed"))
    except rdff.BenchError as error:
        results.append((f"a kit named nokit fails: {error}", None))

    # restore gated by BL writes the inverse of the saved value and must not pass
    try:
        planted_path = work / "cases" / "restore_from_bl.spice"
        planted_path.parent.mkdir(parents=True, exist_ok=True)
        planted_path.write_text(rdff.restore_from_bl(netlist))
        planted = rdff.Netlist(planted_path)
    except rdff.BenchError as error:
        return results + [(f"planted netlist: {error}", "cannot plant")]
    for saved in (0, 1):
        status, name, text, _ = restore(work / "cases", planted, corner, saved, True, ", restore from BL")[-1]
        results.append((f"restore from BL reads as {status}: {name}: {text}",
                        "it passed" if status == PASS else None))
    return results


def table(title, header, rows, formats):
    print(f"\n{title}")
    print(" | ".join(header))
    for row in rows:
        print(" | ".join(format_ % value for format_, value in zip(formats, row)))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--root", required=True)
    parser.add_argument("--netlist", required=True, help="netlist of zarth_rdff_1, schematic or extracted")
    parser.add_argument("--work", required=True)
    parser.add_argument("--corner", choices=("tt_1p20V_25C", "ss_1p08V_125C"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    global ROOT, rdff
    ROOT = pathlib.Path(args.root).resolve()
    sys.path.insert(0, str(ROOT / "benches/rdff"))
    import rdff
    work = pathlib.Path(args.work).resolve()
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    cases_folder = ROOT / "tests/cases/rdff"
    corners = [args.corner] if args.corner else list(rdff.CORNERS)
    case_corner = args.corner or "tt_1p20V_25C"

    # every run reads one copy, so that an edit of the netlist during the run cannot mix two versions
    source = pathlib.Path(args.netlist).resolve()
    snapshot = work / "netlist" / source.name
    snapshot.parent.mkdir()
    try:
        if not source.is_file():
            raise rdff.BenchError(f"no netlist at {source}")
        shutil.copyfile(source, snapshot)
        netlist = rdff.Netlist(snapshot)
        for node in ("a", "r", "x", "b", "bl", "blb", "saveb", "restoreb", "clkb"):
            netlist.node(node)
    except rdff.BenchError as error:
        print(f"FAIL netlist: {error}")
        print("rdff_checks: 0 passed, 0 listed misses, 1 failed")
        return 1
    print(f"netlist {source}, copied to {snapshot}, probes " +
          ", ".join(f"{node.upper()} as {netlist.node(node)}" for node in ("a", "r", "bl", "blb")))

    # longest runs first
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        charges = {(corner, node, state): pool.submit(critical_charge, work, netlist, corner, node, state)
                   for corner in corners for node in ("a", "r", "bl", "blb") for state in (1, 0)}
        ngspice_cases = pool.submit(run_cases, work, netlist, case_corner, cases_folder)
        estimates = {corner: pool.submit(lumped_estimate, work, netlist, corner) for corner in corners}
        strikes = {(corner, node): pool.submit(strike, work, netlist, corner, node)
                   for corner in corners for node in ("saveb", "restoreb", "clkb")}
        sleep_strikes = [pool.submit(sleep_strike, work, netlist, corner, node)
                         for corner in corners for node in ("saveb", "restoreb")]
        integrals = [pool.submit(injected_charge, work, netlist, case_corner, node, 1) for node in ("a", "bl")]
        restores = [pool.submit(restore, work, netlist, corner, saved, pulsed)
                    for corner in corners for saved in (1, 0) for pulsed in (True, False)]
        confirms = [pool.submit(confirm_charge, work, netlist, corner, "a", 1, charges[(corner, "a", 1)].result())
                    for corner in corners]
        bisected = charges[(case_corner, "a", 1)].result()
        wrong_charges = {}
        for factor in (2.0, 0.5):
            if bisected[3] is not None:
                wrong = bisected[:3] + (bisected[3][:4] + (factor * bisected[3][4],) + bisected[3][5:],)
                wrong_charges[factor] = pool.submit(confirm_charge, work / "cases", netlist, case_corner, "a", 1, wrong)

        design = [future.result() for future in charges.values()]
        design += [future.result() for future in confirms]
        design += [future.result() for future in integrals]
        design += [result for future in restores for result in future.result()]
        design += [future.result() for future in strikes.values()]
        design += [future.result() for future in sleep_strikes]
        design += [strike_estimate(corner, estimates[corner], strikes[(corner, "saveb")].result()) for corner in corners]
        checks = window_cases() + file_cases(cases_folder) + ngspice_cases.result()
        for factor in (2.0, 0.5):
            if factor not in wrong_charges:
                checks.append((f"second simulation of a charge {factor:g} times the bisected one", "no bisected charge"))
                continue
            status, _, text, _ = wrong_charges[factor].result()
            checks.append((f"second simulation of a charge {factor:g} times the bisected one is refused: {text}",
                           None if status == FAIL else f"read as {status}"))

    counts = {PASS: 0, MISS: 0, FAIL: 0}
    misses, failures = [], []
    for status, name, text, _ in design:
        print(f"{status} {name}: {text}")
        counts[status] += 1
        (misses if status == MISS else failures if status == FAIL else []).append(name)
    for name, problem in checks:
        status = FAIL if problem else PASS
        print(f"{status} check: {name}" + (f": {problem}" if problem else ""))
        counts[status] += 1
        if problem:
            failures.append(f"check: {name}")

    rows = [result[3] for result in design if result[1].startswith("critical") and result[3]]
    table("Critical charge", ("corner", "node", "state", "condition", "critical fC", "holds at fC"), rows,
          ("%s", "%s", "%d", "%s", "%.2f", "%.2f"))
    for corner in corners:
        corner_rows = [(f"{row[1]} holding {row[2]} in {row[3]}", row[4]) for row in rows if row[0] == corner]
        if corner_rows:
            label, value = rdff.least(corner_rows)
            print(f"least critical charge {corner}: {value:.2f} fC, {label}")
    table("Restore", ("corner", "saved", "RESTORE", "BL first V", "BL before V", "Q before V", "A end V", "Q end V",
                      "result"),
          [result[3] for result in design if "restore" in result[1].split()[0:2] and result[3]],
          ("%s", "%d", "%s", "%.3f", "%.3f", "%.3f", "%.3f", "%.3f", "%s"))
    table(f"Strike of {rdff.STRIKE_FC:g} fC", ("corner", "node", "condition", "node least V", "BLB most V",
                                               "BL least V", "A most V", "result"),
          [result[3] for result in design if result[1].startswith("strike ") and "hand" not in result[1] and result[3]],
          ("%s", "%s", "%s", "%.3f", "%.4f", "%.4f", "%.4f", "%s"))

    table(f"Lumped estimate of a {rdff.STRIKE_FC:g} fC strike on SAVEB in hold",
          ("corner", "on device saturated uA", "pulse peak uA", "node fF", "lumped drop V", "simulated drop V",
           "threshold V", "opens above fC"),
          [result[3] for result in design if result[1].startswith("strike hand") and result[3]],
          ("%s", "%.1f", "%.1f", "%.2f", "%.3f", "%.3f", "%.3f", "%.2f"))

    print()
    for name in misses:
        print(f"listed miss: {name}")
    for name in failures:
        print(f"failed: {name}")
    print(f"rdff_checks: {counts[PASS]} passed, {counts[MISS]} listed misses, {counts[FAIL]} failed")
    return 1 if counts[FAIL] else 0


if __name__ == "__main__":
    sys.exit(main())
