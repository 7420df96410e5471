#!/usr/bin/env python3
"""Corner tables of ovs_lc2_1 and its comparison with the kit's sg13g2_LevelUp."""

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

# POINTS
CORNER_VDDL = {"tt": 1.2, "ss": 1.08, "ff": 1.32, "fs": 1.08, "sf": 1.08}
MARGIN_POINTS = ([(process, temp, vddh) for process in ("tt", "ss")
                  for temp in (-40, 125) for vddh in (3.0, 3.6)] +
                 [(process, 125, vddh) for process in ("fs", "ff") for vddh in (3.0, 3.6)])
HOLD_POINTS = [("fs", 125, 3.0), ("fs", 125, 3.6), ("ff", 125, 3.0), ("ff", 125, 3.6),
               ("ss", 125, 3.6)]
EDGE_POINTS = [("tt", 25, 3.3, 1.2), ("ss", 125, 3.0, 1.08)]
STATIC_POINTS = [(process, temp, vddh) for process in ("tt", "ss", "ff", "fs", "sf")
                 for temp in (-40, 25, 125) for vddh in (3.0, 3.3, 3.6)]
WORKERS = 3             # ngspice runs at once, each on one thread

# LIMITS
KEEP_OVER_OFF_MIN = 10
ON_OVER_KEEP_MIN = 10
# The claim is taken on the extracted netlist, where the coupling of n1 beside n2
# raises the lowest VDDL by about 12 mV, so the schematic must stay below this.
SCHEMATIC_VDDL_MAX = 0.48
LOW_FRACTION = 0.1      # of VDDH
HIGH_FRACTION = 0.9
HOLD_MIN = 200e-6       # s
HOLD_OVER_DROOP = 20    # hold length over the time the off current alone takes to droop a node by 10%
HOLD_START = 1e-6       # A leaves 0 V for its highest low level here (s)
PROBE_FREQUENCY = 10e6  # Hz

# EDGE TIMING
PERIOD = 1.25 * lc2.SETTLE_TIME
ENERGY_WINDOW = 5e-6    # from the start of an A edge (s)
QUIET_WINDOW = 2.5e-6   # end of each level, where the transient current should equal the DC leakage (s)
EDGE_MAXSTEP = 10e-9


class Trace:
    """Columns of a wrdata file written with one time scale and vector names."""

    def __init__(self, names, rows):
        self.names = names
        self.columns = {name: [row[index] for row in rows] for index, name in enumerate(names)}
        self.time = self.columns["time"]

    def __getitem__(self, name):
        if name.lower() not in self.columns:
            raise BenchError(f"no vector {name}")
        return self.columns[name.lower()]


def read_trace(text, names, stop, name="trace"):
    """The named vectors of one transient, which must reach its stop time."""
    columns = ovbench.wrdata(text, names, name)
    wanted = list(columns)
    rows = [list(row) for row in zip(*columns.values())]
    if rows[-1][0] < stop * (1 - 1e-9):
        raise BenchError(f"{name}: ends at {rows[-1][0]:.4g} s before the stop at {stop:.4g} s")
    return Trace(wanted, rows)


def crossing(times, values, level, rising, start, end=math.inf):
    """Time of the first crossing of level in the given direction within start to end."""
    for index in range(1, len(times)):
        t0, t1 = times[index - 1], times[index]
        if t1 <= start or t1 == t0:
            continue
        if t0 > end:
            break
        v0, v1 = values[index - 1], values[index]
        crossed = v0 < level <= v1 if rising else v0 > level >= v1
        if crossed:
            found = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            if start <= found <= end:
                return found
    direction = "rise" if rising else "fall"
    raise BenchError(f"no {direction} through {level:.4g} between {start:.4g} and {end:.4g} s")


def value_at(times, values, moment):
    """Value at moment, linear between time points."""
    if not times[0] <= moment <= times[-1]:
        raise BenchError(f"{moment:.4g} s is outside {times[0]:.4g} to {times[-1]:.4g} s")
    for index in range(1, len(times)):
        if times[index] >= moment:
            t0, t1 = times[index - 1], times[index]
            if t1 == t0:
                return values[index]
            return values[index - 1] + (moment - t0) * (values[index] - values[index - 1]) / (t1 - t0)
    return values[0]


