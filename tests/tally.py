import sys
from contextlib import contextmanager
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import lc2  # noqa: E402
from ovbench import BenchError  # noqa: E402

passed = 0
failed = 0


def check(name, good, detail=""):
    global passed, failed
    if good:
        passed += 1
        print(f"ok: {name}")
    else:
        failed += 1
        print(f"FAIL {name}" + (f": {detail}" if detail else ""))


def raises(name, action, fragment=""):
    """Checks that action fails with a BenchError whose message holds fragment, and returns the message."""
    try:
        result = action()
    except BenchError as error:
        check(name, fragment in str(error), f"message {str(error)!r} lacks {fragment!r}")
        return str(error)
    check(name, False, f"gave {result!r}")
    return ""


def ran(label, function, *args):
    """The result of one case, or None with a failed check if any of its runs failed."""
    try:
        return function(*args)
    except (BenchError, OSError, KeyError) as error:
        check(f"{label} ran", False, f"{type(error).__name__}: {error}")
        return None


@contextmanager
def converter_replaced(netlist):
    """lc2.converter replaced by a stand-in's netlist, so that the benches build their decks around it."""
    original = lc2.converter
    lc2.converter = netlist
    try:
        yield
    finally:
        lc2.converter = original


def summary():
    """Prints the counts and gives the exit status: a test that checked nothing fails too."""
    print(f"{passed} passed, {failed} failed")
    return 1 if failed or not passed else 0
