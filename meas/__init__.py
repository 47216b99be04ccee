"""Figure extraction from the pirqtank ngspice testbenches."""


class MeasurementError(ValueError):
    """A data file or signal that cannot give a trustworthy figure."""
