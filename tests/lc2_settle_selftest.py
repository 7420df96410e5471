#!/usr/bin/env python3
import contextlib
import io
import os
import sys
from pathlib import Path
from unittest import mock

HERE = Path(__file__).resolve().parent
CASES = HERE / "cases" / "benches" / "lc2_settle"
sys.path.insert(0, str(HERE.parent / "benches"))
import lc2_settle as settle  # noqa: E402
import ovbench  # noqa: E402
from ovbench import BenchError, Point  # noqa: E402
from tally import check, raises  # noqa: E402
import tally  # noqa: E402

NS = 1e-9
POINT = Point("tt", 25, 3.6, 1.2)
LOW_PULSE = settle.Case("pulse", True, 0.25 * NS)
HIGH_PULSE = settle.Case("pulse", False, 0.25 * NS)
POINT_ARGS = ["--process", "tt", "--temp", "25", "--vddh", "3.6", "--vddl", "1.2"]


def near(value, expected, tolerance=1e-9):
    return abs(value - expected) <= tolerance * max(abs(expected), 1e-30)


# PULSE SOURCE
raises("a pulse a picosecond shorter than its edge", lambda: settle.pulse_source(20 * NS, 0.099 * NS, True),
       "shorter than its edge")
source = settle.pulse_source(20 * NS, 0.100 * NS, True)
check("a pulse one edge long is a triangle", source == "VA a 0 PWL(0 {vl} 2e-08 {vl} 2.01e-08 0 2.02e-08 {vl})",
      source)
source = settle.pulse_source(20 * NS, 0.101 * NS, True)
check("a pulse a picosecond longer is a trapezoid",
      source == "VA a 0 PWL(0 {vl} 2e-08 {vl} 2.01e-08 0 2.0101e-08 0 2.0201e-08 {vl})", source)
source = settle.pulse_source(20 * NS, 0.25 * NS, False)
check("a high pulse from A low", source == "VA a 0 PWL(0 0 2e-08 0 2.01e-08 {vl} 2.025e-08 {vl} 2.035e-08 0)",
      source)
raises("a width between picoseconds", lambda: settle.Case("pulse", True, 0.1505 * NS), "whole number of picoseconds")
raises("a case one picosecond shorter than its edge", lambda: settle.Case("pulse", True, 0.099 * NS),
       "shorter than its edge")
raises("a zero width", lambda: settle.Case("pulse", False, 0.0), "shorter than its edge")
raises("a pulse without a width", lambda: settle.Case("pulse", True), "needs a width")
raises("a ramp with a width", lambda: settle.Case("ramp", True, 0.25 * NS), "needs a width")
raises("an unknown case", lambda: settle.Case("step", True), "unknown case")

# CASES
names = [case.name for case in settle.cases()]
expected = ["low_pulse_150ps", "low_pulse_200ps", "low_pulse_250ps", "low_pulse_300ps",
            "high_pulse_150ps", "high_pulse_200ps", "high_pulse_250ps", "high_pulse_300ps",
            "ramp_a_high", "ramp_a_low"]
check("signoff cases", names == expected, names)
rails = {case.name: case.rail(3.6) for case in settle.cases()}
check("low pulses and the ramp with A high expect VDDH",
      all(rails[name] == 3.6 for name in expected if name.startswith("low") or name == "ramp_a_high"), rails)
check("high pulses and the ramp with A low expect 0 V",
      all(rails[name] == 0.0 for name in expected if name.startswith("high") or name == "ramp_a_low"), rails)
study = [case.name for case in settle.cases(settle.STUDY_PULSES)]
check("study cases", len(study) == 20 and study[0] == "low_pulse_100ps" and study[8] == "low_pulse_2000ps"
      and study[9] == "high_pulse_100ps" and study[-2:] == ["ramp_a_high", "ramp_a_low"], study)

# DECKS
text = settle.deck(POINT, LOW_PULSE, 1e-5, settle.OPTIONS[0])
control = text[text.index(".control"):]
check("low pulse deck starts from A high", "VA a 0 PWL(0 {vl} 2e-08 {vl} 2.01e-08 0 2.025e-08 0 2.035e-08 {vl})"
      in text and ".nodeset v(xdut.n1)=0 v(xdut.n2)={vh}" in text, text)
