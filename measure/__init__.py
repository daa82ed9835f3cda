# ==============================================================================
# __init__.py    Waveform measurements for the track-and-hold benches
# ==============================================================================


class MeasureError(ValueError):
    """Missing, garbled or unusable simulator output."""
