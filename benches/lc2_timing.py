#!/usr/bin/env python3
"""Edge completion, re-arm time and settled VDDH current of ovs_lc2_1."""

import argparse
import math
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lc2  # noqa: E402
import ovbench  # noqa: E402
from ovbench import BenchError, Point, number  # noqa: E402

# LIMITS
RAIL_BAND = 0.10            # edge complete with n1 and n2 this close to their rails (of VDDH)
DELAY_TOLERANCE = 0.05      # settled delay, relative
HELD_CHAIN_DELAYS = 10      # A held this many chain delays gives the settled delay
PULSE_STEPS = 8             # bisection steps over pulse width
LEAKAGE_FACTOR = 10         # settled current at most this many keeper or pull-down off currents
SETTLE_TOLERANCE = 0.10     # settled current, last window against the one before

# TIMES
START = 20e-9               # first A edge after the operating point (s)
EDGE_WINDOW = lc2.SETTLE_TIME
PULSE_WINDOW = 1e-6         # after the second edge of a re-arm pulse (s)
RAMP_TIME = 10e-6           # VDDH from 0 to its value (s)
RAMP_WAIT = 1e-3            # after the ramp (s)
AFTER_PULSE = lc2.SETTLE_TIME
WINDOW_FRACTION = 0.1       # of a wait, averaged for a settled figure
MIN_WIDTH = 2 * lc2.SLEW    # shortest pulse on A, a triangle at its edge rate (s)
PULSE_FACTORS = (0.1, 0.15, 0.25, 0.35, 0.5, 0.7, 0.85, 0.95, 1.05, 1.2, 1.5, 2.0, 4.0)

# Trap rings point to point on a supply current held at leakage level, so the
# current runs take the gear sets of lc2.OPTIONS only, and none with a node shunt.
CURRENT_OPTIONS = tuple(options for options in lc2.OPTIONS if "method=gear" in options and "rshunt" not in options)

WAVES = ("v(a)", "v(xdut.n1)", "v(xdut.n2)", "v(xdut.d1)", "v(xdut.d2)", "v(y)", "i(vdut)")
DUT = "XDUT a y vkeep vddl vddh 0 ovs_lc2_1"
SUPPLY = "VDDH vddh 0 {vh}"
NODESET_A_LOW = ".nodeset v(xdut.n1)={vh} v(xdut.n2)=0 v(xdut.d1)={vh} v(xdut.d2)=0"
NODESET_A_HIGH = ".nodeset v(xdut.n1)=0 v(xdut.n2)={vh} v(xdut.d1)=0 v(xdut.d2)={vh}"
OFF_DEVICE = ["VOFF voff 0 {vh}", "XOFF voff 0 0 0 sg13_hv_nmos w=2.0u l=0.45u ng=1"]


# FIXTURE
def replace_once(text, old, new):
    if text.count(old) != 1:
        raise BenchError(f"the lc2 fixture does not hold {old!r} exactly once")
    return text.replace(old, new)


def fixture(a_high=False, ramp=None, base=None):
    """lc2.converter("lc2") with ovs_lc2_1 on its own VDDH branch, VDUT.

    The keeper-bias chain stays on VDDH, so i(VDUT) is the converter's current alone.
    With a ramp, VDDH starts at 0 and no node is preset.
    """
    text = lc2.converter("lc2") if base is None else base
    text = replace_once(text, DUT, "VDUT vddh vddh_dut 0\n" + DUT.replace(" vddh 0 ", " vddh_dut 0 "))
    if ramp is not None:
        text = replace_once(text, SUPPLY, f"VDDH vddh 0 PWL(0 0 {number(ramp)} {{vh}})")
        return replace_once(text, NODESET_A_LOW, "")
    return replace_once(text, NODESET_A_LOW, NODESET_A_HIGH if a_high else NODESET_A_LOW)


def pwl(levels):
    """A PWL source on a from (time, level) pairs; times must rise."""
    times = [pair[0] for pair in levels]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BenchError(f"A edges out of order: {times}")
    return "VA a 0 PWL(" + " ".join(f"{number(moment)} {level}" for moment, level in levels) + ")"


def pulse_source(first, width, a_high_before):
    """One pulse on A, edges of lc2.SLEW, width from start to start (so 50% to 50%)."""
    if width < MIN_WIDTH:
        raise BenchError(f"pulse of {width:.3g} s is shorter than its edge")
    before, during = ("{vl}", "0") if a_high_before else ("0", "{vl}")
    return pwl([(0, before), (first, before), (first + lc2.SLEW, during),
                (first + width, during), (first + width + lc2.SLEW, before)])


