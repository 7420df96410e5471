#!/usr/bin/env python3
import contextlib
import io
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
CASES = HERE / "cases" / "benches" / "lc2_turnoff"
sys.path.insert(0, str(ROOT / "benches"))
import lc2  # noqa: E402
import lc2_turnoff  # noqa: E402
import ovbench  # noqa: E402
from tally import check, raises  # noqa: E402
import tally  # noqa: E402

NS = 1e-9
FC = 1e-15
VDDH = 3.0
HOLD = 10 * NS          # of the small stand-ins; the full-scale ones use lc2_turnoff.HOLD


def near(value, expected, tolerance=1e-4):
    return value is not None and abs(value - expected) <= tolerance * abs(expected)


def waves(case):
    return ovbench.wrdata((CASES / case).read_text(), lc2_turnoff.WAVES, case)


def judged(case):
    return lc2_turnoff.judge(waves(case), VDDH, lc2.VDDL_CLAIM, hold=HOLD)


def per_edge(result, key):
    return [edge[key] for edge in result["edges"]]


# WORST OF THE JUDGED EDGES
# The setting edges of both files take 9 ns and 50 fC, more than any judged edge.
result = judged("worst_first.txt")
check("only the edges after the first rise and fall are judged", [edge["index"] for edge in result["edges"]]
      == [2, 3, 4, 5] and per_edge(result, "rising") == [True, False, True, False], result["edges"])
check("worst delay on the first judged edge", near(result["turn_off_delay"], 4 * NS), result)
check("worst charge on the last judged edge", near(result["turn_off_charge"], 5 * FC), result)
check("each delay from its own A edge", all(near(value, expected) for value, expected in
                                            zip(per_edge(result, "delay"), [4 * NS, 1 * NS, 2 * NS, 3 * NS])),
      per_edge(result, "delay"))
result = judged("worst_last.txt")
check("worst delay on the last judged edge", near(result["turn_off_delay"], 4.5 * NS), result)
check("worst charge on the first judged edge", near(result["turn_off_charge"], 5 * FC), result)
check("every edge of both files followed", all(per_edge(result, "followed"))
      and all(per_edge(judged("worst_first.txt"), "followed")))

# HOLD
result = judged("hold_inside.txt")
check("Y a hair inside the hold is a delay", near(result["turn_off_delay"], HOLD - 1e-12, 1e-6)
      and all(per_edge(result, "followed")) and not lc2_turnoff.missed(result), result)
result = judged("hold_past.txt")
check("Y a hair past the hold gives the hold", result["turn_off_delay"] == HOLD
      and per_edge(result, "followed") == [True, False, True, True], result["edges"])
check("Y late on one edge still times the next", near(per_edge(result, "delay")[2], 2 * NS), result["edges"])
lines = lc2_turnoff.missed(result)
check("a missed edge is reported", len(lines) == 1 and "falling A edge 3" in lines[0] and "hold" in lines[0],
      lines)
result = judged("never_follows.txt")
check("an edge that Y never follows gives the hold", result["turn_off_delay"] == HOLD
      and per_edge(result, "followed") == [True, True, True, False], result["edges"])
result = judged("stuck.txt")
check("Y stuck low misses every judged edge", result["turn_off_delay"] == HOLD
      and not any(per_edge(result, "followed")) and len(lc2_turnoff.missed(result)) == 4, result["edges"])

# CHARGE
result = judged("constant.txt")
check("constant 0.4 uA over each hold", all(near(value, 0.4e-6 * HOLD) for value in per_edge(result, "charge")),
      per_edge(result, "charge"))
result = judged("triangle.txt")
# 3 uA peak over 8 ns inside edge 3's hold, and 1 uA peak over 4 ns centred on A of edge 5.
expected = [0.0, 0.5 * 3e-6 * 8 * NS, 0.25 * 1e-6 * 4 * NS, 0.25 * 1e-6 * 4 * NS]
check("triangles split at the A crossings", all(abs(value - want) <= 1e-4 * FC for value, want in
                                                zip(per_edge(result, "charge"), expected)),
      per_edge(result, "charge"))
