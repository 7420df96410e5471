#!/usr/bin/env python3
import math
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import lc2  # noqa: E402
import lc2_compare as compare  # noqa: E402
import lc2_timing as timing  # noqa: E402
from ovbench import BenchError, Point, number  # noqa: E402
from tally import check, converter_replaced, ran  # noqa: E402
import tally  # noqa: E402

POINT = Point("tt", 25, 3.3, 1.2)
TOLERANCE = 0.10
CURRENT_TOLERANCE = 0.05
LEVEL_TOLERANCE = 0.010  # V
RON = 100
ROFF = 1e14
SWITCH = f"ron={RON} roff={ROFF:g}"  # ron=1 with roff=1e15 never closed under gear integration
NODE_CAP = 1e-12        # on n1, n2 and each arming node of the timing stand-in (F)
LINE = 1e3              # impedance of the delay lines and their loads (ohm)
FLOAT = 1e12            # holds an otherwise open node near ground (ohm)


def near(value, expected, tolerance=TOLERANCE):
    return value is not None and abs(value - expected) <= tolerance * abs(expected)




# FIXTURE
def models():
    return [f".model a_high sw vt={{vl/2}} vh=0 {SWITCH}",
            f".model a_low sw vt={{-vl/2}} vh=0 {SWITCH}",
            f".model armed sw vt={{vh/2}} vh=0 {SWITCH}"]


def converter_text(body):
    """The lines of lc2.converter("lc2") around a stand-in ovs_lc2_1 of the same pins.

    The supply, instance and nodeset lines are kept word for word, because lc2_timing
    rewrites them.
    """
    return "\n".join([
        ".subckt ovs_lc2_1 a y vkeep vddl vddh vss", *body, *models(), ".ends ovs_lc2_1",
        "VDDH vddh 0 {vh}",
        "VDDL vddl 0 {vl}",
        f"CL y 0 {number(lc2.LOAD)}",
        "RKB vkeep 0 1e9",
        "XDUT a y vkeep vddl vddh 0 ovs_lc2_1",
        ".nodeset v(xdut.n1)={vh} v(xdut.n2)=0 v(xdut.d1)={vh} v(xdut.d2)=0"])


class StandIn:
    def netlist(self, kind, bias_supply=False):
        if kind != "lc2" or bias_supply:
            raise BenchError(f"the stand-in is only the lc2 fixture on a shared VDDH, not {kind}")
        return converter_text(self.body())




# TIMING STAND-IN
class TimingStandIn(StandIn):
    """Switched RC on n1 and n2, and D1 and D2 their exact copies through ideal delay lines.

    Y is pulled towards the level of A through a slow resistor, and through a fast one
    as well once A has held its previous level for the arming time. That time is set by
    an RC node charged from VDDH while A holds the level, and frozen when A leaves it.
    """

    SLOW = 900e3        # Y pull-up and pull-down (ohm)
    FAST = 100e3        # added once armed (ohm)
    Y_CAP = 90e-15      # on Y beside the fixture's load (F)

    def __init__(self, times, chains, arm_time):
        self.times = times      # n1_fall, n1_rise, n2_rise, n2_fall (s)
        self.chains = chains    # delay of D1 and D2 behind n1 and n2 (s)
        self.arm_time = arm_time

    def resistance(self, time_constant):
        return time_constant / NODE_CAP - RON

    def arm_resistance(self):
        """Charging resistor that takes an arming node to VDDH/2 in the arming time.

        The node starts from the divider of the open switch and its float resistor, not
        from 0, which shortens the arming time by 1.4 % if left out.
        """
        start = POINT.vddh * FLOAT / (ROFF + FLOAT)
        return self.arm_time / math.log((POINT.vddh - start) / (POINT.vddh / 2)) / NODE_CAP - RON

    def body(self):
        resistances = {key: number(self.resistance(value)) for key, value in self.times.items()}
        lines = [
            f"RN1U vddh n1u {resistances['n1_rise']}", "SN1U n1u n1 vss a a_low",
            f"RN1D n1 n1d {resistances['n1_fall']}", "SN1D n1d vss a vss a_high",
            f"CN1 n1 vss {number(NODE_CAP)}",
            f"RN2U vddh n2u {resistances['n2_rise']}", "SN2U n2u n2 a vss a_high",
            f"RN2D n2 n2d {resistances['n2_fall']}", "SN2D n2d vss vss a a_low",
            f"CN2 n2 vss {number(NODE_CAP)}"]

        # CHAINS
        # Each line is driven by an ideal source and ends in its own impedance, so D is
        # exactly n, one chain delay late.
        for side, delay in zip((1, 2), self.chains):
            lines += [f"EC{side} c{side} vss n{side} vss 1",
                      f"TC{side} c{side} vss d{side} vss z0={number(LINE)} td={number(delay)}",
                      f"RC{side} d{side} vss {number(LINE)}"]

        # ARMING
        arm = number(self.arm_resistance())
        lines += [f"RAH vddh ahc {arm}", "SAH ahc ah a vss a_high", f"CAH ah vss {number(NODE_CAP)}",
                  f"RAHL ah vss {number(FLOAT)}",
                  f"RAL vddh alc {arm}", "SAL alc al vss a a_low", f"CAL al vss {number(NODE_CAP)}",
                  f"RALL al vss {number(FLOAT)}"]

        # OUTPUT
        slow, fast = number(self.SLOW), number(self.FAST)
        lines += [f"RYUS vddh yus {slow}", "SYUS yus y a vss a_high",
                  f"RYUF vddh yuf {fast}", "SYUA yuf yua al vss armed", "SYUF yua y a vss a_high",
                  f"RYDS y yds {slow}", "SYDS yds vss vss a a_low",
                  "SYDF y yda vss a a_low", "SYDA yda ydf ah vss armed", f"RYDF ydf vss {fast}",
                  f"CY y vss {number(self.Y_CAP)}"]
        return lines

    def y_delay(self, armed=True):
        slow = self.SLOW + RON
        resistance = 1 / (1 / slow + 1 / (self.FAST + 2 * RON)) if armed else slow
        return resistance * (lc2.LOAD + self.Y_CAP) * math.log(2)


