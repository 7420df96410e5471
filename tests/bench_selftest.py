#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys

import tally
from tally import check

HEADER = "| case | devices | sites | bound | proven least | rlimit units | time (s) |"
SEPARATOR = "|---|---|---|---|---|---|---|"

# REPORT PROBLEMS
# Stand-in, and a text that the quoted problem must hold.
BAD_CASES = [
    ("garbled", "is not valid JSON"),
    ("no_rlimit", "lacks \"rlimit\""),
    ("text_sites", "\"sites\" must be a non-negative integer, not \"12\""),
    ("bool_devices", "\"devices\" must be a non-negative integer, not true"),
    ("negative_rlimit", "\"rlimit\" must be a non-negative number, not -1"),
    ("proven_below", "proven is true with low_sites 11 and sites 12"),
    ("open_at_sites", "proven is false with low_sites 12 and sites 12"),
    ("low_above", "low_sites 13 is above sites 12"),
    ("bound_above", "bound_sites 39 is above low_sites 38"),
    ("fails", "ovgen: fails: no routed layout within 40 sites"),
    ("no_report", "no report"),
]

def cells(line):
    return [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]


class Run:
    def __init__(self, bench, work, standin, descriptions):
        out = os.path.join(work, "out")
        command = [sys.executable, bench, "--ovgen", os.path.join(work, "standins", standin), "--out", out]
        result = subprocess.run(command + descriptions, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                                timeout=60)
        self.status = result.returncode
        self.stdout = result.stdout
        self.stderr = result.stderr
        lines = [line for line in result.stdout.splitlines() if line.strip()]
        self.header = lines[:2]
        self.rows = [cells(line) for line in lines[2:]]
        self.stray = [line for line in lines if not line.startswith("|")]

    def describe(self):
        return f"status {self.status}, stdout {self.stdout!r}, stderr {self.stderr!r}"


def check_table(name, run, count):
    good = run.header == [HEADER, SEPARATOR] and len(run.rows) == count and not run.stray
    good = good and all(len(row) == 7 for row in run.rows) and "Traceback" not in run.stderr
    check(f"{name}: one table of {count} row{'s' if count > 1 else ''}", good, run.describe())


def check_good_row(name, row, expected):
    good = row[:6] == expected and re.fullmatch(r"\d+\.\d", row[6]) is not None
    check(f"{name}: row {expected}", good, f"row {row}")


def check_error_row(name, row, case, problem):
    quoted = row[6].startswith("\"") and row[6].endswith("\"")
    good = row[0] == case and row[2] == "error" and quoted and problem in row[6]
    check(f"{name}: error row naming {problem!r}", good, f"row {row}")


def described(work, cases):
    paths = []
    for case in cases:
        path = os.path.join(work, case + ".toml")
        with open(path, "w", encoding="utf-8") as stream:
            stream.write(f"name = \"{case}\"\n")
        paths.append(path)
    return paths


def fresh(work, name):
    folder = os.path.join(work, name)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    return folder


def main():
    if len(sys.argv) != 4:
        check("usage: bench_selftest.py BENCH STANDINS WORK", False)
        return tally.summary()
    bench, standins, work = sys.argv[1:]
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)

    # A stand-in that lost its mode bit in a checkout would fail for the
    # wrong reason, so each run uses a copy made executable here.
    def prepared(name):
        folder = fresh(work, name)
        shutil.copytree(standins, os.path.join(folder, "standins"))
        for entry in os.scandir(os.path.join(folder, "standins")):
            os.chmod(entry.path, 0o755)
        return folder

    with open(bench, encoding="utf-8") as stream:
        shebang = stream.readline().rstrip("\n")
    check("bench is executable", os.access(bench, os.X_OK))
    check("bench starts with the python3 shebang", shebang == "#!/usr/bin/env python3", repr(shebang))

    # GOOD REPORTS
    folder = prepared("good_open")
    run = Run(bench, folder, "good_open", described(folder, ["good_open"]))
    check("good_open: exit 0", run.status == 0, run.describe())
    check_table("good_open", run, 1)
    if run.rows:
        check_good_row("good_open", run.rows[0],
                       ["good_open", "30", "41", "36", "no, 38 to 41 sites", "1,234,567,890"])

    folder = prepared("good_proven")
    run = Run(bench, folder, "good_proven", described(folder, ["good_proven"]))
    check("good_proven: exit 0", run.status == 0, run.describe())
    check_table("good_proven", run, 1)
    if run.rows:
        check_good_row("good_proven", run.rows[0], ["good_proven", "8", "12", "10", "yes", "987,654"])

    # BAD REPORTS
    for standin, problem in BAD_CASES:
        folder = prepared(standin)
        run = Run(bench, folder, standin, described(folder, [standin]))
        check(f"{standin}: exit 1", run.status == 1, run.describe())
        check_table(standin, run, 1)
        if run.rows:
            check_error_row(standin, run.rows[0], standin, problem)
        if run.rows and standin == "fails":
            check("fails: only the first line of stderr is quoted", "second line" not in run.rows[0][6],
                  f"row {run.rows[0]}")

    # A report left by an earlier run must not stand in for a missing one.
    folder = prepared("stale_report")
    paths = described(folder, ["stale"])
    run = Run(bench, folder, "good_proven", paths)
    check("stale_report: first run leaves a report", run.status == 0 and
          os.path.exists(os.path.join(folder, "out", "stale.json")), run.describe())
    run = Run(bench, folder, "no_report", paths)
    check("stale_report: exit 1", run.status == 1, run.describe())
    check_table("stale_report", run, 1)
    if run.rows:
        check_error_row("stale_report", run.rows[0], "stale", "no report")

    # UNREADABLE DESCRIPTION
    folder = prepared("unreadable")
    run = Run(bench, folder, "good_proven", [os.path.join(folder, "absent.toml")])
    check("unreadable: exit 1", run.status == 1, run.describe())
    check_table("unreadable", run, 1)
    if run.rows:
        check_error_row("unreadable", run.rows[0], "absent", "cannot read")

    # BAD CASE, THEN GOOD CASE
    folder = prepared("bad_then_good")
    run = Run(bench, folder, "mixed", described(folder, ["bad", "good"]))
    check("bad_then_good: exit 1", run.status == 1, run.describe())
    check_table("bad_then_good", run, 2)
    if len(run.rows) == 2:
        check_error_row("bad_then_good", run.rows[0], "bad", "ovgen: bad: placement solves reached")
        check_good_row("bad_then_good", run.rows[1], ["good", "4", "6", "6", "yes", "1,000"])

    return tally.summary()


if __name__ == "__main__":
    try:
        status = main()
    except Exception as error:
        check("selftest ran", False, f"{type(error).__name__}: {error}")
        status = tally.summary()
    sys.exit(status)
