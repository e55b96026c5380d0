"""Measures read from ngspice output."""
import pytest

from scant_margin.measure import read_measures
from scant_margin.errors import MeasureError

# Line formats as this machine's ngspice-45 prints them from a .control block; the numbers are made up.
GOOD = """
No. of Data Rows : 5014
cell_delay          =  1.523400e-11 targ=  2.523400e-11 trig=  1.000000e-11
transition          =  9.870000e-12 targ=  3.100000e-11 trig=  2.113000e-11
"""
FAILED_LINE = " meas tran transition trig v(out) val=0.07 fall=1 targ v(out) val=0.63 fall=1 failed!\n"
ERROR_LINE = "Error: measure  transition  trig(TARG) : out of interval\n"


def test_values_are_read():
    values = read_measures(GOOD, ("cell_delay", "transition"))
    assert values == {"cell_delay": pytest.approx(1.5234e-11), "transition": pytest.approx(9.87e-12)}


def test_measure_printed_as_failed_fails():
    text = GOOD.replace("transition          =  9.870000e-12 targ=  3.100000e-11 trig=  2.113000e-11\n",
                        FAILED_LINE)
    with pytest.raises(MeasureError, match="E402"):
        read_measures(text, ("cell_delay", "transition"))


def test_measure_failed_with_error_line_and_no_value_fails():
    text = GOOD.replace("transition          =  9.870000e-12 targ=  3.100000e-11 trig=  2.113000e-11\n",
                        ERROR_LINE + FAILED_LINE)
    with pytest.raises(MeasureError, match="transition"):
        read_measures(text, ("cell_delay", "transition"))


def test_failed_line_wins_over_a_printed_value():
    with pytest.raises(MeasureError, match="E402"):
        read_measures(GOOD + FAILED_LINE, ("cell_delay", "transition"))


def test_missing_measure_fails():
    with pytest.raises(MeasureError, match="E403"):
        read_measures(GOOD, ("cell_delay", "transition", "q_final"))


@pytest.mark.parametrize("value", ["1.2.3e-11", "nan", "failed", "1.5e-11x"])
def test_garbled_number_fails(value):
    text = GOOD.replace("1.523400e-11 targ", f"{value} targ")
    with pytest.raises(MeasureError):
        read_measures(text, ("cell_delay",))


def test_overflowing_number_fails():
    with pytest.raises(MeasureError, match="E404"):
        read_measures("cell_delay = 1e400\n", ("cell_delay",))


def test_measure_printed_twice_fails():
    with pytest.raises(MeasureError, match="E401"):
        read_measures(GOOD + "cell_delay          =  1.600000e-11 targ=  2.6e-11 trig=  1.0e-11\n",
                      ("cell_delay",))


def test_names_match_whatever_the_case_ngspice_prints():
    assert read_measures("CELL_DELAY = 2e-12\n", ("cell_delay",)) == {"cell_delay": pytest.approx(2e-12)}