def expected_edges(stand_in):
    """Chain delay, completion, need and margin of each A edge, from the time constants."""
    expected = {}
    for edge, n1, n2 in (("rise", "n1_fall", "n2_rise"), ("fall", "n1_rise", "n2_fall")):
        constants = (stand_in.times[n1], stand_in.times[n2])
        completion = max(constants) * math.log(10)
        figures = {"completion": completion, "chain": max(stand_in.chains)}
        for side, constant, chain in zip((1, 2), constants, stand_in.chains):
            figures[f"chain{side}"] = chain
            figures[f"need{side}"] = completion - constant * math.log(2)
            figures[f"margin{side}"] = chain - figures[f"need{side}"]
        figures["margin"] = min(figures["margin1"], figures["margin2"])
        expected[edge] = figures
    return expected


EDGE_TIMES = {"n1_fall": 200e-9, "n1_rise": 300e-9, "n2_rise": 400e-9, "n2_fall": 100e-9}
LONG_CHAINS = (1.0e-6, 1.2e-6)
SHORT_CHAINS = (0.3e-6, 0.3e-6)
REARM_TIMES = {"n1_fall": 2e-9, "n1_rise": 3e-9, "n2_rise": 4e-9, "n2_fall": 5e-9}
REARM_CHAINS = (15e-9, 20e-9)   # so the reference pulse is 200 ns
ARM_TIME = 80.2e-9


# CURRENT STAND-IN
class CurrentStandIn(StandIn):
    """Keeper resistor on n1, an A-controlled conductance that holds n1 low, n2 tied to VDDH.

    A resistor from VDDH draws the test current, from the start (ramp) or once A has been
    low (pulses), through a switch that a latch node closes. A current source can add a
    step that ends part way through the wait. The A conductance is zero at A = 0, so the
    keeper bench sees the keeper resistor alone at VDDH/2. n2 has a far stronger pull-down
    on VDDL - A and a leakage, so the n1 side is the one whose keeper the bench reports.
    """

    KEEPER = 1.65e9         # ohm, 1 nA at VDDH/2
    PULL_DOWN = 1e-7        # conductance on n1 with A at VDDL (S)
    LATCH_CAP = 1e-12
    LATCH_CHARGE = 1e3      # ohm

    def __init__(self, drawn, latched, step=None):
        self.drawn = drawn
        self.latched = latched
        self.step = step        # current (A), end and fall time (s)

    def draw_resistance(self):
        return POINT.vddh / self.drawn - (RON if self.latched else 0)

    def body(self):
        gain = self.PULL_DOWN / POINT.vddl
        lines = [f"RK vddh n1 {number(self.KEEPER)}",
                 f"BPD n1 vss I = {gain:.9g} * v(a) * v(n1)",
                 "RN2 vddh n2 100e6",
                 f"BPD2 n2 vss I = {1000 * gain:.9g} * max(v(vddl) - v(a), 0) * v(n2)",
                 "RL2 n2 vss 1e12",
                 "RD1 d1 vss 1e9",
                 "RD2 vddh d2 1e9",
                 "RY y vss 1e9"]
        if self.step:
            current, end, fall = self.step
            lines.append(f"ISTEP vddh vss PWL(0 {number(current)} {number(end)} {number(current)}"
                         f" {number(end + fall)} 0)")
        draw = number(self.draw_resistance())
        if not self.latched:
            return lines + [f"RDRAW vddh vss {draw}"]
        return lines + [f"RSET vddh setc {number(self.LATCH_CHARGE)}", "SSET setc latch vss a a_low",
                        f"CLATCH latch vss {number(self.LATCH_CAP)}", f"RLATCH latch vss {number(FLOAT)}",
                        f"RDRAW vddh draw {draw}", "SDRAW draw vss latch vss armed"]

    @classmethod
    def keeper(cls):
        return POINT.vddh / 2 / cls.KEEPER

    @classmethod
    def keeper_draw(cls):
        n1 = POINT.vddh / (1 + cls.PULL_DOWN * cls.KEEPER)
        return (POINT.vddh - n1) / cls.KEEPER, n1


