import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

DRIVER = """read_lef {tech}
read_lef {root}/lef/zarth_site.lef
read_lef {root}/lef/zarth.lef
{planned}read_def {layout}
source {root}/blocks/shiftreg16/floorplan.tcl
source {root}/blocks/shiftreg16/stacks.tcl
set block [ord::get_db_block]
set regions {{{regions}}}
set low_inputs {{{low}}}
switch {step} {{
  drop {{
    zarth::drop_stacks $block
    puts "result: stacks [zarth::count_stacks $block]"
  }}
  count {{ puts "result: stacks [zarth::count_stacks $block]" }}
  taps {{ puts "result: taps [zarth::check_taps $block VSS]" }}
  plan {{ puts "result: rails [dict get [zarth::rail_plan $block $regions] rails]" }}
  retention {{
    zarth::make_regions $block $regions
    puts "result: drivers [zarth::check_retention_d $block $regions $low_inputs]"
  }}
  retention_unfenced {{ puts "result: drivers [zarth::check_retention_d $block $regions $low_inputs]" }}
  island {{ puts "result: pairs [join [lmap pair [zarth::check_island_under $block] {{lindex $pair 0}}]]" }}
  regions {{
    zarth::make_regions $block $regions
    puts "result: members [lsort [lmap inst [$block getInsts] {{
      string cat [$inst getName]=[[$inst getRegion] getName]=[[$inst getGroup] getName]
    }}]]"
  }}
  switches {{
    set names [zarth::place_switches $block [zarth::rail_plan $block $regions] {{^sw}} zarth_tap]
    puts "result: places [lmap name $names {{
      set inst [$block findInst $name]
      string cat $name:[[$inst getBBox] xMin]:[[$inst getBBox] yMin]:[$inst getOrient]:[$inst getPlacementStatus]
    }}]"
  }}
  gate {{
    zarth::gate_rails $block [zarth::rail_plan $block $regions]
    zarth::connect_supplies $block {{VDD power VSS ground TVDD VDD TVSS VSS}}
    set shapes {{}}
    foreach net [$block getNets] {{
      foreach swire [$net getSWires] {{
        foreach box [$swire getWires] {{
          set what [expr {{[$box isVia] ? [[$box getTechVia] getName] : [[$box getTechLayer] getName]}}]
          lappend shapes "[$net getName]:$what:[$box xMin]:[$box yMin]:[$box xMax]:[$box yMax]"
        }}
      }}
    }}
    puts "result: shapes [lsort $shapes]"
    set pins {{}}
    foreach inst [$block getInsts] {{
      foreach iterm [$inst getITerms] {{
        if {{[$iterm getNet] ne "NULL"}} {{ lappend pins "[$inst getName]/[[$iterm getMTerm] getName]=[[$iterm getNet] getName]" }}
      }}
    }}
    puts "result: pins [lsort $pins]"
  }}
}}
"""


def needed(text, needs):
    """Supply pins that need a stack, counted from the layout's components."""
    body = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.M | re.S)
    if not body:
        raise ValueError("the layout has no COMPONENTS section")
    masters = re.findall(r"^\s*- \S+ (\S+)", body[1], re.M)
    return sum(needs.get(master, 0) for master in masters)


