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