stop = text.split(".tran ")[1].split()[1]
check("window is the last tenth of the wait after A returns",
      f"meas tran i_max max i(VDUT) from=9.02035e-06 to={stop}" in control and float(stop) == 1.00204e-05, control)
check("signoff deck judges the ports only", "xdut" not in control and "i(VDUT)" in control and "v(y)" in control,
      control)
check("converter on its own VDDH branch", "VDUT vddh vddh_dut 0" in text, text)
text = settle.deck(POINT, settle.Case("ramp", False), 1e-3, settle.OPTIONS[0])
check("ramp deck", "VDDH vddh 0 PWL(0 0 1e-05 {vh})" in text and "VA a 0 0\n" in text and ".nodeset" not in text
      and "from=0.00091 to=0.00101" in text, text)
text = settle.deck(POINT, HIGH_PULSE, 1e-5, settle.OPTIONS[0], study=True)
check("study deck also reads n1 and n2 at both ends of the window",
      "meas tran n2_start find v(xdut.n2) at=9.02035e-06" in text
      and "meas tran n2_end find v(xdut.n2) at=1.00104e-05" in text and "n1_end" in text, text)
check("options start with gear and reltol 1e-4", settle.OPTIONS[0] == "method=gear reltol=1e-4"
      and all("method=gear" in options for options in settle.OPTIONS), settle.OPTIONS)

# VERDICT
GOOD = {"i_max": 3.5e-10, "i_min": 3.1e-10, "y_max": 3.6, "y_min": 3.59}
result = settle.settled(GOOD, LOW_PULSE, 3.6)
check("current from the greatest draw", near(result["current"], 3.5e-10), result)
check("output error from the lowest Y against VDDH", near(result["output_error"], 0.01 / 3.6), result)
result = settle.settled(dict(GOOD, i_max=2e-10, i_min=-6e-10), LOW_PULSE, 3.6)
check("current from the greatest feed back into VDDH", near(result["current"], 6e-10), result)
result = settle.settled(dict(GOOD, y_max=0.02, y_min=0.0), HIGH_PULSE, 3.6)
check("output error from the highest Y against 0 V", near(result["output_error"], 0.02 / 3.6), result)
result = settle.settled(dict(GOOD, y_max=3.6, y_min=3.6), HIGH_PULSE, 3.6)
check("Y on the wrong rail is an output error of 1", near(result["output_error"], 1.0), result)

first = ("low_pulse_150ps", {"current": 1e-10, "output_error": 0.2})
second = ("ramp_a_high", {"current": 3e-10, "output_error": 0.1})
for label, results in (("in order", [first, second]), ("reversed", [second, first])):
    values = settle.worst(results)
    check(f"greatest current, {label}", values["settled_current"] == 3e-10 and values["current_case"] == "ramp_a_high",
          values)
    check(f"greatest output error, {label}",
          values["settled_output_error"] == 0.2 and values["output_case"] == "low_pulse_150ps", values)
raises("no case", lambda: settle.worst([]), "no case was run")


# RUNS
# ngspice is replaced by the stored outputs, so the figure, retry and error checks run without it.
class Replay:
    def __init__(self, *cases):
        self.queue = list(cases)
        self.decks = []

    def __call__(self, deck, folder, name):
        self.decks.append(deck)
        if not self.queue:
            raise BenchError("an ngspice run that the test did not expect")
        output = (CASES / self.queue.pop(0)).read_text()
        ovbench.check_output(output, name)
        return output


def replayed(*cases, study=False, wait=1e-5):
    with mock.patch.object(ovbench, "run", Replay(*cases)):
        return settle.run_case(POINT, LOW_PULSE, wait, "/nonexistent", study)


result = replayed("good.out")
check("figures read from a run", near(result["current"], 3.5e-10) and near(result["output_error"], 0.01 / 3.6),
      result)
