# ----------------------------------------------------------------------
# __init__.py  --  Prance measurement package and its error
# ----------------------------------------------------------------------


class MeasureError(ValueError):
    """Raised when a figure cannot be measured from the data given."""
