"""fiel.printed: figures from ngspice's and a bench's `name = value` lines."""
import pytest

from fiel.printed import parse_figures

LOG = """
Circuit: fiel dco: tuning table

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 5068
tper                =  2.403846e-09 targ=  2.600000e-08 trig=  1.600000e-09
f_min_mhz = 4.1600000000e+02
overlap_min = 0.41
v1#branch = 1e-3
Note: Simulation executed from .control section
"""


def test_figures_are_read_and_other_lines_ignored():
    assert parse_figures(LOG) == {"tper": 2.403846e-09, "f_min_mhz": 416.0, "overlap_min": 0.41}


@pytest.mark.parametrize("line", [
    "jitter_ps = failed", "power_mw = 4.5 mW", "spur_dbc = nan", "spur_dbc = -inf", "lock_time_us =",
    "f_max_mhz = 4.7e+02,", "spe_ps = 12 trig= x",
])
def test_a_figure_line_that_does_not_parse_raises(line):
    with pytest.raises(ValueError, match="line 2"):
        parse_figures("Circuit: x\n" + line + "\n")


def test_a_figure_printed_twice_raises():
    with pytest.raises(ValueError, match="twice"):
        parse_figures("a_ps = 1\na_ps = 2\n")
