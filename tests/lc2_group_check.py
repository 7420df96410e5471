#!/usr/bin/env python3
import math
import re
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import lc2  # noqa: E402
import lc2_group as group  # noqa: E402
import ovbench  # noqa: E402
from ovbench import BenchError  # noqa: E402
from tally import check, ran  # noqa: E402
import tally  # noqa: E402

# KIT NUMBERS, COPIED BY HAND
# Metal2 in sg13g2_tech.lef, and the defaultsidewall line of the typical style in
# ihp-sg13g2-extract.tech.
METAL2_WIDTH = 0.20     # um
METAL2_SPACING = 0.21   # um, at zero width and run length
METAL2_RPERSQ = 0.103   # ohm
METAL2_AREA = 1.81e-5   # pF/um2
SIDEWALL = 40.981       # aF per um of run, times um of gap
SIDEWALL_OFFSET = -0.033  # um, added to the gap
WIRE_TOLERANCE = 0.01

# STAND-IN GROUP
PROCESS, TEMP = "tt", 25.0
REST = 2.6              # bias source behind the stand-in ovs_keepbias (V)
BIAS_RESISTANCE = 2e6   # ohm
UNIT_CAP = 50e-15       # VKEEP to VDDH in every stand-in converter (F)
LENGTH = 1000.0         # um
WIRE = {"resistance": 0.01, "ground": 1e-18, "coupling": 100e-18}  # per um, coupling to the side track
BAND = 0.010            # recovered once VKEEP stays this close to rest (V)
STEP_TOLERANCE = 0.10
RECOVERY_TOLERANCE = 0.15
QUIET = 1e-3            # largest VKEEP movement allowed behind VDDH shields (V)

CASES = (("switching", 8), ("switching", 16), ("shielded", 8))


def near(value, expected, tolerance):
    return math.isfinite(value) and abs(value - expected) <= tolerance * abs(expected)




# HAND CALCULATION
def hand_wire():
    gap = METAL2_SPACING + SIDEWALL_OFFSET
    return {"resistance": METAL2_RPERSQ / METAL2_WIDTH,
            "ground": METAL2_AREA * 1e-12 * METAL2_WIDTH,
            "coupling": 2 * SIDEWALL * 1e-18 / gap}


def hand_disturbance(count):
    """Charge sharing of the aggressor swing onto VKEEP, then the RC return through the bias resistance."""
    coupling = WIRE["coupling"] * LENGTH
    rest_of_node = count * UNIT_CAP + WIRE["ground"] * LENGTH
    step = group.VDDH * coupling / (coupling + rest_of_node)
    time_constant = BIAS_RESISTANCE * (coupling + rest_of_node)
    return {"step": step, "time_constant": time_constant,
            "recovery": time_constant * math.log(step / BAND)}


# STAND-IN CELLS
# Port and inner node names are those of the real cells, because group_deck sets
# nodesets on n1, n2, d1 and d2 of every converter, and a nodeset on a missing node
# fails the run.
STAND_INS = {
    "ovs_keepbias": "\n".join([
        ".subckt ovs_keepbias VKEEP VDDH VSS",
        f"VREST rest VSS {REST:g}",
        f"RBIAS rest VKEEP {BIAS_RESISTANCE:g}",
        ".ends"]),
    "ovs_lc2_1": "\n".join([
        ".subckt ovs_lc2_1 A Y VKEEP VDDL VDDH VSS",
        f"CKEEP VKEEP VDDH {UNIT_CAP:g}",
        "EY Y VSS A VSS {vh/vl}",
        *(f"R{node.upper()} {node} VSS 1meg" for node in ("n1", "n2", "d1", "d2")),
        ".ends"]),
}


@contextmanager
def stand_ins(folder, held):
    """Decks of lc2_group built around the stand-in cells, with the held-keeper runs recorded and not run.

    The held keeper deck is built from lc2.converter and the real cell, so it gets no
    stand-in here. Only the VKEEP that measure hands to it is checked.
    """
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for cell, text in STAND_INS.items():
        paths[cell] = folder / f"{cell}.spice"
        paths[cell].write_text(text + "\n")

    def netlist(cell):
        if cell not in paths:
            raise BenchError(f"no stand-in for {cell}")
        return paths[cell]

    def held_keeper(point, vkeep, run_folder, name):
        held[(str(run_folder), name)] = vkeep
        return {"keep_over_off": 50.0, "on_over_keep": 50.0}

    originals = ovbench.cell_netlist, group.held_keeper
    ovbench.cell_netlist, group.held_keeper = netlist, held_keeper
    try:
        yield paths
    finally:
        ovbench.cell_netlist, group.held_keeper = originals


# RUNS
def measured(case, folder):
    """The study's row for one case, with its waveform and the deck that ngspice ran."""
    route, count = case
    run_folder = Path(folder) / f"{route}_{PROCESS}_{TEMP:g}_{count}_{LENGTH:g}"
    # A waveform left by an earlier run in the same folder would be read as this one's.
    (run_folder / "vkeep.txt").unlink(missing_ok=True)
    row = group.measure(PROCESS, TEMP, count, LENGTH, route, folder, WIRE)
    attempt = lc2.OPTIONS.index(row["options"])
    deck = (run_folder / f"group_{attempt}.sp").read_text()
    times, values = group.read_waveform((run_folder / "vkeep.txt").read_text())
    return {"row": row, "folder": str(run_folder), "deck": deck, "times": times, "values": values}


