"""Reference and settling measurements"""

import numpy as np
import pytest

from ricochet import measure


def test_vref_known_answer():
    print("checking V_REF of one operating point")
    value = measure.vref(0.40, 0.35, 0.10, 0.04, 2e-12, 400e-15, 50e-15)
    assert value == pytest.approx(0.1 - 0.02 - 0.001, abs=1e-9)


def test_vref_sign_of_each_term():
    print("checking that the CTAT term is subtracted from the PTAT term")
    assert measure.vref(0.35, 0.40, 0.0, 0.0, 2e-12, 400e-15, 50e-15) == pytest.approx(-0.1)
    assert measure.vref(0.40, 0.40, 0.1, 0.0, 2e-12, 400e-15, 50e-15) == pytest.approx(-0.02)
    assert measure.vref(0.40, 0.40, 0.0, 0.1, 2e-12, 400e-15, 50e-15) == pytest.approx(-0.0025)


def test_vref_rejects_garbage():
    with pytest.raises(ValueError):
        measure.vref(float("nan"), 0.35, 0.2, 0.1, 2e-12, 200e-15, 50e-15)
    with pytest.raises(ValueError):
        measure.vref(0.4, 0.35, 0.2, 0.1, 0.0, 200e-15, 50e-15)


def test_trim_taps_of_known_codes():
    print("checking the taps of the end codes and the mid code")
    assert measure.trim_taps(0) == (15, 7)
    assert measure.trim_taps(127) == (0, 0)
    assert measure.trim_taps(8 * 8 + 4) == (7, 3)
    assert measure.trim_taps(8 * 3 + 6) == (12, 1)
    assert measure.trim_taps(8 * 6 + 3) == (9, 4)


def test_trim_taps_rejects_bad_codes():
    print("checking that codes outside 0 to 127 fail")
    for code in (-1, 128, 3.0, "5", None, True):
        with pytest.raises(ValueError):
            measure.trim_taps(code)


def test_tc_line_known_slope_and_sign():
    print("checking the TC of a rising and a falling line")
    temps = np.linspace(-40, 125, 12)
    rising = 0.1 * (1 + 0.004 * (temps - 25))
    assert measure.tc_line(temps, rising, 0.1) == pytest.approx(0.4, rel=1e-9)
    assert measure.tc_line(temps, 0.1 * (1 - 0.004 * (temps - 25)), 0.1) == pytest.approx(-0.4, rel=1e-9)


def test_tc_line_divides_by_the_given_value():
    print("checking that the slope is divided by the simulated value, not the line's")
    temps = np.linspace(-40, 125, 12)
    values = 0.1 + 0.0004 * (temps - 25)
    assert measure.tc_line(temps, values, 0.08) == pytest.approx(100 * 0.0004 / 0.08, rel=1e-9)
    assert measure.tc_line(temps, values, 0.2) == pytest.approx(100 * 0.0004 / 0.2, rel=1e-9)


def test_tc_line_rejects_short_or_garbled_input():
    print("checking that short or garbled input fails")
    with pytest.raises(ValueError):
        measure.tc_line([25, 26], [0.1, 0.1], 0.1)
    with pytest.raises(ValueError):
        measure.tc_line([1, 2, 3], [0.1, 0.2], 0.1)
    with pytest.raises(ValueError):
        measure.tc_line([], [], 0.1)
    with pytest.raises(ValueError):
        measure.tc_line([1, 2, 3], [0.1, 0.2, 0.3], 0.0)
    with pytest.raises(ValueError):
        measure.tc_line([1, 2, 3], [0.1, 0.2, 0.3], float("nan"))


def test_tc_gap_either_order():
    codes = [0.36, 0.365, 0.375, 0.42]
    assert measure.tc_gap(codes, 0.36, 0.42) == pytest.approx(450.0)
    assert measure.tc_gap(codes[::-1], 0.36, 0.42) == pytest.approx(450.0)


def test_tc_gap_counts_missing_end():
    assert measure.tc_gap([0.36, 0.37, 0.38], 0.36, 0.42) == pytest.approx(400.0)
    with pytest.raises(ValueError):
        measure.tc_gap([], 0.36, 0.42)


def test_settling_time_of_exponential():
    t = np.linspace(0, 10e-6, 20001)
    tau = 1e-6
    y = np.where(t < 1e-6, 0.0, 1 - np.exp(-(t - 1e-6) / tau))
    settled = measure.settling_time(t, y, 1.0, 1e-3, t0=1e-6)
    assert settled == pytest.approx(tau * np.log(1e3), rel=2e-3)