LIMIT = timing.LEAKAGE_FACTOR * CurrentStandIn.keeper()
DRAW_SHARES = {"below": 0.9, "above": 1.1}  # of the limit, keeper draw included
PULSE_WIDTH = 20e-9
MOVING_SHARE = 0.5
STEP_SHARE = 0.4


def current_stand_in(share, latched, step=None):
    return CurrentStandIn(share * LIMIT - CurrentStandIn.keeper_draw()[0], latched, step)


def ramp_windows():
    """Early and late averaging windows of the ramp bench at its own ramp and wait."""
    stop = timing.RAMP_TIME + timing.RAMP_WAIT
    window = timing.WINDOW_FRACTION * timing.RAMP_WAIT
    return (stop - 2 * window, stop - window), (stop - window, stop)


def falling_step(share):
    """A step of share of the limit that falls to 0 in the middle of the early window."""
    (start, end), _ = ramp_windows()
    return share * LIMIT, (start + end) / 2, (end - start) / 100


def step_average(step, window):
    current, end, fall = step
    start, stop = window
    if not (start <= end and end + fall <= stop):
        raise BenchError("the step must fall inside the window")
    return current * (end - start + fall / 2) / (stop - start)


# HOLD STAND-IN
class HoldStandIn(StandIn):
    """n1 and n2 each a capacitor, a keeper resistor from VDDH and a pull-down current set by A.

    Y stands for the output stage with A low (n1 side) or high (n2 side), and moves by
    half the droop of that node.
    """

    CAPS = {1: 20e-15, 2: 30e-15}
    KEEPERS = {1: 200e6, 2: 500e6}     # ohm
    OFF = {1: 1e-9, 2: 0.5e-9}         # with A at its hold level (A)

    def a_level(self, side):
        return lc2.A_LOW_MAX if side == 1 else POINT.vddl

    def body(self):
        lines = []
        for side in (1, 2):
            gain = self.OFF[side] / self.a_level(side)
            lines += [f"CN{side} n{side} vss {number(self.CAPS[side])}",
                      f"RK{side} vddh n{side} {number(self.KEEPERS[side])}",
                      f"GP{side} n{side} vss a vss {gain:.9g}",
                      f"RD{side} d{side} vss 1e9"]
        threshold = number(POINT.vddl / 2)
        return lines + [f"BY y vss V = v(a) > {threshold} ? v(vddh) - 0.5 * (v(vddh) - v(n2))"
                        f" : 0.5 * (v(vddh) - v(n1))"]

    def expected(self, side):
        droop = self.OFF[side] * self.KEEPERS[side]
        least = POINT.vddh - droop
        worst_y = 0.5 * droop if side == 1 else POINT.vddh - 0.5 * droop
        droop_time = self.CAPS[side] * compare.LOW_FRACTION * POINT.vddh / self.OFF[side]
        return {"cap": self.CAPS[side], "off_current": self.OFF[side], "least_node": least,
                "worst_y": worst_y, "droop_time": droop_time}


# RUNS
def study_edges(stand_in, folder):
    with converter_replaced(stand_in.netlist):
        return timing.edges(POINT, folder)


