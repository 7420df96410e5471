#!/usr/bin/env python3
import re
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ovbench  # noqa: E402
from ovbench import BenchError, Point  # noqa: E402
from tally import check  # noqa: E402
import tally  # noqa: E402

POINT = Point("tt", 25, 3.3, 1.2)
TOLERANCE = 0.10        # relative; the two estimates share models and temperature
BENCH = ROOT / "benches" / "keepbias.sp"
CONVERTER = ROOT / "cells" / "ovs_lc2_1" / "ovs_lc2_1.spice"
BENCH_KEEPER = re.compile(r"^(XMK k vkeep vddh vddh sg13_hv_pmos w=)(\S+?)u(\s.*)$", re.MULTILINE)


# SIGNOFF DECK
def bench_deck(text):
    """keepbias.sp below its title line, with the kit's models and the cell's schematic."""
    title, _, body = text.partition("\n")
    if not title.startswith("*"):
        raise BenchError("keepbias.sp has no title line")
    return "\n".join([title, ovbench.header(POINT), f".param vdd = {POINT.vddh:g}",
                      ovbench.includes("ovs_keepbias"), body])


def run_bench(text, folder):
    output = ovbench.run(bench_deck(text), folder, "keepbias")
    return ovbench.figures_as_printed(output, ("vkeep_drop", "keeper_current"))


def scaled_keeper(text, factor):
    match = BENCH_KEEPER.search(text)
    if not match or len(BENCH_KEEPER.findall(text)) != 1:
        raise BenchError("keepbias.sp does not hold exactly one keeper line to scale")
    width = float(match.group(2))
    return BENCH_KEEPER.sub(lambda found: f"{found.group(1)}{factor * width:g}u{found.group(3)}", text)


# LONE KEEPER
# Taken from the converter's own schematic rather than from keepbias.sp, with the gate
# on a source at the VKEEP that the bench printed.
def keeper_lines():
    lines = {}
    for line in CONVERTER.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] in ("XMK1", "XME1"):
            lines[fields[0]] = " ".join(fields[5:])
    if set(lines) != {"XMK1", "XME1"}:
        raise BenchError("no keeper MK1 and enable ME1 in ovs_lc2_1")
    return lines


def lone_keeper(vkeep, folder):
    sizes = keeper_lines()
    deck = "\n".join([
        "* lone keeper of ovs_lc2_1 with its gate on a source",
        ovbench.header(POINT),
        "VDDH vddh 0 {vh}",
        f"VG g 0 {vkeep:.9g}",
        "VN n 0 {vh/2}",
        f"XMK k g vddh vddh {sizes['XMK1']}",
        f"XME n 0 k vddh {sizes['XME1']}",
        ".control",
        "op",
        "let lone = i(VN)",
        ovbench.echo(["lone"]),
        ".endc",
        ".end", ""])
    return ovbench.figures(ovbench.run(deck, folder, "lone"), ("lone",), "lone")["lone"]


def agree(bench, lone):
    if bench <= 0 or lone <= 0:
        raise BenchError(f"keeper currents {bench:.3g} A and {lone:.3g} A")
    return abs(bench / lone - 1) <= TOLERANCE


def compare(text, folder):
    figures = run_bench(text, folder)
    lone = lone_keeper(POINT.vddh - figures["vkeep_drop"], folder)
    return figures["keeper_current"], lone


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(tempfile.mkdtemp(prefix="keeper_check_"))
    text = BENCH.read_text()
    try:
        bench, lone = compare(text, folder / "drawn")
        check(f"keepbias.sp keeper current {bench:.4g} A agrees with the lone keeper {lone:.4g} A",
              agree(bench, lone), f"ratio {bench / lone:.4g}")

        # The enable stays as drawn, so a doubled keeper raises the current by less than 2.
        for factor, label in ((2, "doubled"), (0.5, "halved")):
            scaled, lone_scaled = compare(scaled_keeper(text, factor), folder / label)
            check(f"a {label} keeper in a copy of keepbias.sp ({scaled:.4g} A against {lone_scaled:.4g} A) "
                  "fails the comparison", not agree(scaled, lone_scaled), f"ratio {scaled / lone_scaled:.4g}")
    except (BenchError, OSError) as error:
        check("keeper current comparison ran", False, str(error))
    return tally.summary()


if __name__ == "__main__":
    sys.exit(main())
