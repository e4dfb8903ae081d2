import math

import pytest

from karif.errors import MeasurementError
from karif.noise import BOLTZMANN, frozen_input_density, noise_factor, noise_figure_db

SOURCE = 4 * BOLTZMANN * 290 * 50


def test_hand_computed_noise_figure():
    gain = 3.0
    # the front end adds half the source's noise; the mixer's frozen input noise equals the source's at the Gm input
    front = 0.5 * SOURCE * gain**2
    mixer = frozen_input_density([(SOURCE * gain**2 * 16.0, 4.0)])
    expected = 1 + 0.5 + math.pi**2 / 8
    assert noise_factor(front, gain, mixer) == pytest.approx(expected)
    assert noise_figure_db(front, gain, mixer) == pytest.approx(10 * math.log10(expected))


def test_switching_factor_is_pi_squared_over_eight():
    value = noise_factor(0.0, 1.0, SOURCE)
    assert value == pytest.approx(1 + math.pi**2 / 8)
    assert value != pytest.approx(1 + math.pi**2 / 4)
    assert value != pytest.approx(2.0)


def test_gain_ahead_divides_the_mixer_share():
    low = noise_factor(0.0, 2.0, SOURCE)
    high = noise_factor(0.0, 4.0, SOURCE)
    assert (low - 1) == pytest.approx(4 * (high - 1))


def test_states_are_averaged_after_referral_either_order():
    # 1e-16 V^2/Hz through a gain of 10 and 4e-16 through 20 both refer to 1e-18
    assert frozen_input_density([(1e-16, 10.0), (4e-16, 20.0)]) == pytest.approx(1e-18)
    assert frozen_input_density([(4e-16, 10.0), (1e-16, 20.0)]) == pytest.approx(2.125e-18)
    assert frozen_input_density([(1e-16, 20.0), (4e-16, 10.0)]) == pytest.approx(2.125e-18)


@pytest.mark.parametrize("arguments", [(-1e-18, 1.0, 1e-18), (1e-18, 0.0, 1e-18), (1e-18, 1.0, float("nan"))])
def test_garbled_inputs_fail(arguments):
    with pytest.raises(MeasurementError):
        noise_factor(*arguments)


def test_no_state_or_zero_gain_fails():
    with pytest.raises(MeasurementError):
        frozen_input_density([])
    with pytest.raises(MeasurementError):
        frozen_input_density([(1e-16, 0.0)])


def parts():
    with open("tests/cases/noise_parts.txt") as handle:
        return handle.read().splitlines()


def test_device_totals_under_a_block():
    from karif.noise import device_densities

    densities = device_densities(parts(), "xdut.xswitch")
    assert densities == {"xdut.xswitch.xmseries": 5e-10, "xdut.xswitch.xrbleed": 1e-10, "xdut.xswitch.xcdc": 2e-10}


def test_totals_do_not_depend_on_line_order():
    from karif.noise import device_densities

    assert device_densities(parts()[::-1], "xdut.xswitch") == device_densities(parts(), "xdut.xswitch")


def test_switch_share_known():
    from karif.noise import share

    # 5e-10, 1e-10 and 2e-10 V/rtHz behind a gain of 2 from a 50 ohm source
    expected = (25e-20 + 1e-20 + 4e-20) / (4 * BOLTZMANN * 290 * 50 * 4)
    assert share({"a": 5e-10, "b": 1e-10, "c": 2e-10}, 2.0) == pytest.approx(expected)


def test_absent_block_and_garbled_value_fail():
    from karif.noise import device_densities

    with pytest.raises(MeasurementError, match="no noise contribution"):
        device_densities(parts(), "xdut.xnothing")
    with pytest.raises(MeasurementError, match="not a number"):
        device_densities(["onoise_n.xdut.xswitch.xmseries.nsg13_lv_nmos = 5.0e-1x"], "xdut.xswitch")
