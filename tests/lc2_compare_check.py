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
from ovbench import BenchError, Point, number  # noqa: E402
from tally import check, converter_replaced, ran  # noqa: E402
import tally  # noqa: E402

POINT = Point("tt", 25, 3.3, 1.2)
KIND = "lc2"            # so that the bias supply VKB is measured as well
TOLERANCE = 0.10
LEAK_TOLERANCE = 0.01

# STAND-IN CONVERTER
RISE_RESISTANCE = 50e3  # VDDH to Y while A is high (ohm)
FALL_RESISTANCE = 100e3  # Y to ground while A is low (ohm)
INNER_CAP = 10e-15      # on Y beside the fixture's load (F)
INPUT_RESISTANCE = 50e3
INPUT_CAP = 20e-15      # charged from VDDL while A is low (F)
SWITCH = "ron=100 roff=1e14"  # ron=1 with roff=1e15 never closed under gear integration
LEAKS = {"vddh": 3.3e9, "vddh_a_high": 1.1e9, "vddl": 1.2e9, "bias": 6.6e9}  # ohm to ground
BIAS_STEP = 1e-9        # drawn from VKB in the transient only (A)
BIAS_STEP_TIME = 1e-6


def near(value, expected, tolerance=TOLERANCE):
    return abs(value - expected) <= tolerance * abs(expected)


def switch(name, plus, minus, closed_with_a):
    """An ideal switch that A at VDDL/2 closes when high or when low.

    The switch that closes with A low senses -v(a) against -VDDL/2, because an ngspice
    switch closes only on a control voltage above its threshold.
    """
    control = "a 0 a_high" if closed_with_a == "high" else "0 a a_low"
    return f"{name} {plus} {minus} {control}"


class StandIn:
    """Switched RC converter whose figures follow from closed formulas.

    A at VDDL/2 closes a switch from VDDH through RISE_RESISTANCE onto Y, or one from Y
    through FALL_RESISTANCE to ground. A low charges INPUT_CAP from VDDL, which stands for
    the input inverter. Each supply has a leakage resistor, and VDDH one more with A high.
    """

    def __init__(self, inner_cap=INNER_CAP, leaks=True, inverted=False):
        self.inner_cap = inner_cap
        self.leaks = leaks
        self.inverted = inverted

    def netlist(self, kind, bias_supply=False):
        if kind != KIND or not bias_supply:
            raise BenchError(f"the stand-in is only the {KIND} fixture with its own bias supply, not {kind}")
        up, down = ("low", "high") if self.inverted else ("high", "low")
        lines = [
            "VDDH vddh 0 {vh}",
            "VDDL vddl 0 {vl}",
            "VKB vddhb 0 {vh}",
            f"CL y 0 {number(lc2.LOAD)}",
            f"CX y 0 {number(self.inner_cap)}",
            f"RUP vddh up {number(RISE_RESISTANCE)}",
            switch("SUP", "up", "y", up),
            f"RDN y down {number(FALL_RESISTANCE)}",
            switch("SDN", "down", "0", down),
            f"RIN vddl in {number(INPUT_RESISTANCE)}",
            switch("SIN", "in", "inner", "low"),
            f"CIN inner 0 {number(INPUT_CAP)}",
            switch("SIND", "inner", "0", "high"),
            f"IBIAS vddhb 0 PWL(0 0 {number(BIAS_STEP_TIME)} 0 "
            f"{number(BIAS_STEP_TIME + 1e-9)} {number(BIAS_STEP)})",
            f".model a_high sw vt={{vl/2}} vh=0 {SWITCH}",
            f".model a_low sw vt={{-vl/2}} vh=0 {SWITCH}",
        ]
        if self.leaks:
            lines += [f"RLH vddh 0 {number(LEAKS['vddh'])}",
                      f"RLHA vddh leak {number(LEAKS['vddh_a_high'])}",
                      switch("SLHA", "leak", "0", "high"),
                      f"RLL vddl 0 {number(LEAKS['vddl'])}",
                      f"RLB vddhb 0 {number(LEAKS['bias'])}"]
        return "\n".join(lines)




# HAND CALCULATION
def time_constant(resistance, inner_cap):
    return (resistance + 1) * (lc2.LOAD + inner_cap)


def expected_timing(inner_cap):
    rise, fall = (time_constant(resistance, inner_cap) for resistance in (RISE_RESISTANCE, FALL_RESISTANCE))
    return {"delay_rise": rise * math.log(2), "delay_fall": fall * math.log(2),
            "slew_rise": rise * math.log(9), "slew_fall": fall * math.log(9)}


def expected_leaks():
    vddh, vddl = POINT.vddh, POINT.vddl
    return {"leak_a_low_VDDH": vddh / LEAKS["vddh"],
            "leak_a_high_VDDH": vddh / LEAKS["vddh"] + vddh / LEAKS["vddh_a_high"],
            "leak_a_low_VDDL": vddl / LEAKS["vddl"], "leak_a_high_VDDL": vddl / LEAKS["vddl"],
            "leak_a_low_bias": vddh / LEAKS["bias"], "leak_a_high_bias": vddh / LEAKS["bias"]}


def expected_energy(inner_cap):
    """Only Y's own capacitance stays on VDDH after the load's share, and only A falling draws on VDDL.

    The bias supply draws BIAS_STEP in the transient but not at the operating point, so the
    whole step over the window is both its energy and its energy error.
    """
    bias = POINT.vddh * BIAS_STEP * compare.ENERGY_WINDOW
    return {"energy_rise_VDDH": inner_cap * POINT.vddh ** 2, "energy_fall_VDDH": 0.0,
            "energy_rise_VDDL": 0.0, "energy_fall_VDDL": INPUT_CAP * POINT.vddl ** 2,
            "energy_rise_bias": bias, "energy_fall_bias": bias,
            "energy_error_rise_bias": bias, "energy_error_fall_bias": bias}