def integral(times, values, start, end):
    """Trapezoidal integral from start to end, with linear values between time points."""
    if not start < end:
        raise BenchError(f"empty window {start:.4g} to {end:.4g} s")
    inside = [(t, v) for t, v in zip(times, values) if start < t < end]
    points = [(start, value_at(times, values, start)), *inside, (end, value_at(times, values, end))]
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def extreme(times, values, start, end, greatest):
    inside = [value for moment, value in zip(times, values) if start <= moment <= end]
    if not inside:
        raise BenchError(f"no time point between {start:.4g} and {end:.4g} s")
    return max(inside) if greatest else min(inside)


# RUNS
def transient(make_deck, folder, name):
    """Data of the first run that does not stop short, and its options.

    make_deck(options, data) gives the deck that writes its vectors to the file data.
    Each attempt writes its own file, and any old one is removed first, so that the data
    read is always that of the run that passed.
    """
    folder = Path(folder)
    for attempt in range(len(lc2.OPTIONS)):
        data = folder / f"{name}_{attempt}.txt"
        if data.exists():
            data.unlink()
    _, attempt = ovbench.retried(lambda options, attempt: make_deck(options, f"{name}_{attempt}.txt"),
                                 folder, name, lc2.OPTIONS)
    data = folder / f"{name}_{attempt}.txt"
    if not data.is_file():
        raise BenchError(f"{name}: ngspice wrote no {data.name}")
    return data.read_text(), lc2.OPTIONS[attempt]


def wrdata(data, vectors):
    return ["set wr_singlescale", "set wr_vecnames", f"wrdata {data} " + " ".join(vectors)]


def timed(function, *args):
    begin = time.monotonic()
    try:
        result = {"value": function(*args)}
    except BenchError as error:
        result = {"error": str(error)}
    result["seconds"] = round(time.monotonic() - begin, 1)
    return result


def point_label(point):
    return f"{point.process}_{point.temp:g}C_{point.vddh:g}V_{point.vddl:g}V".replace("-", "m")


def in_parallel(function, items, workers=WORKERS):
    if not 1 <= workers <= WORKERS:
        raise BenchError(f"at most {WORKERS} ngspice runs at once, not {workers}")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(function, items))


# KEEPER MARGIN AND LOWEST VDDL
def stopped_trials(folder, kind, attempts=len(lc2.OPTIONS)):
    """VDDL of each trial in folder whose last set of options stopped too.

    lc2.trial counts such a trial as no conversion, so a search that holds one gives an
    upper bound. Its runs are read back from their outputs, named kind_VDDL_attempt.
    """
    pattern = re.compile(rf"^{re.escape(kind)}_(\d+\.\d+)_{attempts - 1}\.out$")
    found = []
    for path in sorted(Path(folder).glob(f"{kind}_*.out")):
        match = pattern.match(path.name)
        if match and ovbench.STOPPED.search(path.read_text()):
            found.append(float(match.group(1)))
    return found


def search(kind, point, folder):
    """Lowest VDDL and the trials that stopped under every set of options."""
    folder = Path(folder)
    # outputs of an earlier search would pass for stops of this one
    for old in folder.glob(f"{kind}_*"):
        old.unlink()
    lowest = lc2.lowest(kind, point, folder)
    return {"lowest": lowest, "stopped": stopped_trials(folder, kind)}


def searched(result):
    """A timed search result with its value as the lowest VDDL and the stops beside it."""
    if "error" in result:
        return result
    return {"value": result["value"]["lowest"], "stopped": result["value"]["stopped"],
            "seconds": result["seconds"]}


def margin_row(point, folder):
    folder = Path(folder) / point_label(point)
    row = {"process": point.process, "temp": point.temp, "vddh": point.vddh, "vddl": point.vddl}
    row["keeper"] = timed(lc2.keeper, point, folder / "keeper")
    for kind in ("lc2", "levelup"):
        row[kind] = searched(timed(search, kind, point, folder / kind))
    return row


