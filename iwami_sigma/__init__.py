# ------------------------------------------------------------------------------
# __init__.py    Measurements and bench runners of the modulator
# ------------------------------------------------------------------------------

PERIOD = 390.625e-9
RESET_RELEASE_CYCLE = 16
FIRST_COUNTED_CYCLE = 32
COUNTED_CYCLES = 256


class MeasurementError(Exception):
    """A waveform or report that can't give the figure asked for."""
