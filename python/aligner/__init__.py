# ---------------------------------------------------------------------------
# __init__.py  measurement code of incdelay-aligner
# ---------------------------------------------------------------------------

from .errors import MeasurementError

__all__ = ["MeasurementError"]
