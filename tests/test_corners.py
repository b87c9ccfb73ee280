"""fiel.corners: the worst corner of a row, with the corners given in both orders."""
import pytest

from fiel.corners import worst_corner


def both_orders(figures, row):
    forward = worst_corner(dict(figures), row)
    backward = worst_corner(dict(reversed(list(figures.items()))), row)
    assert forward == backward
    return forward


def test_max_row_picks_the_largest_figure():
    # model.jitter_ps, max 15: ss_hot is closest to the limit
    assert both_orders({"tt": 10.2, "ss_hot": 13.9, "ff_cold": 9.1}, {"max": 15}) == ("ss_hot", 13.9)
    # a corner past the limit is worse than any inside it
    assert both_orders({"tt": 10.2, "ss_hot": 13.9, "ff_cold": 15.4}, {"max": 15}) == ("ff_cold", 15.4)


def test_min_row_picks_the_smallest_figure():
    # dco.f_max_mhz, min 468: the slow corner's top frequency
    assert both_orders({"tt": 540.0, "ss_hot": 471.5, "ff_cold": 610.0}, {"min": 468}) == ("ss_hot", 471.5)


def test_two_sided_row_picks_the_smallest_margin():
    # loop.spe_ps, -80..80: -70 (10 ps from -80) beats 60 (20 ps from 80); past a limit beats both
    assert both_orders({"tt": 5.0, "ss_hot": -70.0, "ff_cold": 60.0}, {"min": -80, "max": 80}) == ("ss_hot", -70.0)
    assert both_orders({"tt": 85.0, "ss_hot": -83.0, "ff_cold": 0.0}, {"min": -80, "max": 80}) == ("tt", 85.0)


def test_tie_goes_to_the_first_name():
    assert both_orders({"tt": 12.0, "ff_cold": 12.0}, {"max": 15}) == ("ff_cold", 12.0)


def test_missing_figure_or_limit_raises():
    with pytest.raises(ValueError, match="ss_hot"):
        worst_corner({"tt": 1.0, "ss_hot": float("nan")}, {"max": 15})
    with pytest.raises(ValueError):
        worst_corner({"tt": 1.0}, {"unit": "ps"})
