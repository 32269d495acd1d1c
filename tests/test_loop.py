import numpy as np
import pytest

from nyadel import loop


def test_coefficients_of_the_design():
    k0, k1, k2 = loop.coefficients()
    assert (k0, k1, k2) == pytest.approx((0.3606, 0.7753, 0.2166), abs=1e-4)


@pytest.mark.parametrize("share", [-0.4, 0.0, 0.25])
def test_mean_follows_a_dc_input(share):
    bits, _, _ = loop.simulate(np.full(1064, share))
    assert bits[40:].mean() == pytest.approx(share, abs=0.01)


def test_noise_is_shaped_by_the_second_order_ntf():
    # in-band quantisation noise of a -6 dBFS tone at OSR 100 sits below -70 dB
    count = 8192
    tone = 0.5 * np.sin(2 * np.pi * 13 / count * np.arange(count))
    bits, _, _ = loop.simulate(tone)
    spectrum = np.abs(np.fft.rfft(bits * np.hanning(count))) ** 2
    band = count // 200
    signal = spectrum[11:16].sum()
    noise = spectrum[1:band + 1].sum() - signal
    assert 10 * np.log10(signal / noise) > 60


def test_states_follow_the_equations():
    # the first cycle starts at rest with both DAC levels at -1, so x1 ramps at (u + 1) / tau1
    _, samples, means = loop.simulate(np.array([0.25, 0.25]), delay=0.4, tau=(2.0, 1.0))
    assert samples[0, 1, 0] == pytest.approx(1.25 * 0.4 / 2)
    x1_end = 1.25 / 2
    assert samples[1, 0, 0] == pytest.approx(x1_end)
    # x2 is the integral of x1, and the mean of a ramp from 0 is half its end
    assert samples[1, 0, 1] == pytest.approx(x1_end / 2)
    assert means[0, 0] == pytest.approx(x1_end / 2)


def test_integrator_peaks_scale_with_full_scale():
    first = loop.integrator_peaks(0.25, 0.5)
    second = loop.integrator_peaks(0.25, 1.0)
    assert second == pytest.approx((2 * first[0], 2 * first[1]))
    assert first[0] == pytest.approx(0.5625, rel=0.01)


def test_window_swings_of_a_known_pattern():
    # 256 cycles of a square wave of +-1 on int1 and a constant 3 on int2, one placement
    high = np.where(np.arange(256) % 2 == 0, 1.0, -1.0)
    samples = np.stack([np.column_stack([high, np.full(256, 3.0)])] * 2, axis=1)
    samples[5, 0, 0] = 4.0
    means = samples.mean(axis=1)
    early, late = loop.window_swings(samples, means)
    assert early.shape == (1, 2)
    centre = means[:, 0].mean()
    assert early[0, 0] == pytest.approx(4.0 - centre)
    assert late[0, 0] == pytest.approx(1.0 + centre)
    assert early[0, 1] == pytest.approx(0.0)


def test_window_swings_need_the_whole_window():
    samples = np.zeros((255, 2, 2))
    with pytest.raises(ValueError):
        loop.window_swings(samples, samples[:, 0])


def test_floor_bounds_every_placement():
    # the floor at +0.25 FS covers the windows of a run at a nearby input
    floor = loop.swing_floor(0.25, 1.0, inputs=9, cycles=2048)
    _, samples, means = loop.simulate(np.full(2112, 0.2507))
    early, late = loop.window_swings(samples[64:], means[64:])
    peaks = loop.to_volts(np.maximum(early, late).max(axis=0), 1.0)
    assert np.all(peaks <= floor)
    assert np.all(peaks > 0.85 * floor)


def test_floor_grows_with_the_delay():
    late = loop.swing_floor(0.25, 1.0, delay=0.65, inputs=5, cycles=1024)
    early = loop.swing_floor(0.25, 1.0, delay=0.5, inputs=5, cycles=1024)
    assert late[0] > early[0]
