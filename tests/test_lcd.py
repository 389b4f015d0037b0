import math

import pytest

from abbuf import lcd


# the two system modes and the exchange that the a-and-N fault makes
def test_ratio_of_the_two_modes():
    assert lcd.ratio(4, 3) == pytest.approx(math.sqrt(3), rel=1e-12)
    assert lcd.ratio(3, 2) == pytest.approx(math.sqrt(3), rel=1e-12)
    assert lcd.ratio(2, 3) == pytest.approx(math.sqrt(5), rel=1e-12)


# hand calculation: N = 4, a = 3 gives Von^2 = 12/36 and Voff^2 = 4/36 of VLCD^2
def test_rms_by_hand():
    assert lcd.selected_rms(4, 3) == pytest.approx(math.sqrt(12 / 36))
    assert lcd.nonselected_rms(4, 3) == pytest.approx(math.sqrt(4 / 36))


@pytest.mark.parametrize("duty", [2, 3, 4, 8, 16, 64])
def test_optimum_matches_numeric_maximum(duty):
    assert lcd.optimum_bias_numeric(duty) == pytest.approx(lcd.optimum_bias(duty), abs=1e-4)
    best = lcd.optimum_bias(duty)
    assert lcd.ratio(duty, best) > lcd.ratio(duty, best - 0.2)
    assert lcd.ratio(duty, best) > lcd.ratio(duty, best + 0.2)


# the optimum ratio at N = 4 and a = 3 is exactly sqrt(3): a = 3 is the optimum there
def test_optimum_ratio_n4():
    assert lcd.optimum_bias(4) == 3
    assert lcd.ratio(4, lcd.optimum_bias(4)) == pytest.approx(math.sqrt(3))


@pytest.mark.parametrize("duty, bias", [(0, 3), (4, 1), (4, 0.5), (4.0, 3), ("4", 3), (4, float("nan")), (4, None)])
def test_bad_input_fails(duty, bias):
    with pytest.raises(ValueError):
        lcd.ratio(duty, bias)


# just past the edge of a legal bias
def test_bias_just_above_one():
    assert lcd.ratio(4, 1.0001) > 0


def test_command_line(capsys):
    assert lcd.main(["--duty", "4", "--bias", "3"]) == 0
    out = capsys.readouterr().out
    assert "ratio = 1.7321" in out and "optimum_bias = 3.0000" in out
    assert lcd.main(["--duty", "0"]) == 2
