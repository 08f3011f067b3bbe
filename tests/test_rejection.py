# ------------------------------------------------------------------------------
# test_rejection.py    Image rejection from gain and phase error
# ------------------------------------------------------------------------------
import math

import pytest

from lagoon.rejection import image_rejection_db


def test_one_degree_phase_error():
    assert image_rejection_db(0.0, 1.0) == pytest.approx(41.19, abs=0.01)


def test_one_percent_gain_error():
    # 4.0401 / 0.0001 = 40401, which the plan quotes as 46.0 dB
    assert image_rejection_db(0.01, 0.0) == pytest.approx(46.06, abs=0.01)


def test_power_ratio_not_amplitude_ratio():
    ratio = (2 + 2 * math.cos(math.radians(1.0))) / (2 - 2 * math.cos(math.radians(1.0)))
    assert image_rejection_db(0.0, 1.0) == pytest.approx(10 * math.log10(ratio))


def test_sign_of_errors_does_not_matter():
    assert image_rejection_db(0.0, -1.0) == pytest.approx(image_rejection_db(0.0, 1.0))
    assert image_rejection_db(-0.01, 0.0) == pytest.approx(45.98, abs=0.01)


def test_perfect_paths():
    assert image_rejection_db(0.0, 0.0) == math.inf