# WAVEFORMS
def wave_lines(names):
    return ["set wr_singlescale", "set wr_vecnames",
            "wrdata waves.txt " + " ".join(names)]


def read_waves(text, names=WAVES):
    """Columns of a wrdata file: time and each name, finite, time never falling."""
    return ovbench.wrdata(text, names)


def crossing(moments, values, level, after, rising, before=math.inf):
    """First time in (after, before) at which values pass level in the given direction."""
    for index in range(1, len(moments)):
        if moments[index] <= after:
            continue
        if moments[index - 1] >= before:
            break
        low, high = values[index - 1], values[index]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            moment = moments[index - 1] + (level - low) / (high - low) * (moments[index] - moments[index - 1])
            if after < moment < before:
                return moment
    return None


def settle_time(moments, values, rail, band, after, before=math.inf):
    """Time from which values stay within band of rail up to before, or None if they end outside."""
    inside = [index for index, moment in enumerate(moments) if after <= moment <= before]
    if not inside:
        raise BenchError(f"no waveform point between {after:.4g} and {before:.4g} s")
    if abs(values[inside[-1]] - rail) > band:
        return None
    for index in reversed(inside):
        if abs(values[index] - rail) > band:
            nxt = index + 1
            edge = rail + band if values[index] > rail else rail - band
            low, high = values[index], values[nxt]
            return moments[index] + (edge - low) / (high - low) * (moments[nxt] - moments[index])
    return moments[inside[0]]


def value_at(moments, values, moment):
    for index in range(1, len(moments)):
        if moments[index] >= moment:
            span = moments[index] - moments[index - 1]
            if span <= 0:
                return values[index]
            share = (moment - moments[index - 1]) / span
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise BenchError(f"waveform ends before {moment:.4g} s")


def charge(moments, values, after, before):
    """Trapezoidal integral of values between after and before."""
    def between(index, moment):
        span = moments[index] - moments[index - 1]
        share = (moment - moments[index - 1]) / span
        return values[index - 1] + share * (values[index] - values[index - 1])

    total = 0.0
    for index in range(1, len(moments)):
        start, end = max(moments[index - 1], after), min(moments[index], before)
        if end > start:
            total += (end - start) * (between(index, start) + between(index, end)) / 2
    return total


# EDGE TIMING
def edge_timing(waves, after, before, a_rising, vddh, vddl):
    """Chain delays, edge completion and margins of one A edge within (after, before).

    A rising A takes n1 and D1 down and n2 and D2 up. Completion is the time from A at
    VDDL/2 to both n1 and n2 within RAIL_BAND of their final rails. The margin of a
    chain is its delay less the time from its start (n at VDDH/2) to completion.
    """
    moments = waves["time"]
    found = {"a": crossing(moments, waves["v(a)"], vddl / 2, after, a_rising, before)}
    if found["a"] is None:
        raise BenchError(f"A made no edge between {after:.4g} and {before:.4g} s")
    direction = {"1": not a_rising, "2": a_rising}
    result = {"converted": True}
    for side, rising in direction.items():
        node = crossing(moments, waves[f"v(xdut.n{side})"], vddh / 2, found["a"], rising, before)
        if node is None:
            result.update(converted=False, missing=f"n{side}")
            return result
        delayed = crossing(moments, waves[f"v(xdut.d{side})"], vddh / 2, node, rising, before)
        if delayed is None:
            result.update(converted=False, missing=f"d{side}")
            return result
        found[f"n{side}"], found[f"d{side}"] = node, delayed

    for side in direction:
        result[f"chain{side}"] = found[f"d{side}"] - found[f"n{side}"]
        result[f"n{side}_end"] = value_at(moments, waves[f"v(xdut.n{side})"], min(before, moments[-1]))
    result["chain"] = max(result["chain1"], result["chain2"])

    band = RAIL_BAND * vddh
    settled = []
    for side, rising in direction.items():
        rail = vddh if rising else 0.0
        settled.append(settle_time(moments, waves[f"v(xdut.n{side})"], rail, band, found["a"], before))
    if None in settled:
        result.update(complete=False)
        return result
    done = max(settled)
    result.update(complete=True, completion=done - found["a"])
    for side in direction:
        result[f"need{side}"] = done - found[f"n{side}"]
        result[f"margin{side}"] = result[f"chain{side}"] - result[f"need{side}"]
    result["margin"] = min(result["margin1"], result["margin2"])
    return result


