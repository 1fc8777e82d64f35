# ------------------------------------------------------------------------------
# __init__.py    Measurements and bench runners of the modulator
# ------------------------------------------------------------------------------

PERIOD = 390.625e-9
RESET_RELEASE_CYCLE = 16
# A DC run counts from the second cycle after RST_N rises: the reset leaves
# both integrators cleared, and the mean error over the counted cycles is
# bounded by the change of y1 across them wherever the count starts.
FIRST_COUNTED_CYCLE = 18
COUNTED_CYCLES = 256


class MeasurementError(Exception):
    """A waveform or report that can't give the figure asked for."""
