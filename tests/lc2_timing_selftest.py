#!/usr/bin/env python3
import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
CASES = HERE / "cases" / "benches" / "lc2_timing"
sys.path.insert(0, str(HERE.parent / "benches"))
import lc2_timing  # noqa: E402
import ovbench  # noqa: E402
from tally import check, raises  # noqa: E402
import tally  # noqa: E402

NS = 1e-9


def near(value, expected, tolerance=1e-3 * NS):
    return value is not None and abs(value - expected) <= tolerance


def waves(case):
    return lc2_timing.read_waves((CASES / case).read_text())


# CROSSINGS
moments = [0.0, 1.0, 2.0]
check("crossing just past the level",
      near(lc2_timing.crossing(moments, [0.0, 1.0001, 0.0], 1.0, -1, True), 0.9999, 1e-6))
check("no crossing just short of the level",
      lc2_timing.crossing(moments, [0.0, 0.9999, 0.0], 1.0, -1, True) is None)
check("falling crossing ignores a rise",
      near(lc2_timing.crossing(moments, [0.0, 2.0, 0.0], 1.0, -1, False), 1.5, 1e-9))
check("crossing before the window is not taken",
      lc2_timing.crossing(moments, [0.0, 2.0, 0.0], 1.0, 0.6, True) is None)
check("settled just inside the band",
      near(lc2_timing.settle_time(moments, [3.0, 0.0, 0.2999], 0.0, 0.3, -1), 0.9, 1e-9))
check("not settled just outside the band",
      lc2_timing.settle_time(moments, [3.0, 0.0, 0.3001], 0.0, 0.3, -1) is None)
raises("settle time with no point in its window",
       lambda: lc2_timing.settle_time(moments, [0.0, 0.0, 0.0], 0.0, 0.3, 5, 6), "no waveform point")

# EDGE TIMING
# Both files: A at 0.5 V at 0.5 ns, n1 and n2 at 1.5 V at 2.0 and 2.5 ns, done at 3.7 ns.
timing = lc2_timing.edge_timing(waves("edge_chain2_least.txt"), 0, math.inf, True, 3.0, 1.0)
check("completion from A to both rails", near(timing["completion"], 3.2 * NS), timing)
check("least margin taken from chain 2", near(timing["margin"], 0.2 * NS) and near(timing["margin1"], 0.3 * NS),
      timing)
check("longest chain taken from chain 1", near(timing["chain"], 2.0 * NS), timing)
timing = lc2_timing.edge_timing(waves("edge_chain1_least.txt"), 0, math.inf, True, 3.0, 1.0)
check("least margin taken from chain 1", near(timing["margin"], 0.1 * NS) and near(timing["margin2"], 0.9 * NS),
      timing)
check("longest chain taken from chain 2", near(timing["chain"], 2.1 * NS), timing)
timing = lc2_timing.edge_timing(waves("edge_sags_outside.txt"), 0, math.inf, True, 3.0, 1.0)
check("n2 ending just outside its band leaves the edge incomplete",
      timing["converted"] and not timing["complete"] and "margin" not in timing, timing)
timing = lc2_timing.edge_timing(waves("edge_sags_inside.txt"), 0, math.inf, True, 3.0, 1.0)
check("n2 ending just inside its band completes", timing["complete"] and near(timing["completion"], 3.2 * NS),
      timing)
timing = lc2_timing.edge_timing(waves("pulse_lost.txt"), 0, 3 * NS, True, 3.0, 1.0)
check("n1 short of VDDH/2 is no conversion", not timing["converted"] and timing["missing"] == "n1", timing)
raises("no A edge in the window",
       lambda: lc2_timing.edge_timing(waves("edge_chain2_least.txt"), 2 * NS, math.inf, True, 3.0, 1.0),
       "A made no edge")

# PULSES
outcome = lc2_timing.pulse_outcome(waves("pulse_followed.txt"), True, 3.0, 1.0)
check("followed pulse delay", near(outcome["delay"], 0.95 * NS) and near(outcome["first_delay"], 0.95 * NS),
      outcome)