def study_rearm(stand_in, folder, high_pulse):
    with converter_replaced(stand_in.netlist):
        return timing.rearm(POINT, folder, high_pulse)


def study_ramp(stand_in, folder):
    with converter_replaced(stand_in.netlist):
        return timing.ramp(POINT, folder)


def study_pulse(stand_in, folder):
    with converter_replaced(stand_in.netlist):
        return timing.low_pulses(POINT, folder, [PULSE_WIDTH])[0]


def study_hold(stand_in, folder, side):
    with converter_replaced(stand_in.netlist):
        return compare.hold(POINT, side, folder)


# CHECKS
def edge_checks(label, measured, stand_in):
    for edge, expected in expected_edges(stand_in).items():
        figures = measured[edge]
        if not figures.get("complete"):
            check(f"{label} {edge}: edge completes", False, f"{figures}")
            continue
        for key, value in expected.items():
            check(f"{label} {edge}: {key} {figures[key] * 1e9:.2f} ns against {value * 1e9:.2f} ns calculated",
                  near(figures[key], value))


def negative_margin_checks(measured):
    for edge in ("rise", "fall"):
        figures = measured[edge]
        margins = [figures.get(key) for key in ("margin1", "margin2", "margin")]
        check(f"short chains, {edge}: every margin negative "
              f"({', '.join('none' if value is None else f'{value * 1e9:.1f} ns' for value in margins)})",
              all(value is not None and value < 0 for value in margins))


def rearm_checks(label, result, stand_in):
    arm, resolution = stand_in.arm_time, result["resolution"]
    check(f"{label}: shortest pulse {result['shortest'] * 1e9:.3f} ns against {arm * 1e9:.3f} ns set, "
          f"resolution {resolution * 1e9:.3f} ns", arm <= result["shortest"] <= arm + resolution)
    failing = result.get("failing")
    check(f"{label}: longest failing pulse {'none' if failing is None else f'{failing * 1e9:.3f} ns'} "
          f"one step below, under the set width", failing is not None and failing < arm
          and result["shortest"] - failing <= resolution * (1 + 1e-6))
    chain = max(stand_in.chains)
    check(f"{label}: chain delay {result['chain_delay'] * 1e9:.2f} ns against {chain * 1e9:.2f} ns set",
          near(result["chain_delay"], chain))
    fast, slow = stand_in.y_delay(), stand_in.y_delay(armed=False)
    check(f"{label}: settled delay {result['settled_delay'] * 1e9:.2f} ns against {fast * 1e9:.2f} ns calculated",
          near(result["settled_delay"], fast))
    check(f"{label}: below the shortest pulse, {result.get('below')}, against late by"
          f" {100 * (slow / fast - 1):.1f} % calculated", near_late(result.get("below", ""), slow / fast - 1))


def near_late(text, change):
    """Whether the text reports the second edge late by about change (a fraction)."""
    words = text.split()
    if "late" not in words:
        return False
    try:
        percent = float(words[words.index("late") + 2])
    except (IndexError, ValueError):
        return False
    return near(percent / 100, change)


def settled_checks(label, values, verdict, stand_in, share):
    keeper_draw, n1 = CurrentStandIn.keeper_draw()
    expected = stand_in.drawn + keeper_draw
    check(f"{label}: settled current {verdict['current'] * 1e9:.4f} nA against {expected * 1e9:.4f} nA calculated",
          near(verdict["current"], expected, CURRENT_TOLERANCE))
    check(f"{label}: keeper {verdict['keeper'] * 1e9:.4f} nA against {CurrentStandIn.keeper() * 1e9:.4f} nA"
          f" calculated, above the measured off current {verdict['off'] * 1e12:.3g} pA",
          near(verdict["keeper"], CurrentStandIn.keeper(), CURRENT_TOLERANCE) and verdict["off"] < verdict["keeper"])
    check(f"{label}: limit {verdict['limit'] * 1e9:.4f} nA against {LIMIT * 1e9:.4f} nA calculated",
          near(verdict["limit"], LIMIT, CURRENT_TOLERANCE))
    check(f"{label}: n1 {values['n1_late'] * 1e3:.2f} mV against {n1 * 1e3:.2f} mV calculated, n2"
          f" {values['n2_late']:.4g} V", abs(values["n1_late"] - n1) <= LEVEL_TOLERANCE
          and abs(values["n2_late"] - POINT.vddh) <= LEVEL_TOLERANCE)
    if share < 1:
        check(f"{label}: passes at {share:g} of the limit", verdict["passes"] and verdict["settled"],
              "; ".join(verdict["problems"]))
    else:
        check(f"{label}: fails on its current alone at {share:g} of the limit",
              not verdict["passes"] and len(verdict["problems"]) == 1
              and verdict["problems"][0].startswith("current"), "; ".join(verdict["problems"]) or "passed")


