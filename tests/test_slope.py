# Log-slope and code-order tests
import pytest

from taplog.slope import diode_slope_lsb, line_distance, log_slope, min_code_step, parse_current


def test_slope_known_answer():
    print("codes 13.75 LSB a decade apart give 13.75")
    currents = [1e-10, 1e-8, 1e-6, 1e-5]
    codes = [10 + 13.75 * d for d in (0, 2, 4, 5)]
    assert log_slope(currents, codes) == pytest.approx(13.75, rel=1e-9)


def test_slope_sign():
    print("codes falling with light give a negative slope")
    assert log_slope([1e-9, 1e-6], [100, 58]) == pytest.approx(-14.0)


def test_slope_rejects_bad_input():
    print("unequal lengths, one point, zero current and equal currents must fail")
    with pytest.raises(ValueError):
        log_slope([1e-9, 1e-8], [1])
    with pytest.raises(ValueError):
        log_slope([1e-9], [1])
    with pytest.raises(ValueError):
        log_slope([0, 1e-8], [1, 2])
    with pytest.raises(ValueError):
        log_slope([1e-8, 1e-8], [1, 2])


def test_min_step_both_orders():
    print("the smallest step is found whichever order the pixels come in")
    assert min_code_step([1e-10, 1e-8, 1e-6], [38, 66, 67]) == 1
    assert min_code_step([1e-6, 1e-8, 1e-10], [67, 66, 38]) == 1
    assert min_code_step([1e-10, 1e-8, 1e-6], [38, 39, 67]) == 1
    assert min_code_step([1e-10, 1e-8, 1e-6], [38, 60, 67]) == 7
    assert min_code_step([1e-6, 1e-10, 1e-8], [67, 38, 60]) == 7


def test_min_step_sees_inversion():
    print("a brighter pixel with a lower code gives a negative step")
    assert min_code_step([1e-10, 1e-8], [50, 40]) == -10
    assert min_code_step([1e-8, 1e-10], [40, 50]) == -10


def test_parse_current():
    print("SPICE suffixes are read at their scale")
    assert parse_current("100p") == pytest.approx(1e-10)
    assert parse_current("10u") == pytest.approx(1e-5)
    assert parse_current("1e-9") == pytest.approx(1e-9)
    with pytest.raises(ValueError):
        parse_current("ten")


def test_diode_slope():
    print("kT ln10 / q over 4.33 mV is 12.5 LSB at 0 C and 15.7 at 70 C")
    assert diode_slope_lsb(0) == pytest.approx(12.5, abs=0.1)
    assert diode_slope_lsb(70) == pytest.approx(15.7, abs=0.1)


def test_line_distance_known_answer():
    print("codes 2 LSB off a 14 LSB-a-decade line read 2, whichever side")
    line_currents = [1e-10, 1e-8, 1e-6, 1e-5]
    line_codes = [40 + 14 * d for d in (0, 2, 4, 5)]
    assert line_distance(line_currents, line_codes, [1e-9], [40 + 14 + 2]) == pytest.approx(2.0)
    assert line_distance(line_currents, line_codes, [1e-9], [40 + 14 - 2]) == pytest.approx(2.0)
    assert line_distance(line_currents, line_codes, [1e-9, 1e-7], [54, 82]) == pytest.approx(0.0, abs=1e-9)


def test_line_distance_catches_scale_and_sign():
    print("a halved or reversed slope between the frames is far off the line")
    line_currents = [1e-10, 1e-8, 1e-6, 1e-5]
    line_codes = [40 + 14 * d for d in (0, 2, 4, 5)]
    half = line_distance(line_currents, line_codes, [1e-5], [40 + 7 * 5])
    assert half == pytest.approx(35.0)
    reversed_codes = line_distance(line_currents, line_codes, [1e-10, 1e-5], [110, 40])
    assert reversed_codes == pytest.approx(70.0)


def test_line_distance_worst_in_both_orders():
    print("the worst pixel is found whichever order the pixels come in")
    line_currents = [1e-10, 1e-8, 1e-6, 1e-5]
    line_codes = [40 + 14 * d for d in (0, 2, 4, 5)]
    currents = [3.16e-10, 1e-9, 3.16e-8, 3.16e-6]
    fitted = [40 + 14 * (2.5 + __import__("math").log10(i)) + 7 for i in currents]
    codes = [round(c) for c in fitted]
    codes[2] += 3
    forward = line_distance(line_currents, line_codes, currents, codes)
    backward = line_distance(line_currents, line_codes, currents[::-1], codes[::-1])
    assert forward == pytest.approx(backward)
    assert forward > 2.5


def test_line_distance_rejects_bad_input():
    print("no pairs, unequal lengths, zero current and a one-point line must fail")
    line_currents = [1e-10, 1e-8]
    line_codes = [40, 68]
    with pytest.raises(ValueError):
        line_distance(line_currents, line_codes, [], [])
    with pytest.raises(ValueError):
        line_distance(line_currents, line_codes, [1e-9], [1, 2])
    with pytest.raises(ValueError):
        line_distance(line_currents, line_codes, [0.0], [40])
    with pytest.raises(ValueError):
        line_distance([1e-9], [40], [1e-9], [40])