check("worst charge is the whole triangle", near(result["turn_off_charge"], 12 * FC), result)

# BAD WAVEFORMS
for case, text in (("columns.txt", "columns"), ("short_line.txt", "has 3 values"), ("nan.txt", "is nan"),
                   ("garbled.txt", "is not a number"), ("backwards.txt", "backwards"),
                   ("header_only.txt", "fewer than two"), ("empty.txt", "no data")):
    raises(f"{case} fails", lambda: judged(case), text)
raises("a waveform that ends inside the last hold fails", lambda: judged("ends_early.txt"), "before the last hold")
raises("five A edges of six fail", lambda: judged("five_edges.txt"), "A made 5 edges")
try:
    waves("no_such_file.txt")
    check("a missing waveform file fails", False, "read")
except OSError:
    check("a missing waveform file fails", True)
raises("nothing judged", lambda: lc2_turnoff.judge(waves("worst_first.txt"), VDDH, lc2.VDDL_CLAIM, hold=HOLD,
                                                    setting=6), "no edge")


# DECK
@contextlib.contextmanager
def environment(**values):
    saved = {key: os.environ.get(key) for key in values}
    os.environ.update({key: value for key, value in values.items() if value is not None})
    for key, value in values.items():
        if value is None:
            os.environ.pop(key, None)
    try:
        yield
    finally:
        for key, value in saved.items():
            if value is None:
                os.environ.pop(key, None)
            else:
                os.environ[key] = value


OUTSIDE = {key: None for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_PROCESS", "SIGNOFF_TEMP",
                                 "SIGNOFF_VDD", "SIGNOFF_VDDL", "SIGNOFF_DIR")}
scratch = Path(tempfile.mkdtemp(prefix="lc2_turnoff_selftest_"))
netlist = scratch / "extracted.spice"
netlist.write_text(".subckt ovs_lc2_1 A Y VKEEP VDDL VDDH VSS\n.ends\n")
under_signoff = dict(OUTSIDE, SIGNOFF_HEADER="/signoff/header.sp", SIGNOFF_NETLIST=str(netlist),
                     SIGNOFF_PROCESS="ss", SIGNOFF_TEMP="125", SIGNOFF_VDD="3.6", SIGNOFF_VDDL="1.08")
with environment(**under_signoff):
    point = lc2_turnoff.corner(None)
    text = lc2_turnoff.deck(point, lc2.OPTIONS[0])
check("under signoff the corner is signoff's with VDDL at the claim",
      (point.process, point.temp, point.vddh, point.vddl) == ("ss", 125, 3.6, lc2.VDDL_CLAIM), point)
check("under signoff the deck takes its header and netlist", ".include /signoff/header.sp" in text
      and f".include {netlist}" in text and ".param vl = 0.5" in text, text)
check("the deck probes ports and its own sources only", "xdut." not in text.lower()
      and "wrdata waves.txt v(a) v(y) i(vdut)" in text, text)
check("the converter is on its own VDDH branch", "VDUT vddh vddh_dut 0" in text
      and "XDUT a y vkeep vddl vddh_dut 0 ovs_lc2_1" in text and "XKB vkeep vddh 0 ovs_keepbias" in text, text)


class Arguments:
    process, temp, vddh = "tt", 25.0, 3.3


with environment(**OUTSIDE):
    point = lc2_turnoff.corner(Arguments())
check("outside signoff the corner is the arguments' with VDDL at the claim",
      (point.process, point.temp, point.vddh, point.vddl) == ("tt", 25, 3.3, lc2.VDDL_CLAIM), point)
source = lc2_turnoff.source(hold=HOLD, count=3)
check("A rises first and alternates one hold apart",
      source == "VA a 0 PWL(0 0 2e-08 0 2.01e-08 {vl} 3e-08 {vl} 3.01e-08 0 4e-08 0 4.01e-08 {vl})", source)
last = lc2_turnoff.START + (lc2_turnoff.EDGES - 1) * lc2_turnoff.HOLD + lc2.SLEW / 2
check("the run covers the last hold", lc2_turnoff.stop_time() >= last + lc2_turnoff.HOLD)