def moving_checks(label, values, verdict, stand_in):
    early, late = ramp_windows()
    base = stand_in.drawn + CurrentStandIn.keeper_draw()[0]
    expected = {"i_late": base, "i_early": base + step_average(stand_in.step, early)}
    for key, value in expected.items():
        check(f"{label}: {key} {values[key] * 1e9:.4f} nA against {value * 1e9:.4f} nA calculated",
              near(values[key], value, CURRENT_TOLERANCE))
    check(f"{label}: judged on the late window ({verdict['current'] * 1e9:.4f} nA), passes and is not settled",
          near(verdict["current"], expected["i_late"], CURRENT_TOLERANCE) and verdict["passes"]
          and not verdict["settled"], "; ".join(verdict["problems"]))


def hold_checks(side, figures, stand_in):
    expected = stand_in.expected(side)
    label = f"hold n{side}"
    check(f"{label}: capacitance {figures['cap'] * 1e15:.3f} fF against {expected['cap'] * 1e15:.3f} fF calculated",
          near(figures["cap"], expected["cap"]))
    check(f"{label}: off current {figures['off_current'] * 1e12:.2f} pA against "
          f"{expected['off_current'] * 1e12:.2f} pA calculated",
          near(figures["off_current"], expected["off_current"], CURRENT_TOLERANCE))
    check(f"{label}: droop time {figures['droop_time'] * 1e6:.3f} us against "
          f"{expected['droop_time'] * 1e6:.3f} us calculated", near(figures["droop_time"], expected["droop_time"]))
    for key, name in (("least_node", "least node"), ("worst_y", "least Y" if side == 2 else "greatest Y")):
        check(f"{label}: {name} {figures[key]:.4f} V against {expected[key]:.4f} V calculated",
              abs(figures[key] - expected[key]) <= LEVEL_TOLERANCE)
    check(f"{label}: held", figures["held"])


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(tempfile.mkdtemp(prefix="lc2_timing_check_"))

    # EDGES
    long_chains = TimingStandIn(EDGE_TIMES, LONG_CHAINS, ARM_TIME)
    measured = ran("edges with long chains", study_edges, long_chains, folder / "edges_long")
    if measured:
        edge_checks("long chains", measured, long_chains)
    short_chains = TimingStandIn(EDGE_TIMES, SHORT_CHAINS, ARM_TIME)
    measured = ran("edges with short chains", study_edges, short_chains, folder / "edges_short")
    if measured:
        edge_checks("short chains", measured, short_chains)
        negative_margin_checks(measured)

    # RE-ARM
    rearming = TimingStandIn(REARM_TIMES, REARM_CHAINS, ARM_TIME)
    for high_pulse in (True, False):
        label = f"{'high' if high_pulse else 'low'} pulse"
        result = ran(label, study_rearm, rearming, folder / "rearm", high_pulse)
        if result:
            rearm_checks(label, result, rearming)

    # SETTLED CURRENT
    for share_name, share in DRAW_SHARES.items():
        stand_in = current_stand_in(share, latched=False)
        outcome = ran(f"ramp, {share_name} the limit", study_ramp, stand_in, folder / f"ramp_{share_name}")
        if outcome:
            settled_checks(f"ramp, {share_name} the limit", *outcome, stand_in, share)
        stand_in = current_stand_in(share, latched=True)
        outcome = ran(f"low pulse, {share_name} the limit", study_pulse, stand_in, folder / f"pulse_{share_name}")
        if outcome:
            _, values, verdict = outcome
            settled_checks(f"low pulse, {share_name} the limit", values, verdict, stand_in, share)
    stand_in = current_stand_in(MOVING_SHARE, latched=False, step=falling_step(STEP_SHARE))
    outcome = ran("ramp, still moving", study_ramp, stand_in, folder / "ramp_moving")
    if outcome:
        moving_checks("ramp, still moving", *outcome, stand_in)

    # HOLD
    holding = HoldStandIn()
    for side in (1, 2):
        figures = ran(f"hold n{side}", study_hold, holding, folder / "hold", side)
        if figures:
            hold_checks(side, figures, holding)

    return tally.summary()


if __name__ == "__main__":
    sys.exit(main())
