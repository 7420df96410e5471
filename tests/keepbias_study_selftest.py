#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import keepbias_study as study  # noqa: E402
import ovbench  # noqa: E402
from tally import check, raises  # noqa: E402
import tally  # noqa: E402

CASES = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "tests" / "cases" / "benches" / "keepbias_study"


def result(case):
    output = (CASES / f"{case}.out").read_text()
    return study.chain_result(ovbench.figures(output, study.figure_names(), case))


def row(chain, temp, ratio):
    return {"chain": chain, "process": "tt", "temp": temp, "ratio": ratio}


# GOOD RUN
good = result("good")
check("good run reads every VDDH", sorted(good["keeper_current"]) == [3.0, 3.3, 3.6], good)
check("good run ratio is 3.6 V over 3.0 V", abs(good["ratio"] - 1.448e-10 / 9.851e-11) < 1e-9, good["ratio"])
check("good run passes", good["passes"] is True)
check("chain current at 3.3 V", good["chain_current"][3.3] == 2.007e-12, good["chain_current"])

# RATIO LIMIT
check("ratio 2.99 passes", result("inside_limit")["passes"] is True)
check("ratio 3.01 fails", result("past_limit")["passes"] is False)
falling = result("falling_past_limit")
check("a keeper that falls 3.01 times fails", falling["passes"] is False, falling["ratio"])

# WORST RATIO, BOTH ORDERS
rising, fallen, mild = row("a", -40, 2.5), row("b", 125, 1 / 2.8), row("c", 25, 1.4)
for order in ([rising, fallen, mild], [mild, fallen, rising]):
    picked = study.worst_ratio(order)
    check(f"worst ratio is the falling 2.8 in order {[item['chain'] for item in order]}", picked is fallen, picked)
raises("no rows to judge", lambda: study.worst_ratio([]))

# MATCH WITHIN A FACTOR OF 2
check("plain chain 1.99 times ours matches", study.matched(1e-10, 1.99e-10))
check("plain chain 2.01 times ours does not match", not study.matched(1e-10, 2.01e-10))
check("ours 2.01 times the plain chain does not match", not study.matched(2.01e-10, 1e-10))
check("ours 1.99 times the plain chain matches", study.matched(1.99e-10, 1e-10))

# BROKEN OUTPUT
raises("a missing chain figure fails", lambda: result("missing"))
raises("a nan keeper figure fails", lambda: result("nan"))
raises("a garbled drop figure fails", lambda: result("garbled"))
raises("an empty output fails", lambda: result("empty"))
raises("a keeper current out of the held node fails", lambda: result("negative_keeper"))

# BIAS COST
def biased(chain, process, temp, currents):
    return {"chain": chain, "process": process, "temp": temp, "chain_current": dict(zip((3.0, 3.3, 3.6), currents))}


limit = study.BIAS_CURRENT_MAX
check("bias cost just under 100 nA met", study.bias_cost([biased("ovs_keepbias", "tt", 25.0, (1, limit * 0.999, 1))])["passes"])
check("bias cost just over 100 nA missed",
      not study.bias_cost([biased("ovs_keepbias", "tt", 25.0, (1, limit * 1.001, 1))])["passes"])
plain = biased("plain5", "tt", 25.0, (1, 1e-12, 1))
check("bias cost is taken from ovs_keepbias, not a plain chain",
      study.bias_cost([plain, biased("ovs_keepbias", "tt", 25.0, (1, 2e-12, 1))])["current"] == 2e-12)
raises("bias cost without a tt, 25 C row fails", lambda: study.bias_cost([biased("ovs_keepbias", "ss", 25.0, (1, 1, 1))]),
       "0 rows")
raises("bias cost with two tt, 25 C rows fails",
       lambda: study.bias_cost([biased("ovs_keepbias", "tt", 25.0, (1, 1, 1))] * 2), "2 rows")

# GREATEST CHAIN CURRENT, BOTH ORDERS
cold = biased("ovs_keepbias", "ss", -40.0, (1e-15, 2e-15, 3e-15))
hot = biased("ovs_keepbias", "ff", 125.0, (4e-10, 3e-10, 2e-10))
larger_plain = biased("plain3", "ff", 125.0, (1e-6, 1e-6, 1e-6))
for order in ([cold, hot, larger_plain], [larger_plain, hot, cold]):
    greatest = study.greatest_chain(order)
    check(f"greatest chain current of ovs_keepbias in order {[row['process'] for row in order]}",
          greatest == {"current": 4e-10, "process": "ff", "temp": 125.0, "vddh": 3.0}, greatest)
raises("greatest chain current with no ovs_keepbias rows fails", lambda: study.greatest_chain([larger_plain]),
       "no ovs_keepbias")

# TABLE
good_row = dict(good, chain="ovs_keepbias", process="tt", temp=25.0)
line = study.table([good_row]).splitlines()[2]
check("table gives the chain current at every VDDH", "| 1.9 | 2.007 | 2.1 |" in line, line)

# KEEPER SIZES
sizes = study.keeper_sizes((CASES / "converter.spice").read_text())
check("keeper and enable sizes from the schematic",
      sizes == ("w=1.0u l=0.45u ng=1", "w=1.5u l=0.5u ng=1"), sizes)
raises("a schematic without the enable fails",
       lambda: study.keeper_sizes((CASES / "converter_no_enable.spice").read_text()))
raises("a schematic with the keeper twice fails",
       lambda: study.keeper_sizes((CASES / "converter_twice.spice").read_text()))

# DECK
deck = study.chain_deck("plain5", ovbench.Point("tt", 25, 3.3, 1.2))
check("plain chain deck holds five nMOS diodes", deck.count("sg13_hv_nmos") == 5)
check("plain chain deck ends its last diode on VSS", "XMN4 m3 m3 VSS VSS" in deck)
raises("an unknown chain fails", lambda: study.chain_deck("plain9", ovbench.Point("tt", 25, 3.3, 1.2)))

sys.exit(tally.summary())
