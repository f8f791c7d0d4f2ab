class MeasureError(Exception):
    """A figure that cannot be measured from the files of a run."""
