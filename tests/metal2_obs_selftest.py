#!/usr/bin/env python3
import os
import re
import subprocess
import sys

PASS, FAIL, UNUSABLE = 0, 1, 2
CHECKER = os.path.join(os.path.dirname(os.path.abspath(__file__)), "metal2_obs.py")


def run(gds, lef):
    done = subprocess.run([sys.executable, CHECKER, gds, lef], capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


# CASES
# Each edits the LEF of a generated cell that uses Metal2, and names the
# status and a text that the report must hold.
def first_obs_rect(text, change):
    lines = text.split("\n")
    inside, layer = False, None
    for number, line in enumerate(lines):
        words = line.split()
        if words[:1] == ["OBS"]:
            inside = True
        elif inside and words[:1] == ["LAYER"]:
            layer = words[1]
        elif inside and layer == "Metal2" and words[:1] == ["RECT"]:
            lines[number] = change(line)
            return "\n".join(line for line in lines if line is not None)
    raise SystemExit("FAIL: the generated LEF holds no Metal2 OBS rectangle to edit")


CASES = {
    "good": (lambda text: text, PASS, "cover every internal Metal2 shape"),
    "missing_obs": (lambda text: first_obs_rect(text, lambda line: None), FAIL, "under no OBS"),
    "garbled_obs": (lambda text: first_obs_rect(text, lambda line: re.sub(r"\s*;\s*$", "", line)), UNUSABLE,
                    "garbled RECT"),
    "missing_lef": (None, UNUSABLE, "cannot read LEF"),
}


def main(arguments):
    if len(arguments) != 3 or arguments[0] not in CASES:
        print(f"usage: metal2_obs_selftest.py {{{','.join(CASES)}}} CELL_FOLDER WORK_FOLDER")
        return 1
    name, cell, work = arguments
    os.makedirs(work, exist_ok=True)
    edit, expected, needle = CASES[name]
    gds, lef = os.path.join(cell, "cell.gds"), os.path.join(work, f"{name}.lef")
    if edit is None:
        lef = os.path.join(work, "absent.lef")
    else:
        with open(os.path.join(cell, "cell.lef"), encoding="utf-8") as stream:
            text = edit(stream.read())
        with open(lef, "w", encoding="utf-8") as stream:
            stream.write(text)
    status, report = run(gds, lef)
    print(report, end="")
    problems = []
    if status != expected:
        problems.append(f"{name} gives status {status}, not {expected}")
    if needle not in report:
        problems.append(f"the report on {name} holds no {needle!r}")
    for problem in problems:
        print(f"FAIL: {problem}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
