import pytest

from alsring.trim import high_time, trim_figures


def test_high_time_of_a_known_duty():
    # half of 1.25 ns
    assert high_time(50.0) == pytest.approx(625.0)
    assert high_time(52.0) == pytest.approx(650.0)


def test_trim_figures_of_a_known_code_table():
    figures = trim_figures({0: 500.0, 16: 620.0, 31: 748.0})
    assert figures["lsb_ps"] == pytest.approx(8.0)
    assert figures["range_up_ps"] == pytest.approx(128.0)
    assert figures["range_down_ps"] == pytest.approx(120.0)


def test_unequal_reach_in_both_orders():
    wide_up = trim_figures({0: 580.0, 16: 620.0, 31: 760.0})
    wide_down = trim_figures({0: 480.0, 16: 620.0, 31: 660.0})
    assert (wide_up["range_up_ps"], wide_up["range_down_ps"]) == pytest.approx((140.0, 40.0))
    assert (wide_down["range_up_ps"], wide_down["range_down_ps"]) == pytest.approx((40.0, 140.0))


def test_reversed_polarity_fails():
    with pytest.raises(ValueError):
        trim_figures({0: 748.0, 16: 620.0, 31: 500.0})


@pytest.mark.parametrize("table", [{}, {0: 500.0, 31: 748.0}, {16: 620.0}])
def test_missing_code_fails(table):
    with pytest.raises(ValueError):
        trim_figures(table)


@pytest.mark.parametrize("duty", [0.0, 100.0, -3.0, 150.0])
def test_impossible_duty_fails(duty):
    with pytest.raises(ValueError):
        high_time(duty)
