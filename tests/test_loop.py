import numpy as np
import pytest

from nyadel import loop


def test_coefficients_of_the_design():
    k0, k1, k2 = loop.coefficients()
    assert (k0, k1, k2) == pytest.approx((0.3606, 0.7753, 0.2166), abs=1e-4)


@pytest.mark.parametrize("share", [-0.4, 0.0, 0.25])
def test_mean_follows_a_dc_input(share):
    bits, _ = loop.simulate(np.full(1064, share))
    assert bits[40:].mean() == pytest.approx(share, abs=0.01)


def test_noise_is_shaped_by_the_second_order_ntf():
    # in-band quantisation noise of a -6 dBFS tone at OSR 100 sits below -70 dB
    count = 8192
    tone = 0.5 * np.sin(2 * np.pi * 13 / count * np.arange(count))
    bits, _ = loop.simulate(tone)
    spectrum = np.abs(np.fft.rfft(bits * np.hanning(count))) ** 2
    band = count // 200
    signal = spectrum[11:16].sum()
    noise = spectrum[1:band + 1].sum() - signal
    assert 10 * np.log10(signal / noise) > 60


def test_integrator_peaks_scale_with_full_scale():
    first = loop.integrator_peaks(0.25, 0.5)
    second = loop.integrator_peaks(0.25, 1.0)
    assert second == pytest.approx((2 * first[0], 2 * first[1]))
    assert first[0] == pytest.approx(0.5625, rel=0.01)
