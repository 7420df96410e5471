import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech/ngspice/models"
OSDI = PDK / "libs.tech/ngspice/osdi"
LEVELUP = PDK / "libs.ref/sg13g2_io/spice/sg13g2_io.spi"

PROCESSES = ("tt", "ss", "ff", "sf", "fs")

FIGURE = re.compile(r"^fig (\w+) = (\S+)\s*$")
FAILURE = re.compile(r"^\s*(error|fatal)|timestep too small|simulation\(s\) aborted|"
                     r"could not find|no such|singular matrix|warning: .*not found", re.IGNORECASE)
STOPPED = re.compile(r"timestep too small|simulation\(s\) aborted", re.IGNORECASE)


class BenchError(Exception):
    pass


class Stopped(BenchError):
    """Every transient of a run stopped on a time step too small."""


# CORNERS
class Point:
    """A process, temperature and pair of supplies."""

    def __init__(self, process, temp, vddh, vddl):
        if process not in PROCESSES:
            raise BenchError(f"unknown process {process!r}")
        self.process = process
        self.temp = float(temp)
        self.vddh = float(vddh)
        self.vddl = float(vddl)

    def __str__(self):
        return f"{self.process} {self.temp:g} C VDDH {self.vddh:g} V VDDL {self.vddl:g} V"

    @classmethod
    def from_signoff(cls):
        """The point that signoff sets for a command bench, or None outside signoff."""
        if "SIGNOFF_HEADER" not in os.environ:
            return None
        try:
            return cls(os.environ["SIGNOFF_PROCESS"], os.environ["SIGNOFF_TEMP"],
                       os.environ["SIGNOFF_VDD"], os.environ["SIGNOFF_VDDL"])
        except KeyError as missing:
            raise BenchError(f"signoff set no {missing.args[0]}") from None

    @classmethod
    def from_arguments(cls, parser, args):
        """The point that signoff sets, or else the one given by --process, --temp, --vddh and --vddl."""
        point = cls.from_signoff()
        if point is not None:
            return point
        if None in (args.process, args.temp, args.vddh, args.vddl):
            parser.error("outside signoff, give --process, --temp, --vddh and --vddl")
        return cls(args.process, args.temp, args.vddh, args.vddl)


def header(point):
    """Models, temperature and supplies for one deck.

    Under signoff the header it wrote is included, so the models are the corner's own,
    and the supplies that a search moves are set after it as vh and vl.
    """
    lines = []
    if "SIGNOFF_HEADER" in os.environ:
        lines.append(f".include {os.environ['SIGNOFF_HEADER']}")
    else:
        lines += [f".lib {MODELS}/cornerMOSlv.lib mos_{point.process}",
                  f".lib {MODELS}/cornerMOShv.lib mos_{point.process}",
                  f".temp {point.temp:g}"]
    lines += [f".param vh = {point.vddh:g}", f".param vl = {point.vddl:g}"]
    return "\n".join(lines)


# NETLISTS
def cell_netlist(cell):
    """The netlist that a deck includes for one of our cells.

    signoff gives the netlist of the bench's own cell (extracted once a layout exists),
    and every other cell is taken from its schematic.
    """
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        subckt = re.compile(rf"^\s*\.subckt\s+{re.escape(cell)}\s", re.IGNORECASE | re.MULTILINE)
        if subckt.search(Path(given).read_text()):
            return Path(given)
    return ROOT / "cells" / cell / f"{cell}.spice"


def includes(*cells, levelup=False):
    lines = [f".include {cell_netlist(cell)}" for cell in cells]
    if levelup:
        lines.append(f".include {LEVELUP}")
    return "\n".join(lines)


# RUNS
def spiceinit():
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"] +
                     [f"osdi {OSDI / name}" for name in
                      ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]) + "\n"


