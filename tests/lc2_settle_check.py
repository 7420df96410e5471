#!/usr/bin/env python3
import os
import subprocess
import sys
import tempfile
import time
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import lc2_settle as settle  # noqa: E402
import ovbench  # noqa: E402
from ovbench import BenchError, Point, number  # noqa: E402
from tally import check, ran  # noqa: E402
import tally  # noqa: E402

ORIGINAL = ROOT / "tests" / "cases" / "lc2_original" / "ovs_lc2_1.spice"
MENDED = ROOT / "cells" / "ovs_lc2_1" / "ovs_lc2_1.spice"
POINT = Point("tt", 25, 3.6, 1.2)
WAIT = 1e-5
LIMIT = 1e-9                # settled current (A)
CURRENT_TOLERANCE = 0.05    # agreed within 0.01% when written, and a factor of 2 is 50% off
LEVEL_TOLERANCE = 0.010     # V


# HAND CALCULATION
# A stranded n2 opens XMU1 and D1 low arms XMA1 against XMN1, and n2 near its chain's
# trip point also drives current through XMN21 and XMP21. Every other path has an off device.
def fight_deck(n2):
    return "\n".join([
        "* ovs_lc2_1 fighting pair with n2 held at its stranded level",
        ovbench.header(POINT),
        "VDDH vddh 0 {vh}",
        "VA a 0 {vl}",
        f"VN2 n2 0 {number(n2)}",
        "XMU1 u1 n2 vddh vddh sg13_hv_pmos w=1.0u l=0.45u ng=1",
        "XMA1 n1 0 u1 vddh sg13_hv_pmos w=1.0u l=0.45u ng=1",
        "XMN1 n1 a 0 0 sg13_hv_nmos w=2.0u l=0.45u ng=1",
        "XMN21 c21 n2 0 0 sg13_hv_nmos w=0.3u l=1.0u ng=1",
        "XMP21 c21 n2 vddh vddh sg13_hv_pmos w=0.3u l=1.0u ng=1",
        ".control",
        "op",
        "let current = -i(VDDH)",
        "let n1 = v(n1)",
        ovbench.echo(["current", "n1"]),
        ".endc", ".end", ""])


def stranded(folder):
    """The bench's low pulse of 0.25 ns on the original circuit, read with n1 and n2."""
    case = settle.Case("pulse", True, 0.25e-9)
    with mock.patch.dict(os.environ, {"SIGNOFF_NETLIST": str(ORIGINAL)}):
        return settle.run_case(POINT, case, WAIT, folder / "pulse", study=True)


def fight(n2, folder):
    output = ovbench.run(fight_deck(n2), folder / "fight", "fight")
    return ovbench.figures(output, ["current", "n1"], "fight")


def hand(folder):
    result = ran("stranding pulse", stranded, folder)
    if result is None:
        return
    n2 = result["n2_start"]
    check(f"n2 stranded in mid-rail, {result['n2_start']:.4g} to {result['n2_end']:.4g} V",
          0.1 * POINT.vddh < n2 < 0.9 * POINT.vddh and 0.1 * POINT.vddh < result["n2_end"] < 0.9 * POINT.vddh)
    expected = ran("fighting pair", fight, n2, folder)
    if expected is None:
        return
    share = result["current"] / expected["current"] - 1
    check(f"settled current {result['current'] * 1e6:.4g} uA against {expected['current'] * 1e6:.4g} uA of the"
          f" fighting pair at n2 {n2:.4g} V ({100 * share:+.4f}%)", abs(share) <= CURRENT_TOLERANCE)
    check(f"n1 {result['n1_start'] * 1e3:.2f} mV against {expected['n1'] * 1e3:.2f} mV of the fighting pair",
          abs(result["n1_start"] - expected["n1"]) <= LEVEL_TOLERANCE)


# BENCH ON BOTH CIRCUITS
def bench(path, folder):
    """Exit status, figures and run time of the bench command on one netlist of ovs_lc2_1."""
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_NETLIST"] = str(path)
    command = [sys.executable, str(ROOT / "benches" / "lc2_settle.py"), "--process", POINT.process,
               "--temp", f"{POINT.temp:g}", "--vddh", f"{POINT.vddh:g}", "--vddl", f"{POINT.vddl:g}",
               "--wait", f"{WAIT:g}", "--folder", str(folder)]
    started = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    seconds = time.monotonic() - started
    print(result.stderr, end="")
    if result.returncode != 0:
        raise BenchError(f"the bench ended with status {result.returncode}")
    values = ovbench.figures_as_printed(result.stdout, ["settled_current", "settled_output_error"])
    return values, seconds


def on_circuit(name, path, folder, fails):
    outcome = ran(f"bench on the {name} circuit", bench, path, folder)
    if outcome is None:
        return
    values, seconds = outcome
    current = values["settled_current"]
    if fails:
        check(f"{name} circuit: settled current {current:.4g} A is above {LIMIT:g} A ({seconds:.0f} s)",
              current > LIMIT)
    else:
        check(f"{name} circuit: settled current {current:.4g} A is under {LIMIT:g} A ({seconds:.0f} s)",
              current < LIMIT)
        check(f"{name} circuit: output error {values['settled_output_error']:.3g} is under 0.1",
              values["settled_output_error"] < 0.1)


def main():
    modes = ("hand", "original", "mended")
    if len(sys.argv) not in (2, 3) or sys.argv[1] not in modes:
        print(f"usage: lc2_settle_check.py {{{','.join(modes)}}} [FOLDER]", file=sys.stderr)
        return 2
    mode = sys.argv[1]
    folder = Path(sys.argv[2]) if len(sys.argv) > 2 else Path(tempfile.mkdtemp(prefix=f"lc2_settle_{mode}_"))
    if mode == "hand":
        hand(folder)
    else:
        on_circuit(mode, ORIGINAL if mode == "original" else MENDED, folder, fails=mode == "original")
    return tally.summary()


if __name__ == "__main__":
    sys.exit(main())
