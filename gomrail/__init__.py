class MeasureError(Exception):
    """A figure that cannot be measured, with the reason as its message."""


class ModelError(MeasureError):
    """A model parameter, fit or solve that cannot be had."""
