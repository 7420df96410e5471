#!/usr/bin/env python3
"""Delay and VDDH charge of ovs_lc2_1 on each A edge once its pulsed devices have turned off."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lc2  # noqa: E402
import lc2_timing  # noqa: E402
import ovbench  # noqa: E402
from ovbench import BenchError, Point, number  # noqa: E402

# TIMES
# Each A level must be held for the edge to complete and then ten chain delays. At
# VDDL 0.50 V, lc2_timing.py edges gives completion of 78 ns at ss, 125 C, 3.0 V and
# 127 ns at tt, 25 C, 3.0 V, and chain delays of at most 1.6 ns, so 143 ns would do.
# We hold for 400 ns, so that an edge which Y does not follow, whose delay is then the
# hold, lies far above every followed edge (at most 122 ns on the schematic).
HOLD = 400e-9
START = 20e-9               # first A edge (s)
EDGES = 6
SETTING_EDGES = 2           # first rise and fall, which set the state and are not judged

WAVES = ("v(a)", "v(y)", "i(vdut)")
FIGURES = ("turn_off_delay", "turn_off_charge")


# DECK
def source(hold=HOLD, count=EDGES):
    """A rising first, then alternating edges of lc2.SLEW, one hold apart."""
    levels = [(0, "0")]
    for index in range(count):
        before, after = ("0", "{vl}") if index % 2 == 0 else ("{vl}", "0")
        begin = START + index * hold
        levels += [(begin, before), (begin + lc2.SLEW, after)]
    return lc2_timing.pwl(levels)


def stop_time(hold=HOLD, count=EDGES):
    return START + count * hold + lc2.SLEW


def deck(point, options):
    # The nodeset names inner nets, which a layout netlist need not have, and A low
    # already sets the state at the operating point.
    fixture = lc2_timing.replace_once(lc2_timing.fixture(), lc2_timing.NODESET_A_LOW, "")
    return "\n".join([
        "* ovs_lc2_1 delay and charge after turn-off",
        ovbench.header(point),
        fixture,
        source(),
        *lc2_timing.tran_lines(stop_time(), options, HOLD / 400),
        *lc2_timing.wave_lines(WAVES),
        ".endc", ".end", ""])


# JUDGING
def judge(waves, vddh, vddl, hold=HOLD, count=EDGES, setting=SETTING_EDGES):
    """Delay and charge of every edge after the setting ones, and their worst.

    A window runs from A at VDDL/2 for one hold. The delay is to Y at VDDH/2 in the
    same direction, and an edge that Y does not follow within its window is given the
    hold. The charge is that of the converter's own VDDH branch over the window.
    """
    moments, a, y, current = waves["time"], waves["v(a)"], waves["v(y)"], waves["i(vdut)"]
    starts = []
    for index in range(count):
        after = starts[-1] if starts else moments[0] - 1
        moment = lc2_timing.crossing(moments, a, vddl / 2, after, index % 2 == 0)
        if moment is None:
            raise BenchError(f"A made {index} edges, not {count}")
        starts.append(moment)
    end = starts[-1] + hold
    if moments[-1] < end:
        raise BenchError(f"waveform ends at {moments[-1]:.4g} s, before the last hold ends at {end:.4g} s")

    edges = []
    for index in range(setting, count):
        rising = index % 2 == 0
        begin = starts[index]
        followed = lc2_timing.crossing(moments, y, vddh / 2, begin, rising, begin + hold)
        edges.append({"index": index, "rising": rising, "a": begin, "followed": followed is not None,
                      "delay": hold if followed is None else followed - begin,
                      "charge": lc2_timing.charge(moments, current, begin, begin + hold)})
    if not edges:
        raise BenchError("no edge was judged")
    return {"turn_off_delay": max(edge["delay"] for edge in edges),
            "turn_off_charge": max(edge["charge"] for edge in edges),
            "hold": hold, "edges": edges}


def missed(result):
    """One line for each judged edge that Y did not follow."""
    return [f"Y did not follow {'rising' if edge['rising'] else 'falling'} A edge {edge['index']}"
            f" at {edge['a']:.4g} s within the hold of {result['hold']:.4g} s, so its delay is the hold"
            for edge in result["edges"] if not edge["followed"]]


# RUN
def turn_off(point, folder):
    name = f"turnoff_{point.process}_{point.temp:g}_{point.vddh:g}_{point.vddl:g}"
    _, waves = lc2_timing.run_waves(lambda options: deck(point, options), folder, name, lc2.OPTIONS, WAVES)
    return judge(waves, point.vddh, point.vddl)


def corner(args):
    """The corner from signoff or from the arguments, with VDDL at the claimed lowest."""
    point = Point.from_signoff() or Point(args.process, args.temp, args.vddh, lc2.VDDL_CLAIM)
    return Point(point.process, point.temp, point.vddh, lc2.VDDL_CLAIM)


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--process")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vddh", type=float)
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    if "SIGNOFF_HEADER" not in os.environ and None in (args.process, args.temp, args.vddh):
        parser.error("outside signoff, give --process, --temp and --vddh")
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or "build/lc2_turnoff")

    try:
        point = corner(args)
        result = turn_off(point, folder)
    except BenchError as error:
        print(f"lc2_turnoff: {error}", file=sys.stderr)
        return 1
    for line in missed(result):
        print(f"lc2_turnoff: {line} at {point}", file=sys.stderr)
    for key in FIGURES:
        print(f"{key} = {number(result[key])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
