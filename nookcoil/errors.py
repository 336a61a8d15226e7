# ----------------------------------------------------------------------------
# errors.py  exceptions raised by the measurement code
# ----------------------------------------------------------------------------


class MeasurementError(Exception):
    """A figure cannot be computed from the data given."""


class RawFileError(MeasurementError):
    """A raw file is missing, garbled or lacks a vector."""
