#!/usr/bin/env python3
"""Keeper current of ovs_lc2_1 over VDDH and temperature, from ovs_keepbias and from plain diode chains."""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ovbench  # noqa: E402
from ovbench import BenchError, Point, number  # noqa: E402

VDDH_POINTS = (3.0, 3.3, 3.6)
TEMPS = (-40.0, 25.0, 125.0)
PROCESSES = ("tt", "ss", "ff", "fs", "sf")
RATIO_MAX = 3.0         # keeper current at VDDH 3.6 V over that at 3.0 V, either way
MATCH_FACTOR = 2.0      # plain chain keeper current against ours at tt, 25 C, 3.3 V
BIAS_CURRENT_MAX = 100e-9  # VDDH current of the bias cells of one group at tt, 25 C, 3.3 V (A)
JOBS_MAX = 2

# PLAIN CHAINS
# The top diode is the one drawn in ovs_keepbias. Three hv nMOS diodes cannot carry
# the keeper current of ovs_keepbias at any practical size (they sit above threshold),
# so a five-diode chain is kept as the matched comparison.
PLAIN_CHAINS = {
    "plain3": (3, "w=0.15u l=100u"),
    "plain5": (5, "w=0.3u l=30u"),
}
CHAINS = ("ovs_keepbias", *PLAIN_CHAINS)


def plain_chain(name):
    count, size = PLAIN_CHAINS[name]
    lines = [f".subckt {name} VKEEP VDDH VSS",
             "XMD VKEEP VKEEP VDDH VDDH sg13_hv_pmos w=0.3u l=4.0u ng=1"]
    top = "VKEEP"
    for index in range(count):
        bottom = "VSS" if index == count - 1 else f"m{index}"
        lines.append(f"XMN{index} {top} {top} {bottom} VSS sg13_hv_nmos {size} ng=1")
        top = bottom
    lines.append(".ends")
    return "\n".join(lines)


# KEEPER OF OVS_LC2_1
DEVICE = re.compile(r"^(X\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_hv_pmos)\s+(.*\S)\s*$")


def keeper_sizes(text):
    """Sizes of MK1 and its enable ME1, as drawn in the converter's schematic."""
    sizes = {}
    for line in text.splitlines():
        match = DEVICE.match(line.strip())
        if match and match.group(1) in ("XMK1", "XME1"):
            if match.group(1) in sizes:
                raise BenchError(f"{match.group(1)} is drawn twice")
            sizes[match.group(1)] = match.group(7)
    missing = [name for name in ("XMK1", "XME1") if name not in sizes]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the converter schematic")
    return sizes["XMK1"], sizes["XME1"]


def keeper_fixture():
    keeper, enable = keeper_sizes(ovbench.cell_netlist("ovs_lc2_1").read_text())
    return "\n".join(["VN n 0 {vh/2}",
                      f"XMK k vkeep vddh vddh sg13_hv_pmos {keeper}",
                      f"XME n 0 k vddh sg13_hv_pmos {enable}"])


# DECK
def tag(vddh):
    return f"{vddh:.1f}".replace(".", "v")


def figure_names(points=VDDH_POINTS):
    return [f"{kind}_{tag(vddh)}" for vddh in points for kind in ("keeper", "chain", "drop")]


def chain_deck(chain, point, points=VDDH_POINTS):
    """Operating points at each VDDH, with the keeper node held at half of VDDH."""
    if chain == "ovs_keepbias":
        netlist = ovbench.includes("ovs_keepbias")
    elif chain in PLAIN_CHAINS:
        netlist = plain_chain(chain)
    else:
        raise BenchError(f"unknown chain {chain!r}")
    control = []
    for vddh in points:
        suffix = tag(vddh)
        control += [f"alter VDDH dc={number(vddh)}",
                    f"alter VN dc={number(vddh / 2)}",
                    "op",
                    f"let keeper_{suffix} = i(VN)",
                    f"let chain_{suffix} = -i(VDDH) - keeper_{suffix}",
                    f"let drop_{suffix} = v(vddh) - v(vkeep)",
                    ovbench.echo([f"{kind}_{suffix}" for kind in ("keeper", "chain", "drop")])]
    return "\n".join([
        f"* keeper current of ovs_lc2_1 from {chain}",
        ovbench.header(point),
        netlist,
        "VDDH vddh 0 {vh}",
        f"XKB vkeep vddh 0 {chain}",
        keeper_fixture(),
        ".control",
        *control,
        ".endc",
        ".end", ""])


# POST-PROCESSING
def chain_result(values, points=VDDH_POINTS):
    """Keeper and chain currents at each VDDH and the keeper ratio from the lowest VDDH to the highest.

    Both currents must flow from VDDH. A keeper that draws from the held node is a broken
    bias, not a small current.
    """
    result = {"keeper_current": {}, "chain_current": {}, "drop": {}}
    for vddh in points:
        for kind in result:
            key = f"{kind.split('_')[0]}_{tag(vddh)}"
            if key not in values:
                raise BenchError(f"no value for {key}")
            result[kind][vddh] = values[key]
        for kind in ("keeper_current", "chain_current"):
            if result[kind][vddh] <= 0:
                raise BenchError(f"{kind.replace('_', ' ')} is {result[kind][vddh]:.3g} A at VDDH {vddh:g} V")
    low, high = min(points), max(points)
    result["ratio"] = result["keeper_current"][high] / result["keeper_current"][low]
    result["passes"] = max(result["ratio"], 1 / result["ratio"]) <= RATIO_MAX
    return result


def worst_ratio(rows):
    """The row whose keeper ratio is furthest from 1, in either direction."""
    if not rows:
        raise BenchError("no rows to judge")
    return max(rows, key=lambda row: max(row["ratio"], 1 / row["ratio"]))


