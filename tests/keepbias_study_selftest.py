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
