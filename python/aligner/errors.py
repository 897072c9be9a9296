# ---------------------------------------------------------------------------
# errors.py  the one error the measurement code raises
# ---------------------------------------------------------------------------


class MeasurementError(RuntimeError):
    """A measurement that cannot give a figure: missing or garbled input, a failed run."""