def bias_cost(rows, limit=BIAS_CURRENT_MAX):
    """Chain current of ovs_keepbias at tt, 25 C, 3.3 V against its limit.

    One ovs_keepbias serves a group, so its chain current is the group's whole bias cost.
    """
    typical = [row for row in rows if row["chain"] == "ovs_keepbias" and row["process"] == "tt"
               and row["temp"] == 25.0]
    if len(typical) != 1:
        raise BenchError(f"{len(typical)} rows of ovs_keepbias at tt, 25 C, not one")
    current = typical[0]["chain_current"][3.3]
    return {"current": current, "passes": current <= limit}


def greatest_chain(rows):
    """Greatest chain current of ovs_keepbias over every row and VDDH, and where."""
    found = [(row["chain_current"][vddh], row, vddh) for row in rows if row["chain"] == "ovs_keepbias"
             for vddh in row["chain_current"]]
    if not found:
        raise BenchError("no ovs_keepbias rows")
    current, row, vddh = max(found, key=lambda entry: entry[0])
    return {"current": current, "process": row["process"], "temp": row["temp"], "vddh": vddh}


def matched(ours, plain, factor=MATCH_FACTOR):
    """Whether a plain chain's keeper current is within the factor of ours."""
    if ours <= 0 or plain <= 0:
        raise BenchError(f"keeper currents {ours:.3g} A and {plain:.3g} A")
    return max(ours / plain, plain / ours) <= factor


# RUNS
def measure(chain, process, temp, folder):
    point = Point(process, temp, VDDH_POINTS[1], 1.2)
    name = f"{chain}_{process}_{temp:g}"
    output = ovbench.run(chain_deck(chain, point), Path(folder) / name, name)
    row = chain_result(ovbench.figures(output, figure_names(), name))
    row.update(chain=chain, process=process, temp=temp)
    return row


def sweep(folder, chains=CHAINS, processes=PROCESSES, temps=TEMPS, jobs=JOBS_MAX):
    if not 1 <= jobs <= JOBS_MAX:
        raise BenchError(f"at most {JOBS_MAX} ngspice runs at once")
    cases = [(chain, process, temp) for chain in chains for process in processes for temp in temps]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(lambda case: measure(*case, folder), cases))


def table(rows):
    lines = ["| chain | process | temp (C) | keeper 3.0 V (pA) | keeper 3.3 V (pA) | keeper 3.6 V (pA) "
             "| chain 3.0 V (pA) | chain 3.3 V (pA) | chain 3.6 V (pA) | VKEEP drop 3.3 V (mV) "
             "| ratio 3.6/3.0 | at most 3 |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        keeper, chain = row["keeper_current"], row["chain_current"]
        lines.append(f"| {row['chain']} | {row['process']} | {row['temp']:g} | {keeper[3.0] * 1e12:.4g} "
                     f"| {keeper[3.3] * 1e12:.4g} | {keeper[3.6] * 1e12:.4g} "
                     f"| {chain[3.0] * 1e12:.4g} | {chain[3.3] * 1e12:.4g} | {chain[3.6] * 1e12:.4g} "
                     f"| {row['drop'][3.3] * 1e3:.1f} | {row['ratio']:.3g} | {'yes' if row['passes'] else 'no'} |")
    return "\n".join(lines)


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--chain", choices=CHAINS, action="append")
    parser.add_argument("--process", choices=PROCESSES, action="append")
    parser.add_argument("--temp", type=float, action="append")
    parser.add_argument("--jobs", type=int, default=JOBS_MAX)
    parser.add_argument("--folder", default="/tmp/study/group/chain")
    args = parser.parse_args(argv)
    try:
        rows = sweep(args.folder, tuple(args.chain or CHAINS), tuple(args.process or PROCESSES),
                     tuple(args.temp or TEMPS), args.jobs)
    except BenchError as error:
        print(f"keepbias_study: {error}", file=sys.stderr)
        return 1
    print(table(rows))
    for chain in args.chain or CHAINS:
        worst = worst_ratio([row for row in rows if row["chain"] == chain])
        print(f"worst ratio of {chain}: {worst['ratio']:.3g} at {worst['process']} {worst['temp']:g} C")

    # bias cost of one group
    if any(row["chain"] == "ovs_keepbias" for row in rows):
        greatest = greatest_chain(rows)
        print(f"greatest chain current of ovs_keepbias: {greatest['current'] * 1e12:.4g} pA at "
              f"{greatest['process']} {greatest['temp']:g} C VDDH {greatest['vddh']:g} V")
        try:
            cost = bias_cost(rows)
        except BenchError as error:
            print(f"bias cost: {error}")
        else:
            print(f"bias cost at tt, 25 C, 3.3 V: {cost['current'] * 1e12:.4g} pA, limit "
                  f"{BIAS_CURRENT_MAX * 1e9:g} nA, {'met' if cost['passes'] else 'missed'}")

    # plain chains against ours at tt, 25 C, 3.3 V
    typical = {row["chain"]: row["keeper_current"][3.3] for row in rows
               if row["process"] == "tt" and row["temp"] == 25.0}
    if "ovs_keepbias" in typical:
        for chain in PLAIN_CHAINS:
            if chain in typical:
                ratio = typical[chain] / typical["ovs_keepbias"]
                print(f"{chain} keeper current is {ratio:.3g} times ours at tt, 25 C, 3.3 V "
                      f"({'within' if matched(typical['ovs_keepbias'], typical[chain]) else 'outside'} "
                      f"a factor of {MATCH_FACTOR:g})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
