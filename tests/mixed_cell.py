import argparse
import json
import pathlib
import shutil
import subprocess
import sys

import klayout.db as db

CELL = "zarth_mixed_inv"
STICK = "tests/cases/mixed/zarth_mixed_inv.stick"
CONFIG = "signoff/mixed_test.toml"
CHECKS = ("drc", "lvs", "abutment")

# signoff/mixed_test.toml names build/mixed, so the cell is drawn there whatever the build folder is,
# as the header study draws into build/study
DRAWN = "build/mixed"


class CheckError(Exception):
    pass


def dbu(value):
    return round(value * 1000)


def read_layout(path):
    if not path.is_file():
        raise CheckError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: cannot read: {error}")
    if len(layout.top_cells()) != 1 or abs(layout.dbu - 0.001) > 1e-12:
        raise CheckError(f"{path}: expected one top cell in nm units")
    return layout, layout.top_cells()[0]


def well_plan(path, template):
    """The problems of the mixed well plan in the drawn layout."""
    layout, top = read_layout(path)
    layers = {name: layout.layer(*template["layers"][name]) for name in
              ("Activ", "pSD", "NWell", "Cont", "Metal1", "Metal1.text", "Via1", "Metal2", "Metal2.text")}

    def region(name):
        return db.Region(top.begin_shapes_rec(layers[name])).merged()

    rules = template["kit_rules"]
    problems = []

    # two NWell pieces: the one under the VDD rail (band, skirt and core) and the island
    nwell = region("NWell")
    pieces = [db.Region(piece) for piece in nwell.each()]
    rail_top = dbu(template["site"]["height"] + template["nwell"]["overhang"])
    vdd = [piece for piece in pieces if piece.bbox().top == rail_top]
    islands = [piece for piece in pieces if piece.bbox().top != rail_top]
    if len(vdd) != 1 or len(islands) != 1:
        return problems + [f"{len(pieces)} NWell pieces, expected the VDD well and one island"]
    well, island = vdd[0], islands[0]

    gap = dbu(template["mixed"]["gap"])
    if gap < dbu(rules["nwell_space_different_net"]):
        problems.append(f"the template's mixed gap {gap} nm is below NW.b1")
    close = island.separation_check(well, gap)
    if not close.is_empty():
        problems.append(f"the island comes within {gap} nm of the VDD NWell at {close[0]}")

    short_bottom = dbu(template["short_island"]["bottom"])
    box = island.bbox()
    if box.bottom != short_bottom:
        problems.append(f"the island's bottom is at {box.bottom} nm, not the short island's {short_bottom} nm")

    # NMOS under the island keep NW.d below it
    activ = region("Activ")
    nmos = activ - region("pSD") - nwell
    under = [piece.bbox() for piece in nmos.each() if piece.bbox().left < box.right and piece.bbox().right > box.left]
    if not under:
        problems.append("no NMOS under the island")
    limit = box.bottom - dbu(rules["nwell_space_nactiv"])
    for nmos_box in under:
        if nmos_box.top > limit:
            problems.append(f"an NMOS under the island reaches {nmos_box.top} nm, above {limit} nm")

    # nothing under the VSS rail, and every ptap on TVSS
    half = dbu(template["rails"]["width"]) // 2
    rail = db.Region(db.Box(top.bbox().left - 1000, -half, top.bbox().right + 1000, half))
    if not (activ & rail).is_empty():
        problems.append(f"Activ under the VSS rail at {(activ & rail).bbox()}")
    problems += ptap_nets(layout, top, layers, nwell)
    return problems


