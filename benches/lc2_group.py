#!/usr/bin/env python3
"""One ovs_keepbias serving a group of ovs_lc2_1 over a Metal2 VKEEP wire with switching neighbours."""

import argparse
import json
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lc2  # noqa: E402
import ovbench  # noqa: E402
from ovbench import BenchError, Point, number  # noqa: E402

LEF = ovbench.PDK / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
EXTRACT = ovbench.PDK / "libs.tech/magic/ihp-sg13g2-extract.tech"

SECTIONS = 10
COUNTS = (8, 16, 32, 64)
LENGTHS = (200.0, 500.0, 1000.0, 2000.0)     # um
CORNERS = (("ss", -40.0), ("ss", 125.0), ("ff", 125.0))
VDDH = 3.6
MARGIN_MIN = 10.0
BAND = 0.010            # VKEEP counts as recovered once it stays this close to its rest value (V)
NEIGHBOURS = 2          # aggressor tracks, one on each side of VKEEP
ROUTES = {"switching": "agg", "shielded": "vddh"}   # what the two side tracks carry
JOBS_MAX = 2


# KIT VALUES
def _value(pattern, text, what):
    match = re.search(pattern, text, re.MULTILINE)
    if not match:
        raise BenchError(f"no {what}")
    try:
        value = float(match.group(1))
    except ValueError:
        raise BenchError(f"{what} is not a number: {match.group(1)!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise BenchError(f"{what} is {match.group(1)}")
    return value


def metal2_lef(text):
    """Width (um), spacing (um), sheet resistance (ohm) and capacitance (F/um2, F/um) of Metal2."""
    block = re.search(r"^LAYER Metal2\s*$(.*?)^END Metal2\s*$", text, re.MULTILINE | re.DOTALL)
    if not block:
        raise BenchError("no LAYER Metal2 in the technology LEF")
    body = block.group(1)
    return {
        "width": _value(r"^\s*WIDTH\s+(\S+)\s*;", body, "Metal2 WIDTH"),
        "spacing": _value(r"SPACINGTABLE\s+PARALLELRUNLENGTH[^;]*?WIDTH\s+0(?:\.0*)?\s+(\S+)", body,
                          "Metal2 spacing at zero width"),
        "sheet": _value(r"^\s*RESISTANCE\s+RPERSQ\s+(\S+)\s*;", body, "Metal2 RPERSQ"),
        "area": _value(r"^\s*CAPACITANCE\s+CPERSQDIST\s+(\S+)\s*;", body, "Metal2 CPERSQDIST") * 1e-12,
        "edge": _value(r"^\s*EDGECAPACITANCE\s+(\S+)\s*;", body, "Metal2 EDGECAPACITANCE") * 1e-12,
    }


def metal2_sidewall(text):
    """Magic's Metal2 side-wall coupling: value (aF/um times um) and the offset added to the spacing (um)."""
    match = re.search(r"^\s*defaultsidewall\s+allm2\s+metal2\s+(\S+)\s+(\S+)\s*$", text, re.MULTILINE)
    if not match:
        raise BenchError("no defaultsidewall for allm2 in the extraction rules")
    try:
        value, offset = float(match.group(1)), float(match.group(2))
    except ValueError:
        raise BenchError(f"unreadable Metal2 side-wall line {match.group(0).strip()!r}") from None
    if not (math.isfinite(value) and math.isfinite(offset)) or value <= 0:
        raise BenchError(f"Metal2 side-wall value {match.group(1)}")
    return value, offset


def wire_per_um(lef, sidewall, neighbours=NEIGHBOURS):
    """Resistance (ohm/um), ground and coupling capacitance (F/um) of a minimum-width VKEEP wire.

    Both edges face aggressor tracks at minimum spacing, so the ground capacitance is the
    area term alone and the edge field goes into the coupling, which is the worse split
    for the disturbance.
    """
    value, offset = sidewall
    gap = lef["spacing"] + offset
    if gap <= 0:
        raise BenchError(f"side-wall gap of {gap:g} um")
    return {"resistance": lef["sheet"] / lef["width"],
            "ground": lef["area"] * lef["width"],
            "coupling": neighbours * value / gap * 1e-18}


def kit_wire():
    try:
        return wire_per_um(metal2_lef(LEF.read_text()), metal2_sidewall(EXTRACT.read_text()))
    except OSError as error:
        raise BenchError(f"cannot read the kit: {error}") from None


# DECK
def schedule(settle=lc2.SETTLE_TIME):
    """A edges and stop time, as in the conversion bench of lc2.py."""
    period = 1.25 * settle
    edges = [period * (index + 1) for index in range(4)]
    return edges, edges[-1] + period


def pwl(edges, first, second):
    points = [f"0 {first}"]
    levels = (first, second)
    for index, moment in enumerate(edges):
        points += [f"{number(moment)} {levels[index % 2]}", f"{number(moment + lc2.SLEW)} {levels[(index + 1) % 2]}"]
    return "PWL(" + " ".join(points) + ")"


def wire_netlist(length, wire, route="switching", sections=SECTIONS):
    """Pi sections from w0 at ovs_keepbias to the far end, each coupled to the side tracks."""
    if route not in ROUTES:
        raise BenchError(f"unknown route {route!r}")
    side = ROUTES[route]
    if sections < 1 or length <= 0:
        raise BenchError(f"no wire of {length:g} um in {sections} sections")
    piece = length / sections
    lines = []
    for index in range(sections):
        near, far = f"w{index}", f"w{index + 1}"
        lines += [f"RW{index} {near} {far} {number(wire['resistance'] * piece)}",
                  f"CG{index}a {near} 0 {number(wire['ground'] * piece / 2)}",
                  f"CG{index}b {far} 0 {number(wire['ground'] * piece / 2)}",
                  f"CC{index}a {near} {side} {number(wire['coupling'] * piece / 2)}",
                  f"CC{index}b {far} {side} {number(wire['coupling'] * piece / 2)}"]
    return "\n".join(lines)


def output_names(count):
    return [f"y{unit}_{edge}" for unit in range(count) for edge in range(4)]


def group_deck(point, count, length, wire, route="switching", options=lc2.OPTIONS[0], settle=lc2.SETTLE_TIME):
    """count converters at the far end of the wire, switched together while the neighbours switch the other way.

    A falling neighbour pulls VKEEP down and strengthens every keeper as its pull-down
    turns on (A rising), and a rising neighbour weakens the keepers while the other side
    is held (A falling).
    """
    edges, stop = schedule(settle)
    far = f"w{SECTIONS}"
    converters = []
    for unit in range(count):
        converters += [f"X{unit} a y{unit} {far} vddl vddh 0 ovs_lc2_1",
                       f"CL{unit} y{unit} 0 {number(lc2.LOAD)}",
                       f".nodeset v(x{unit}.n1)={{vh}} v(x{unit}.n2)=0 v(x{unit}.d1)={{vh}} v(x{unit}.d2)=0"]
    meas = []
    for unit in range(count):
        for index, moment in enumerate(edges):
            end = edges[index + 1] if index + 1 < len(edges) else stop
            kind = "min" if index % 2 == 0 else "max"
            meas.append(f"meas tran y{unit}_{index} {kind} v(y{unit}) "
                        f"from={number(moment + settle)} to={number(end)}")
    return "\n".join([
        f"* {count} ovs_lc2_1 on a {length:g} um VKEEP wire",
        ovbench.header(point),
        ovbench.includes("ovs_lc2_1", "ovs_keepbias"),
        "VDDH vddh 0 {vh}",
        "VDDL vddl 0 {vl}",
        "XKB w0 vddh 0 ovs_keepbias",
        wire_netlist(length, wire, route),
        *converters,
        "VA a 0 " + pwl(edges, "0", "{vl}"),
        "VAG agg 0 " + pwl(edges, "{vh}", "0"),
        f".tran {number(settle / 2000)} {number(stop)}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"option {options} maxstep={number(settle / 200)}",
        "run",
        *meas,
        ovbench.echo(output_names(count)),
        f"wrdata vkeep.txt v({far})",
        ".endc",
        ".end", ""])


# POST-PROCESSING
def read_waveform(text):
    """Time and value columns that wrdata wrote under a header line."""
    columns = ovbench.wrdata(text, label="VKEEP waveform")
    times, values = columns.values()
    return times, values


def disturbance(times, values, edges, stop, band=BAND):
    """Rest value before the first edge, extremes after it, and the recovery after each edge.

    Recovery is the time from an edge to the last sample outside the band before the next
    edge. A wire that is still outside the band when the next edge comes has not
    recovered, and its recovery is infinite rather than the window length.
    """
    before = [value for moment, value in zip(times, values) if moment < edges[0]]
    if not before:
        raise BenchError("no VKEEP sample before the first edge")
    if times[-1] < stop * (1 - 1e-6):
        raise BenchError(f"the VKEEP waveform ends at {times[-1]:g} s, before {stop:g} s")
    rest = before[-1]
    after = [value for moment, value in zip(times, values) if moment >= edges[0]]
    recoveries = []
    for index, start in enumerate(edges):
        last = index + 1 == len(edges)
        end = stop if last else edges[index + 1]
        window = [(moment, value) for moment, value in zip(times, values)
                  if start <= moment and (moment < end or last and moment <= end)]
        if not window:
            raise BenchError(f"no VKEEP sample after edge {index}")
        outside = [moment for moment, value in window if abs(value - rest) > band]
        if outside and outside[-1] >= window[-1][0]:
            recoveries.append(math.inf)
        else:
            recoveries.append(outside[-1] - start if outside else 0.0)
    return {"rest": rest, "high": max(after), "low": min(after),
            "rise": max(after) - rest, "fall": rest - min(after), "recovery": max(recoveries)}


def group_converts(values, count, vddh):
    """Whether each converter met the conversion criterion of lc2.py, in order."""
    results = []
    for unit in range(count):
        own = {}
        for edge in range(4):
            key = f"y{unit}_{edge}"
            if key not in values:
                raise BenchError(f"no value for {key}")
            own[f"y{edge}"] = values[key]
        results.append(lc2.converts(own, vddh))
    return results


def worst_margins(at_high, at_low):
    """The least of each keeper ratio over the two VKEEP extremes."""
    return {key: min(at_high[key], at_low[key]) for key in ("keep_over_off", "on_over_keep")}


def verdict(margins, converted, least=MARGIN_MIN):
    return (margins["keep_over_off"] >= least and margins["on_over_keep"] >= least
            and bool(converted) and all(converted))


def stated(rows):
    """The largest group and then the longest wire that pass at every corner, with every smaller pair passing too.

    Returns None when not even the smallest pair passes.
    """
    grid = {}
    for row in rows:
        key = (row["count"], row["length"])
        grid[key] = grid.get(key, True) and row["passes"]
    counts = sorted({key[0] for key in grid})
    lengths = sorted({key[1] for key in grid})

    def closed(count, length):
        return all(grid.get((small, short), False) for small in counts if small <= count
                   for short in lengths if short <= length)

    best = None
    for count in counts:
        for length in lengths:
            if closed(count, length) and (best is None or (count, length) > best):
                best = (count, length)
    return best


# RUNS
def held_keeper_deck(point, vkeep):
    """The keeper-margin deck of lc2.py with VKEEP on a source in place of ovs_keepbias."""
    deck = lc2.keeper_deck(point, lc2.VDDL_CLAIM)
    line = "XKB vkeep vddh 0 ovs_keepbias"
    if deck.count(line) != 1:
        raise BenchError("the keeper deck of lc2.py no longer places ovs_keepbias on one line")
    return deck.replace(line, f"VKEEP vkeep 0 {vkeep:.9g}")


def held_margins(raw):
    """Least keeper ratios of both sides from the operating points of the keeper deck.

    With VKEEP pushed above its rest value the leakage of a pull-down can exceed the
    keeper, so the keeper current at 90% of VDDH turns negative. That is a measured
    keep/off below zero here, where lc2.keeper_margin would call it an error. Off and on
    currents in the wrong direction are still errors.
    """
    least = {"keep_over_off": math.inf, "on_over_keep": math.inf}
    for side in lc2.SIDES:
        currents = lc2.side_currents(raw, side)
        off, on, opposing = currents["off_current"], currents["on_current"], currents["opposing_current"]
        if off <= 0 or on <= 0:
            raise BenchError(f"n{side} off current {off:.3g} A and on current {on:.3g} A")
        least["keep_over_off"] = min(least["keep_over_off"], currents["hold_keeper_current"] / off)
        least["on_over_keep"] = min(least["on_over_keep"], on / opposing if opposing > 0 else math.inf)
    return least


def held_keeper(point, vkeep, folder, name):
    output = ovbench.run(held_keeper_deck(point, vkeep), folder, name)
    return held_margins(ovbench.figures(output, lc2.KEEPER_RAW, name))


def transient(point, count, length, wire, route, folder):
    """The group transient under each set of integration options in turn, as lc2.trial does.

    The waveform file of an earlier attempt is removed before each run, so that a run
    that writes none fails.
    """
    path = Path(folder) / "vkeep.txt"

    def make_deck(options, attempt):
        if path.exists():
            path.unlink()
        return group_deck(point, count, length, wire, route, options)

    output, attempt = ovbench.retried(make_deck, folder, "group", lc2.OPTIONS)
    values = ovbench.figures(output, output_names(count), "group")
    if not path.is_file():
        raise BenchError(f"no VKEEP waveform in {folder}")
    return values, read_waveform(path.read_text()), lc2.OPTIONS[attempt]


def measure(process, temp, count, length, route, folder, wire):
    point = Point(process, temp, VDDH, lc2.VDDL_CLAIM)
    folder = Path(folder) / f"{route}_{process}_{temp:g}_{count}_{length:g}"
    began = time.monotonic()
    values, (times, wave), options = transient(point, count, length, wire, route, folder)
    edges, stop = schedule()
    shape = disturbance(times, wave, edges, stop)
    converted = group_converts(values, count, point.vddh)
    at_high = held_keeper(point, shape["high"], folder, "keeper_high")
    at_low = held_keeper(point, shape["low"], folder, "keeper_low")
    margins = worst_margins(at_high, at_low)
    return {"route": route, "process": process, "temp": temp, "count": count, "length": length,
            "options": options,
            **shape, **margins, "converted": sum(converted),
            "passes": verdict(margins, converted), "seconds": time.monotonic() - began}


def attempt(case, folder, wire):
    """One case, or a failing row that carries the error when its runs cannot give figures."""
    process, temp, count, length, route = case
    try:
        return measure(process, temp, count, length, route, folder, wire)
    except BenchError as error:
        return {"route": route, "process": process, "temp": temp, "count": count, "length": length,
                "error": str(error), "passes": False}


def baseline(process, temp, folder):
    point = Point(process, temp, VDDH, lc2.VDDL_CLAIM)
    values = lc2.keeper(point, Path(folder) / f"baseline_{process}_{temp:g}")
    return {"process": process, "temp": temp, **values}


def sweep(folder, corners=CORNERS, counts=COUNTS, lengths=LENGTHS, route="switching", jobs=JOBS_MAX):
    if not 1 <= jobs <= JOBS_MAX:
        raise BenchError(f"at most {JOBS_MAX} ngspice runs at once")
    wire = kit_wire()
    cases = [(process, temp, count, length, route) for process, temp in corners
             for count in counts for length in lengths]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        rows = list(pool.map(lambda case: attempt(case, folder, wire), cases))
        bases = list(pool.map(lambda corner: baseline(*corner, folder), corners))
    return wire, rows, bases


# REPORT
def recovery_text(seconds):
    return "not recovered" if math.isinf(seconds) else f"{seconds * 1e6:.3g}"


def table(rows):
    lines = ["| route | process | temp (C) | N | length (um) | VKEEP rest (V) | rise (mV) | fall (mV) | recovery (us) "
             "| keep/off | on/keep | converting | passes | run (s) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        if "error" in row:
            lines.append(f"| {row['route']} | {row['process']} | {row['temp']:g} | {row['count']} "
                         f"| {row['length']:g} | error: {row['error'][:160]} |||||||| no | |")
            continue
        lines.append(f"| {row['route']} | {row['process']} | {row['temp']:g} | {row['count']} | {row['length']:g} "
                     f"| {row['rest']:.4f} | {row['rise'] * 1e3:.1f} | {row['fall'] * 1e3:.1f} "
                     f"| {recovery_text(row['recovery'])} | {row['keep_over_off']:.3g} "
                     f"| {row['on_over_keep']:.3g} | {row['converted']}/{row['count']} "
                     f"| {'yes' if row['passes'] else 'no'} | {row['seconds']:.0f} |")
    return "\n".join(lines)


# COMMAND LINE
def corner(text):
    process, _, temp = text.partition(":")
    return process, float(temp)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", type=corner, action="append", help="process:temp, VDDH is 3.6 V")
    parser.add_argument("--count", type=int, action="append")
    parser.add_argument("--length", type=float, action="append", help="um")
    parser.add_argument("--route", choices=tuple(ROUTES), default="switching",
                        help="side tracks of VKEEP: 3.3 V signals, or VDDH shields")
    parser.add_argument("--jobs", type=int, default=JOBS_MAX)
    parser.add_argument("--folder", default="/tmp/study/group/wire")
    parser.add_argument("--json", help="write the rows here as well")
    args = parser.parse_args(argv)
    try:
        wire, rows, bases = sweep(args.folder, tuple(args.corner or CORNERS), tuple(args.count or COUNTS),
                                  tuple(args.length or LENGTHS), args.route, args.jobs)
    except BenchError as error:
        print(f"lc2_group: {error}", file=sys.stderr)
        return 1
    print(f"wire: {wire['resistance']:.4g} ohm/um, ground {wire['ground'] * 1e18:.4g} aF/um, "
          f"coupling {wire['coupling'] * 1e18:.4g} aF/um")
    for base in bases:
        print(f"undisturbed {base['process']} {base['temp']:g} C: keep/off {base['keep_over_off']:.3g}, "
              f"on/keep {base['on_over_keep']:.3g}")
    print(table(rows))
    best = stated(rows)
    print("stated group: none passes" if best is None else f"stated group: N = {best[0]}, {best[1]:g} um")
    if args.json:
        Path(args.json).write_text(json.dumps({"wire": wire, "rows": rows, "baselines": bases},
                                              indent=1, default=str))
    return 0


if __name__ == "__main__":
    sys.exit(main())