# CHECKS
def wire_checks():
    expected = hand_wire()
    wire = ran("kit wire", group.kit_wire)
    if wire is None:
        return
    units = {"resistance": (1, "ohm/um"), "ground": (1e18, "aF/um"), "coupling": (1e18, "aF/um")}
    for key, (scale, unit) in units.items():
        check(f"Metal2 {key} {wire[key] * scale:.4g} {unit} against {expected[key] * scale:.4g} {unit} calculated",
              near(wire[key], expected[key], WIRE_TOLERANCE))


def first_level(deck, source):
    match = re.search(rf"^{source} \S+ 0 PWL\(0 (\S+) ", deck, re.MULTILINE)
    return match.group(1) if match else None


def edge_shape(result, edges, index):
    end = edges[index + 1]
    kept = [(moment, value) for moment, value in zip(result["times"], result["values"]) if moment <= end]
    times, values = zip(*kept)
    return group.disturbance(list(times), list(values), edges[index:index + 1], end)


def switching_checks(case, result, held, paths):
    route, count = case
    label = f"{count} on the switching route"
    row, deck = result["row"], result["deck"]
    expected = hand_disturbance(count)
    step, recovery = expected["step"], expected["recovery"]

    check(f"{label}: the deck holds the stand-in cells",
          all(f".include {path}" in deck for path in paths.values()) and str(ROOT / "cells") not in deck)
    check(f"{label}: the aggressor falls and A rises on the first edge",
          first_level(deck, "VAG") == "{vh}" and first_level(deck, "VA") == "0",
          f"VAG from {first_level(deck, 'VAG')}, VA from {first_level(deck, 'VA')}")
    check(f"{label}: rest {row['rest']:.4f} V against the bias source {REST:g} V", near(row["rest"], REST, 1e-4))

    # WHOLE RUN, AS THE STUDY REPORTS IT
    for key in ("rise", "fall"):
        check(f"{label}: {key} {row[key] * 1e3:.1f} mV against {step * 1e3:.1f} mV by charge sharing",
              near(row[key], step, STEP_TOLERANCE))
    check(f"{label}: recovery {group.recovery_text(row['recovery'])} us against {recovery * 1e6:.3g} us calculated",
          near(row["recovery"], recovery, RECOVERY_TOLERANCE))
    check(f"{label}: {row['converted']} of {count} stand-in converters convert", row["converted"] == count)

    # EACH EDGE ON ITS OWN
    # The study's extremes span every edge, so each edge is measured again in its own
    # window to show which way it moves VKEEP. The waveform is cut at the window's end
    # because disturbance takes its extremes from every sample after the edge.
    edges, _ = group.schedule()
    falling = edge_shape(result, edges, 0)
    rising = edge_shape(result, edges, 1)
    check(f"{label}: a falling aggressor pulls VKEEP down {falling['fall'] * 1e3:.1f} mV "
          f"and up {falling['rise'] * 1e3:.2f} mV",
          near(falling["fall"], step, STEP_TOLERANCE) and falling["rise"] < STEP_TOLERANCE * step)
    check(f"{label}: a rising aggressor pushes VKEEP up {rising['rise'] * 1e3:.1f} mV "
          f"and down {rising['fall'] * 1e3:.2f} mV",
          near(rising["rise"], step, STEP_TOLERANCE) and rising["fall"] < STEP_TOLERANCE * step)
    for name, shape in (("falling", falling), ("rising", rising)):
        check(f"{label}: recovery after the {name} aggressor {group.recovery_text(shape['recovery'])} us "
              f"against {recovery * 1e6:.3g} us", near(shape["recovery"], recovery, RECOVERY_TOLERANCE))

    # KEEPER DECKS
    high = held.get((result["folder"], "keeper_high"))
    low = held.get((result["folder"], "keeper_low"))
    check(f"{label}: keeper margins taken at VKEEP {high} V and {low} V, "
          f"against {REST + step:.4f} V and {REST - step:.4f} V",
          high is not None and low is not None and abs(high - (REST + step)) <= STEP_TOLERANCE * step
          and abs(low - (REST - step)) <= STEP_TOLERANCE * step)


def shielded_checks(case, result):
    row = result["row"]
    label = f"{case[1]} on the shielded route"
    check(f"{label}: VKEEP moves up {row['rise'] * 1e3:.3f} mV and down {row['fall'] * 1e3:.3f} mV",
          abs(row["rise"]) <= QUIET and abs(row["fall"]) <= QUIET)
    check(f"{label}: recovery {group.recovery_text(row['recovery'])} us", row["recovery"] == 0.0)


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(tempfile.mkdtemp(prefix="lc2_group_check_"))

    # WIRE PER UM
    wire_checks()

    # DISTURBANCE AND RECOVERY
    held = {}
    with stand_ins(folder / "stand_in", held) as paths:
        with ThreadPoolExecutor(max_workers=group.JOBS_MAX) as pool:
            results = list(pool.map(lambda case: ran(f"{case[1]} on the {case[0]} route", measured, case,
                                                      folder), CASES))
    for case, result in zip(CASES, results):
        if result is None:
            continue
        if case[0] == "shielded":
            shielded_checks(case, result)
        else:
            ran(f"checks of {case[1]} on the switching route", switching_checks, case, result, held, paths)
    switching = [result for case, result in zip(CASES, results) if case[0] == "switching"]
    if all(switching):
        ratio = switching[0]["row"]["fall"] / switching[1]["row"]["fall"]
        expected = hand_disturbance(8)["step"] / hand_disturbance(16)["step"]
        check(f"doubling the group shrinks the step by {ratio:.3f}, against {expected:.3f} calculated",
              near(ratio, expected, STEP_TOLERANCE))

    return tally.summary()


if __name__ == "__main__":
    sys.exit(main())
