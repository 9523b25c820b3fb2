"""The error that every measurement raises when it cannot give its figure."""


class MeasurementError(ValueError):
    """A simulator output or input that cannot give the figure asked for."""