def run_waves(deck_for, folder, name, options_list=lc2.OPTIONS, names=WAVES):
    """Runs deck_for(options) under each set of options in turn until one does not stop."""
    stops = []
    for attempt, options in enumerate(options_list):
        run_folder = Path(folder) / f"{name}_{attempt}"
        path = run_folder / "waves.txt"
        # A file left by an earlier run must not stand in for this one's.
        path.unlink(missing_ok=True)
        try:
            output = ovbench.run(deck_for(options), run_folder, name)
        except BenchError as error:
            if not ovbench.stopped(error):
                raise
            stops.append(f"{options}: {error}")
            continue
        if not path.is_file():
            raise BenchError(f"{name}: ngspice wrote no waveform file")
        return output, read_waves(path.read_text(), names)
    raise BenchError(f"{name}: every transient stopped: " + "; ".join(stops))


def tran_lines(stop, options, maxstep):
    return [f".tran {number(maxstep / 10)} {number(stop)}", ".control",
            f"option {options} maxstep={number(maxstep)}", "run"]


def edges_deck(point, options):
    fall = START + EDGE_WINDOW
    stop = fall + EDGE_WINDOW
    return "\n".join([
        "* ovs_lc2_1 edge completion and chain delays",
        ovbench.header(point),
        fixture(),
        pwl([(0, "0"), (START, "0"), (START + lc2.SLEW, "{vl}"), (fall, "{vl}"), (fall + lc2.SLEW, "0")]),
        *tran_lines(stop, options, EDGE_WINDOW / 200),
        *wave_lines(WAVES),
        ".endc", ".end", ""])


def edges(point, folder):
    """Timing of the rising and the falling A edge, each given the whole window to complete."""
    fall = START + EDGE_WINDOW
    name = f"edges_{point.process}_{point.temp:g}_{point.vddh:g}_{point.vddl:g}"
    _, waves = run_waves(lambda options: edges_deck(point, options), folder, name)
    return {"rise": edge_timing(waves, START / 2, fall, True, point.vddh, point.vddl),
            "fall": edge_timing(waves, fall, math.inf, False, point.vddh, point.vddl)}


# RE-ARM
def pulse_deck(point, width, high_pulse, options):
    second = START + width
    stop = second + PULSE_WINDOW
    return "\n".join([
        f"* ovs_lc2_1 {'high' if high_pulse else 'low'} pulse of {width:.4g} s on A",
        ovbench.header(point),
        fixture(a_high=not high_pulse),
        pulse_source(START, width, a_high_before=not high_pulse),
        *tran_lines(stop, options, PULSE_WINDOW / 200),
        *wave_lines(WAVES),
        ".endc", ".end", ""])


def pulse_outcome(waves, high_pulse, vddh, vddl):
    """Delay of the second edge of a pulse on A, and what the pulse left behind.

    The delay runs from A at VDDL/2 to Y at VDDH/2. A pulse that Y did not follow has
    no delay. The charge is what the converter drew from VDDH after the second edge.
    """
    moments, a, y = waves["time"], waves["v(a)"], waves["v(y)"]
    first = crossing(moments, a, vddl / 2, 0, high_pulse)
    second = crossing(moments, a, vddl / 2, first, not high_pulse) if first is not None else None
    if second is None:
        raise BenchError("A made fewer than two edges")
    outcome = {"first": first, "second": second}
    y_first = crossing(moments, y, vddh / 2, first, high_pulse)
    outcome["y_followed"] = y_first is not None
    y_second = (crossing(moments, y, vddh / 2, max(second, y_first), not high_pulse)
                if y_first is not None else None)
    outcome["delay"] = None if y_second is None else y_second - second
    outcome["first_delay"] = None if y_first is None else y_first - first
    outcome["charge"] = charge(moments, waves["i(vdut)"], second, moments[-1])
    outcome["n1"] = waves["v(xdut.n1)"][-1]
    outcome["n2"] = waves["v(xdut.n2)"][-1]
    outcome["y"] = y[-1]
    return outcome


def settled_delay(delay, reference):
    return delay is not None and abs(delay - reference) <= DELAY_TOLERANCE * reference


