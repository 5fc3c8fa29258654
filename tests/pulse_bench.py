import argparse
import concurrent.futures
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

DECK = "benches/pulse/pulse_rdff_1.sp"
CASES = "tests/cases/pulse/plants.json"
STEPS = "    foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13\n"
ENDS_ONLY = "    foreach step 0 1\n"
PLANT_STEPS = "    foreach step 0 1 2 3 4 5 6 7\n"
PARAMETERS = ".param first=0 saving=1 width_ns=4.06\n"
SET_UP_SAVE = "2n 0 2.05n {vdd} 5n {vdd} 5.05n 0 "
CELL_LINE = "xdut d clk save restore q tvdd 0 vdd 0 zarth_rdff_1\n"
# the balloon at the other bit from the first one, held while the operating point is found
WRONG_BALLOON = ".ic v(xdut.bl)={(1-first)*vdd} v(xdut.blb)={first*vdd}\n"

# the deck's bracket and timing, in ns
BRACKET = (0.06, 4.06)
RESOLUTION = (BRACKET[1] - BRACKET[0]) / 2 ** 12
PULSE_HALF_SWING = 9.025
SETTLE = 2.0
SET_UP_READ = 8.9
SHORT, LONG = 0.95, 1.05

DIRECTIONS = (("save", 1), ("save", 0), ("restore", 1), ("restore", 0))
FIGURES = ("save_1_ns", "save_0_ns", "restore_1_ns", "restore_0_ns", "save_min_ns", "restore_min_ns")
NODES = {"a": "xdut.a", "x": "xdut.x", "b": "xdut.b", "r": "xdut.r", "q": "q", "bl": "xdut.bl", "blb": "xdut.blb"}

root = None
rdff = None


class BenchError(Exception):
    pass


def compose(deck, corner, netlist):
    """The deck as the sign-off runs it: its title, then the models, the supply and the cell, then the rest."""
    title, rest = deck.split("\n", 1)
    vdd = rdff.CORNERS[corner][1]
    header = rdff.header(title, corner, netlist)
    return f"{header}.param vdd={vdd}\n{rest}"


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


def replaced(text, old, new):
    if old not in text:
        raise BenchError(f"{DECK}: no '{old.strip()}' to replace")
    return text.replace(old, new, 1)


def same(printed, other):
    """two printings of one number"""
    return abs(printed - other) <= 1e-6 * abs(other)


def with_bracket(deck, bracket):
    for name, value in bracket.items():
        default = BRACKET[0] if name.endswith("short") else BRACKET[1]
        deck = replaced(deck, f"set {name} = {default:g}\n", f"set {name} = {value:.6f}\n")
    return deck


# single transients

def single(work, corner, netlist, deck, operation, bit, width, tag):
    """Runs one pulse of the given width and returns (set up, written) as judged here."""
    vdd = rdff.CORNERS[corner][1]
    first = 1 - bit if operation == "save" else bit
    saving = 1 if operation == "save" else 0
    circuit = replaced(deck[:deck.index(".control")], PARAMETERS,
                       f".param first={first} saving={saving} width_ns={width:.6f}\n")
    read = PULSE_HALF_SWING + width + SETTLE
    lines = [".control", f"tran 1p {read + 0.1:.6f}n 0 10p"]
    for node, probe in NODES.items():
        lines.append(f"meas tran {node}_before find v({probe}) at={SET_UP_READ}n")
        lines.append(f"meas tran {node}_after find v({probe}) at={read:.6f}n")
        lines.append(f'echo "probe {node}_before $&{node}_before"')
        lines.append(f'echo "probe {node}_after $&{node}_after"')
    text = compose(circuit + "\n".join(lines + [".endc", ".end", ""]), corner, netlist)
    log = run(work, f"single_{operation}{bit}_{tag}", text)
    errors, _ = outcome(log)
    values = {name: rdff.number(value, name) for name, value in re.findall(r"^probe (\S+) (\S+)$", log, re.M)}
    if errors or len(values) != 2 * len(NODES):
        raise BenchError(f"single {operation} of {bit} at {width:.6f} ns: {errors[:1] or 'missing probes'}")

    def holds(when, core, balloon):
        levels = {"a": core, "x": 1 - core, "b": 1 - core, "r": core, "q": core, "bl": balloon, "blb": 1 - balloon}
        return all(rdff.at_rail(values[f"{node}_{when}"], level, vdd) for node, level in levels.items())

    # before the pulse the core holds the other bit of D and the balloon the first
    return holds("before", 1 - first, first), holds("after", bit, bit)