result = replayed("study.out", study=True)
check("study figures read from a run", result.get("n2_start") == 2.0918 and result.get("n1_end") == 0.0733, result)
raises("a study run without its node figures", lambda: replayed("good.out", study=True), "no value for n1_start")
for case, fragment in (("missing.out", "no value for y_min"), ("nan.out", "i_max is nan"),
                       ("garbled_value.out", "not a number"), ("garbled_line.out", "unreadable figure line"),
                       ("twice.out", "printed twice")):
    raises(f"{case} fails", lambda: replayed(case), fragment)
raises("an ngspice error fails without a retry", lambda: replayed("error.out", "good.out"), "failed")

replay = Replay("stopped.out", "good.out")
with mock.patch.object(ovbench, "run", replay):
    result = settle.run_case(POINT, LOW_PULSE, 1e-5, "/nonexistent")
check("a stopped run is retried with the next options", near(result["current"], 3.5e-10)
      and f"option {settle.OPTIONS[0]} " in replay.decks[0] and f"option {settle.OPTIONS[1]} " in replay.decks[1],
      replay.decks)
raises("a transient that stopped under every option set",
       lambda: replayed(*["stopped.out"] * len(settle.OPTIONS)), "every transient stopped")

# WAIT
raises("a zero wait", lambda: replayed("good.out", wait=0.0), "a wait of 0 s")
raises("a negative wait", lambda: replayed("good.out", wait=-1e-5), "a wait of -1e-05 s")
check("the shortest positive wait runs", near(replayed("good.out", wait=1e-12)["current"], 3.5e-10))


# COMMAND LINE
def command(argv, cases, environment=None):
    """Exit status, standard output and error of main with ngspice replayed."""
    output, errors = io.StringIO(), io.StringIO()
    replay = Replay(*cases)
    with mock.patch.object(ovbench, "run", replay), mock.patch.dict(os.environ, environment or {}), \
            contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        try:
            status = settle.main(argv)
        except SystemExit as stop:
            status = stop.code
    return status, output.getvalue(), errors.getvalue(), replay


status, output, errors, replay = command(["--wait", "0"] + POINT_ARGS, [])
check("a zero wait on the command line fails before any run", status == 1 and not replay.decks
      and "a wait of 0 s" in errors, errors)
status, output, errors, replay = command(["--wait", "1e-5", "--widths", "1.5e-10,x"] + POINT_ARGS, [])
check("unreadable widths fail", status == 1 and "unreadable widths" in errors, errors)
RUN = ["good.out"] * 4 + ["good_low.out"] * 4 + ["good.out", "feeding.out"]
status, output, errors, replay = command(["--wait", "1e-5"] + POINT_ARGS, RUN)
check("a full run prints the two figures alone", status == 0 and output ==
      "settled_current = 6e-10\nsettled_output_error = 0.00277778\n", output + errors)
check("the worst cases are named", "worst current after ramp_a_low, worst output after low_pulse_150ps" in errors,
      errors)
status, output, errors, replay = command(["--wait", "1e-5"] + POINT_ARGS, RUN[:-1] + ["error.out"])
check("an error in the last case fails the run", status == 1 and output == "" and "failed" in errors,
      output + errors)

SIGNOFF = {"SIGNOFF_HEADER": "/nonexistent/header.spice", "SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "25",
           "SIGNOFF_VDD": "3.6", "SIGNOFF_VDDL": "1.2", "SIGNOFF_DIR": "/nonexistent"}
for flags in (["--study"], ["--widths", "2e-9"]):
    status, output, errors, replay = command(["--wait", "1e-5"] + flags, [], SIGNOFF)
    check(f"{flags[0]} is refused under signoff", status == 2 and not replay.decks, errors)
status, output, errors, replay = command(["--wait", "1e-5"], RUN, SIGNOFF)
check("under signoff the corner comes from signoff", status == 0 and len(replay.decks) == 10
      and all(".include /nonexistent/header.spice" in deck and "xdut.n" not in deck[deck.index(".control"):]
              for deck in replay.decks), errors)

sys.exit(tally.summary())
