# ----------------------------------------------------------------------------
# __init__.py  measurement code for the nookcoil LNA benches
# ----------------------------------------------------------------------------

from nookcoil.errors import MeasurementError, RawFileError

__all__ = ["MeasurementError", "RawFileError"]