# planted netlists

def planted(netlist_path, model, scale):
    """The netlist with the devices of one model whose gate is a key of scale narrowed by its factor,
    leaving out the inverters that drive saveb and restoreb."""
    netlist = rdff.Netlist(netlist_path)
    complements = netlist.pieces("saveb") | netlist.pieces("restoreb")
    gates = {piece: gate for gate in scale for piece in netlist.pieces(gate)}
    lines = list(netlist.lines)
    counts = dict.fromkeys(scale, 0)
    for index in range(netlist.start + 1, netlist.end):
        words = lines[index].split()
        if len(words) < 6 or words[0][0].lower() not in "xm" or words[5].lower() != model:
            continue
        drain, gate, source = (word.lower() for word in words[1:4])
        if gate not in gates or drain in complements or source in complements:
            continue
        factor = scale[gates[gate]]
        lines[index], found = re.subn(r"\bw=([0-9.]+)u\b", lambda match: f"w={float(match.group(1)) * factor:.4g}u",
                                      lines[index])
        if found != 1:
            raise BenchError(f"{netlist_path}: no width on '{lines[index]}'")
        counts[gates[gate]] += 1
    missing = [gate for gate, count in counts.items() if not count]
    if missing:
        raise BenchError(f"{netlist_path}: no {model} gated by {', '.join(missing)}")
    return "\n".join(lines) + "\n", counts


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--root", required=True)
    parser.add_argument("--netlist", required=True, help="the extracted zarth_rdff_1")
    parser.add_argument("--work", required=True)
    parser.add_argument("--corner", default="ss_1p08V_125C")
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
        netlist = work / "netlist" / source.name
        netlist.parent.mkdir()
        shutil.copyfile(source, netlist)
        deck = (root / DECK).read_text()

        # the deck as drawn
        errors, found = outcome(run(work, "bench", compose(deck, corner, netlist)))
        if errors or len(found) != len(FIGURES):
            raise BenchError(f"the deck at {corner} gave {errors[:1] or 'no figures'}, see {work / 'bench'}")
        print(f"deck at {corner}: " + ", ".join(f"{name} {value:.6g}" for name, value in found.items()))
        for operation in ("save", "restore"):
            slower = max(found[f"{operation}_1_ns"], found[f"{operation}_0_ns"])
            report(same(found[f"{operation}_min_ns"], slower),
                   f"as drawn: {operation}_min_ns {found[f'{operation}_min_ns']:.6g} is the slower of "
                   f"{found[f'{operation}_1_ns']:.6g} and {found[f'{operation}_0_ns']:.6g}")
        widths = {(operation, bit): found[f"{operation}_{bit}_ns"] for operation, bit in DIRECTIONS}

        ends_only = replaced(deck, STEPS, ENDS_ONLY)
        plants = json.loads((root / CASES).read_text())

        def refused(name, text, says, figure_expected=False):
            errors, figures = outcome(run(work, name, text))
            if figure_expected:
                return not errors and len(figures) == len(FIGURES), errors[:1] or sorted(figures)
            return any(all(part in line for part in says) for line in errors) and not figures, errors[:1] or figures

        def plant_case(plant):
            text, counts = planted(netlist, plant["model"], plant["scale"])
            path = work / "plants" / f"{plant['name']}.spice"
            path.parent.mkdir(exist_ok=True)
            path.write_text(text)
            errors, figures = outcome(run(work, plant["name"], compose(replaced(deck, STEPS, PLANT_STEPS),
                                                                        corner, path)))
            return counts, errors, figures

        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            # the found widths against single transients just short of them and just past them
            singles = {(operation, bit, factor): pool.submit(single, work, corner, netlist, deck, operation, bit,
                                                             factor * widths[(operation, bit)], f"{factor:g}")
                       for operation, bit in DIRECTIONS for factor in (SHORT, LONG)}

            # the slower bit is picked whichever it is
            planted_runs = [(plant, pool.submit(plant_case, plant)) for plant in plants]

            # brackets that must be refused, and ends just past the slower bit that must be taken
            brackets = []
            for operation in ("save", "restore"):
                least = min(widths[(operation, 1)], widths[(operation, 0)])
                most = max(widths[(operation, 1)], widths[(operation, 0)])
                slower = 1 if widths[(operation, 1)] >= widths[(operation, 0)] else 0
                brackets += [
                    (f"{operation} bracket from {1.5 * most:.4f} ns, both ends write",
                     {f"{operation}_short": 1.5 * most}, (f"{operation} of 1,", "not bracketed", "both give 1"), False),
                    (f"{operation} bracket to {0.5 * least:.4f} ns, both ends fail",
                     {f"{operation}_long": 0.5 * least}, (f"{operation} of 1,", "not bracketed", "both give 0"), False),
                    (f"{operation} bracket from {BRACKET[1]:g} ns to {BRACKET[0]:g} ns, ends swapped",
                     {f"{operation}_short": BRACKET[1], f"{operation}_long": BRACKET[0]},
                     (f"{operation} of 1,", "the short end writes"), False),
                    (f"{operation} long end {most - 2 * RESOLUTION:.6f} ns, two steps short of the slower bit",
                     {f"{operation}_long": most - 2 * RESOLUTION},
                     (f"{operation} of {slower},", "not bracketed", "both give 0"), False),
                    (f"{operation} long end {most + 2 * RESOLUTION:.6f} ns, two steps past the slower bit",
                     {f"{operation}_long": most + 2 * RESOLUTION}, (), True),
                ]
            bracket_runs = [(name, pool.submit(refused, f"bracket{index}",
                                               compose(with_bracket(ends_only, bracket), corner, netlist),
                                               says, taken), taken)
                            for index, (name, bracket, says, taken) in enumerate(brackets)]

            # without the first SAVE the balloon keeps what the operating point gave it, and the operating point
            # of the mixed cell leaves it at the first bit, so the balloon is started at the other bit
            no_set_up = replaced(replaced(ends_only, SET_UP_SAVE, ""), CELL_LINE, CELL_LINE + WRONG_BALLOON)
            set_up_run = pool.submit(refused, "no_set_up_save", compose(no_set_up, corner, netlist),
                                     ("the set-up did not leave",))

            # a missing cell voids the run
            missing_run = pool.submit(refused, "missing_netlist", compose(ends_only, corner, work / "absent.spice"),
                                      ("Error",))

            for (operation, bit, factor), future in singles.items():
                width = factor * widths[(operation, bit)]
                try:
                    set_up, written = future.result()
                except BenchError as error:
                    report(False, str(error))
                    continue
                expected = factor > 1
                report(set_up and written == expected,
                       f"single {operation} of {bit} at {factor:g} x {widths[(operation, bit)]:.6g} = {width:.6g} ns: "
                       f"set up {set_up}, writes {written}, expected {expected}")

            for plant, future in planted_runs:
                try:
                    counts, errors, figures = future.result()
                except BenchError as error:
                    report(False, f"{plant['name']}: {error}")
                    continue
                for operation, bit in plant["slower"].items():
                    slow, fast = figures.get(f"{operation}_{bit}_ns"), figures.get(f"{operation}_{1 - bit}_ns")
                    least = figures.get(f"{operation}_min_ns")
                    ok = not errors and None not in (slow, fast, least) and slow > fast and same(least, slow)
                    report(ok, f"{plant['name']} ({', '.join(f'{count} gated by {gate}' for gate, count in counts.items())}): "
                               f"{operation} of {bit} {slow} ns, of {1 - bit} {fast} ns, {operation}_min_ns {least}, "
                               f"expected the time of {bit}" + (f", {errors[0]}" if errors else ""))

            for name, future, taken in bracket_runs:
                ok, seen = future.result()
                report(ok, f"{name} is {'taken' if taken else 'refused'}: {seen}")

            ok, seen = set_up_run.result()
            report(ok, f"without the set-up SAVE the run is void: {seen}")
            ok, seen = missing_run.result()
            report(ok, f"a missing netlist voids the run: {seen}")
    except (BenchError, rdff.BenchError, OSError, ValueError, KeyError) as error:
        report(False, str(error))

    failed = results.count(False)
    print(f"pulse_bench: {len(results) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