def margin_checks(row):
    """Each keeper-row criterion that this row misses, with its measured value."""
    misses = []
    keeper = row["keeper"]
    place = f"{row['process']} {row['temp']:g} C VDDH {row['vddh']:g} V"
    if "error" in keeper:
        misses.append(f"{place}: keeper bench failed: {keeper['error']}")
    else:
        if keeper["value"]["keep_over_off"] < KEEP_OVER_OFF_MIN:
            misses.append(f"{place}: keeper over off current {keeper['value']['keep_over_off']:.3g}, "
                          f"below {KEEP_OVER_OFF_MIN}")
        if keeper["value"]["on_over_keep"] < ON_OVER_KEEP_MIN:
            misses.append(f"{place}: on current over the opposing current {keeper['value']['on_over_keep']:.3g}, "
                          f"below {ON_OVER_KEEP_MIN}")
    search = row["lc2"]
    if "error" in search:
        misses.append(f"{place}: LC2 lowest-VDDL search failed: {search['error']}")
    elif search["value"] > lc2.VDDL_CLAIM + 1e-9:
        misses.append(f"{place}: LC2 lowest VDDL {search['value']:.3f} V, above the claim "
                      f"{lc2.VDDL_CLAIM:.2f} V")
    elif search["value"] > SCHEMATIC_VDDL_MAX + 1e-9:
        misses.append(f"{place}: LC2 lowest VDDL {search['value']:.3f} V, above the schematic limit "
                      f"{SCHEMATIC_VDDL_MAX:.2f} V")
    return misses


def claim(rows):
    """The highest LC2 lowest VDDL over the rows, and where, or why there is none.

    A failed search leaves no claim, because its point may be the highest.
    """
    failed = [row for row in rows if "error" in row["lc2"]]
    if not rows:
        return {"error": "no rows"}
    if failed:
        places = ", ".join(f"{row['process']} {row['temp']:g} C {row['vddh']:g} V" for row in failed)
        return {"error": f"no claim, the search failed at {places}"}
    highest = max(row["lc2"]["value"] for row in rows)
    places = [f"{row['process']} {row['temp']:g} C VDDH {row['vddh']:g} V"
              for row in rows if row["lc2"]["value"] == highest]
    return {"value": highest, "where": places}


# KEEPER HOLD
HOLD_VECTORS = ["v(xdut.n1)", "v(xdut.n2)", "v(y)"]


def probe_deck(point, side, level):
    """Operating point and small-signal capacitance of the high node on one side."""
    node = f"xdut.n{side}"
    return "\n".join([
        f"* ovs_lc2_1 capacitance of n{side}",
        ovbench.header(point),
        lc2.converter("lc2"),
        f"VA a 0 {level}",
        f"IPROBE 0 {node} dc 0 ac 1",
        ".control",
        f"ac lin 1 {number(PROBE_FREQUENCY)} {number(PROBE_FREQUENCY)}",
        f"let cap = imag(1/v({node}))/(2*pi*{number(PROBE_FREQUENCY)})",
        ovbench.echo(["cap"]),
        "op",
        f"let node = v({node})",
        ovbench.echo(["node"]),
        ".endc",
        ".end", ""])


def off_deck(point, side):
    """Current that the off pull-down of one side draws from its node held at VDDH.

    The opposite node is held low, so the keeper on this side is enabled but carries
    almost nothing with its drain at VDDH, and both pulsed paths of the side are disarmed.
    """
    other = 3 - side
    level = number(lc2.A_LOW_MAX) if side == 1 else "{vl}"
    return "\n".join([
        f"* ovs_lc2_1 off current of the n{side} pull-down",
        ovbench.header(point),
        lc2.converter("lc2"),
        f"VA a 0 {level}",
        f"VN{side} xdut.n{side} 0 {{vh}}",
        f"VN{other} xdut.n{other} 0 0",
        f"VD{side} xdut.d{side} 0 {{vh}}",
        f"VD{other} xdut.d{other} 0 0",
        ".control",
        "op",
        f"let off = -i(VN{side})",
        ovbench.echo(["off"]),
        ".endc",
        ".end", ""])


def hold_length(cap, off, vddh):
    """Hold time, from the time that the off current alone takes to droop a node by 10%."""
    if cap <= 0 or off <= 0:
        raise BenchError(f"capacitance {cap:.3g} F and off current {off:.3g} A")
    droop = cap * LOW_FRACTION * vddh / off
    step = 50e-6
    return droop, max(HOLD_MIN, math.ceil(HOLD_OVER_DROOP * droop / step) * step)


