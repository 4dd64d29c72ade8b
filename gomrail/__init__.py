class MeasureError(Exception):
    """A figure that cannot be measured, with the reason as its message."""
