import argparse
import concurrent.futures
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

DECK = "benches/capture/capture_rdff_1.sp"
CASES = "tests/cases/capture/plants.json"
SLEWS = ("fast", "slow")
LOADS = ("unloaded", "loaded")
CASE_NAMES = tuple(f"{new}_{slew}_{load}" for new in (1, 0) for slew in SLEWS for load in LOADS)
FIGURES = ("q_error_v",) + tuple(f"q_error_{case}_v" for case in CASE_NAMES)
AGREEMENT_V = 0.005
LOST_V = 0.1

root = None
rdff = None


class BenchError(Exception):
    pass


def compose(deck, corner, netlist):
    """The deck as the sign-off runs it: its title, then the models, the supply and the cells, then the rest."""
    title, rest = deck.split("\n", 1)
    return f"{rdff.header(title, corner, netlist)}.param vdd={rdff.CORNERS[corner][1]}\n{rest}"


def run(work, name, text):
    folder = work / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(rdff.spiceinit(root))
    (folder / "deck.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              env={**os.environ, "OMP_NUM_THREADS": "1"})
    except OSError as error:
        raise BenchError(f"cannot start ngspice in {folder}: {error}")
    log = done.stdout + done.stderr
    (folder / "deck.log").write_text(log)
    return log


def outcome(log):
    """Error lines and the figures that the deck printed, each at most once."""
    errors = re.findall(r"^(?:Error|ERROR).*$", log, re.M)
    errors += re.findall(r"^.*(?:Timestep too small|simulation\(s\) aborted).*$", log, re.M)
    found = {}
    for name in FIGURES:
        lines = re.findall(rf"^{name} = (\S+)$", log, re.M)
        if len(lines) > 1:
            raise BenchError(f"{len(lines)} lines of {name}")
        if lines:
            found[name] = rdff.number(lines[0], name)
    return errors, found


def bench(work, name, deck, corner, netlist):
    errors, found = outcome(run(work, name, compose(deck, corner, netlist)))
    if errors or len(found) != len(FIGURES):
        raise BenchError(f"{name}: {errors[:1] or 'missing figures'}, see {work / name}")
    return found


def replaced(text, old, new):
    if old not in text:
        raise BenchError(f"no '{old.strip()}' to replace")
    return text.replace(old, new, 1)


def with_resistor(deck, case, to, ohms):
    if f" q{case} " not in deck:
        raise BenchError(f"{DECK}: no node q{case}")
    return replaced(deck, "\n.control\n", f"\nrplant q{case} {to} {ohms}\n.control\n")


def widened(netlist_path, width_um):
    """The netlist with the PMOS half of the feedback switch (the stack from A to R with a device gated by
    CLK) at another width."""
    netlist = rdff.Netlist(netlist_path)
    clk, r_nodes = netlist.pieces("clk"), netlist.pieces("r")
    lines = list(netlist.lines)
    stacks = []
    for indices, far in rdff.stacks_from(netlist, netlist.pieces("a")):
        words = [lines[index].split() for index in indices]
        if (far in r_nodes and all(item[5].lower() == "sg13_lv_pmos" for item in words)
                and any(item[2].lower() in clk for item in words)):
            stacks.append(indices)
    if len(stacks) != 1:
        raise BenchError(f"{netlist_path}: {len(stacks)} PMOS feedback stacks from A to R, expected 1")
    for index in stacks[0]:
        lines[index], found = re.subn(r"\bw=[0-9.]+u\b", f"w={width_um}u", lines[index])
        if found != 1:
            raise BenchError(f"{netlist_path}: no width on '{lines[index]}'")
    return "\n".join(lines) + "\n"


def checks_case(work, corner, netlist, case, tag):
    """One case through capture_deck of benches/rdff/rdff.py: (old value stored, distance of Q from the new rail)."""
    new, slew, load = case.split("_")
    vdd = rdff.CORNERS[corner][1]
    slew_ns = rdff.SLEWS_NS[SLEWS.index(slew)]
    load_pf = rdff.LOADS_PF[LOADS.index(load)]
    folder = work / f"checks_{tag}" / case
    deck = rdff.capture_deck(corner, netlist, netlist.path, int(new), slew_ns, load_pf)
    values = rdff.figures(rdff.run(folder, deck, root), ("q_old", "a_old", "q_new"), folder)
    old = 1 - int(new)
    stored = rdff.at_rail(values["q_old"], old, vdd) and rdff.at_rail(values["a_old"], old, vdd)
    return stored, abs(values["q_new"] - int(new) * vdd)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--root", required=True)
    parser.add_argument("--netlist", required=True, help="the extracted zarth_rdff_1")
    parser.add_argument("--work", required=True)
    parser.add_argument("--corner", default="tt_1p20V_25C")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    global root, rdff
    root = pathlib.Path(args.root).resolve()
    sys.path.insert(0, str(root / "benches/rdff"))
    import rdff
    work = pathlib.Path(args.work).resolve()
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    corner = args.corner
    results = []

    def report(ok, text):
        print(("PASS " if ok else "FAIL ") + text, flush=True)
        results.append(ok)

    try:
        if corner not in rdff.CORNERS:
            raise BenchError(f"no corner {corner}")
        source = pathlib.Path(args.netlist).resolve()
        if not source.is_file():
            raise BenchError(f"no extracted netlist at {source}")
        netlist_path = work / "netlist" / source.name
        netlist_path.parent.mkdir()
        shutil.copyfile(source, netlist_path)
        deck = (root / DECK).read_text()
        plants = json.loads((root / CASES).read_text())
        wide_path = work / "netlist" / "feedback_pmos_wide.spice"
        wide_path.write_text(widened(netlist_path, plants["feedback_pmos"]["width_um"]))
        netlist, wide = rdff.Netlist(netlist_path), rdff.Netlist(wide_path)

        def refused(name, text, says):
            errors, found = outcome(run(work, name, text))
            return any(says in line for line in errors) and not found, errors[:1] or found

        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            drawn_run = pool.submit(bench, work, "bench", deck, corner, netlist_path)
            wide_run = pool.submit(bench, work, "feedback_pmos_wide", deck, corner, wide_path)
            worst_runs = [(plant, pool.submit(bench, work, f"worst_{plant['case']}",
                                              with_resistor(deck, plant["case"], plant["to"], plant["ohms"]),
                                              corner, netlist_path))
                          for plant in plants["worst"]]
            lost = plants["old_lost"]
            lost_run = pool.submit(refused, "old_lost", compose(with_resistor(deck, lost["case"], lost["to"], lost["ohms"]),
                                                                 corner, netlist_path),
                                   "did not hold the old value")
            missing_run = pool.submit(refused, "missing_netlist", compose(deck, corner, work / "absent.spice"), "Error")
            checks = {(tag, case): pool.submit(checks_case, work, corner, cells, case, tag)
                      for tag, cells in (("drawn", netlist), ("wide", wide)) for case in CASE_NAMES}

            # the deck against capture_deck, case by case, as drawn and with the wide feedback PMOS
            for tag, name, future in (("drawn", "as drawn", drawn_run), ("wide", "wide feedback PMOS", wide_run)):
                try:
                    found = future.result()
                except BenchError as error:
                    report(False, f"{name}: {error}")
                    continue
                worst = max(found[f"q_error_{case}_v"] for case in CASE_NAMES)
                report(abs(found["q_error_v"] - worst) <= 1e-6 * max(worst, 1e-12),
                       f"{name}: q_error_v {found['q_error_v']:.4g} V is the largest case, {worst:.4g} V")
                for case in CASE_NAMES:
                    try:
                        stored, error = checks[(tag, case)].result()
                    except rdff.BenchError as failure:
                        report(False, f"{name}: capture_deck {case}: {failure}")
                        continue
                    deck_error = found[f"q_error_{case}_v"]
                    report(stored and abs(deck_error - error) <= AGREEMENT_V,
                           f"{name} {case}: deck {deck_error:.4g} V, capture_deck {error:.4g} V, old value stored "
                           f"{stored}, within {AGREEMENT_V} V asked")
                if tag == "wide":
                    report(found["q_error_v"] > LOST_V,
                           f"wide feedback PMOS loses a value: q_error_v {found['q_error_v']:.4g} V, above {LOST_V} V asked")

            # the worst case is picked wherever it stands
            drawn = drawn_run.result() if drawn_run.exception() is None else None
            for plant, future in worst_runs:
                case = plant["case"]
                try:
                    found = future.result()
                except BenchError as error:
                    report(False, f"{plant['ohms']} from Q of {case} to {plant['to']}: {error}")
                    continue
                others = max(found[f"q_error_{other}_v"] for other in CASE_NAMES if other != case)
                planted = found[f"q_error_{case}_v"]
                ok = (drawn is not None and planted > others and planted > drawn[f"q_error_{case}_v"]
                      and abs(found["q_error_v"] - planted) <= 1e-6 * planted)
                report(ok, f"{plant['ohms']} from Q of {case} to {plant['to']}: q_error_v {found['q_error_v']:.4g} V, "
                           f"that case {planted:.4g} V, the others at most {others:.4g} V")

            ok, seen = lost_run.result()
            report(ok, f"a cell whose old value is lost voids the run: {seen}")
            ok, seen = missing_run.result()
            report(ok, f"a missing netlist voids the run: {seen}")
    except (BenchError, rdff.BenchError, OSError, ValueError, KeyError) as error:
        report(False, str(error))

    failed = results.count(False)
    print(f"capture_bench: {len(results) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
