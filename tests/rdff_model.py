import argparse
import pathlib
import re
import shutil
import subprocess
import sys

CELL = "zarth_rdff_1"

# saves the stored bit, stores its complement, then restores or not; prints Q after each step
BENCH = """`timescale 1ns / 1ps
module bench;
  reg D = 0, CLK = 1, SAVE = 0, RESTORE = 0;
  wire Q;
  supply1 high;
  supply0 low;
  zarth_rdff_1 dut (.D(D), .CLK(CLK), .SAVE(SAVE), .RESTORE(RESTORE), .Q(Q),
                    .TVDD(high), .TVSS(low), .VDD(high), .VSS(low));

  task store(input value);
    begin
      D = value;
      #5 CLK = 0;
      #5 CLK = 1;
      #5;
    end
  endtask

  initial begin
    store(BIT);
    $display("stored %b", Q);
    SAVE = 1;
    #5 SAVE = 0;
    #5 store(!BIT);
    $display("changed %b", Q);
    if (RESTORE_ON) begin
      RESTORE = 1;
      #5 RESTORE = 0;
    end
    #5 $display("after %b", Q);
    store(!BIT);
    $display("kept %b", Q);
    $finish;
  end
endmodule
"""


class ModelError(Exception):
    pass


def simulate(model, work, bit, restore):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if not iverilog or not vvp:
        raise ModelError("iverilog and vvp must be on PATH")
    if not model.is_file():
        raise ModelError(f"no model at {model}")
    name = f"bit{bit}_{'restore' if restore else 'withheld'}"
    folder = work / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    bench = folder / "bench.v"
    bench.write_text(BENCH.replace("RESTORE_ON", str(int(restore))).replace("!BIT", f"1'b{1 - bit}")
                     .replace("BIT", f"1'b{bit}"))
    compiled = subprocess.run([iverilog, "-o", str(folder / "bench.vvp"), str(bench), str(model)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ModelError(f"{name}: iverilog exited {compiled.returncode}: {compiled.stderr.strip()}")
    run = subprocess.run([vvp, "-n", str(folder / "bench.vvp")], capture_output=True, text=True)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ModelError(f"{name}: vvp exited {run.returncode}")
    printed = dict(re.findall(r"^(stored|changed|after|kept) ([01xz])$", run.stdout, re.M))
    if sorted(printed) != ["after", "changed", "kept", "stored"]:
        raise ModelError(f"{name}: cannot read the bench's output, see {folder / 'run.log'}")
    return name, printed


def problems_of(model, work):
    """Every way in which the model's retention differs from the cell's, empty when it agrees."""
    problems = []
    for bit in (0, 1):
        for restore in (True, False):
            name, seen = simulate(model, work, bit, restore)
            expected = {"stored": bit, "changed": 1 - bit, "after": bit if restore else 1 - bit, "kept": 1 - bit}
            for step, value in expected.items():
                if seen[step] != str(value):
                    problems.append(f"{name}: Q is {seen[step]} {step}, expected {value}")
    return problems


def broken_copies(model, work):
    """Copies of the model with one part of the balloon taken out, each of which the bench must refuse."""
    text = model.read_text()
    restore = re.search(r"\n\s*always @\(RESTORE or balloon\)\n\s*if \(RESTORE\)\n\s*core = balloon;", text)
    save = re.search(r"\n\s*always @\(SAVE or core\)\n\s*if \(SAVE\)\n", text)
    if not restore or not save:
        raise ModelError(f"{model}: the save or restore block is not written as expected, so no broken copy is made")
    copies = {
        "no_restore": text[:restore.start()] + text[restore.end():],
        "save_always": text[:save.start()] + "\n  always @(core)\n    if (1'b1)\n" + text[save.end():],
    }
    paths = {}
    for name, body in copies.items():
        path = work / "broken" / f"{name}.v"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(body)
        paths[name] = path
    return paths


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--root", required=True)
    parser.add_argument("--work", required=True)
    args = parser.parse_args()
    root = pathlib.Path(args.root)
    work = pathlib.Path(args.work)
    model = root / "verilog" / f"{CELL}.v"
    failures = 0

    try:
        problems = problems_of(model, work / "model")
        print(("FAIL " if problems else "PASS ") + f"{model.name}" + ("" if not problems else ": " + "; ".join(problems)))
        failures += bool(problems)

        for name, path in broken_copies(model, work).items():
            caught = problems_of(path, work / name)
            print(("PASS " if caught else "FAIL ") + f"{name} is refused" + (f": {caught[0]}" if caught else ""))
            failures += not caught

        try:
            problems_of(work / "absent.v", work / "absent")
            print("FAIL a missing model is not refused")
            failures += 1
        except ModelError as error:
            print(f"PASS a missing model is refused: {error}")
    except ModelError as error:
        print(f"FAIL {error}")
        failures += 1

    print(f"rdff_model: {failures} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
