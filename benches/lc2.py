#!/usr/bin/env python3
"""Keeper margin and lowest VDDL of ovs_lc2_1, beside the kit's sg13g2_LevelUp."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ovbench  # noqa: E402
from ovbench import BenchError, Point, number  # noqa: E402

# CLAIMS
A_LOW_MAX = 0.12        # highest low level on A that the keeper must hold against (V)
SETTLE_TIME = 10e-6     # Y within 10% of its rail this long after an A edge (s)
VDDL_CLAIM = 0.50       # lowest VDDL that we claim (V)
VDDL_RANGE = (0.30, 1.32)
VDDL_STEP = 0.002
# At -40 C the restore path's nodes carry femtoamperes, and some operating points and
# edges stop under every other set. The last sets shunt each node by 1e15 ohm, a few
# femtoamperes, and are kept out of the benches that measure leakage-level currents.
OPTIONS = ("method=gear reltol=1e-5", "method=trap reltol=1e-4", "method=gear reltol=1e-4",
           "method=gear reltol=1e-6", "method=trap reltol=1e-4 trtol=1", "method=gear reltol=1e-5 trtol=1",
           "method=trap reltol=1e-6", "method=gear reltol=1e-5 rshunt=1e15", "method=gear reltol=1e-4 rshunt=1e15")
LOAD = 10e-15           # output load of both converters (F)
SLEW = 100e-12          # A edge, 0 to 100% (s)


# FIXTURES
def converter(kind, bias_supply=False):
    """Supplies, the converter on a and y, its load and, for LC2, the shared bias cell.

    With bias_supply the bias cell has its own VDDH source (VKB), so that the converter's
    supply current can be told from the chain's.
    """
    common = ["VDDH vddh 0 {vh}", "VDDL vddl 0 {vl}", f"CL y 0 {number(LOAD)}"]
    if kind == "lc2":
        bias = ["VKB vddhb 0 {vh}", "XKB vkeep vddhb 0 ovs_keepbias"] if bias_supply else \
            ["XKB vkeep vddh 0 ovs_keepbias"]
        return "\n".join([ovbench.includes("ovs_lc2_1", "ovs_keepbias"), *common, *bias,
                          "XDUT a y vkeep vddl vddh 0 ovs_lc2_1",
                          ".nodeset v(xdut.n1)={vh} v(xdut.n2)=0 v(xdut.d1)={vh} v(xdut.d2)=0"])
    if kind == "levelup":
        return "\n".join([ovbench.includes(levelup=True), *common,
                          "XDUT vddl vddh 0 a y sg13g2_LevelUp"])
    raise BenchError(f"unknown converter {kind!r}")


# KEEPER MARGIN
KEEPER_FIGURES = ("keeper_current", "on_current", "opposing_current", "hold_keeper_current", "off_current")

# Operating points of each side: the node under test at VDDH/2 or near VDDH, the
# opposite node and both chain outputs held by sources. VDDL is the claim while the
# pull-down is on, and the corner's own while A sits at its highest low level. The
# opposite chain output is held high except at "edge", which turns off the twin that
# feeds the restore path into this node. So "keep" and "pull" differ only in the
# pull-down, "edge" is the state of a switching edge with every opposing path as it
# is then, and the hold points count the keeper and the idle restore path.
SIDES = {
    "1": {"node": "VN1", "other": "VN2",
          "keep": {"a": "0", "d1": "vh", "d2": "vh"},
          "pull": {"a": "claim", "d1": "vh", "d2": "vh"},
          "edge": {"a": "claim", "d1": "vh", "d2": "0"},
          "rest": {"a": "low", "d1": "vh", "d2": "vh"}},
    "2": {"node": "VN2", "other": "VN1",
          "keep": {"a": "claim", "d1": "vh", "d2": "vh"},
          "pull": {"a": "0", "d1": "vh", "d2": "vh"},
          "edge": {"a": "0", "d1": "0", "d2": "vh"},
          "rest": {"a": "vl", "d1": "vh", "d2": "vh"}},
}
KEEPER_RAW = tuple(f"{name}{side}" for side in SIDES for name in ("keep", "pull", "edge", "sagged", "held")) + \
    ("n1", "n2", "d1", "d2")


def keeper_deck(point, vddl_on):
    """DC currents into n1 and n2 of ovs_lc2_1 with its inner nodes held by sources.

    Side 1 holds n2 low, so MK1 is enabled and the n1 pulsed pull-down is gated off, and
    drives n1 down through XMN1 (gate A). Side 2 is its mirror image through XMN2 (gate
    AN). The pull-up of the node under test is disarmed throughout.
    """
    levels = {"0": "0", "vh": number(point.vddh), "claim": number(vddl_on), "low": number(A_LOW_MAX),
              "vl": number(point.vddl)}
    lines = []
    for side, plan in SIDES.items():
        node, other = plan["node"], plan["other"]
        lines += [f"alter {other} dc=0", f"alter {node} dc={number(point.vddh / 2)}"]
        for name in ("keep", "pull", "edge"):
            state = plan[name]
            lines += [f"alter VDDL dc={number(vddl_on)}", f"alter VA dc={levels[state['a']]}",
                      f"alter VD1 dc={levels[state['d1']]}", f"alter VD2 dc={levels[state['d2']]}",
                      "op", f"let {name}{side} = i({node})", ovbench.echo([f"{name}{side}"])]
            if name == "keep":
                held = ("n1", "VN1") if side == "2" else ("n2", "VN2")
                lines += [f"let {held[0]} = i({held[1]})", ovbench.echo([held[0]])]
                if side == "1":
                    lines += ["let d1 = i(VD1)", "let d2 = i(VD2)", ovbench.echo(["d1", "d2"])]
        state = plan["rest"]
        lines += [f"alter VDDL dc={number(point.vddl)}", f"alter VA dc={levels[state['a']]}",
                  f"alter VD1 dc={levels[state['d1']]}", f"alter VD2 dc={levels[state['d2']]}"]
        for name, level in (("sagged", 0.9 * point.vddh), ("held", point.vddh)):
            lines += [f"alter {node} dc={number(level)}", "op", f"let {name}{side} = i({node})",
                      ovbench.echo([f"{name}{side}"])]
    return "\n".join([
        "* ovs_lc2_1 keepers against their pull-downs",
        ovbench.header(point),
        converter("lc2"),
        "VA a 0 0",
        "VN1 xdut.n1 0 {vh/2}",
        "VN2 xdut.n2 0 0",
        "VD1 xdut.d1 0 {vh}",
        "VD2 xdut.d2 0 0",
        ".control",
        *lines,
        ".endc",
        ".end", ""])


def side_currents(raw, side):
    """Keeper, on, opposing, hold and off currents of one side, unchecked.

    The on current is the difference of two points that differ only in the pull-down's
    gate. The opposing current is what flows into the node at the switching edge besides
    the pull-down, the keeper's and every restore path's together.
    """
    on = raw[f"keep{side}"] - raw[f"pull{side}"]
    return {"keeper_current": raw[f"keep{side}"], "on_current": on,
            "opposing_current": raw[f"edge{side}"] + on,
            "hold_keeper_current": raw[f"sagged{side}"] - raw[f"held{side}"],
            "off_current": -raw[f"held{side}"]}


def keeper_margin(raw):
    """Keeper ratios of both sides and the side with the least of each.

    The keeper is taken at VDDH/2 against the on current, where it fights hardest, and
    at 90% of VDDH against the off current, where a node that has sagged by the 10% of
    the criterion must still be restored. Every current must flow its own way: a keeper
    that takes charge from the node, or a pull-down that feeds it, is an error and not a
    small margin. A source on a node that the netlist does not hold carries no current
    at all, which is an error too.
    """
    for node in ("n1", "n2", "d1", "d2"):
        if raw[node] == 0:
            raise BenchError(f"the source on {node} carries no current, so the netlist has no such node")
    sides = {}
    for side in SIDES:
        values = side_currents(raw, side)
        for key in KEEPER_FIGURES:
            if values[key] <= 0:
                raise BenchError(f"n{side} {key} is {values[key]:.3g} A, not a current in its own direction")
        values["keep_over_off"] = values["hold_keeper_current"] / values["off_current"]
        values["on_over_keep"] = values["on_current"] / values["opposing_current"]
        sides[side] = values
    hold = min(sides, key=lambda side: sides[side]["keep_over_off"])
    fight = min(sides, key=lambda side: sides[side]["on_over_keep"])
    result = {key: sides[fight][key] for key in ("keeper_current", "on_current", "opposing_current", "on_over_keep")}
    result.update({key: sides[hold][key] for key in ("hold_keeper_current", "off_current", "keep_over_off")})
    result.update(hold_side=int(hold), fight_side=int(fight))
    return result


def keeper(point, folder, vddl_on=VDDL_CLAIM):
    output = ovbench.run(keeper_deck(point, vddl_on), folder, "keeper")
    return keeper_margin(ovbench.figures(output, KEEPER_RAW, "keeper"))


# CONVERSION
def conversion_deck(kind, point, settle=SETTLE_TIME, options=OPTIONS[0]):
    """Four A edges, each followed by one settle time and a little more.

    The first rise and fall set the state from any start, and Y is judged after all four:
    its least value from settle time after each rise to the next fall, and its greatest
    from settle time after each fall to the next rise.
    """
    period = 1.25 * settle
    edges = [period * (k + 1) for k in range(4)]
    stop = edges[-1] + period
    points = ["0 0"]
    level = 0
    for time in edges:
        points.append(f"{number(time)} {'{vl}' if level else 0}")
        level = 1 - level
        points.append(f"{number(time + SLEW)} {'{vl}' if level else 0}")
    source = "VA a 0 PWL(" + " ".join(points) + ")"
    meas = []
    for index, time in enumerate(edges):
        end = edges[index + 1] if index + 1 < len(edges) else stop
        kind_of = "min" if index % 2 == 0 else "max"
        meas.append(f"meas tran y{index} {kind_of} v(y) from={number(time + settle)} to={number(end)}")
    names = [f"y{index}" for index in range(len(edges))]
    return "\n".join([
        f"* {kind} conversion of four A edges",
        ovbench.header(point),
        converter(kind),
        source,
        f".tran {number(settle / 2000)} {number(stop)}",
        ".control",
        f"option {options} maxstep={number(settle / 200)}",
        "run",
        *meas,
        ovbench.echo(names),
        ".endc",
        ".end", ""]), names


def converts(values, vddh):
    """Y reached 90% of VDDH after each rise and 10% after each fall."""
    rises = [values[key] for key in sorted(values) if int(key[1:]) % 2 == 0]
    falls = [values[key] for key in sorted(values) if int(key[1:]) % 2 == 1]
    if not rises or not falls:
        raise BenchError("no edge was judged")
    return min(rises) >= 0.9 * vddh and max(falls) <= 0.1 * vddh


def trial(kind, point, folder, settle=SETTLE_TIME):
    """Whether the converter converts at this point.

    Near its lowest VDDL at -40 C every set of options can stop, at the operating point
    or on a time step too small during an edge. Such a trial counts as no conversion and
    is said on stderr, so a bisection can only end higher than it would have, never lower.
    """
    name = f"{kind}_{point.vddl:.3f}"
    _, names = conversion_deck(kind, point, settle)
    try:
        output, _ = ovbench.retried(lambda options, attempt: conversion_deck(kind, point, settle, options)[0],
                                    folder, name, OPTIONS)
    except ovbench.Stopped:
        # signoff takes an ngspice error in the printed output as a failed run, so it stays in the .out files
        print(f"{name}: no set of options ran to the end, counted as no conversion", file=sys.stderr)
        return False
    return converts(ovbench.figures(output, names, name), point.vddh)


# LOWEST VDDL
def lowest_vddl(passes, low=VDDL_RANGE[0], high=VDDL_RANGE[1], step=VDDL_STEP):
    """Bisection for the lowest VDDL at which passes(vddl) holds, to one step.

    The top of the range must pass, or the search fails. If the bottom passes too, the
    bottom is returned, which is an upper bound of the true value.
    """
    if not low < high:
        raise BenchError(f"empty range {low:g} to {high:g} V")
    if not passes(high):
        raise BenchError(f"no conversion at the top of the range, {high:g} V")
    if passes(low):
        return low
    failing, passing = low, high
    while passing - failing > step + 1e-9:
        middle = round((failing + passing) / 2, 6)
        if passes(middle):
            passing = middle
        else:
            failing = middle
    return passing


def lowest(kind, point, folder, settle=SETTLE_TIME):
    def passes(vddl):
        return trial(kind, Point(point.process, point.temp, point.vddh, vddl), folder, settle)
    return lowest_vddl(passes)


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=("keeper", "lowest-vddl"))
    parser.add_argument("--converter", choices=("lc2", "levelup"), default="lc2")
    parser.add_argument("--process")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vddh", type=float)
    parser.add_argument("--vddl", type=float)
    parser.add_argument("--folder")
    args = parser.parse_args(argv)

    point = Point.from_arguments(parser, args)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or "build/lc2")

    try:
        if args.bench == "keeper":
            if args.converter != "lc2":
                parser.error("the keeper bench is for ovs_lc2_1")
            values = keeper(point, folder)
        else:
            values = {"lowest_vddl": lowest(args.converter, point, folder)}
    except BenchError as error:
        print(f"{args.bench}: {error} at {point}", file=sys.stderr)
        return 1
    for key, value in values.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
