# ------------------------------------------------------------------------------
# canstack/sizing/choice.py
# Best point of a sweep against the Pout and efficiency rows
# ------------------------------------------------------------------------------

import math

EFFICIENCY_PER_DB = 3.0   # efficiency points that weigh as much as 1 dB of Pout


class ChoiceError(ValueError):
    pass


def margin(result, pout_min, efficiency_min):
    """Smaller of the two margins, Pout in dB and efficiency in EFFICIENCY_PER_DB points."""
    pout = result["pout_dbm"] - pout_min
    efficiency = (result["efficiency_total_pct"] - efficiency_min) / EFFICIENCY_PER_DB
    return min(pout, efficiency)


def ranked(results, pout_min, efficiency_min):
    """Indices of RESULTS, best first.

    Results that meet the Pout row come first, by total efficiency. The others
    follow by their smaller margin. Ties keep the earlier result first.
    """
    if not results:
        raise ChoiceError("the sweep is empty")
    if not (math.isfinite(pout_min) and math.isfinite(efficiency_min)):
        raise ChoiceError(f"limits must be numbers, got {pout_min} dBm and {efficiency_min} %")
    for number, result in enumerate(results):
        for name in ("pout_dbm", "efficiency_total_pct"):
            value = result.get(name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ChoiceError(f"result {number} has no valid {name}: {value!r}")

    def key(index):
        result = results[index]
        if result["pout_dbm"] >= pout_min:
            return (0, -result["efficiency_total_pct"], index)
        return (1, -margin(result, pout_min, efficiency_min), index)

    return sorted(range(len(results)), key=key)


def best(results, pout_min, efficiency_min):
    """Index of the best result, the first of ranked()."""
    return ranked(results, pout_min, efficiency_min)[0]


def worst_corner(results):
    """Least Pout and least total efficiency over the corners' RESULTS, as one result."""
    if not results:
        raise ChoiceError("no corner to take the worst of")
    for result in results:
        for name in ("pout_dbm", "efficiency_total_pct"):
            value = result.get(name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ChoiceError(f"a corner has no valid {name}: {value!r}")
    return {"pout_dbm": min(r["pout_dbm"] for r in results),
            "efficiency_total_pct": min(r["efficiency_total_pct"] for r in results)}
