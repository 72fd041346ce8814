import numpy as np
import pytest

from alsring.cycles import pull
from alsring.measure import MeasureError


def test_pull_against_the_neutral_run():
    neutral = np.linspace(10e-12, 30e-12, 10)
    lead = neutral + np.linspace(300e-12, 100e-12, 10)
    assert pull(lead, neutral) == pytest.approx(200e-12)
    lag = neutral - np.linspace(300e-12, 100e-12, 10)
    assert pull(lag, neutral) == pytest.approx(200e-12)


def test_growing_error_pulls_negative():
    neutral = np.zeros(10)
    assert pull(np.linspace(100e-12, 250e-12, 10), neutral) == pytest.approx(-150e-12)
    assert pull(np.linspace(-100e-12, -250e-12, 10), neutral) == pytest.approx(-150e-12)


def test_pull_needs_matching_runs():
    with pytest.raises(MeasureError):
        pull([1e-12], [0.0])
    with pytest.raises(MeasureError):
        pull([1e-12, 2e-12], [0.0, 0.0, 0.0])
