import math


def worst_corner(values, minimum=None, maximum=None):
    """Corner whose figure lies nearest to, or furthest beyond, the row's limits.

    values maps each corner to its figure. With one limit the worst is the lowest
    (min) or highest (max) figure; with both it is the least margin to either limit
    as a share of the band.
    """
    if not values:
        raise ValueError("no corners")
    if minimum is None and maximum is None:
        raise ValueError("row has no limit")
    for corner, value in values.items():
        if value is None or not math.isfinite(value):
            raise ValueError(f"corner {corner} has no figure")

    def margin(value):
        if maximum is None:
            return value - minimum
        if minimum is None:
            return maximum - value
        return min(value - minimum, maximum - value) / (maximum - minimum)

    return min(values, key=lambda corner: margin(values[corner]))