def test_settling_time_from_above():
    t = np.linspace(0, 10e-6, 20001)
    y = 1 + np.exp(-t / 1e-6)
    assert measure.settling_time(t, y, 1.0, 1e-2) == pytest.approx(1e-6 * np.log(100), rel=2e-3)


def test_settling_time_unsettled_fails():
    t = np.linspace(0, 1e-6, 100)
    with pytest.raises(ValueError):
        measure.settling_time(t, t * 1e6, 0.0, 1e-3)


def copper_shape(temps):
    return 1 + measure.COPPER_TC * (np.asarray(temps, dtype=float) - measure.COPPER_T0)


def test_copper_error_of_a_copper_reference():
    print("checking that a V_REF proportional to copper's resistance reads zero")
    temps = np.arange(-40.0, 126.0, 15.0)
    values = 0.1 * copper_shape(temps)
    reference = 0.1 * copper_shape(25.0)
    assert measure.copper_error(temps, values, reference) == pytest.approx(0.0, abs=1e-12)
    assert measure.copper_error(temps, 3 * values, 3 * reference) == pytest.approx(0.0, abs=1e-12)


def test_copper_error_of_known_curvature():
    print("checking the copper error of a parabola about 25 C")
    temps = np.arange(-40.0, 126.0, 15.0)
    k = 2e-7
    values = 0.1 * copper_shape(temps) * (1 + k * (temps - 25) ** 2)
    reference = 0.1 * copper_shape(25.0)
    worst = 100 * k * np.max((temps - 25) ** 2)
    assert worst == pytest.approx(100 * k * 100**2)
    assert measure.copper_error(temps, values, reference) == pytest.approx(worst, rel=1e-9)
    bent = 0.1 * copper_shape(temps) * (1 - k * (temps - 25) ** 2)
    assert measure.copper_error(temps, bent, reference) == pytest.approx(worst, rel=1e-9)


def test_copper_error_of_a_falling_reference():
    print("checking that a V_REF falling as fast as copper rises reads large")
    temps = np.arange(-40.0, 126.0, 15.0)
    falling = 0.1 * (1 - measure.COPPER_TC * (temps - measure.COPPER_T0))
    reference = 0.1 * (1 - measure.COPPER_TC * (25.0 - measure.COPPER_T0))
    error = measure.copper_error(temps, falling, reference)
    assert error > 40.0
    rising = 0.1 * copper_shape(temps)
    assert measure.copper_error(temps, rising, 0.1 * copper_shape(25.0)) < 1e-9


def test_copper_error_uses_the_given_reference():
    print("checking that the 25 C value scales the whole curve")
    temps = np.array([-40.0, 25.0, 125.0])
    values = 0.1 * copper_shape(temps)
    reference = 1.01 * 0.1 * copper_shape(25.0)
    assert measure.copper_error(temps, values, reference) == pytest.approx(100 * (1 - 1 / 1.01), rel=1e-9)


def test_copper_error_rejects_bad_input():
    print("checking that a missing reference, NaN, unequal lengths or one point fail")
    temps = np.array([-40.0, 25.0, 125.0])
    values = 0.1 * copper_shape(temps)
    for reference in (None, float("nan"), float("inf"), 0.0):
        with pytest.raises(ValueError):
            measure.copper_error(temps, values, reference)
    with pytest.raises(ValueError):
        measure.copper_error(temps, [0.1, float("nan"), 0.1], 0.1)
    with pytest.raises(ValueError):
        measure.copper_error([-40.0, float("nan"), 125.0], values, 0.1)
    with pytest.raises(ValueError):
        measure.copper_error(temps, values[:2], 0.1)
    with pytest.raises(ValueError):
        measure.copper_error([25.0], [0.1], 0.1)
    with pytest.raises(ValueError):
        measure.copper_error([], [], 0.1)


def test_best_code_either_order():
    print("checking that the lowest error is picked in both orders")
    errors = [1.9, 0.4, 0.7, 2.5]
    assert measure.best_code(errors) == (1, 0.4)
    assert measure.best_code(errors[::-1]) == (2, 0.4)
    assert measure.best_code([0.3, 0.2]) == (1, 0.2)
    assert measure.best_code([0.2, 0.3]) == (0, 0.2)


def test_best_code_rejects_nan_and_empty():
    print("checking that a NaN or an empty list fails")
    with pytest.raises(ValueError):
        measure.best_code([0.5, float("nan"), 0.1])
    with pytest.raises(ValueError):
        measure.best_code([])
