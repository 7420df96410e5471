#!/usr/bin/env python3
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import lc2_group as group  # noqa: E402
import ovbench  # noqa: E402
from ovbench import Point  # noqa: E402
from tally import check, raises  # noqa: E402
import tally  # noqa: E402

CASES = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "tests" / "cases" / "benches" / "lc2_group"
EDGES = [1e-6, 2e-6, 3e-6, 4e-6]
STOP = 5e-6


def text(case):
    return (CASES / case).read_text()


def shape(case):
    times, values = group.read_waveform(text(case))
    return group.disturbance(times, values, EDGES, STOP)


def converted(case, count=2, vddh=3.6):
    output = text(case)
    return group.group_converts(ovbench.figures(output, group.output_names(count), case), count, vddh)


def close(value, expected, tolerance=1e-9):
    return abs(value - expected) <= tolerance * max(1.0, abs(expected))


# KIT VALUES
lef = group.metal2_lef(text("metal2.lef"))
check("Metal2 width, spacing and sheet resistance", (lef["width"], lef["spacing"], lef["sheet"]) == (0.2, 0.21, 0.103),
      lef)
check("Metal2 capacitance in F", close(lef["area"], 1.81e-17) and close(lef["edge"], 4.47e-17), lef)
raises("a garbled RPERSQ fails", lambda: group.metal2_lef(text("metal2_garbled.lef")))
raises("a Metal2 without CPERSQDIST fails", lambda: group.metal2_lef(text("metal2_no_area.lef")))
raises("a LEF without Metal2 fails", lambda: group.metal2_lef(text("metal2_no_layer.lef")))

sidewall = group.metal2_sidewall(text("extract.tech"))
check("Metal2 side-wall line, not Metal1", sidewall == (40.981, -0.033), sidewall)
raises("a garbled side-wall offset fails", lambda: group.metal2_sidewall(text("extract_garbled.tech")))
raises("no Metal2 side-wall fails", lambda: group.metal2_sidewall(text("extract_no_sidewall.tech")))

wire = group.wire_per_um(lef, sidewall)
check("0.515 ohm/um", close(wire["resistance"], 0.515), wire)
check("ground is the area term of a 0.2 um wire", close(wire["ground"], 3.62e-18), wire)
check("coupling to two neighbours at 0.21 um", close(wire["coupling"], 2 * 40.981 / 0.177 * 1e-18), wire)

# WIRE
netlist = group.wire_netlist(1000, wire)
lines = netlist.splitlines()
resistors = [line for line in lines if line.startswith("RW")]
check("ten sections", len(resistors) == 10, len(resistors))
total_r = sum(float(line.split()[3]) for line in resistors)
total_cc = sum(float(line.split()[3]) for line in lines if line.startswith("CC"))
check("wire resistance adds up to 515 ohm", close(total_r, 515, 1e-5), total_r)
check("coupling adds up over the length", close(total_cc, wire["coupling"] * 1000, 1e-5), total_cc)
check("switching route couples to the aggressor", all(line.split()[2] == "agg" for line in lines
                                                      if line.startswith("CC")))
shielded = group.wire_netlist(1000, wire, "shielded").splitlines()
check("shielded route couples to VDDH", all(line.split()[2] == "vddh" for line in shielded if line.startswith("CC")))
raises("an unknown route fails", lambda: group.wire_netlist(1000, wire, "floating"))
raises("a wire of no length fails", lambda: group.wire_netlist(0, wire))

# VKEEP WAVEFORM
good = shape("wave_good.txt")
check("rest is the last value before the first edge", good["rest"] == 3.2, good)
check("extremes after the first edge", (good["high"], good["low"]) == (3.6, 2.9), good)
check("rise and fall", close(good["rise"], 0.4) and close(good["fall"], 0.3), good)
check("worst recovery is 0.4 us", close(good["recovery"], 0.4e-6), good["recovery"])
late = shape("wave_not_recovered.txt")
check("10.1 mV off at the window end is not recovered", math.isinf(late["recovery"]), late["recovery"])
inside = shape("wave_inside_band.txt")
check("9.9 mV off at the window end is recovered", close(inside["recovery"], 0.4e-6), inside["recovery"])
raises("a waveform that stops early fails", lambda: shape("wave_short.txt"))
raises("a garbled waveform fails", lambda: shape("wave_garbled.txt"))
raises("a waveform without header fails", lambda: shape("wave_no_header.txt"))
raises("an empty waveform fails", lambda: shape("wave_empty.txt"))
raises("a waveform whose time runs back fails", lambda: shape("wave_backwards.txt"))