def hold_deck(point, side, stop, options, data):
    """A held at its highest low level (side 1) or at VDDL (side 2) from the settled state."""
    if side == 1:
        source = (f"VA a 0 dc 0 PWL(0 0 {number(HOLD_START)} 0 "
                  f"{number(HOLD_START + lc2.SLEW)} {number(lc2.A_LOW_MAX)})")
    else:
        source = "VA a 0 dc {vl}"
    return "\n".join([
        f"* ovs_lc2_1 keeper hold on n{side}",
        ovbench.header(point),
        lc2.converter("lc2"),
        source,
        ".control",
        f"option {options} maxstep={number(stop / 2000)}",
        f"tran {number(stop / 20000)} {number(stop)}",
        *wrdata(data, HOLD_VECTORS),
        ".endc",
        ".end", ""])


def hold_figures(trace, side, vddh):
    """Least high node and the extreme of Y on the wrong side, over the whole hold."""
    node = trace[f"v(xdut.n{side})"]
    start, end = trace.time[0], trace.time[-1]
    least_node = extreme(trace.time, node, start, end, greatest=False)
    worst_y = extreme(trace.time, trace["v(y)"], start, end, greatest=(side == 1))
    quarter = end - (end - start) / 4
    drift = node[-1] - value_at(trace.time, node, quarter)
    held = least_node > HIGH_FRACTION * vddh and (
        worst_y < LOW_FRACTION * vddh if side == 1 else worst_y > HIGH_FRACTION * vddh)
    return {"least_node": least_node, "worst_y": worst_y, "last_quarter_drift": drift, "held": held}


def hold(point, side, folder):
    folder = Path(folder) / f"{point_label(point)}_n{side}"
    level = number(lc2.A_LOW_MAX) if side == 1 else "{vl}"
    probe = ovbench.figures(ovbench.run(probe_deck(point, side, level), folder, "probe"),
                            ("cap", "node"), "probe")
    if probe["node"] < HIGH_FRACTION * point.vddh:
        raise BenchError(f"n{side} settles at {probe['node']:.3g} V with A at {level}")
    off = ovbench.figures(ovbench.run(off_deck(point, side), folder, "off"), ("off",), "off")["off"]
    droop, stop = hold_length(probe["cap"], off, point.vddh)
    text, options = transient(lambda options, data: hold_deck(point, side, stop, options, data),
                              folder, "hold")
    figures = hold_figures(read_trace(text, HOLD_VECTORS, stop, "hold"), side, point.vddh)
    figures.update(cap=probe["cap"], off_current=off, droop_time=droop, hold_time=stop,
                   options=options)
    return figures


def hold_row(job, folder):
    point, side = job
    row = {"process": point.process, "temp": point.temp, "vddh": point.vddh, "vddl": point.vddl,
           "side": side}
    row["hold"] = timed(hold, point, side, folder)
    return row


# EDGES, ENERGY AND LEAKAGE
def edge_times():
    return [PERIOD * (index + 1) for index in range(4)]


def edge_deck(kind, point, options, data):
    """Four A edges of lc2.SLEW, each level held for one period."""
    edges = edge_times()
    stop = edges[-1] + PERIOD
    points = ["0 0"]
    for index, moment in enumerate(edges):
        before, after = ("0", "{vl}") if index % 2 == 0 else ("{vl}", "0")
        points += [f"{number(moment)} {before}", f"{number(moment + lc2.SLEW)} {after}"]
    netlist = lc2.converter(kind, bias_supply=True)
    vectors = ["v(a)", "v(y)", "i(VDDH)", "i(VDDL)"]
    if kind == "lc2":
        vectors.append("i(VKB)")
    return "\n".join([
        f"* {kind} delay, slew, energy and leakage",
        ovbench.header(point),
        netlist,
        "VA a 0 PWL(" + " ".join(points) + ")",
        ".control",
        f"option {options} maxstep={number(EDGE_MAXSTEP)}",
        f"tran {number(EDGE_MAXSTEP / 10)} {number(stop)}",
        *wrdata(data, vectors),
        ".endc",
        ".end", ""]), vectors, stop


def supplies(kind):
    names = {"VDDH": "i(VDDH)", "VDDL": "i(VDDL)"}
    if kind == "lc2":
        names["bias"] = "i(VKB)"
    return names


