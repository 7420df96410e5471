#!/usr/bin/env python3
import math
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import lc2  # noqa: E402
import lc2_compare as compare  # noqa: E402
import ovbench  # noqa: E402
from tally import check, raises  # noqa: E402
import tally  # noqa: E402

CASES = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "tests/cases/benches/lc2_compare"
EDGE_VECTORS = ["v(a)", "v(y)", "i(VDDH)", "i(VDDL)", "i(VKB)"]
EDGE_STOP = 5 * compare.PERIOD
VDDH, VDDL = 3.3, 1.2
TINY = 1e-6


def close(value, expected, tolerance=1e-6):
    return math.isclose(value, expected, rel_tol=tolerance, abs_tol=1e-30)


def text(name):
    return (CASES / name).read_text()


def edge_trace(name="edges_good.txt"):
    return compare.read_trace(text(name), EDGE_VECTORS, EDGE_STOP, name)


GOOD_LEAKS = {"leak_a_low_VDDH": 2e-12, "leak_a_low_VDDL": 20e-12, "leak_a_low_bias": 1e-12,
              "leak_a_high_VDDH": 2e-12, "leak_a_high_VDDL": 20e-12, "leak_a_high_bias": 1e-12}

# TRACES
trace = edge_trace()
check("good trace has every vector", len(trace.time) == 42 and len(trace["i(vkb)"]) == 42)
for case, fragment in (("edges_empty.txt", "no data"), ("edges_columns.txt", "columns"),
                       ("edges_garbled.txt", "is not a number"), ("edges_nan.txt", "is nan"),
                       ("edges_ragged.txt", "values, not 6"), ("edges_backwards.txt", "time runs backwards"),
                       ("edges_short.txt", "before the stop")):
    raises(f"{case} fails", lambda case=case: edge_trace(case), fragment)
raises("unknown vector fails", lambda: trace["v(xdut.n1)"], "no vector")

# CROSSINGS
times = [0.0, 1.0, 2.0, 3.0]
ramp = [0.0, 1.0, 1.0, 0.0]
check("rising crossing interpolated", close(compare.crossing(times, ramp, 0.25, True, 0), 0.25))
check("falling crossing interpolated", close(compare.crossing(times, ramp, 0.25, False, 0), 2.75))
check("crossing after start only", close(compare.crossing(times, ramp, 0.5, False, 1.5), 2.5))
check("level just below the peak is crossed", close(compare.crossing(times, ramp, 1 - TINY, True, 0), 1 - TINY))
raises("level just above the peak is not crossed", lambda: compare.crossing(times, ramp, 1 + TINY, True, 0), "no rise")
raises("crossing past the end is not found", lambda: compare.crossing(times, ramp, 0.5, False, 0, 2.4), "no fall")

# INTEGRALS
check("triangle area", close(compare.integral(times, ramp, 0, 3), 2.0))
check("partial window interpolates", close(compare.integral(times, ramp, 0.5, 1.5), 0.375 + 0.5))
raises("window outside the data fails", lambda: compare.integral(times, ramp, 0, 4), "outside")
raises("empty window fails", lambda: compare.integral(times, ramp, 2, 2), "empty window")

# EDGE FIGURES
figures = compare.edge_figures(trace, "lc2", VDDH, VDDL, GOOD_LEAKS)
expected = {"delay_rise": 650e-12, "delay_fall": 650e-12, "slew_rise": 800e-12, "slew_fall": 800e-12,
            "energy_rise_VDDH": VDDH * 1e-13 - 10e-15 * VDDH ** 2, "energy_fall_VDDH": VDDH * 1e-13,
            "energy_rise_VDDL": VDDL * 1e-14, "energy_fall_VDDL": VDDL * 1e-14,
            "energy_rise_bias": VDDH * 1e-18, "energy_fall_bias": VDDH * 1e-18}
for key, value in expected.items():
    check(f"{key} of the synthetic edges", close(figures[key], value), f"{figures[key]!r}, not {value!r}")
check("no energy error where the quiet current equals the leakage",
      all(abs(figures[key]) < 1e-20 for key in figures if key.startswith("energy_error")))
shifted = dict(GOOD_LEAKS, leak_a_high_VDDH=1e-12)
figures = compare.edge_figures(trace, "lc2", VDDH, VDDL, shifted)
check("leakage below the quiet current shows as energy error",
      close(figures["energy_error_rise_VDDH"], VDDH * compare.ENERGY_WINDOW * 1e-12))
raises("Y that never rises fails", lambda: compare.edge_figures(edge_trace("edges_stuck.txt"), "lc2", VDDH,
                                                                  VDDL, GOOD_LEAKS), "no rise")