check("followed pulse charge from the second edge on", near(outcome["charge"], 1.8875e-15, 1e-19), outcome)
outcome = lc2_timing.pulse_outcome(waves("pulse_lost.txt"), True, 3.0, 1.0)
check("lost pulse has no delay", not outcome["y_followed"] and outcome["delay"] is None, outcome)
check("lost pulse is not the settled delay", not lc2_timing.settled_delay(outcome["delay"], 1 * NS))
raises("one edge is no pulse", lambda: lc2_timing.pulse_outcome(waves("edge_chain2_least.txt"), True, 3.0, 1.0),
       "fewer than two edges")
check("delay just inside 5 % is settled", lc2_timing.settled_delay(1.0499 * NS, 1 * NS))
check("delay just over 5 % late is not settled", not lc2_timing.settled_delay(1.0501 * NS, 1 * NS))
check("delay just over 5 % early is not settled", not lc2_timing.settled_delay(0.9499 * NS, 1 * NS))
raises("pulse shorter than its edges", lambda: lc2_timing.pulse_source(1 * NS, 0.19 * NS, True), "shorter")
check("shortest pulse source", "PWL(0 {vl} 1e-09 {vl} 1.1e-09 0 1.2e-09 0 1.3e-09 {vl})"
      in lc2_timing.pulse_source(1 * NS, 0.2 * NS, True))

# BISECTION
asked = []


def threshold(limit):
    def passes(width):
        asked.append(width)
        return width >= limit
    return passes


shortest, failing = lc2_timing.shortest_pulse(threshold(0.7301), 0.2, 5.32, steps=8)
resolution = (5.32 - 0.2) / 2 ** 8
check("bisection brackets the threshold to one step",
      failing < 0.7301 <= shortest and shortest - failing <= resolution + 1e-12, (shortest, failing))
check("bisection runs a fixed count", len(asked) == 10, asked)
asked.clear()
lc2_timing.shortest_pulse(threshold(5.31), 0.2, 5.32, steps=8)
check("bisection count does not depend on the answer", len(asked) == 10, asked)
check("low end that passes is returned as a bound",
      lc2_timing.shortest_pulse(threshold(0.1), 0.2, 5.32) == (0.2, None))
raises("high end that fails", lambda: lc2_timing.shortest_pulse(threshold(6.0), 0.2, 5.32), "does not give")
raises("empty width range", lambda: lc2_timing.shortest_pulse(threshold(1.0), 5.0, 5.0), "empty")
widths = lc2_timing.pulse_widths(0.5 * NS)
check("pulse sweep spans the shortest pulse", len(widths) >= 8 and min(widths) < 0.5 * NS < max(widths)
      and min(widths) >= lc2_timing.MIN_WIDTH, widths)

# SETTLED CURRENT
good = ovbench.figures((CASES / "settled_good.out").read_text(), lc2_timing.SETTLED_FIGURES)
KEEPER = 5.0e-12
verdict = lc2_timing.settled_verdict(good, 3.0, KEEPER)
check("leakage-level current passes", verdict["passes"] and verdict["settled"], verdict)


def judged(keeper=KEEPER, **changes):
    return lc2_timing.settled_verdict(dict(good, **changes), 3.0, keeper)


# The limit follows the greater of the off current (1.673e-11 A) and the keeper current.
for name, keeper, limit in (("off current", KEEPER, 1.673e-10), ("keeper current", 4e-11, 4e-10)):
    check(f"current just under ten times the {name} passes",
          judged(keeper, i_late=0.999 * limit, i_early=0.999 * limit)["passes"])
    verdict = judged(keeper, i_late=1.001 * limit, i_early=1.001 * limit)
    check(f"current just over ten times the {name} fails",
          not verdict["passes"] and "current" in verdict["problems"][0], verdict)
