import math

import pytest

from karif.errors import MeasurementError
from karif.psrr import conversion_gain, psrr_db


def test_known_rejection():
    # 2/pi x 10 x 4 = 25.46; over a supply gain of 0.1 that is 48.1 dB
    assert conversion_gain(10, 4) == pytest.approx(80 / math.pi)
    assert psrr_db(10, 4, 0.1) == pytest.approx(20 * math.log10(254.65), abs=0.01)
    assert psrr_db(10j, -4, 0.1j) == pytest.approx(psrr_db(10, 4, 0.1))


def test_ripple_that_never_arrived_fails():
    with pytest.raises(MeasurementError):
        psrr_db(10, 4, 0)