# RUNS
def study_edges(stand_in, folder):
    with converter_replaced(stand_in.netlist):
        return compare.edges(KIND, POINT, folder)


def swapped_runs(folder):
    """Leakage and edge figures of an inverting stand-in, each the outcome or the error.

    The fall of Y after the rise of A is measured as well, to show that the run itself was sound.
    """
    stand_in = StandIn(inverted=True)
    outcome = {}
    with converter_replaced(stand_in.netlist):
        deck, names = compare.leak_deck(KIND, POINT)
        values = ovbench.figures(ovbench.run(deck, folder, "leak"), names, "leak")
        try:
            outcome["leakage"] = compare.leakage(values, POINT.vddh)
        except BenchError as error:
            outcome["leakage_error"] = str(error)
        _, vectors, stop = compare.edge_deck(KIND, POINT, lc2.OPTIONS[0], "edges.txt")
        text, _ = compare.transient(lambda options, data: compare.edge_deck(KIND, POINT, options, data)[0],
                                    folder, "edges")
    trace = compare.read_trace(text, vectors, stop, "swapped edges")
    try:
        outcome["figures"] = compare.edge_figures(trace, KIND, POINT.vddh, POINT.vddl, expected_leaks())
    except BenchError as error:
        outcome["figures_error"] = str(error)
    begin = compare.edge_times()[2]
    a_mid = compare.crossing(trace.time, trace["v(a)"], POINT.vddl / 2, True, begin)
    outcome["fall_delay"] = compare.crossing(trace.time, trace["v(y)"], POINT.vddh / 2, False, a_mid) - a_mid
    return outcome


# CHECKS
def timing_checks(label, figures, inner_cap):
    for key, value in expected_timing(inner_cap).items():
        check(f"{label}: {key} {figures[key] * 1e12:.1f} ps against {value * 1e12:.1f} ps calculated",
              near(figures[key], value))


def energy_checks(label, figures, inner_cap):
    expected = expected_energy(inner_cap)
    floor = TOLERANCE * min(value for value in expected.values() if value)  # for the figures that should be 0
    for key, value in expected.items():
        good = near(figures[key], value) if value else abs(figures[key]) <= floor
        check(f"{label}: {key} {figures[key] * 1e15:.4g} fJ against {value * 1e15:.4g} fJ calculated", good)
    errors = [key for key in figures if key.startswith("energy_error") and not key.endswith("_bias")]
    worst = max(abs(figures[key]) for key in errors)
    check(f"{label}: energy errors of VDDH and VDDL at most {worst * 1e15:.2g} fJ", worst <= floor)


def leak_checks(figures):
    for key, value in expected_leaks().items():
        check(f"{key} {figures[key] * 1e9:.4f} nA against {value * 1e9:.4f} nA calculated",
              near(figures[key], value, LEAK_TOLERANCE))




def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(tempfile.mkdtemp(prefix="lc2_compare_check_"))
    nominal = ran("nominal stand-in", study_edges, StandIn(), folder / "nominal")
    doubled = ran("doubled inner cap", study_edges, StandIn(inner_cap=2 * INNER_CAP), folder / "doubled")
    no_leak = ran("stand-in without leakage", study_edges, StandIn(leaks=False), folder / "no_leak")
    swapped = ran("inverting stand-in", swapped_runs, folder / "swapped")

    # LEAKAGE
    if nominal:
        leak_checks(nominal)

    # DELAY AND SLEW
    if nominal:
        timing_checks("nominal", nominal, INNER_CAP)
    if doubled:
        timing_checks("doubled inner cap", doubled, 2 * INNER_CAP)

    # ENERGY
    for label, figures, inner_cap in (("nominal", nominal, INNER_CAP), ("doubled inner cap", doubled, 2 * INNER_CAP),
                                      ("no leakage", no_leak, INNER_CAP)):
        if figures:
            energy_checks(label, figures, inner_cap)
    if nominal and doubled:
        ratio = doubled["energy_rise_VDDH"] / nominal["energy_rise_VDDH"]
        check(f"doubled inner cap doubles the rising VDDH energy (ratio {ratio:.4f})", near(ratio, 2.0))
    if nominal and no_leak:
        ratio = nominal["energy_rise_VDDH"] / no_leak["energy_rise_VDDH"]
        check(f"leakage leaves the rising VDDH energy as it is (ratio {ratio:.4f})", near(ratio, 1.0, 0.02))

    # SWAPPED EDGES
    # Y that falls on a rising A must fail the operating-point state, and must give no
    # rising delay or one far from the nominal stand-in's.
    if swapped:
        check("inverting stand-in fails the operating-point state",
              "Y is" in swapped.get("leakage_error", ""), f"{swapped.get('leakage')}")
        expected = expected_timing(INNER_CAP)
        figures = swapped.get("figures")
        check("inverting stand-in gives no rising delay near the nominal one",
              "no rise" in swapped.get("figures_error", "") or
              (figures is not None and not near(figures["delay_rise"], expected["delay_rise"])),
              swapped.get("figures_error", f"{figures}"))
        delay = swapped["fall_delay"]
        check(f"inverting stand-in's Y falls {delay * 1e12:.1f} ps after A rises, "
              f"against {expected['delay_fall'] * 1e12:.1f} ps calculated", near(delay, expected["delay_fall"]))

    return tally.summary()


if __name__ == "__main__":
    sys.exit(main())
