#!/usr/bin/env python3
import math
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import lc2  # noqa: E402
import lc2_turnoff as turnoff  # noqa: E402
from ovbench import BenchError, Point, number  # noqa: E402
from tally import check, converter_replaced, ran  # noqa: E402
import tally  # noqa: E402

POINT = Point("tt", 25, 3.3, lc2.VDDL_CLAIM)
TOLERANCE = 0.02
RON = 100
SWITCH = f"ron={RON} roff=1e14"
Y_CAP = 90e-15          # on Y beside the fixture's load (F)
CAP = Y_CAP + lc2.LOAD


# STAND-IN
class StandIn:
    """Y switched to VDDH through one resistor while A is high and to VSS through another while A is low.

    A conductance from VDDH to VSS draws g (VDDL - A), so the converter's VDDH branch
    carries C VDDH on each rising edge and g VDDL over each low hold.
    """

    def __init__(self, rise_delay, fall_delay, low_charge):
        self.rise_delay = rise_delay
        self.fall_delay = fall_delay
        self.low_charge = low_charge

    def resistance(self, delay):
        return delay / (CAP * math.log(2)) - RON

    def conductance(self):
        return self.low_charge / (POINT.vddl * (turnoff.HOLD - lc2.SLEW / 4))

    def netlist(self, kind, bias_supply=False):
        if kind != "lc2" or bias_supply:
            raise BenchError(f"the stand-in is only the lc2 fixture on a shared VDDH, not {kind}")
        return "\n".join([
            ".subckt ovs_lc2_1 a y vkeep vddl vddh vss",
            f"RYU vddh yu {number(self.resistance(self.rise_delay))}", "SYU yu y a vss a_high",
            f"RYD y yd {number(self.resistance(self.fall_delay))}", "SYD yd vss vss a a_low",
            f"CY y vss {number(Y_CAP)}",
            f"GQ vddh vss vddl a {self.conductance():.9g}",
            f".model a_high sw vt={{vl/2}} vh=0 {SWITCH}",
            f".model a_low sw vt={{-vl/2}} vh=0 {SWITCH}",
            ".ends ovs_lc2_1",
            "VDDH vddh 0 {vh}",
            "VDDL vddl 0 {vl}",
            f"CL y 0 {number(lc2.LOAD)}",
            "RKB vkeep 0 1e9",
            "XDUT a y vkeep vddl vddh 0 ovs_lc2_1",
            ".nodeset v(xdut.n1)={vh} v(xdut.n2)=0 v(xdut.d1)={vh} v(xdut.d2)=0"])

    def expected(self, rising):
        """Delay and charge of one judged edge, from A at VDDL/2 over one hold.

        A rising window holds the end of the A ramps on either side, a quarter of a slew
        at an average of VDDL/4 off VDDL, and a falling one the rest of the hold.
        """
        ramps = self.conductance() * POINT.vddl * lc2.SLEW / 4
        if rising:
            return {"delay": self.rise_delay, "charge": CAP * POINT.vddh + ramps}
        return {"delay": self.fall_delay, "charge": self.low_charge}


def near(value, expected, tolerance=TOLERANCE):
    return value is not None and abs(value - expected) <= tolerance * abs(expected)


def study(stand_in, folder):
    with converter_replaced(stand_in.netlist):
        return turnoff.turn_off(POINT, folder)


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(tempfile.mkdtemp(prefix="lc2_turnoff_check_"))

    # FOLLOWED EDGES
    # Rise and fall differ in delay and in charge, so that a swapped edge shows.
    stand_in = StandIn(rise_delay=20e-9, fall_delay=40e-9, low_charge=200e-15)
    result = ran("followed edges", study, stand_in, folder / "followed")
    if result:
        for edge in result["edges"]:
            expected = stand_in.expected(edge["rising"])
            label = f"{'rising' if edge['rising'] else 'falling'} edge {edge['index']}"
            check(f"{label}: delay {edge['delay'] * 1e9:.3f} ns against {expected['delay'] * 1e9:.3f} ns calculated",
                  edge["followed"] and near(edge["delay"], expected["delay"]))
            check(f"{label}: charge {edge['charge'] * 1e15:.2f} fC against {expected['charge'] * 1e15:.2f} fC"
                  " calculated", near(edge["charge"], expected["charge"]))
        check(f"worst delay {result['turn_off_delay'] * 1e9:.3f} ns is the falling one",
              near(result["turn_off_delay"], stand_in.fall_delay))
        check(f"worst charge {result['turn_off_charge'] * 1e15:.2f} fC is the rising one",
              near(result["turn_off_charge"], stand_in.expected(True)["charge"]))
        check("four edges judged", [edge["index"] for edge in result["edges"]] == [2, 3, 4, 5])

    # AN EDGE PAST THE HOLD
    # A fall of 1.5 holds never reaches VDDH/2, so no judged edge is followed.
    stand_in = StandIn(rise_delay=20e-9, fall_delay=1.5 * turnoff.HOLD, low_charge=200e-15)
    result = ran("slow fall", study, stand_in, folder / "slow")
    if result:
        check(f"slow fall: worst delay {result['turn_off_delay'] * 1e9:.1f} ns is the hold",
              result["turn_off_delay"] == turnoff.HOLD and not any(edge["followed"] for edge in result["edges"]))

    return tally.summary()


if __name__ == "__main__":
    sys.exit(main())
