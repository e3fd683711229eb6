# ----------------------------------------------------------------------
# __init__.py  waveform measurements of the CDR benches
# ----------------------------------------------------------------------
"""Lock, jitter, bit-error, offset and power measurements on ngspice waveforms."""


class MeasurementError(Exception):
    """A waveform that cannot give the figure asked for."""
