import numpy as np
import pytest

from meas import spectrum

N = 64
CYCLES = 31


def record(harmonic_dbc, order=3, amplitude=0.5, offset=0.0):
    n = np.arange(N)
    phase = 2 * np.pi * CYCLES * n / N
    spur = amplitude * 10 ** (harmonic_dbc / 20)
    return offset + amplitude * np.sin(phase + 0.3) + spur * np.sin(order * phase + 1.1)


def test_sfdr_of_a_known_spur():
    assert spectrum.sfdr_db(record(-70.0), CYCLES) == pytest.approx(70.0, abs=0.01)


def test_sfdr_tells_a_factor_of_two():
    low = spectrum.sfdr_db(record(-70.0), CYCLES)
    high = spectrum.sfdr_db(record(-70.0 + 20 * np.log10(2)), CYCLES)
    assert low - high == pytest.approx(6.02, abs=0.01)


def test_second_harmonic_folds_to_its_own_bin():
    assert spectrum.sfdr_db(record(-64.0, order=2), CYCLES) == pytest.approx(64.0, abs=0.01)


def test_offset_is_not_a_spur():
    assert spectrum.sfdr_db(record(-80.0, offset=0.3), CYCLES) == pytest.approx(80.0, abs=0.01)


def test_amplitude():
    assert spectrum.amplitude(record(-90.0), CYCLES) == pytest.approx(0.5, rel=1e-4)
    assert spectrum.amplitude(2 * record(-90.0), CYCLES) == pytest.approx(1.0, rel=1e-4)


def test_sndr_with_known_noise():
    rng = np.random.default_rng(7)
    noise = rng.normal(0, 1e-3, N)
    clean = record(-200.0)
    expected = 10 * np.log10((0.5 ** 2 / 2) / np.var(noise))
    assert spectrum.sndr_db(clean + noise, CYCLES) == pytest.approx(expected, abs=0.5)


def test_sndr_not_above_sfdr():
    samples = record(-66.0)
    assert spectrum.sndr_db(samples, CYCLES) <= spectrum.sfdr_db(samples, CYCLES) + 1e-9


@pytest.mark.parametrize("bad", [np.array([]), np.ones(4), np.full(N, np.nan), np.ones((8, 8))])
def test_garbled_record_fails(bad):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sfdr_db(bad, CYCLES)


def test_non_coherent_bin_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sfdr_db(record(-70.0), 32)


def test_spur_above_the_signal_fails():
    # a third harmonic 6 dB above the tone: the record is not a tone at the signal bin
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sfdr_db(record(6.0), CYCLES)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(record(6.0), CYCLES)