def leak_deck(kind, point):
    """Supply currents at the operating points with A low and with A at VDDL."""
    netlist = lc2.converter(kind, bias_supply=True)
    lines = [f"* {kind} leakage", ovbench.header(point), netlist, "VA a 0 0", ".control"]
    names = []
    for level, value in (("low", "0"), ("high", number(point.vddl))):
        lines += [f"alter VA dc={value}", "op", f"let y_a_{level} = v(y)"]
        names.append(f"y_a_{level}")
        for supply, vector in supplies(kind).items():
            lines.append(f"let leak_a_{level}_{supply} = -{vector}")
            names.append(f"leak_a_{level}_{supply}")
        lines.append(ovbench.echo(names[-1 - len(supplies(kind)):]))
    return "\n".join(lines + [".endc", ".end", ""]), names


def leakage(values, vddh):
    """Leakage figures, once Y is at the level that A sets in both operating points."""
    if not values["y_a_low"] < LOW_FRACTION * vddh:
        raise BenchError(f"Y is {values['y_a_low']:.3g} V at the operating point with A low")
    if not values["y_a_high"] > HIGH_FRACTION * vddh:
        raise BenchError(f"Y is {values['y_a_high']:.3g} V at the operating point with A high")
    return {key: value for key, value in values.items() if key.startswith("leak_")}


def edge_figures(trace, kind, vddh, vddl, leaks, load=lc2.LOAD):
    """Delay, slew and energy of the third (rising) and fourth (falling) edge.

    The first two edges set the state from any start. Energy is each supply's charge over
    ENERGY_WINDOW from the start of the A edge times its voltage, less that supply's DC
    leakage in the level after the edge over the same window, and for VDDH on a rising Y
    less the load's C VDDH^2. The A source charges the gates on A and is not counted.
    The transient current in the quiet end of each level differs from the DC leakage by
    integration error, and that difference over the window is given as the energy error.
    """
    edges = edge_times()
    figures = {}
    voltages = {"VDDH": vddh, "VDDL": vddl, "bias": vddh}
    for index, edge in ((2, "rise"), (3, "fall")):
        begin = edges[index]
        rising = edge == "rise"
        end_of_level = begin + PERIOD
        a_mid = crossing(trace.time, trace["v(a)"], vddl / 2, rising, begin, end_of_level)
        y_mid = crossing(trace.time, trace["v(y)"], vddh / 2, rising, a_mid, end_of_level)
        first, last = (LOW_FRACTION, HIGH_FRACTION) if rising else (HIGH_FRACTION, LOW_FRACTION)
        y_first = crossing(trace.time, trace["v(y)"], first * vddh, rising, begin, end_of_level)
        y_last = crossing(trace.time, trace["v(y)"], last * vddh, rising, y_first, end_of_level)
        figures[f"delay_{edge}"] = y_mid - a_mid
        figures[f"slew_{edge}"] = y_last - y_first
        level = "high" if rising else "low"
        for supply, vector in supplies(kind).items():
            drawn = [-value for value in trace[vector]]
            charge = integral(trace.time, drawn, begin, begin + ENERGY_WINDOW)
            energy = voltages[supply] * (charge - leaks[f"leak_a_{level}_{supply}"] * ENERGY_WINDOW)
            if supply == "VDDH" and rising:
                energy -= load * vddh ** 2
            figures[f"energy_{edge}_{supply}"] = energy
            quiet = integral(trace.time, drawn, end_of_level - QUIET_WINDOW, end_of_level) / QUIET_WINDOW
            figures[f"energy_error_{edge}_{supply}"] = voltages[supply] * ENERGY_WINDOW * abs(
                quiet - leaks[f"leak_a_{level}_{supply}"])
    return figures


def edges(kind, point, folder):
    folder = Path(folder) / f"{point_label(point)}_{kind}"
    deck, names = leak_deck(kind, point)
    leaks = leakage(ovbench.figures(ovbench.run(deck, folder, "leak"), names, "leak"), point.vddh)
    _, vectors, stop = edge_deck(kind, point, lc2.OPTIONS[0], "edges.txt")
    text, options = transient(lambda options, data: edge_deck(kind, point, options, data)[0],
                              folder, "edges")
    figures = edge_figures(read_trace(text, vectors, stop, f"edges_{kind}"), kind, point.vddh,
                           point.vddl, leaks)
    figures.update(leaks, options=options)
    return figures


