class MeasurementError(Exception):
    """A figure that can't be made from the data given."""