def ptap_nets(layout, top, layers, nwell):
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    made = {name: netlist.make_layer(index, name) for name, index in layers.items() if not name.endswith(".text")}
    texts = {name: netlist.make_text_layer(layers[name], name) for name in ("Metal1.text", "Metal2.text")}
    ptap = (made["Activ"] & made["pSD"]) - netlist.make_layer(layers["NWell"], "nwell")
    netlist.register(ptap, "ptap")
    chain = [ptap, made["Cont"], made["Metal1"], made["Via1"], made["Metal2"]]
    for layer in chain:
        netlist.connect(layer)
    for lower, upper in zip(chain, chain[1:]):
        netlist.connect(lower, upper)
    netlist.connect(made["Metal1"], texts["Metal1.text"])
    netlist.connect(made["Metal2"], texts["Metal2.text"])
    netlist.extract_netlist()

    names = set()
    for circuit in netlist.netlist().each_circuit():
        for net in circuit.each_net():
            if not netlist.shapes_of_net(net, ptap, True).is_empty():
                names.add(net.expanded_name())
    if not names:
        return ["no ptap in the cell"]
    return [] if names == {"TVSS"} else [f"the ptap lies on {sorted(names)}, not on TVSS alone"]


def verdict(output, report_path):
    """The problems of a signoff run that should end PARTIAL with drc, lvs and abutment passed."""
    lines = [line for line in output.splitlines() if line.strip()]
    if not lines:
        return ["signoff printed nothing"]
    problems = []
    if not lines[-1].startswith("SIGNOFF PARTIAL "):
        problems.append(f"last line is '{lines[-1]}'")
    try:
        report = json.loads(pathlib.Path(report_path).read_text())
        checks = report["checks"]
        statuses = {name: check["status"] for name, check in checks.items()}
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        return problems + [f"cannot read {report_path}: {error!r}"]
    if report.get("verdict") != "PARTIAL":
        problems.append(f"report verdict is {report.get('verdict')!r}")
    for name in CHECKS:
        if statuses.get(name) != "pass":
            problems.append(f"{name} is {statuses.get(name, 'missing')}")
    failed = sorted(name for name, status in statuses.items() if status != "pass")
    if failed:
        problems.append(f"not passed: {', '.join(failed)}")
    return problems


def run_signoff(program, root, out, jobs):
    command = [program, "run", CONFIG, "--only", ",".join(CHECKS), "--out", str(out), "-j", jobs]
    try:
        run = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=1200)
    except (OSError, subprocess.TimeoutExpired) as error:
        return [f"cannot run signoff: {error}"]
    output = run.stdout + run.stderr
    print(output.strip())
    problems = verdict(output, out / "report.json")
    if run.returncode != 0:
        problems.append(f"signoff exited {run.returncode}")
    return problems


def draw(root, zarthgen, out):
    gds = out / "gds" / f"{CELL}.gds"
    if gds.exists():
        gds.unlink()
    try:
        run = subprocess.run([str(zarthgen), "--template", "tech/template.json", "--hardening", "rules/hardening.json",
                              "--out", str(out), STICK], cwd=root, capture_output=True, text=True)
    except OSError as error:
        raise CheckError(f"cannot run zarthgen: {error}")
    if run.returncode != 0:
        raise CheckError(f"zarthgen exited {run.returncode}: {run.stderr.strip()}")
    return gds