# COMMAND LINE
# ngspice is replaced by stored outputs, each with the waveform file that it leaves.
def replay(*runs):
    queue = list(runs)

    def run(deck, folder, name):
        output, wave = queue.pop(0)
        Path(folder).mkdir(parents=True, exist_ok=True)
        if wave:
            shutil.copy(CASES / wave, Path(folder) / "waves.txt")
        text = (CASES / output).read_text()
        ovbench.check_output(text, name)
        return text
    return run


def command(*runs):
    command.count += 1
    out, err = io.StringIO(), io.StringIO()
    real_run = ovbench.run
    ovbench.run = replay(*runs)
    try:
        with environment(**OUTSIDE), contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            status = lc2_turnoff.main(["--process", "ss", "--temp", "125", "--vddh", str(VDDH),
                                       "--folder", str(scratch / f"run{command.count}")])
    finally:
        ovbench.run = real_run
    return status, out.getvalue(), err.getvalue()


command.count = 0

status, out, err = command(("run_good.out", "bench_good.txt"))
values = ovbench.figures_as_printed(out, lc2_turnoff.FIGURES)
check("a good run prints both figures", status == 0 and near(values["turn_off_delay"], 72 * NS)
      and near(values["turn_off_charge"], 272 * FC) and not err, (status, out, err))
status, out, err = command(("run_good.out", "bench_never.txt"))
values = ovbench.figures_as_printed(out, lc2_turnoff.FIGURES)
check("Y never following is a figure at the hold, not a crash",
      status == 0 and values["turn_off_delay"] == lc2_turnoff.HOLD and near(values["turn_off_charge"], 110 * FC)
      and err.count("did not follow") == 4, (status, out, err))
status, out, err = command(("run_stopped.out", None), ("run_good.out", "bench_good.txt"))
check("a stopped run is retried with the next options", status == 0 and "turn_off_delay" in out, (status, err))
status, out, err = command(*[("run_stopped.out", None)] * len(lc2.OPTIONS))
check("every run stopped fails", status == 1 and "every transient stopped" in err and not out, (status, err))
status, out, err = command(("run_error.out", "bench_good.txt"))
check("an ngspice error fails", status == 1 and "unknown subckt" in err and not out, (status, err))
status, out, err = command(("run_good.out", None))
check("a run without its waveform file fails", status == 1 and "no waveform file" in err and not out, (status, err))
status, out, err = command(("run_good.out", "garbled.txt"))
check("an unreadable waveform fails the run", status == 1 and "not a number" in err and not out, (status, err))
status, out, err = command(("run_good.out", "worst_first.txt"))
check("a waveform of the wrong length fails the run", status == 1 and "before the last hold" in err, (status, err))

# PLANTED FAULT
patch = ROOT / "tests" / "faults" / "cut_turn_off.patch"
cell = Path("cells") / "ovs_lc2_1" / "ovs_lc2_1.spice"
copy = scratch / "fault"
(copy / cell).parent.mkdir(parents=True)
shutil.copy(ROOT / cell, copy / cell)
try:
    applied = subprocess.run(["patch", "-p1", "--batch", "-i", str(patch)], cwd=copy, capture_output=True,
                             text=True)
    check("the fault patch applies to a copy of the schematic", applied.returncode == 0,
          applied.stdout + applied.stderr)
except OSError as error:
    check("the fault patch applies to a copy of the schematic", False, str(error))
before = (ROOT / cell).read_text().splitlines()
after = (copy / cell).read_text().splitlines()
changed = [(old.split(), new.split()) for old, new in zip(before, after) if old != new]
check("the fault ties exactly the gates of XMA1 and XMB1 to VSS", len(before) == len(after)
      and [old[0] for old, _ in changed] == ["XMA1", "XMB1"]
      and all(old[2] == "D1" and new[2] == "VSS" and old[:2] + old[3:] == new[:2] + new[3:]
              for old, new in changed), changed)
check("the fault says that it is a deliberate test bug",
      patch.read_text().splitlines()[0].startswith("Deliberate test bug"))

shutil.rmtree(scratch)
sys.exit(tally.summary())