def shortest_pulse(passes, low, high, steps=PULSE_STEPS):
    """Bisection over pulse width with a fixed count of steps.

    high must pass. If low passes too, low is returned as an upper bound. Returns the
    shortest passing width and the longest failing width (None when low passed).
    """
    if not low < high:
        raise BenchError(f"empty width range {low:.3g} to {high:.3g} s")
    if not passes(high):
        raise BenchError(f"the longest pulse, {high:.3g} s, does not give the settled delay")
    if passes(low):
        return low, None
    failing, passing = low, high
    for _ in range(steps):
        middle = (failing + passing) / 2
        if passes(middle):
            passing = middle
        else:
            failing = middle
    return passing, failing


def describe(outcome, reference, reference_charge, vddh):
    """What a pulse that missed the settled delay did."""
    words = []
    if not outcome["y_followed"]:
        words.append("pulse lost, Y did not follow its first edge")
    elif outcome["delay"] is None:
        words.append("Y did not follow the second edge")
    else:
        change = outcome["delay"] / reference - 1
        words.append(f"second edge {'late' if change > 0 else 'early'} by {100 * abs(change):.1f} %")
    words.append(f"charge from VDDH after the second edge {outcome['charge'] / reference_charge:.2f} times settled")
    words.append(f"ends with n1 {outcome['n1']:.3g} V, n2 {outcome['n2']:.3g} V, Y {outcome['y']:.3g} V"
                 f" of {vddh:g} V")
    return ", ".join(words)


def rearm(point, folder, high_pulse, steps=PULSE_STEPS):
    """Shortest high (or low) pulse on A that keeps the settled delay of its second edge."""
    kind = "high" if high_pulse else "low"
    tag = f"{kind}_{point.process}_{point.temp:g}_{point.vddh:g}_{point.vddl:g}"
    trials = {}

    def trial(width):
        name = f"pulse_{tag}_{width * 1e12:.0f}ps"
        _, waves = run_waves(lambda options: pulse_deck(point, width, high_pulse, options), folder, name)
        outcome = pulse_outcome(waves, high_pulse, point.vddh, point.vddl)
        trials[width] = (outcome, waves)
        return outcome

    held = trial(EDGE_WINDOW)
    first = edge_timing(trials[EDGE_WINDOW][1], 0, held["second"], high_pulse, point.vddh, point.vddl)
    if not first["converted"]:
        raise BenchError(f"{first['missing']} did not follow the first edge of the held pulse")
    reference_width = HELD_CHAIN_DELAYS * first["chain"]
    reference = trial(reference_width)
    if reference["delay"] is None:
        raise BenchError(f"no second edge after A held for {reference_width:.3g} s")

    def passes(width):
        return settled_delay(trial(width)["delay"], reference["delay"])

    shortest, failing = shortest_pulse(passes, MIN_WIDTH, reference_width, steps)
    result = {"chain_delay": first["chain"], "reference_width": reference_width,
              "settled_delay": reference["delay"], "held_delay": held["delay"],
              "shortest": shortest, "resolution": (reference_width - MIN_WIDTH) / 2 ** steps,
              "runs": len(trials)}
    if failing is not None:
        result["failing"] = failing
        result["below"] = describe(trials[failing][0], reference["delay"], reference["charge"], point.vddh)
    result["trials"] = [(width, trials[width][0]) for width in sorted(trials)]
    return result


# SETTLED CURRENT
SETTLED_FIGURES = ("i_early", "i_late", "i_off", "n1_late", "n2_late", "vkeep_late")


def settled_lines(stop, wait):
    """Averages over the last two windows of a wait that ends at stop."""
    window = WINDOW_FRACTION * wait
    late, early = (stop - window, stop), (stop - 2 * window, stop - window)
    lines = [f"meas tran i_early avg i(VDUT) from={number(early[0])} to={number(early[1])}",
             f"meas tran i_late avg i(VDUT) from={number(late[0])} to={number(late[1])}",
             f"meas tran i_off avg i(VOFF) from={number(late[0])} to={number(late[1])}"]
    for node, key in (("xdut.n1", "n1_late"), ("xdut.n2", "n2_late"), ("vkeep", "vkeep_late")):
        lines.append(f"meas tran {key} avg v({node}) from={number(late[0])} to={number(late[1])}")
    return lines + [ovbench.echo(SETTLED_FIGURES)]


def state(level, vddh):
    band = RAIL_BAND * vddh
    if level <= band:
        return "low"
    if level >= vddh - band:
        return "high"
    return "mid"


