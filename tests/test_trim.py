import pytest

from alsring.trim import (decision_residuals, decision_time, high_time, level_at, settle_cycles,
                          step_figures, trim_figures, trip_figures, window_margins)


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


def even_table(lsb=8.0, start=500.0):
    return {code: start + lsb * code for code in range(32)}


def test_even_steps_are_one_lsb():
    figures = step_figures(even_table())
    assert figures["step_max_lsb"] == pytest.approx(1.0)
    assert figures["step_min_lsb"] == pytest.approx(1.0)


def test_heavy_bit_4_shows_at_the_carry():
    # bit 4 six ps heavy: every code from 16 on moves up, so only the carry grows
    table = {code: 500.0 + 8.0 * code + (6.0 if code >= 16 else 0.0) for code in range(32)}
    figures = step_figures(table)
    lsb = (table[31] - table[0]) / 31
    assert figures["step_max_code"] == 16
    assert figures["step_max_lsb"] == pytest.approx(14.0 / lsb)
    assert figures["step_min_lsb"] == pytest.approx(8.0 / lsb)


def test_light_bit_4_shows_at_the_carry():
    table = {code: 500.0 + 8.0 * code - (5.0 if code >= 16 else 0.0) for code in range(32)}
    figures = step_figures(table)
    assert figures["step_min_code"] == 16
    assert figures["step_min_lsb"] < 0.5


def test_missing_code_fails_the_steps():
    table = even_table()
    del table[9]
    with pytest.raises(ValueError, match="9"):
        step_figures(table)


def test_non_monotonic_code_fails_the_steps():
    table = even_table()
    table[12] = table[11] - 1.0
    with pytest.raises(ValueError, match="12"):
        step_figures(table)


def test_three_codes_still_form_the_range():
    # the crossings call trim_figures with codes 0, 16 and 31 only
    table = even_table()
    figures = trim_figures({code: table[code] for code in (0, 16, 31)})
    assert figures["lsb_ps"] == pytest.approx(8.0)


def test_trip_is_the_mean_of_both_flips():
    figures = trip_figures(50.6, 50.0)
    assert figures["trip_pct"] == pytest.approx(50.3)
    # 8.25 ps at 800 MHz is 0.66 % of duty
    assert figures["trip_offset_lsb"] == pytest.approx(0.3 / 0.66)
    assert figures["sweep_lag_pct"] == pytest.approx(0.3)


def test_flips_in_the_wrong_order_fail():
    with pytest.raises(ValueError):
        trip_figures(50.0, 50.4)


def test_sweep_level_and_decision_edge():
    assert level_at(50e-9, 0.49, 0.51, 60e-9, 400e-9) == pytest.approx(0.49)
    assert level_at(260e-9, 0.49, 0.51, 60e-9, 400e-9) == pytest.approx(0.50)
    assert level_at(660e-9, 0.49, 0.51, 60e-9, 400e-9) == pytest.approx(0.50)
    assert decision_time(75e-9) == pytest.approx(60e-9)
    with pytest.raises(ValueError):
        decision_time(10e-9)


def halving(cycles=30):
    # error halves every cycle after a 16-step change
    return [16 * (1 - 0.5 ** n) for n in range(cycles)] + [16.0]


def test_settling_cycles_scale_with_the_step():
    # 2^k * 0.5^n < 0.25 first holds at n = k + 3, and bit 4's trial makes no step
    assert settle_cycles(halving()) == {4: 0, 3: 6, 2: 5, 1: 4, 0: 3}


def test_run_that_ends_unsettled_fails():
    slow = [16 * (1 - 0.8 ** n) for n in range(20)] + [16.0]
    with pytest.raises(ValueError, match="settle"):
        settle_cycles(slow)


def test_flat_response_fails():
    with pytest.raises(ValueError, match="did not move"):
        settle_cycles([0.0] * 20)


def test_margins_of_the_windows():
    # the slow end of the first round: 13, 11, 8 and 6 cycles for bits 3 to 0
    margins = window_margins({4: 0, 3: 13, 2: 11, 1: 8, 0: 6}, (6, 16, 14, 11, 9))
    assert margins == {4: 3, 3: 0, 2: 0, 1: 0, 0: 0}
    late = window_margins({4: 0, 3: 14, 2: 11, 1: 9, 0: 6}, (6, 16, 14, 11, 9))
    assert min(late.values()) == -1
    assert [bit for bit, margin in late.items() if margin < 0] == [3, 1]


def test_margins_need_every_bit_and_five_windows():
    with pytest.raises(ValueError, match="2"):
        window_margins({4: 0, 3: 13, 1: 8, 0: 6}, (6, 16, 14, 11, 9))
    with pytest.raises(ValueError, match="five"):
        window_margins({4: 0, 3: 13, 2: 11, 1: 8, 0: 6}, (16, 14, 11, 9))


def test_residuals_add_the_earlier_steps():
    residuals = decision_residuals(halving(60), (6, 16, 14, 11, 9))
    assert residuals[4] == 0
    assert residuals[3] == pytest.approx(8 * 0.5 ** 13)
    # bit 3's step is 16 + 11 cycles old at bit 2's decision
    assert residuals[2] == pytest.approx(4 * 0.5 ** 11 + 8 * 0.5 ** 27)
    assert residuals[0] == pytest.approx(1 * 0.5 ** 6 + 2 * 0.5 ** 17 + 4 * 0.5 ** 28 + 8 * 0.5 ** 44)


def test_steps_older_than_the_run_count_as_settled():
    residuals = decision_residuals(halving(20), (6, 16, 14, 11, 9))
    assert residuals[2] == pytest.approx(4 * 0.5 ** 11)


def test_window_within_the_latency_fails():
    with pytest.raises(ValueError, match="latency"):
        decision_residuals(halving(), (3, 16, 14, 11, 9))


def test_duty_crossings_are_known_cases():
    from alsring import crossings
    assert set(crossings.DUTY_CASES) <= set(crossings.CASES)
