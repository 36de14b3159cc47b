import pytest

from bench import dac_codes


def ideal(lsb=0.0625, zero=28.0, unit_errors=None, binary_errors=None):
    unit_errors = unit_errors or {}
    binary_errors = binary_errors or {}
    figures = {"ring_dac_current_ua_0": zero}
    for bit in dac_codes.BINARY:
        figures[f"ring_dac_current_ua_{bit}"] = zero + bit * lsb + binary_errors.get(bit, 0.0)
    error = 0.0
    for k in range(1, 32):
        error += unit_errors.get(k, 0.0)
        figures[f"ring_dac_current_ua_{32 * k}"] = zero + 32 * k * lsb + error
    return figures


def test_an_ideal_dac_steps_one_lsb_at_every_code():
    figures = dac_codes.step_figures(ideal())
    assert figures["ring_dac_step_min_lsb"] == pytest.approx(1.0)
    assert figures["ring_dac_step_max_lsb"] == pytest.approx(1.0)
    assert figures["ring_dac_lsb_na"] == pytest.approx(62.5)
    assert figures["ring_dac_full_scale_ua"] == pytest.approx(28.0 + 1023 * 0.0625)


def test_a_short_unit_makes_the_carry_into_it_fall():
    # unit 5 delivers 1.5 lsb less, so code 159 to 160 falls by half an lsb
    figures = dac_codes.step_figures(ideal(unit_errors={5: -1.5 * 0.0625}))
    assert figures["ring_dac_step_min_code"] == 159
    assert figures["ring_dac_step_min_lsb"] < 0


def test_a_long_binary_bit_shows_at_its_own_carry_in_every_segment():
    figures = dac_codes.step_figures(ideal(binary_errors={16: 2 * 0.0625}))
    assert figures["ring_dac_step_max_lsb"] == pytest.approx(3.0, rel=0.01)
    assert figures["ring_dac_step_min_lsb"] == pytest.approx(-1.0, rel=0.01)


def test_a_missing_operating_point_fails():
    figures = ideal()
    del figures["ring_dac_current_ua_416"]
    with pytest.raises(dac_codes.DacCodesError, match="ring_dac_current_ua_416"):
        dac_codes.step_figures(figures)


def test_a_current_that_falls_over_the_range_fails():
    with pytest.raises(dac_codes.DacCodesError, match="falls"):
        dac_codes.step_figures(ideal(lsb=-0.0625))