def settled_verdict(values, vddh, keeper):
    """Judges the end of a run with A high: n1 low, n2 high and a leakage-level current.

    The limit is LEAKAGE_FACTOR times the greater of the keeper current (lc2.keeper at
    the same point) and the off current of one pull-down, from a lone hv nMOS of that
    size with its drain on VDDH. A keeper still charging n2 draws its whole current, and
    at -40 C that is tens of off currents.
    """
    off = -values["i_off"]
    if off <= 0:
        raise BenchError(f"the pull-down off current is {off:.3g} A, not a leakage")
    if keeper <= 0:
        raise BenchError(f"the keeper current is {keeper:.3g} A")
    limit = LEAKAGE_FACTOR * max(keeper, off)
    current = values["i_late"]
    n1, n2 = state(values["n1_late"], vddh), state(values["n2_late"], vddh)
    problems = []
    if n1 == "low" and n2 == "low":
        problems.append("n1 and n2 both low")
    elif "mid" in (n1, n2):
        problems.append(f"n1 at {values['n1_late']:.3g} V, n2 at {values['n2_late']:.3g} V")
    elif (n1, n2) != ("low", "high"):
        problems.append(f"state flipped, n1 {n1}, n2 {n2}")
    if current > limit:
        problems.append(f"current {current:.3g} A is {current / off:.3g} pull-down off currents"
                        f" and {current / keeper:.3g} keeper currents")
    moving = abs(values["i_late"] - values["i_early"])
    settled = moving <= SETTLE_TOLERANCE * max(abs(values["i_late"]), off)
    return {"current": current, "off": off, "keeper": keeper, "limit": limit, "ratio": current / off,
            "n1": n1, "n2": n2,
            "settled": settled, "passes": not problems, "problems": problems}


def ramp_deck(point, wait, options, ramp_time=RAMP_TIME):
    stop = ramp_time + wait
    return "\n".join([
        "* ovs_lc2_1 VDDH ramp with A high",
        ovbench.header(point),
        fixture(ramp=ramp_time),
        "VA a 0 {vl}",
        *OFF_DEVICE,
        *tran_lines(stop, options, stop / 500),
        *settled_lines(stop, wait),
        ".endc", ".end", ""])


def low_pulse_deck(point, width, options, wait=AFTER_PULSE):
    stop = START + width + wait
    return "\n".join([
        f"* ovs_lc2_1 settled, then a low pulse of {width:.4g} s on A",
        ovbench.header(point),
        fixture(a_high=True),
        pulse_source(START, width, a_high_before=True),
        *OFF_DEVICE,
        *tran_lines(stop, options, wait / 500),
        *settled_lines(stop, wait),
        ".endc", ".end", ""])


def run_figures(deck_for, folder, name, names, option_sets=CURRENT_OPTIONS):
    stops = []
    for attempt, options in enumerate(option_sets):
        try:
            output = ovbench.run(deck_for(options), Path(folder) / f"{name}_{attempt}", name)
        except BenchError as error:
            if not ovbench.stopped(error):
                raise
            stops.append(f"{options}: {error}")
            continue
        return ovbench.figures(output, names, name)
    raise BenchError(f"{name}: every transient stopped: " + "; ".join(stops))


def keeper_current(point, folder):
    return lc2.keeper(point, Path(folder) / f"keeper_{point.process}_{point.temp:g}_{point.vddh:g}_{point.vddl:g}")[
        "keeper_current"]


def ramp(point, folder, wait=RAMP_WAIT, ramp_time=RAMP_TIME):
    name = f"ramp_{point.process}_{point.temp:g}_{point.vddh:g}_{point.vddl:g}_{ramp_time:g}_{wait:g}"
    values = run_figures(lambda options: ramp_deck(point, wait, options, ramp_time), folder, name,
                         SETTLED_FIGURES)
    return values, settled_verdict(values, point.vddh, keeper_current(point, folder))


def pulse_widths(shortest, factors=PULSE_FACTORS):
    if shortest <= 0:
        raise BenchError(f"shortest pulse {shortest:.3g} s")
    return sorted({max(MIN_WIDTH, shortest * factor) for factor in factors})


def low_pulses(point, folder, widths, wait=AFTER_PULSE):
    keeper = keeper_current(point, folder)
    rows = []
    for width in widths:
        name = f"low_{point.process}_{point.temp:g}_{point.vddh:g}_{point.vddl:g}_{width * 1e12:.0f}ps_{wait:g}"
        values = run_figures(lambda options: low_pulse_deck(point, width, options, wait), folder, name,
                             SETTLED_FIGURES)
        rows.append((width, values, settled_verdict(values, point.vddh, keeper)))
    return rows


# COMMAND LINE
def verdict_text(verdict):
    return "pass" if verdict["passes"] else "FAIL: " + "; ".join(verdict["problems"])