# LEAKAGE
deck, names = compare.leak_deck("lc2", ovbench.Point("tt", 25, VDDH, VDDL))
values = compare.leakage(ovbench.figures(text("leak_good.out"), names, "leak"), VDDH)
check("leakage figures read", close(values["leak_a_high_VDDL"], 2.725e-11) and len(values) == 6)
check("leak deck gives the bias cell its own source", "XKB vkeep vddhb 0 ovs_keepbias" in deck and "VKB vddhb 0" in deck)
raises("missing leakage figure fails", lambda: ovbench.figures(text("leak_missing.out"), names, "leak"),
       "no value for leak_a_high_VDDL")
raises("garbled leakage figure fails", lambda: ovbench.figures(text("leak_garbled.out"), names, "leak"),
       "not a number")
raises("operating point in the wrong state fails",
       lambda: compare.leakage(ovbench.figures(text("leak_wrong_state.out"), names, "leak"), VDDH), "A high")
check("bias cell on its own supply", "XKB vkeep vddhb 0 ovs_keepbias" in lc2.converter("lc2", bias_supply=True)
      and "VKB vddhb 0 {vh}" in lc2.converter("lc2", bias_supply=True))

# HOLD
hold_vectors = ["v(xdut.n1)", "v(xdut.n2)", "v(y)"]
held = compare.hold_figures(compare.read_trace(text("hold_good.txt"), hold_vectors, 700e-6), 1, 3.6)
check("least n1 over the hold", held["least_node"] == 3.25 and held["held"], f"{held}")
check("greatest Y over the hold", held["worst_y"] == 0.05, f"{held}")
check("drift over the last quarter", close(held["last_quarter_drift"], 0.0), f"{held}")
raises("hold that ends early fails", lambda: compare.read_trace(text("hold_good.txt"), hold_vectors, 800e-6),
       "before the stop")


def hold_case(n1, y, side=1, vddh=3.6):
    node = [vddh, n1, vddh] if side == 1 else [0.0, 0.0, 0.0]
    other = [0.0, 0.0, 0.0] if side == 1 else [vddh, n1, vddh]
    levels = [0.0, y, 0.0] if side == 1 else [vddh, y, vddh]
    rows = [[time, a, b, c] for time, a, b, c in zip([0.0, 1e-4, 2e-4], node, other, levels)]
    return compare.hold_figures(compare.Trace(["time", *hold_vectors], rows), side, vddh)


limit_high, limit_low = 0.9 * 3.6, 0.1 * 3.6
check("n1 just above 90% holds", hold_case(limit_high + TINY, 0.0)["held"])
check("n1 just below 90% fails", not hold_case(limit_high - TINY, 0.0)["held"])
check("Y just below 10% holds", hold_case(3.6, limit_low - TINY)["held"])
check("Y just above 10% fails", not hold_case(3.6, limit_low + TINY)["held"])
check("n2 side: Y just below 90% fails", not hold_case(3.6, limit_high - TINY, side=2)["held"])
check("n2 side: Y just above 90% holds", hold_case(3.6, limit_high + TINY, side=2)["held"])
early = compare.Trace(["time", *hold_vectors], [[0.0, 3.3, 0, 0.2], [1.0, 3.5, 0, 0.1], [2.0, 3.55, 0, 0.0]])
late = compare.Trace(["time", *hold_vectors], [[0.0, 3.55, 0, 0.0], [1.0, 3.5, 0, 0.1], [2.0, 3.3, 0, 0.2]])
check("least node found early", compare.hold_figures(early, 1, 3.6)["least_node"] == 3.3)
check("least node found late", compare.hold_figures(late, 1, 3.6)["least_node"] == 3.3)
check("greatest Y found early", compare.hold_figures(early, 1, 3.6)["worst_y"] == 0.2)
check("greatest Y found late", compare.hold_figures(late, 1, 3.6)["worst_y"] == 0.2)
check("least Y on the n2 side", compare.hold_figures(late, 2, 3.6)["worst_y"] == 0.0)

droop, length = compare.hold_length(18e-15, 2e-10, 3.6)
check("droop time from capacitance and off current", close(droop, 18e-15 * 0.36 / 2e-10))
check("hold is twenty droop times, in 50 us steps", close(length, 650e-6), f"{length!r}")
check("hold is never below 200 us", compare.hold_length(1e-15, 1e-9, 3.0)[1] == compare.HOLD_MIN)
raises("no off current fails", lambda: compare.hold_length(18e-15, 0.0, 3.6), "off current")