def run(case, args, needs, tech):
    expected = ("fails", "stacks", "taps", "rails", "shapes", "pins", "pairs", "members", "places", "drivers")
    if not any(key in case for key in expected):
        return False, "the case names no expected result"
    folder = args.work / case["name"]
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    source = args.root / "tests/cases/block" / case["layout"]
    layout = folder / "layout.def"
    expected_stacks = None
    if source.exists():
        text = source.read_text()
        for old, new in case.get("edits", []):
            if text.count(old) != 1:
                return False, f"edit {old!r} matches {text.count(old)} times in {case['layout']}"
            text = text.replace(old, new)
        if "truncate" in case:
            text = text[:case["truncate"]]
        layout.write_text(text)
        if "stacks" in case:
            try:
                expected_stacks = needed(text, needs)
            except ValueError as error:
                return False, str(error)
    else:
        layout = source
    planned = ""
    if "lef" in case:
        planned = f"read_lef {args.root / 'tests/cases/block' / case['lef']}\n"
    driver = folder / "driver.tcl"
    driver.write_text(DRIVER.format(tech=tech, root=args.root, layout=layout, step=case["step"],
                                    regions=case.get("regions", ""), low=case.get("low", ""), planned=planned))
    try:
        done = subprocess.run([args.openroad, "-no_init", "-exit", str(driver)], cwd=folder,
                              capture_output=True, text=True, timeout=120)
    except subprocess.TimeoutExpired:
        return False, "openroad ran past 120 s"
    output = done.stdout + done.stderr
    (folder / "openroad.log").write_text(output)
    errors = [line for line in output.splitlines() if line.startswith(("Error", "[ERROR"))]
    results = dict(line.split(" ", 2)[1:] for line in output.splitlines()
                   if line.startswith("result: ") and line.count(" ") >= 2)

    if "fails" in case:
        if done.returncode == 0:
            return False, f"passed ({results or 'no result'}), but must fail"
        if not errors:
            return False, f"openroad exited with {done.returncode} and no error line"
        if not any(re.search(case["fails"], line) for line in errors):
            return False, f"failed with {errors[0]!r}, not /{case['fails']}/"
        return True, errors[0]
    if done.returncode != 0 or not results:
        return False, f"failed: {errors[0] if errors else f'exit {done.returncode}, no result'}"
    for key in ("rails", "shapes", "pins", "pairs", "members", "places", "drivers"):
        if key in case:
            if key not in results:
                return False, f"no {key} in the output"
            if results[key].split() != case[key]:
                return False, f"{key} are {results[key].split()}, expected {case[key]}"
    if "taps" in case and results.get("taps") != str(case["taps"]):
        return False, f"{results.get('taps')} taps, expected {case['taps']}"
    if "stacks" in case:
        value = int(results.get("stacks", -1))
        if value != case["stacks"] or value != expected_stacks:
            return False, f"{value} stacks, expected {case['stacks']} and {expected_stacks} pins need one"
        return True, f"{value} stacks for {expected_stacks} supply pins"
    return True, "; ".join(f"{key} {value}" for key, value in results.items())


def main():
    parser = argparse.ArgumentParser(description="cases of the block's rail plan, rails, supplies and via stacks")
    parser.add_argument("--root", type=Path, required=True)
    parser.add_argument("--work", type=Path, required=True)
    parser.add_argument("--openroad", default="openroad")
    parser.add_argument("--only", action="append", help="run the named cases alone")
    args = parser.parse_args()
    args.root = args.root.resolve()
    args.work = args.work.resolve()

    if not os.environ.get("PDK_ROOT"):
        sys.exit("block_cases: PDK_ROOT is not set")
    tech = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
    if not tech.exists():
        sys.exit(f"block_cases: no technology LEF at {tech}")
    if shutil.which(args.openroad) is None:
        sys.exit(f"block_cases: {args.openroad} is not on PATH")
    try:
        table = json.loads((args.root / "tests/cases/block/cases.json").read_text())
        cases, needs = table["cases"], table["needs"]
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"block_cases: cannot read tests/cases/block/cases.json: {error}")

    unknown = set(args.only or []) - {case["name"] for case in cases}
    if unknown:
        sys.exit(f"block_cases: no case named {', '.join(sorted(unknown))}")
    failed, misses, ran = [], [], 0
    for case in cases:
        if args.only and case["name"] not in args.only:
            continue
        ran += 1
        passed, detail = run(case, args, needs, tech)
        if passed:
            print(f"pass {case['name']}: {detail}")
        elif "miss" in case:
            misses.append(case["name"])
            print(f"miss {case['name']}: {detail} (listed: {case['miss']})")
        else:
            failed.append(case["name"])
            print(f"FAIL {case['name']}: {detail}")
    print(f"block_cases: {ran - len(failed) - len(misses)} passed, {len(misses)} listed misses, {len(failed)} failed")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