def edge_row(job, folder):
    point, kind = job
    row = {"process": point.process, "temp": point.temp, "vddh": point.vddh, "vddl": point.vddl,
           "converter": kind}
    row["edges"] = timed(edges, kind, point, folder)
    return row


# STATIC CURRENT
def static(point, folder):
    """Supply currents of the converter at its operating points with A low and high."""
    folder = Path(folder) / point_label(point)
    deck, names = leak_deck("lc2", point)
    return leakage(ovbench.figures(ovbench.run(deck, folder, "static"), names, "static"), point.vddh)


def static_row(point, folder):
    row = {"process": point.process, "temp": point.temp, "vddh": point.vddh, "vddl": point.vddl}
    row["static"] = timed(static, point, folder)
    return row


def greatest_static(rows, key):
    """The row with the greatest figure key, or None if no row has it."""
    measured = [row for row in rows if "value" in row["static"]]
    for row in measured:
        if not isinstance(row["static"]["value"].get(key), (int, float)):
            raise BenchError(f"no figure {key} at {row['process']} {row['temp']:g} C {row['vddh']:g} V")
    if not measured:
        return None
    return max(measured, key=lambda row: row["static"]["value"][key])


# TABLES
def cell(text):
    return str(text).replace("|", "\\|").replace("\n", " ")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell(entry) for entry in row) + " |" for row in rows]
    return lines


def scaled(result, key=None, scale=1.0, digits=3):
    """A figure in the table's unit, or the failure in its place."""
    if "error" in result:
        return f"failed: {result['error']}"
    value = result["value"] if key is None else result["value"].get(key)
    if not isinstance(value, (int, float)):
        raise BenchError(f"no figure {key} in {result['value']}")
    return f"{value * scale:.{digits}g}"


def lowest_entry(result):
    """A lowest VDDL, marked where the bottom of the range passed and it is only a bound."""
    if "value" in result and result["value"] <= lc2.VDDL_RANGE[0] + 1e-9:
        return f"<= {result['value']:.3f}"
    return scaled(result, digits=3) if "error" in result else f"{result['value']:.3f}"


def where(row):
    return [row["process"], f"{row['temp']:g}", f"{row['vddh']:g}", f"{row['vddl']:g}"]


def side_entry(result, key):
    if "error" in result:
        return ""
    side = result["value"].get(key)
    if side not in (1, 2):
        raise BenchError(f"no side {key} in {result['value']}")
    return f"n{side}"


def stops_entry(result):
    if "error" in result:
        return ""
    stops = result.get("stopped")
    if not isinstance(stops, list):
        raise BenchError(f"no list of stopped trials in {result}")
    return ", ".join(f"{vddl:.3f}" for vddl in stops)


def headroom_entry(result):
    """Room below the schematic limit (mV), negative above it."""
    if "error" in result:
        return ""
    return f"{(SCHEMATIC_VDDL_MAX - result['value']) * 1e3:+.0f}"


def margin_table(rows):
    """Each least ratio beside the currents that made it, and the side that gave it."""
    header = ["process", "temp (C)", "VDDH (V)", "VDDL (V)", "keeper at VDDH/2 (nA)",
              "opposing at the edge (nA)", f"on at {lc2.VDDL_CLAIM:.2f} V (uA)", "on/opposing", "side",
              "keeper at 0.9 VDDH (nA)", "off (nA)", "keeper/off", "side",
              "LC2 lowest VDDL (V)", f"below {SCHEMATIC_VDDL_MAX:.2f} V (mV)", "LC2 trials stopped at (V)",
              "LevelUp lowest VDDL (V)", "criteria"]
    body = []
    for row in rows:
        keeper = row["keeper"]
        body.append(where(row) + [
            scaled(keeper, "keeper_current", 1e9), scaled(keeper, "opposing_current", 1e9),
            scaled(keeper, "on_current", 1e6), scaled(keeper, "on_over_keep"), side_entry(keeper, "fight_side"),
            scaled(keeper, "hold_keeper_current", 1e9), scaled(keeper, "off_current", 1e9),
            scaled(keeper, "keep_over_off"), side_entry(keeper, "hold_side"),
            lowest_entry(row["lc2"]), headroom_entry(row["lc2"]), stops_entry(row["lc2"]),
            lowest_entry(row["levelup"]),
            "met" if not margin_checks(row) else "missed"])
    return table(header, body)


