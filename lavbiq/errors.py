# ----------------------------------------------------------------------
# errors.py  Error raised by the measurements and the model
# ----------------------------------------------------------------------


class MeasurementError(ValueError):
    """The data cannot give the figure asked for."""