# KEEPER ROWS AND CLAIM
def margin(keep_over_off=34.0, on_over_keep=150.0, lowest=0.45, process="ss", temp=125.0, vddh=3.6):
    keeper = {"keeper_current": 7e-9, "opposing_current": 7e-9, "hold_keeper_current": 6.8e-9, "off_current": 2e-10,
              "on_current": 1e-6, "keep_over_off": keep_over_off, "on_over_keep": on_over_keep,
              "hold_side": 1, "fight_side": 2}
    search = {"value": lowest, "stopped": []} if isinstance(lowest, float) else {"error": lowest}
    return {"process": process, "temp": temp, "vddh": vddh, "vddl": 1.08, "keeper": {"value": keeper},
            "lc2": search, "levelup": {"value": 0.8}}


check("all criteria met", compare.margin_checks(margin()) == [])
check("keeper over off just above 10 met", compare.margin_checks(margin(keep_over_off=10 + TINY)) == [])
check("keeper over off just below 10 missed", len(compare.margin_checks(margin(keep_over_off=10 - TINY))) == 1)
check("on over keeper just above 10 met", compare.margin_checks(margin(on_over_keep=10 + TINY)) == [])
check("on over keeper just below 10 missed", len(compare.margin_checks(margin(on_over_keep=10 - TINY))) == 1)
check("lowest VDDL at the schematic limit met", compare.margin_checks(margin(lowest=compare.SCHEMATIC_VDDL_MAX)) == [])
misses = compare.margin_checks(margin(lowest=compare.SCHEMATIC_VDDL_MAX + 0.002))
check("lowest VDDL one step above the schematic limit missed",
      len(misses) == 1 and "above the schematic limit 0.48 V" in misses[0], misses)
misses = compare.margin_checks(margin(lowest=lc2.VDDL_CLAIM))
check("lowest VDDL at the claim misses the schematic limit", len(misses) == 1 and "schematic" in misses[0], misses)
misses = compare.margin_checks(margin(lowest=lc2.VDDL_CLAIM + 0.002))
check("lowest VDDL one step above the claim missed once, as above the claim",
      len(misses) == 1 and "above the claim 0.50 V" in misses[0], misses)
check("failed search missed", "search failed" in " ".join(compare.margin_checks(margin(lowest="no conversion"))))

low, high = margin(lowest=0.45, temp=-40.0), margin(lowest=0.52, vddh=3.0)
for order, rows in (("low first", [low, high]), ("high first", [high, low])):
    result = compare.claim(rows)
    check(f"claim is the highest, {order}", result.get("value") == 0.52 and result["where"] == ["ss 125 C VDDH 3 V"],
          f"{result}")
result = compare.claim([low, margin(lowest="no conversion at the top of the range, 1.32 V"), high])
check("failed search leaves no claim", "value" not in result and "search failed at ss 125 C 3.6 V" in result["error"],
      f"{result}")
check("no rows leaves no claim", "error" in compare.claim([]))

command, seconds, rows = compare.load(CASES / "margins_failed_search.json")
lines = compare.margin_table(rows)
check("failed search is a failure in the table", "failed: no conversion at the top" in lines[3]
      and "missed" in lines[3], lines[3])
check("passing row keeps its number", "| 0.440 |" in lines[2] and "| met |" in lines[2], lines[2])
check("passing row gives its room below the schematic limit", "| +40 |" in lines[2], lines[2])
check("each least names its side", "| 152 | n1 |" in lines[2] and "| 34.5 | n2 |" in lines[2], lines[2])
check("opposing current in nA", "| 6.9 | 6.9 | 1.05 |" in lines[2], lines[2])
check("failed search has no room entry", "| failed: no conversion at the top of the range, 1.32 V |  |" in lines[3],
      lines[3])
check("room above the schematic limit is negative", compare.headroom_entry({"value": 0.482}) == "-2")
check("room just below the schematic limit", compare.headroom_entry({"value": 0.478}) == "+2")
raises("keeper figures without the opposing current fail",
       lambda: compare.margin_table(compare.load(CASES / "margins_no_opposing.json")[2]), "opposing_current")
check("stopped trials listed beside the search", "| +40 | 0.427 |" in lines[2], lines[2])
raises("a search without its list of stops fails", lambda: compare.stops_entry({"value": 0.44}), "no list")
raises("a garbled list of stops fails", lambda: compare.stops_entry({"value": 0.44, "stopped": "0.427"}), "no list")
check("stops read back from the last attempt only", compare.stopped_trials(CASES / "stops", "lc2", 9) == [0.427, 0.491],
      compare.stopped_trials(CASES / "stops", "lc2", 9))
check("stops of the other converter kept apart", compare.stopped_trials(CASES / "stops", "levelup", 9) == [0.9])
check("no stops with fewer attempts", compare.stopped_trials(CASES / "stops", "lc2", 4) == [0.443])
check("no stops in an empty folder", compare.stopped_trials(CASES / "nothing_here", "lc2", 9) == [])
check("search result carries its stops",
      compare.searched({"value": {"lowest": 0.47, "stopped": [0.427]}, "seconds": 3.0}) ==
      {"value": 0.47, "stopped": [0.427], "seconds": 3.0})
