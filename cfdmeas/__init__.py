class MeasureError(Exception):
    """A waveform or argument from which no figure can be taken."""