# CONVERSION OF EVERY CONVERTER
check("both converters convert", converted("group_good.out") == [True, True])
check("a rise of 3.239 V at VDDH 3.6 V fails the second converter",
      converted("group_low_rise.out") == [True, False])
check("a rise of 3.241 V passes", converted("group_rise_at_limit.out") == [True, True])
check("a fall of 0.361 V fails the first converter", converted("group_high_fall.out") == [False, True])
raises("a missing converter figure fails", lambda: converted("group_missing.out"))
raises("a garbled converter figure fails", lambda: converted("group_garbled.out"))
raises("a converter that the run does not hold fails",
       lambda: group.group_converts({"y0_0": 3.6, "y0_1": 0, "y0_2": 3.6, "y0_3": 0}, 2, 3.6))

# MARGINS, BOTH ORDERS
high = {"keep_over_off": 4.0, "on_over_keep": 900.0}
low = {"keep_over_off": 300.0, "on_over_keep": 9.0}
for first, second in ((high, low), (low, high)):
    margins = group.worst_margins(first, second)
    check("least of each ratio whichever extreme comes first",
          margins == {"keep_over_off": 4.0, "on_over_keep": 9.0}, margins)
check("margins of 10 pass", group.verdict({"keep_over_off": 10.0, "on_over_keep": 10.0}, [True]))
check("a keep/off of 9.99 fails", not group.verdict({"keep_over_off": 9.99, "on_over_keep": 50.0}, [True]))
check("an on/keep of 9.99 fails", not group.verdict({"keep_over_off": 50.0, "on_over_keep": 9.99}, [True]))
check("one converter that fails fails the group",
      not group.verdict({"keep_over_off": 50.0, "on_over_keep": 50.0}, [True, False, True]))
check("no converter judged fails", not group.verdict({"keep_over_off": 50.0, "on_over_keep": 50.0}, []))


# HELD KEEPER RATIOS
SOURCES = {"n1": 4e-12, "n2": -1e-12, "d1": 2e-12, "d2": -3e-12}
CALM = {"keep2": 3e-10, "pull2": -3e-8, "edge2": -3e-8, "sagged2": 4e-10, "held2": -1e-11}


def held(**side_one):
    return group.held_margins({**side_one, **CALM, **SOURCES})


normal = held(keep1=2e-10, pull1=-2e-8, edge1=-2e-8, sagged1=1.9e-10, held1=-1e-11)
check("keeper over off and on over keeper", close(normal["keep_over_off"], 20) and close(normal["on_over_keep"], 101),
      normal)
beaten = held(keep1=-1.2e-10, pull1=-2e-8, edge1=-2e-8, sagged1=-1.3e-10, held1=-1e-10)
check("a keeper below the leakage is a negative keep/off, not a pass", beaten["keep_over_off"] < 0
      and not group.verdict(group.worst_margins(beaten, normal), [True]), beaten)
raises("an off current into n1 fails",
       lambda: held(keep1=-1e-10, pull1=-2e-8, edge1=-2e-8, sagged1=-1e-10, held1=1e-11))
raises("an on current out of step fails",
       lambda: held(keep1=-1e-10, pull1=1e-9, edge1=1e-9, sagged1=-1e-10, held1=-1e-11))


# STATED GROUP, BOTH ORDERS
def row(count, length, passes, process="ss"):
    return {"count": count, "length": length, "passes": passes, "process": process}


rows = [row(8, 200, True), row(8, 500, True), row(16, 200, True), row(16, 500, False),
        row(32, 200, True), row(32, 500, True), row(64, 200, False), row(64, 500, True)]
for order in (rows, rows[::-1]):
    check("largest N, then the longest wire, below a failing pair", group.stated(order) == (32, 200),
          group.stated(order))
corner_fails = rows + [row(32, 200, False, "ff")]
check("one failing corner removes the pair", group.stated(corner_fails) == (16, 200), group.stated(corner_fails))
check("nothing passes gives none", group.stated([row(8, 200, False), row(8, 500, True)]) is None)

# HELD KEEPER DECK
deck = group.held_keeper_deck(Point("ss", 125, 3.6, 0.6), 3.25)
check("VKEEP held on a source in the keeper deck of lc2.py",
      "VKEEP vkeep 0 3.25" in deck and "XKB vkeep" not in deck)

sys.exit(tally.summary())