check("failed search passes through", compare.searched({"error": "x", "seconds": 1.0}) == {"error": "x", "seconds": 1.0})
raises("a side that is neither n1 nor n2 fails", lambda: compare.side_entry({"value": {"hold_side": 3}}, "hold_side"),
       "no side")
check("bottom of the range is a bound", compare.lowest_entry({"value": 0.30}) == "<= 0.300")
check("one step above the bottom is a value", compare.lowest_entry({"value": 0.31}) == "0.310")
check("failed search is no number", compare.lowest_entry({"error": "stopped"}) == "failed: stopped")
raises("garbled results file fails", lambda: compare.load(CASES / "margins_garbled.json"), "margins_garbled.json")
with tempfile.TemporaryDirectory() as folder:
    (Path(folder) / "margins.json").write_text(text("margins_failed_search.json"))
    report = compare.report(folder)
check("report gives no claim after a failed search", "Claim: no claim, the search failed at ss -40 C 3.6 V" in report,
      report)
good = [margin(lowest=0.47, temp=-40.0), margin(lowest=0.45)]
with tempfile.TemporaryDirectory() as folder:
    compare.save(Path(folder) / "margins.json", "margins", 1.0, good)
    report = compare.report(folder)
check("report gives the claim against the schematic limit",
      "Claim: 0.470 V, the highest LC2 result, at ss -40 C VDDH 3.6 V, +10 mV from the schematic limit of 0.48 V."
      in report, report)


# STATIC CURRENT
def static(low, high, temp=25.0, vddh=3.3):
    return {"process": "tt", "temp": temp, "vddh": vddh, "vddl": 1.2,
            "static": {"value": {"leak_a_low_VDDH": low, "leak_a_high_VDDH": high}}}


small, large = static(1e-12, 3e-12, temp=-40.0), static(2e-12, 1e-12, temp=125.0)
for order in ([small, large], [large, small]):
    check(f"greatest with A low, {order[0]['temp']:g} C first", compare.greatest_static(order, "leak_a_low_VDDH") is large)
    check(f"greatest with A high, {order[0]['temp']:g} C first",
          compare.greatest_static(order, "leak_a_high_VDDH") is small)
failed = {"process": "ss", "temp": 25.0, "vddh": 3.3, "vddl": 1.08, "static": {"error": "stopped"}}
check("failed point is not the greatest", compare.greatest_static([failed, small], "leak_a_low_VDDH") is small)
check("no measured point has no greatest", compare.greatest_static([failed], "leak_a_low_VDDH") is None)
raises("greatest of a garbled figure fails",
       lambda: compare.greatest_static([static("1e-12", 1e-12)], "leak_a_low_VDDH"), "no figure")

command, seconds, rows = compare.load(CASES / "static_good.json")
lines = compare.static_table(rows)
check("static table groups VDDH in columns", lines[0] == "| process | temp (C) | VDDL (V) | A low, 3 V (pA) | "
      "A low, 3.6 V (pA) | A high, 3 V (pA) | A high, 3.6 V (pA) |", lines[0])
check("static row of tt in pA", lines[2] == "| tt | 25 | 1.2 | 1.5 | 2.5 | 1.2 | 1.3 |", lines[2])
check("a VDDH not run is marked", lines[3] == "| ss | 125 | 1.08 | 130 | not run | 110 | not run |", lines[3])
check("a failed point is a failure", "failed: Y is 1.7 V" in lines[4], lines[4])
with tempfile.TemporaryDirectory() as folder:
    (Path(folder) / "static.json").write_text(text("static_good.json"))
    report = compare.report(folder)
check("report names the greatest static current", "Greatest with A low: 130 pA at ss 125 C VDDH 3 V." in report
      and "Greatest with A high: 110 pA at ss 125 C VDDH 3 V." in report, report)
check("report lists the failed point", "- ff 125 C 3 V: Y is 1.7 V" in report, report)
with tempfile.TemporaryDirectory() as folder:
    (Path(folder) / "static.json").write_text(text("static_garbled.json"))
    raises("report of a garbled static file fails", lambda: compare.report(folder), "leak_a_low_VDDH")
raises("more workers than the limit fail", lambda: compare.in_parallel(abs, [1], compare.WORKERS + 1), "at most")
for workers in ("0", str(compare.WORKERS + 1), "three"):
    with tempfile.TemporaryDirectory() as folder:
        try:
            code = compare.main(["static", "--workers", workers, "--folder", folder])
        except SystemExit as stop:
            code = stop.code
        check(f"--workers {workers} is refused before any run", code == 2 and not any(Path(folder).iterdir()), code)

sys.exit(tally.summary())