def variants(gds, template, work):
    """Copies of the drawn cell, each moved just past one limit of the well plan or up to it, with what the
    check must say (nothing where it must pass)."""
    layout, top = read_layout(gds)
    nwell = layout.layer(*template["layers"]["NWell"])
    activ = layout.layer(*template["layers"]["Activ"])
    psd = layout.layer(*template["layers"]["pSD"])
    metal1 = layout.layer(*template["layers"]["Metal1"])
    pieces = [db.Region(piece) for piece in db.Region(top.begin_shapes_rec(nwell)).merged().each()]
    island = min(pieces, key=lambda piece: piece.bbox().top).bbox()
    well = max(pieces, key=lambda piece: piece.bbox().top)
    band = dbu(template["island"]["band_bottom"])
    well_left = (well & db.Region(db.Box(island.right, 0, well.bbox().right, band))).bbox().left
    gap = dbu(template["mixed"]["gap"])
    nwd = dbu(template["kit_rules"]["nwell_space_nactiv"])
    nmos_left = island.left + 1000
    tvss_x = dbu(template["metal2"]["first_track"] + template["supply_tracks"]["TVSS"] * template["metal2"]["pitch"])
    ring_y = dbu(template["metal1"]["first_track"] + template["island"]["ptap_bottom_track"] * template["metal1"]["pitch"])

    nmos = db.Box(nmos_left, island.bottom - nwd - 100, nmos_left + 300, island.bottom - nwd)
    changes = {
        "gap_at_limit": ("", [(nwell, db.Box(island.right, island.bottom, well_left - gap, island.top))]),
        "gap_short": ("comes within", [(nwell, db.Box(island.right, island.bottom, well_left - gap + 5, island.top))]),
        "island_low": ("the island's bottom",
                       [(nwell, db.Box(island.left, island.bottom - 5, island.right, island.bottom))]),
        "nmos_at_limit": ("", [(activ, nmos)]),
        "nmos_high": ("an NMOS under the island reaches",
                      [(activ, db.Box(nmos.left, nmos.bottom, nmos.right, nmos.top + 5))]),
        "ptap_under_rail": ("under the VSS rail",
                            [(activ, db.Box(0, -150, 600, 150)), (psd, db.Box(-70, -220, 670, 220))]),
        "ptap_on_vss": ("not on TVSS alone", [(metal1, db.Box(tvss_x - 105, 0, tvss_x + 105, ring_y))]),
        "island_joined": ("NWell pieces",
                          [(nwell, db.Box(island.right, island.top - 700, well_left + 10, island.top))]),
    }
    for name, (says, boxes) in changes.items():
        copy = db.Layout()
        copy.read(str(gds))
        cell = copy.top_cells()[0]
        for index, box in boxes:
            cell.shapes(copy.layer(layout.get_info(index))).insert(box)
        path = work / f"{name}.gds"
        copy.write(str(path))
        yield name, says, path

    garbled = work / "garbled.gds"
    garbled.write_bytes(gds.read_bytes()[:200])
    yield "garbled", "cannot read", garbled
    yield "missing", "no layout", work / "absent.gds"


def run_case(says, action):
    """Runs a check that must pass where says is empty, and otherwise fail with says in a problem."""
    try:
        problems = action()
    except CheckError as error:
        problems = [str(error)]
    if not says:
        return problems
    if not problems:
        return ["the check passed, expected a failure"]
    return [] if any(says in problem for problem in problems) else [f"no problem says '{says}': {problems}"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--root", required=True)
    parser.add_argument("--zarthgen", required=True)
    parser.add_argument("--work", required=True)
    parser.add_argument("--jobs", default="2")
    args = parser.parse_args()

    root = pathlib.Path(args.root).resolve()
    work = pathlib.Path(args.work).resolve()
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    template = json.loads((root / "tech/template.json").read_text())
    results = []

    # the checks of this script on cases just past their limits, and on unreadable input
    try:
        gds = draw(root, pathlib.Path(args.zarthgen).resolve(), root / DRAWN)
        for name, says, path in variants(gds, template, work):
            results.append((f"well_plan_{name}", run_case(says, lambda: well_plan(path, template))))
    except CheckError as error:
        gds = None
        results.append(("draw", [str(error)]))

    cases_folder = root / "tests/cases/mixed/signoff"
    for name, case in json.loads((cases_folder / "cases.json").read_text()).items():
        output = (cases_folder / case["output"]).read_text()
        report = cases_folder / case["report"]
        results.append((f"verdict_{name}", run_case(case["says"], lambda: verdict(output, report))))

    # a sign-off that is missing or prints nothing
    results.append(("signoff_missing", run_case("cannot run signoff", lambda: run_signoff(
        str(work / "absent" / "signoff"), root, work / "absent", args.jobs))))
    results.append(("signoff_silent", run_case("printed nothing", lambda: run_signoff(
        "true", root, work / "silent", args.jobs))))

    # the drawn cell
    if gds:
        results.append(("well_plan", run_case("", lambda: well_plan(gds, template))))
        results.append(("signoff", run_signoff("signoff", root, work / "signoff", args.jobs)))

    failures = 0
    for name, problems in results:
        print(("FAIL " if problems else "PASS ") + name + (": " + "; ".join(problems) if problems else ""))
        failures += bool(problems)
    print(f"{len(results) - failures} passed, {failures} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