def run(deck, folder, name):
    """Runs one deck in its own folder and returns ngspice's output.

    Every error that ngspice reports fails the run, so that a figure is never read from
    a run that stopped or did not converge.
    """
    if not os.environ.get("PDK_ROOT"):
        raise BenchError(f"{name}: PDK_ROOT is not set")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    path = folder / f"{name}.sp"
    path.write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env,
                                capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{name}: ngspice did not start: {error}") from None
    output = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(output)
    check_output(output, name)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice ended with status {result.returncode}")
    return output


def check_output(output, name):
    for line in output.splitlines():
        if FAILURE.search(line):
            raise BenchError(f"{name}: {line.strip()}")


def retried(make_deck, folder, name, option_sets):
    """Output of the first run that does not stop short, over a fixed list of option sets.

    make_deck(options, attempt) gives the deck of each attempt. A run that stops on a time
    step too small is run again with the next set, because PSP at low currents converges
    under some sets and not others. Any other error, or a stop under every set, fails.
    """
    stops = []
    for attempt, options in enumerate(option_sets):
        try:
            return run(make_deck(options, attempt), folder, f"{name}_{attempt}"), attempt
        except BenchError as error:
            if not stopped(error):
                raise
            stops.append(f"{options}: {error}")
    raise Stopped(f"{name}: every transient stopped: " + "; ".join(stops))


def stopped(error):
    """Whether a run failed by stopping short, which other integration options may mend."""
    return bool(STOPPED.search(str(error)))


def figures(output, names, name="run"):
    """The figures printed as 'fig NAME = VALUE', each exactly once and finite."""
    pairs = []
    for line in output.splitlines():
        if not line.startswith("fig "):
            continue
        match = FIGURE.match(line)
        if not match:
            raise BenchError(f"{name}: unreadable figure line {line!r}")
        pairs.append(match.groups())
    return checked(pairs, names, f"{name}: ")


PRINTED = re.compile(r"^(\w+) = (\S+)\s*$")


def figures_as_printed(output, names):
    """Figures that a signoff deck printed as 'NAME = VALUE', each exactly once and finite."""
    pairs = []
    for line in output.splitlines():
        match = PRINTED.match(line.strip())
        if match and match.group(1) in names:
            pairs.append(match.groups())
    return checked(pairs, names)


def checked(pairs, names, label=""):
    found = {}
    for key, text in pairs:
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"{label}{key} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"{label}{key} is {text}")
        if key in found:
            raise BenchError(f"{label}{key} printed twice")
        found[key] = value
    missing = [key for key in names if key not in found]
    if missing:
        raise BenchError(f"{label}no value for {', '.join(missing)}")
    return found


def wrdata(text, names=None, label="waveform"):
    """Columns of a file that wrdata wrote with wr_vecnames and wr_singlescale.

    The header must be time and the names (any one vector where names is None). A short
    or non-numeric line, a value that is not finite or a time that runs backwards is an
    error, because each would give a figure from part of a run.
    """
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"{label}: no data")
    header = [word.lower() for word in lines[0]]
    expected = header if names is None and len(header) == 2 else ["time"] + [name.lower() for name in names or []]
    if header != expected or header[0] != "time":
        raise BenchError(f"{label}: columns {lines[0]} are not {expected}")
    columns = {key: [] for key in expected}
    for line_number, words in enumerate(lines[1:], start=2):
        if len(words) != len(expected):
            raise BenchError(f"{label}: line {line_number} has {len(words)} values, not {len(expected)}")
        for key, word in zip(expected, words):
            try:
                value = float(word)
            except ValueError:
                raise BenchError(f"{label}: line {line_number}: {word!r} is not a number") from None
            if not math.isfinite(value):
                raise BenchError(f"{label}: line {line_number}: {key} is {word}")
            columns[key].append(value)
        moments = columns["time"]
        if len(moments) > 1 and moments[-1] < moments[-2]:
            raise BenchError(f"{label}: time runs backwards at line {line_number}")
    if len(columns["time"]) < 2:
        raise BenchError(f"{label}: fewer than two time points")
    return columns


def echo(names):
    """Control lines that print each vector as a figure line."""
    return "\n".join(f'echo "fig {key} = $&{key}"' for key in names)


def number(value):
    return f"{value:.6g}"
