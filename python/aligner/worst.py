# ---------------------------------------------------------------------------
# worst.py  worst-case pick over corners or states
# ---------------------------------------------------------------------------

import math

from .errors import MeasurementError


def worst(values, sense):
    """The key and value that are worst: the largest for sense 'max' (a max limit), the smallest for 'min'."""
    if sense not in ("max", "min"):
        raise MeasurementError(f"unknown sense {sense!r}")
    items = list(values.items()) if isinstance(values, dict) else list(enumerate(values))
    if not items:
        raise MeasurementError("nothing to pick a worst case from")
    for key, value in items:
        if value is None or not math.isfinite(value):
            raise MeasurementError(f"value of {key} is not a number: {value}")
    pick = max if sense == "max" else min
    return pick(items, key=lambda item: item[1])


# ===========================================================================
# delay codes over the attenuation states
# ===========================================================================

def code_steps(delays_by_state, codes=17):
    """Range, steps and worst cases of each state's delay codes.

    delays_by_state maps a state to its delays in code order. Returns a table of each state's
    range, largest and smallest step with their codes, and the count of steps that do not rise,
    and the worst of each over the states with the state (and code) where it falls.
    """
    if not delays_by_state:
        raise MeasurementError("no state to judge the delay codes in")
    table = {}
    for state, delays in delays_by_state.items():
        delays = list(delays)
        if len(delays) != codes:
            raise MeasurementError(f"state {state} has {len(delays)} delays, not {codes}")
        for code, value in enumerate(delays):
            if value is None or not math.isfinite(value):
                raise MeasurementError(f"delay of state {state} at code {code} is not a number: {value}")
        steps = {code: delays[code] - delays[code - 1] for code in range(1, codes)}
        largest, smallest = worst(steps, "max"), worst(steps, "min")
        table[state] = {"range": delays[-1] - delays[0], "step_max": largest[1], "step_max_code": largest[0],
                        "step_min": smallest[1], "step_min_code": smallest[0],
                        "not_rising": [code for code, step in steps.items() if step <= 0], "steps": steps}
    range_state, _ = worst({state: row["range"] for state, row in table.items()}, "min")
    high_state, _ = worst({state: row["step_max"] for state, row in table.items()}, "max")
    low_state, _ = worst({state: row["step_min"] for state, row in table.items()}, "min")
    summary = {
        "range": (range_state, table[range_state]["range"]),
        "step_max": (high_state, table[high_state]["step_max_code"], table[high_state]["step_max"]),
        "step_min": (low_state, table[low_state]["step_min_code"], table[low_state]["step_min"]),
        "not_rising": [(state, code) for state, row in table.items() for code in row["not_rising"]],
    }
    return table, summary