def hold_checks(row):
    result = row["hold"]
    place = f"{row['process']} {row['temp']:g} C VDDH {row['vddh']:g} V, n{row['side']}"
    if "error" in result:
        return [f"{place}: hold bench failed: {result['error']}"]
    value = result["value"]
    if not value["held"]:
        return [f"{place}: least n{row['side']} {value['least_node']:.4g} V, "
                f"{'greatest' if row['side'] == 1 else 'least'} Y {value['worst_y']:.4g} V"]
    return []


def hold_table(rows):
    header = ["process", "temp (C)", "VDDH (V)", "VDDL (V)", "A", "node", "C node (fF)",
              "off current (pA)", "droop time (us)", "hold (us)", "least node (V)", "worst Y (V)",
              "drift in last quarter (uV)", "held"]
    body = []
    for row in rows:
        result = row["hold"]
        a_level = f"{lc2.A_LOW_MAX:g} V" if row["side"] == 1 else "VDDL"
        keys = [("cap", 1e15), ("off_current", 1e12), ("droop_time", 1e6), ("hold_time", 1e6),
                ("least_node", 1), ("worst_y", 1), ("last_quarter_drift", 1e6)]
        figures = [scaled(result, key, scale, 5 if scale == 1 else 4) for key, scale in keys]
        held = "failed" if "error" in result else ("yes" if result["value"]["held"] else "no")
        body.append(where(row) + [a_level, f"n{row['side']}", *figures, held])
    return table(header, body)


def static_table(rows):
    """Converter VDDH current in pA, one row per process and temperature, A low then A high."""
    levels = sorted({row["vddh"] for row in rows})
    header = ["process", "temp (C)", "VDDL (V)"] + [f"A {state}, {vddh:g} V (pA)"
                                                   for state in ("low", "high") for vddh in levels]
    groups = {}
    for row in rows:
        groups.setdefault((row["process"], row["temp"], row["vddl"]), {})[row["vddh"]] = row["static"]
    body = []
    for (process, temp, vddl), results in groups.items():
        entries = []
        for state in ("low", "high"):
            for vddh in levels:
                result = results.get(vddh)
                entries.append("not run" if result is None else scaled(result, f"leak_a_{state}_VDDH", 1e12))
        body.append([process, f"{temp:g}", f"{vddl:g}", *entries])
    return table(header, body)


def edge_tables(rows):
    timing = ["process", "temp (C)", "VDDH (V)", "VDDL (V)", "converter", "delay rise (ps)",
              "delay fall (ps)", "slew rise (ps)", "slew fall (ps)"]
    energy = ["process", "converter", "supply", "rising edge (fJ)", "error (fJ)", "falling edge (fJ)",
              "error (fJ)", "leakage, A high (pA)", "leakage, A low (pA)"]
    timing_rows, energy_rows = [], []
    for row in rows:
        result = row["edges"]
        name = "ovs_lc2_1" if row["converter"] == "lc2" else "sg13g2_LevelUp"
        timing_rows.append(where(row) + [name] + [
            scaled(result, key, 1e12, 4) for key in ("delay_rise", "delay_fall", "slew_rise", "slew_fall")])
        for supply in supplies(row["converter"]):
            energy_rows.append([row["process"], name, "VDDH of ovs_keepbias" if supply == "bias" else supply] + [
                scaled(result, key, scale, 4) for key, scale in (
                    (f"energy_rise_{supply}", 1e15), (f"energy_error_rise_{supply}", 1e15),
                    (f"energy_fall_{supply}", 1e15), (f"energy_error_fall_{supply}", 1e15),
                    (f"leak_a_high_{supply}", 1e12), (f"leak_a_low_{supply}", 1e12))])
    return table(timing, timing_rows), table(energy, energy_rows)


# COMMAND LINE
def save(path, command, seconds, rows):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps({"command": command, "seconds": round(seconds, 1), "rows": rows},
                                     indent=1) + "\n")


