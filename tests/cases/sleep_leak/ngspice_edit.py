import json
import os
import re
import subprocess
import sys

# stands in for ngspice: runs the real one, then edits its "name = value" lines as
# SLEEP_LEAK_EDITS asks, a JSON list of {"scale": regex, "factor": x}, {"set": name, "value": text},
# {"drop": name}, {"append": line} and {"exit": code}


def main():
    edits = json.loads(os.environ.get("SLEEP_LEAK_EDITS", "[]"))
    done = subprocess.run([os.environ["SLEEP_LEAK_NGSPICE"]] + sys.argv[1:], capture_output=True, text=True)
    lines = []
    for line in done.stdout.splitlines():
        match = re.fullmatch(r"(\S+) = (\S+)", line)
        if match:
            name, value = match.groups()
            if any(edit.get("drop") == name for edit in edits):
                continue
            for edit in edits:
                if "scale" in edit and re.search(edit["scale"], name):
                    value = f"{float(value) * edit['factor']:.9e}"
                if edit.get("set") == name:
                    value = edit["value"]
            line = f"{name} = {value}"
        lines.append(line)
    lines += [edit["append"] for edit in edits if "append" in edit]
    sys.stdout.write("\n".join(lines) + "\n")
    sys.stderr.write(done.stderr)
    codes = [edit["exit"] for edit in edits if "exit" in edit]
    return codes[-1] if codes else done.returncode


if __name__ == "__main__":
    sys.exit(main())