def print_edges(point, folder):
    for edge, timing in edges(point, folder).items():
        if not timing["converted"]:
            print(f"{edge}: no conversion, {timing['missing']} did not switch")
            continue
        if not timing["complete"]:
            print(f"{edge}: edge did not complete within {EDGE_WINDOW:g} s,"
                  f" chain1 {timing['chain1']:.4g} s chain2 {timing['chain2']:.4g} s,"
                  f" n1 ends at {timing['n1_end']:.4g} V, n2 at {timing['n2_end']:.4g} V")
            continue
        print(f"{edge}: completion {timing['completion']:.4g} s"
              f" chain1 {timing['chain1']:.4g} s need1 {timing['need1']:.4g} s margin1 {timing['margin1']:.4g} s"
              f" chain2 {timing['chain2']:.4g} s need2 {timing['need2']:.4g} s margin2 {timing['margin2']:.4g} s"
              f" margin {timing['margin']:.4g} s")


def print_rearm(point, folder, high_pulse, steps):
    result = rearm(point, folder, high_pulse, steps)
    trials = result.pop("trials")
    for key, value in result.items():
        print(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}")
    for width, outcome in trials:
        delay = "none" if outcome["delay"] is None else f"{outcome['delay']:.4g} s"
        print(f"width = {width:.4g} s delay = {delay} settled = "
              f"{settled_delay(outcome['delay'], result['settled_delay'])} charge = {outcome['charge']:.4g} C"
              f" n1 = {outcome['n1']:.3g} V n2 = {outcome['n2']:.3g} V y = {outcome['y']:.3g} V")


def print_ramp(point, folder, wait, ramp_time):
    values, verdict = ramp(point, folder, wait, ramp_time)
    print(f"current = {verdict['current']:.4g} A (before {values['i_early']:.4g} A)"
          f" off = {verdict['off']:.4g} A keeper = {verdict['keeper']:.4g} A ratio = {verdict['ratio']:.3g} n1 = {values['n1_late']:.4g} V"
          f" n2 = {values['n2_late']:.4g} V vkeep = {values['vkeep_late']:.4g} V"
          f" settled = {verdict['settled']} {verdict_text(verdict)}")


def print_pulses(point, folder, shortest, wait):
    for width, values, verdict in low_pulses(point, folder, pulse_widths(shortest), wait):
        print(f"width = {width:.4g} s current = {verdict['current']:.4g} A (before {values['i_early']:.4g} A)"
              f" off = {verdict['off']:.4g} A keeper = {verdict['keeper']:.4g} A"
              f" ratio = {verdict['ratio']:.3g} n1 = {values['n1_late']:.4g} V n2 = {values['n2_late']:.4g} V"
              f" settled = {verdict['settled']} {verdict_text(verdict)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=("edges", "rearm", "ramp", "pulses"))
    parser.add_argument("--process", required=True)
    parser.add_argument("--temp", type=float, required=True)
    parser.add_argument("--vddh", type=float, required=True)
    parser.add_argument("--vddl", type=float, required=True)
    parser.add_argument("--folder", default="build/lc2_timing")
    parser.add_argument("--pulse", choices=("high", "low"), default="high", help="rearm: pulse on A")
    parser.add_argument("--steps", type=int, default=PULSE_STEPS, help="rearm: bisection steps")
    parser.add_argument("--wait", type=float, help="ramp and pulses: wait after the ramp or pulse (s)")
    parser.add_argument("--ramp", type=float, default=RAMP_TIME, help="ramp: VDDH rise time (s)")
    parser.add_argument("--shortest", type=float, help="pulses: shortest low pulse from rearm (s)")
    args = parser.parse_args(argv)
    if args.bench == "pulses" and args.shortest is None:
        parser.error("pulses needs --shortest")
    if args.wait is None:
        args.wait = RAMP_WAIT if args.bench == "ramp" else AFTER_PULSE

    started = time.monotonic()
    try:
        point = Point(args.process, args.temp, args.vddh, args.vddl)
        print(f"{args.bench} at {point}")
        if args.bench == "edges":
            print_edges(point, args.folder)
        elif args.bench == "rearm":
            print_rearm(point, args.folder, args.pulse == "high", args.steps)
        elif args.bench == "ramp":
            print_ramp(point, args.folder, args.wait, args.ramp)
        else:
            print_pulses(point, args.folder, args.shortest, args.wait)
    except BenchError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    print(f"run time = {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
