"""Opamp needs of the loop."""

import math

LOSS_LIMIT_DB = 0.5
SCATTER_MAX_DB = 2 * LOSS_LIMIT_DB


class NeedError(RuntimeError):
    pass


def _number(value, name):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or math.isnan(value):
        raise ValueError(f"{name} must be a number, got {value!r}")
    return float(value)


def amplitudes_around(amplitudes, peak_dbfs, top_dbfs, count=3):
    """count neighbouring amplitudes of the list centred on the peak, none above top_dbfs."""
    usable = [dbfs for dbfs in amplitudes if dbfs <= top_dbfs]
    if peak_dbfs not in usable:
        raise ValueError(f"peak at {peak_dbfs!r} dBFS is not one of the amplitudes up to {top_dbfs!r} dBFS")
    if not 1 <= count <= len(usable):
        raise ValueError(f"cannot take {count} amplitudes out of {len(usable)}")
    start = min(max(usable.index(peak_dbfs) - (count - 1) // 2, 0), len(usable) - count)
    return usable[start:start + count]


def loss_db(reference_db, values):
    """Peak SNDR lost against the reference; infinite when no run was stable."""
    reference = _number(reference_db, "reference SNDR")
    stable = [_number(value, "SNDR") for value in values if value is not None]
    if not stable:
        return math.inf
    return reference - max(stable)


def loss_text(loss):
    if math.isinf(loss):
        return "is unstable at every amplitude"
    return f"loses {loss:.2f} dB of peak SNDR"


def check_scatter(ideal_db, near_ideal_db, opamp):
    """Peak SNDR of a near-ideal opamp under that of ideal integrators, refused past SCATTER_MAX_DB either way."""
    difference = loss_db(ideal_db, [near_ideal_db])
    if not abs(difference) < SCATTER_MAX_DB:
        reading = "is unstable at every amplitude" if math.isinf(difference) else \
            f"peaks {difference:+.2f} dB off the ideal integrators"
        raise NeedError(f"with {opamp} the loop {reading}, more than the {SCATTER_MAX_DB:g} dB that the scatter "
                        "of one record explains, so the model and not the opamp would set the needs")
    return difference


def worst_column(losses):
    """Name of the column with the largest loss; the first one on a tie."""
    if not losses:
        raise ValueError("no column losses to compare")
    for name, loss in losses.items():
        _number(loss, f"loss of {name}")
    return max(losses, key=lambda name: losses[name])


def bisect_need(loss, low, high, steps, geometric=False, limit_db=LOSS_LIMIT_DB, describe="{:g}".format):
    """Lowest probed figure whose loss stays under limit_db, and every probe as (figure, loss).

    The loss must fall as the figure rises. The top of the bracket is run first and must pass, and the bottom is
    taken to fail and is never run.
    """
    low = _number(low, "bottom of the bracket")
    high = _number(high, "top of the bracket")
    limit_db = _number(limit_db, "loss limit")
    if not (math.isfinite(low) and math.isfinite(high) and low < high):
        raise ValueError(f"bracket must rise from a finite bottom to a finite top, got {low:g} to {high:g}")
    if geometric and low <= 0:
        raise ValueError(f"a geometric bracket must start above 0, got {low:g}")
    if not isinstance(steps, int) or isinstance(steps, bool) or steps < 0:
        raise ValueError(f"steps must be a whole number of at least 0, got {steps!r}")
    if not limit_db > 0:
        raise ValueError(f"loss limit must be above 0 dB, got {limit_db:g}")

    probes = []

    def passes(value):
        probes.append((value, _number(loss(value), f"loss at {value:g}")))
        return probes[-1][1] < limit_db

    # Prove the top, then halve the bracket
    if not passes(high):
        raise NeedError(f"the loop {loss_text(probes[-1][1])} even at {describe(high)}, where the search must "
                        f"start under {limit_db:g} dB")
    for _ in range(steps):
        middle = math.sqrt(low * high) if geometric else (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return high, probes
