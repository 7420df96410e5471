#!/usr/bin/env python3
"""Settled VDDH current of ovs_lc2_1 after pulses on A and after a VDDH ramp, judged at its ports."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lc2  # noqa: E402
import lc2_timing  # noqa: E402
import ovbench  # noqa: E402
from ovbench import BenchError, Point, number  # noqa: E402

# CASES
# Signoff judges the widths that stranded a node of the unmended circuit. The
# study adds the rest of the sweep with --widths.
PULSES = (0.15e-9, 0.20e-9, 0.25e-9, 0.30e-9)
STUDY_PULSES = (0.10e-9, 0.15e-9, 0.20e-9, 0.25e-9, 0.30e-9, 0.40e-9, 0.60e-9, 1.0e-9, 2.0e-9)
PICOSECOND = 1e-12          # pulse widths are whole multiples of this
EDGE = round(lc2.SLEW / PICOSECOND)     # A edge (ps)
RAMP_TIME = lc2_timing.RAMP_TIME
WINDOW_FRACTION = lc2_timing.WINDOW_FRACTION

FIGURES = ("i_max", "i_min", "y_max", "y_min")
STUDY_FIGURES = ("n1_start", "n2_start", "n1_end", "n2_end")

# At ss and -40 C, reltol=1e-5 lets the operating point stop on a state that still
# draws 0.4 nA 1 ms after a pulse, where reltol=1e-4 and the ramp, which has no
# operating point, give 7 to 11 pA. So reltol=1e-4 comes first. Trap rings on a
# current held at leakage level, so only gear is used.
OPTIONS = ("method=gear reltol=1e-4", "method=gear reltol=1e-5", "method=gear reltol=1e-4 trtol=1",
           "method=gear reltol=1e-6")


def picoseconds(width):
    """A pulse width as a whole number of picoseconds, at least one edge."""
    count = round(width / PICOSECOND)
    if abs(width - count * PICOSECOND) > 1e-3 * PICOSECOND:
        raise BenchError(f"pulse width {width:.6g} s is not a whole number of picoseconds")
    if count < EDGE:
        raise BenchError(f"pulse of {width:.4g} s is shorter than its edge")
    return count


class Case:
    """A pulse on A away from its resting level, or a VDDH ramp with A held.

    a_high is the level of A before and after, which Y must follow.
    """

    def __init__(self, kind, a_high, width=None):
        if kind not in ("pulse", "ramp"):
            raise BenchError(f"unknown case {kind!r}")
        if (kind == "pulse") != (width is not None):
            raise BenchError("a pulse needs a width, and a ramp has none")
        self.kind = kind
        self.a_high = a_high
        self.width = width
        self.width_ps = None if width is None else picoseconds(width)

    @property
    def name(self):
        if self.kind == "ramp":
            return f"ramp_a_{'high' if self.a_high else 'low'}"
        return f"{'low' if self.a_high else 'high'}_pulse_{self.width_ps}ps"

    def rail(self, vddh):
        return vddh if self.a_high else 0.0


def cases(widths=PULSES):
    pulses = [Case("pulse", a_high, width) for a_high in (True, False) for width in widths]
    return pulses + [Case("ramp", True), Case("ramp", False)]


# DECKS
def pulse_source(first, width, a_high_before):
    """One pulse on A with edges of lc2.SLEW and its width from start to start.

    A pulse exactly one edge long is a triangle that just reaches its level. A
    shorter one never does, and is refused.
    """
    triangle = picoseconds(width) == EDGE
    before, during = ("{vl}", "0") if a_high_before else ("0", "{vl}")
    levels = [(0, before), (first, before), (first + lc2.SLEW, during)]
    if not triangle:
        levels.append((first + width, during))
    levels.append((first + width + lc2.SLEW, before))
    return lc2_timing.pwl(levels)


def judged_lines(stop, wait, study=False):
    """Converter current and Y over the last window of the wait, and in the study n1 and n2 at its ends.

    Signoff judges the ports only, because an extracted netlist need not keep the
    inner nodes.
    """
    window = f"from={number(stop - WINDOW_FRACTION * wait)} to={number(stop)}"
    lines = [f"meas tran i_max max i(VDUT) {window}",
             f"meas tran i_min min i(VDUT) {window}",
             f"meas tran y_max max v(y) {window}",
             f"meas tran y_min min v(y) {window}"]
    if not study:
        return lines + [ovbench.echo(FIGURES)]

    # ngspice finds no value at the last time point, so the end is taken a
    # thousandth of the wait before it.
    ends = {"start": stop - WINDOW_FRACTION * wait, "end": stop - 1e-3 * wait}
    for node in ("n1", "n2"):
        lines += [f"meas tran {node}_{end} find v(xdut.{node}) at={number(moment)}" for end, moment in ends.items()]
    return lines + [ovbench.echo(FIGURES + STUDY_FIGURES)]


def check_wait(wait):
    if not wait > 0:
        raise BenchError(f"a wait of {wait:g} s")


def deck(point, case, wait, options, study=False):
    check_wait(wait)
    level = "high" if case.a_high else "low"
    if case.kind == "ramp":
        title = f"* ovs_lc2_1 VDDH ramp of {RAMP_TIME:g} s with A {level}"
        text = lc2_timing.fixture(ramp=RAMP_TIME)
        stimulus = "VA a 0 {vl}" if case.a_high else "VA a 0 0"
        begin = RAMP_TIME
    else:
        title = f"* ovs_lc2_1 settled with A {level}, then a pulse of {case.width_ps} ps"
        text = lc2_timing.fixture(a_high=case.a_high)
        stimulus = pulse_source(lc2_timing.START, case.width, a_high_before=case.a_high)
        begin = lc2_timing.START + case.width + lc2.SLEW
    stop = begin + wait
    return "\n".join([
        title,
        ovbench.header(point),
        text,
        stimulus,
        *lc2_timing.tran_lines(stop, options, wait / 500),
        *judged_lines(stop, wait, study),
        ".endc", ".end", ""])


# VERDICT
def settled(values, case, vddh):
    """Current and output error of one case.

    The current is the greatest magnitude over the window, so that a node still
    moving cannot pass by feeding VDDH. Y on the wrong rail is a large output error,
    not a failed run.
    """
    rail = case.rail(vddh)
    result = {"current": max(values["i_max"], -values["i_min"]),
              "output_error": max(abs(values["y_max"] - rail), abs(values["y_min"] - rail)) / vddh}
    result.update({key: values[key] for key in STUDY_FIGURES if key in values})
    return result


def worst(results):
    """Greatest current and output error over (case name, result) pairs, with the case of each."""
    if not results:
        raise BenchError("no case was run")
    current = max(results, key=lambda item: item[1]["current"])
    output = max(results, key=lambda item: item[1]["output_error"])
    return {"settled_current": current[1]["current"], "current_case": current[0],
            "settled_output_error": output[1]["output_error"], "output_case": output[0]}


def run_case(point, case, wait, folder, study=False):
    check_wait(wait)
    name = f"{case.name}_{point.process}_{point.temp:g}_{point.vddh:g}_{point.vddl:g}_{wait:g}"
    names = FIGURES + STUDY_FIGURES if study else FIGURES
    values = lc2_timing.run_figures(lambda options: deck(point, case, wait, options, study), folder, name,
                                    names, OPTIONS)
    return settled(values, case, point.vddh)


def describe(name, result):
    text = f"{name}: current {result['current']:.4g} A, output error {result['output_error']:.3g}"
    if "n2_end" in result:
        text += (f", n1 {result['n1_start']:.4g} to {result['n1_end']:.4g} V,"
                 f" n2 {result['n2_start']:.4g} to {result['n2_end']:.4g} V")
    return text


# COMMAND LINE
def widths_from(text):
    if text == "study":
        return STUDY_PULSES
    try:
        return tuple(float(word) for word in text.split(","))
    except ValueError:
        raise BenchError(f"unreadable widths {text!r}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--wait", type=float, required=True, help="time after the pulse or ramp (s)")
    parser.add_argument("--process")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vddh", type=float)
    parser.add_argument("--vddl", type=float)
    parser.add_argument("--folder")
    parser.add_argument("--widths", help="study: comma-separated pulse widths (s), or study for the whole sweep")
    parser.add_argument("--study", action="store_true", help="study: print n1 and n2 over the last window")
    args = parser.parse_args(argv)

    point = Point.from_arguments(parser, args)
    if Point.from_signoff() is not None and (args.widths is not None or args.study):
        parser.error("under signoff the bench judges its own widths at the ports only")
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or "build/lc2_settle")

    try:
        check_wait(args.wait)
        widths = PULSES if args.widths is None else widths_from(args.widths)
        results = []
        for case in cases(widths):
            result = run_case(point, case, args.wait, folder, args.study)
            results.append((case.name, result))
            print(describe(case.name, result), file=sys.stderr)
        values = worst(results)
    except BenchError as error:
        print(f"lc2_settle: {error} at {point}", file=sys.stderr)
        return 1
    print(f"worst current after {values['current_case']}, worst output after {values['output_case']}",
          file=sys.stderr)
    print(f"settled_current = {values['settled_current']:.6g}")
    print(f"settled_output_error = {values['settled_output_error']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