verdict = judged(n2_late=2.0e-3)
check("n1 and n2 both low fails", verdict["problems"] == ["n1 and n2 both low"], verdict)
check("n2 just inside its band is high", judged(n2_late=2.7001)["passes"])
verdict = judged(n2_late=2.6999)
check("n2 just outside its band is mid-rail", not verdict["passes"] and "n2 at 2.7 V" in verdict["problems"][0],
      verdict)
verdict = judged(n1_late=3.0, n2_late=0.0)
check("a flipped state fails", not verdict["passes"] and "flipped" in verdict["problems"][0], verdict)
check("a moving current is not settled", not judged(i_early=2 * 9.112e-11)["settled"])
raises("an off current of the wrong sign", lambda: judged(i_off=1e-12), "not a leakage")
raises("no keeper current", lambda: judged(keeper=0.0), "keeper current")

# NGSPICE OUTPUT
for case, text in (("settled_missing.out", "no value for i_off"), ("settled_nan.out", "i_late is nan"),
                   ("settled_unit.out", "not a number"), ("settled_twice.out", "printed twice")):
    raises(f"{case} fails", lambda: ovbench.figures((CASES / case).read_text(), lc2_timing.SETTLED_FIGURES),
           text)
raises("an ngspice error fails", lambda: ovbench.check_output((CASES / "settled_error.out").read_text(), "run"),
       "failed")
for case, text in (("waves_columns.txt", "columns"), ("waves_short_line.txt", "has 7 values"),
                   ("waves_nan.txt", "i(vdut) is nan"), ("waves_text.txt", "is not a number"),
                   ("waves_backwards.txt", "backwards"), ("waves_header_only.txt", "fewer than two"),
                   ("waves_empty.txt", "no data")):
    raises(f"{case} fails", lambda: waves(case), text)


# RUNS
# ngspice is replaced by the stored outputs, so the retry and file checks run without it.
def replay(*cases):
    queue = list(cases)

    def run(deck, folder, name):
        output = (CASES / queue.pop(0)).read_text()
        ovbench.check_output(output, name)
        return output
    return run


real_run = ovbench.run
try:
    ovbench.run = replay("settled_stopped.out", "settled_good.out")
    values = lc2_timing.run_figures(lambda options: options, "/nonexistent", "replay", lc2_timing.SETTLED_FIGURES)
    check("a stopped run is retried with the next options", values == good, values)
    ovbench.run = replay(*["settled_stopped.out"] * len(lc2_timing.CURRENT_OPTIONS))
    raises("every run stopped", lambda: lc2_timing.run_figures(lambda options: options, "/nonexistent", "replay",
                                                               lc2_timing.SETTLED_FIGURES), "every transient")
    ovbench.run = replay("settled_error.out")
    raises("an error is not retried", lambda: lc2_timing.run_figures(lambda options: options, "/nonexistent",
                                                                     "replay", lc2_timing.SETTLED_FIGURES), "failed")
    ovbench.run = replay("settled_good.out")
    raises("a run without its waveform file", lambda: lc2_timing.run_waves(lambda options: options,
                                                                           CASES / "no_such_run", "replay"),
           "no waveform file")
finally:
    ovbench.run = real_run
check("current runs use gear only", lc2_timing.CURRENT_OPTIONS
      and all("gear" in options for options in lc2_timing.CURRENT_OPTIONS))

# FIXTURE
text = lc2_timing.fixture(a_high=True)
check("converter on its own VDDH branch", "VDUT vddh vddh_dut 0" in text
      and "XDUT a y vkeep vddl vddh_dut 0 ovs_lc2_1" in text and "XKB vkeep vddh 0 ovs_keepbias" in text, text)
check("A-high state preset", lc2_timing.NODESET_A_HIGH in text and lc2_timing.NODESET_A_LOW not in text)
text = lc2_timing.fixture(ramp=10e-6)
check("ramp fixture starts from nothing", "VDDH vddh 0 PWL(0 0 1e-05 {vh})" in text and ".nodeset" not in text,
      text)
raises("a changed lc2 fixture", lambda: lc2_timing.fixture(base="VDDH vddh 0 {vh}\n"), "exactly once")

sys.exit(tally.summary())
