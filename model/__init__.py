# ==============================================================================
# __init__.py    Error and noise model of the track-and-hold
# ==============================================================================


class ModelError(ValueError):
    """Missing, garbled or unusable model input."""
