from contextlib import contextmanager


class MeasureError(Exception):
    """A figure that cannot be measured from the files of a run."""


@contextmanager
def prefixed(label):
    """Name the file, corner or part that a measurement error comes from."""
    try:
        yield
    except MeasureError as error:
        raise MeasureError(f"{label}: {error}") from None
