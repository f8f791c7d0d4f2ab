import pytest

from biquad.corners import worst_corner


@pytest.mark.parametrize(
    "values, minimum, maximum, worst",
    [
        ({"tt": 52.0, "slow": 47.0, "fast": 61.0}, 45, None, "slow"),
        ({"tt": 52.0, "slow": 61.0, "fast": 47.0}, 45, None, "fast"),
        ({"tt": -50.0, "slow": -47.5, "fast": -52.0}, None, -46, "slow"),
        ({"tt": -50.0, "slow": -52.0, "fast": -47.5}, None, -46, "fast"),
        ({"tt": 1.0, "slow": 0.8, "fast": 1.22}, 0.75, 1.25, "fast"),
        ({"tt": 1.0, "slow": 0.77, "fast": 1.2}, 0.75, 1.25, "slow"),
        ({"tt": 5.0, "slow": 4.2, "fast": 5.3}, 4.4, 5.6, "slow"),
    ],
)
def test_worst(values, minimum, maximum, worst):
    assert worst_corner(values, minimum, maximum) == worst


@pytest.mark.parametrize("values", [{}, {"tt": 1.0, "slow": float("nan")}, {"tt": None}])
def test_missing_figure_fails(values):
    with pytest.raises(ValueError):
        worst_corner(values, minimum=0)


def test_row_without_limit_fails():
    with pytest.raises(ValueError):
        worst_corner({"tt": 1.0})
