#!/usr/bin/env python3
"""Keeper current ratio over VDDH from the keeper-bias bench's run log."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ovbench import BenchError, figures_as_printed  # noqa: E402

NAMES = ("keeper_current_3v0", "keeper_current_3v6")


def keeper_vddh_ratio(values):
    """Keeper current at VDDH 3.6 V over that at 3.0 V, or the inverse if it falls."""
    low, high = (values[name] for name in NAMES)
    if low <= 0 or high <= 0:
        raise BenchError(f"keeper current {low:.3g} A at 3.0 V and {high:.3g} A at 3.6 V")
    return max(high / low, low / high)


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        if not log.is_file():
            raise BenchError(f"no run log {log}")
        ratio = keeper_vddh_ratio(figures_as_printed(log.read_text(), NAMES))
    except BenchError as error:
        print(f"keepbias: {error}", file=sys.stderr)
        return 1
    print(f"keeper_vddh_ratio = {ratio:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
