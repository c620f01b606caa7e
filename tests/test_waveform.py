import numpy as np
import pytest

from meas import waveform


def step(tau=5e-9, final=0.5):
    time = np.linspace(0, 100e-9, 2001)
    return time, final * (1 - np.exp(-time / tau))


def test_settling_error_of_an_exponential():
    time, value = step()
    expected = -0.5 * np.exp(-80e-9 / 5e-9)
    assert waveform.settling_error(time, value, 80e-9, 0.5) == pytest.approx(expected, rel=1e-3)


def test_settling_error_sign_follows_the_overshoot():
    time, value = step()
    assert waveform.settling_error(time, value, 50e-9, 0.5) < 0
    assert waveform.settling_error(time, 1.0 - value, 50e-9, 0.5) > 0


def test_worst_keeps_sign_in_both_orders():
    assert waveform.worst([0.1, -0.3]) == -0.3
    assert waveform.worst([-0.3, 0.1]) == -0.3
    assert waveform.worst([0.2, -0.1]) == 0.2
    assert waveform.worst([-0.1, 0.2]) == 0.2


def test_instant_outside_the_run_fails():
    time, value = step()
    with pytest.raises(waveform.WaveformError):
        waveform.at(time, value, 200e-9)


@pytest.mark.parametrize("time,value", [([0.0], [1.0]), ([0.0, 1.0], [1.0]), ([1.0, 0.0], [0.0, 1.0]),
                                         ([0.0, 1.0], [np.nan, 1.0])])
def test_garbled_waveform_fails(time, value):
    with pytest.raises(waveform.WaveformError):
        waveform.at(time, value, 0.5)


def test_empty_worst_fails():
    with pytest.raises(waveform.WaveformError):
        waveform.worst([])