def load(path):
    try:
        saved = json.loads(Path(path).read_text())
        return saved["command"], saved["seconds"], saved["rows"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{path}: {error}") from None


def report(folder):
    lines = []
    margins = Path(folder) / "margins.json"
    if margins.is_file():
        command, seconds, rows = load(margins)
        highest = claim(rows)
        lines += ["## Keeper margin and lowest VDDL", "", f"`{command}` ({seconds:g} s)", "",
                  *margin_table(rows), ""]
        if "error" in highest:
            lines.append(f"Claim: {highest['error']}.")
        else:
            lines.append(f"Claim: {highest['value']:.3f} V, the highest LC2 result, at "
                         f"{' and '.join(highest['where'])}, "
                         f"{(SCHEMATIC_VDDL_MAX - highest['value']) * 1e3:+.0f} mV from the schematic limit "
                         f"of {SCHEMATIC_VDDL_MAX:.2f} V.")
        lines += [""] + [f"- {miss}" for row in rows for miss in margin_checks(row)] + [""]
    holds = Path(folder) / "hold.json"
    if holds.is_file():
        command, seconds, rows = load(holds)
        lines += ["## Keeper hold", "", f"`{command}` ({seconds:g} s)", "", *hold_table(rows), ""]
        lines += [f"- {miss}" for row in rows for miss in hold_checks(row)] + [""]
    statics = Path(folder) / "static.json"
    if statics.is_file():
        command, seconds, rows = load(statics)
        lines += ["## Static VDDH current of the converter", "", f"`{command}` ({seconds:g} s)", "",
                  *static_table(rows), ""]
        for state in ("low", "high"):
            worst = greatest_static(rows, f"leak_a_{state}_VDDH")
            if worst is not None:
                lines.append(f"Greatest with A {state}: {worst['static']['value'][f'leak_a_{state}_VDDH'] * 1e12:.4g} pA "
                             f"at {worst['process']} {worst['temp']:g} C VDDH {worst['vddh']:g} V.")
        lines += [f"- {row['process']} {row['temp']:g} C {row['vddh']:g} V: {row['static']['error']}"
                  for row in rows if "error" in row["static"]] + [""]
    edge_file = Path(folder) / "edges.json"
    if edge_file.is_file():
        command, seconds, rows = load(edge_file)
        timing, energy = edge_tables(rows)
        lines += ["## LC2 and sg13g2_LevelUp", "", f"`{command}` ({seconds:g} s)", "", *timing, "",
                  *energy, ""]
        lines += [f"- {row['process']} {row['converter']}: {row['edges']['error']}"
                  for row in rows if "error" in row["edges"]] + [""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("part", choices=("margins", "hold", "edges", "static", "report"))
    parser.add_argument("--folder", default="/tmp/study/compare")
    parser.add_argument("--workers", type=int, default=WORKERS)
    args = parser.parse_args(argv)
    if not 1 <= args.workers <= WORKERS:
        parser.error(f"--workers must be 1 to {WORKERS}")
    folder = Path(args.folder)
    command = " ".join(["python3", "benches/lc2_compare.py", *(argv if argv is not None else sys.argv[1:])])
    begin = time.monotonic()

    if args.part == "report":
        try:
            print(report(folder))
        except BenchError as error:
            print(f"report: {error}", file=sys.stderr)
            return 1
        return 0

    if args.part == "margins":
        points = [Point(process, temp, vddh, CORNER_VDDL[process]) for process, temp, vddh in MARGIN_POINTS]
        rows = in_parallel(lambda point: margin_row(point, folder / "margins"), points, args.workers)
    elif args.part == "hold":
        jobs = [(Point(process, temp, vddh, CORNER_VDDL[process]), side)
                for process, temp, vddh in HOLD_POINTS for side in (1, 2)]
        rows = in_parallel(lambda job: hold_row(job, folder / "hold"), jobs, args.workers)
    elif args.part == "static":
        points = [Point(process, temp, vddh, CORNER_VDDL[process]) for process, temp, vddh in STATIC_POINTS]
        rows = in_parallel(lambda point: static_row(point, folder / "static"), points, args.workers)
    else:
        jobs = [(Point(*point), kind) for point in EDGE_POINTS for kind in ("lc2", "levelup")]
        rows = in_parallel(lambda job: edge_row(job, folder / "edges"), jobs, args.workers)

    save(folder / f"{args.part}.json", command, time.monotonic() - begin, rows)
    try:
        print(report(folder))
    except BenchError as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
