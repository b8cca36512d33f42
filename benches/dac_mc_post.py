"""DAC unit errors from one Monte Carlo sample."""

import math
import os
import re
import sys
from pathlib import Path

UNITS = 7
LINE = re.compile(r"^unit_current_(\d+)\s*=\s*(\S+)\s*$")


def unit_currents(text, units=UNITS):
    currents = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        unit = int(match.group(1))
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"unit {unit}: unreadable current {match.group(2)!r}")
        if unit in currents:
            raise ValueError(f"unit {unit}: current printed twice")
        currents[unit] = value
    missing = [unit for unit in range(units) if unit not in currents]
    if missing:
        raise ValueError(f"no current for unit(s) {missing}")
    extra = sorted(set(currents) - set(range(units)))
    if extra:
        raise ValueError(f"unexpected unit(s) {extra}")
    values = [currents[unit] for unit in range(units)]
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise ValueError(f"unit currents must be positive and finite, got {values}")
    return values


def unit_errors(currents):
    """Each unit against the mean of all, scaled by sqrt(n/(n-1)) to estimate the unit sigma."""
    count = len(currents)
    mean = sum(currents) / count
    scale = math.sqrt(count / (count - 1))
    return [100.0 * (current / mean - 1.0) * scale for current in currents]


def figures(text, seed):
    errors = unit_errors(unit_currents(text))
    return {
        "unit_error_pct": errors[seed % len(errors)],
        "max_unit_error_pct": max(abs(error) for error in errors),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    seed = os.environ.get("SIGNOFF_SEED")
    if not folder or seed is None:
        print("dac_mc_post: SIGNOFF_DIR and SIGNOFF_SEED must be set", file=sys.stderr)
        return 1
    log = Path(folder) / "run.log"
    if not log.is_file():
        print(f"dac_mc_post: {log} missing", file=sys.stderr)
        return 1
    try:
        result = figures(log.read_text(), int(seed))
    except ValueError as error:
        print(f"dac_mc_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
