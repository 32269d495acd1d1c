import math

import numpy as np
import pytest

from nyadel import loop, model, spectrum
from nyadel.waveform import MeasurementError

FULLSCALE = 0.5
K0, K1, K2 = loop.coefficients()
D1, D2 = loop.NTF_DENOMINATOR


def shares(samples, fullscale=FULLSCALE):
    """int1 and int2 states in full-scale shares, int2 scaled by TAU2, from volts."""
    return samples[..., 0] / fullscale, samples[..., 1] * loop.TAU2 / fullscale


def decisions(bits, samples, fullscale=FULLSCALE):
    """Quantizer input behind bits[n] for every clock but the last, from the next clock's samples."""
    x1, x2 = shares(samples[1:, 0], fullscale)
    dac2 = np.concatenate([[-1.0], bits[:-2]])
    return K1 * x1 + K2 * x2 - K0 * dac2


def in_band_bins(count):
    band = int(np.floor(spectrum.BAND_HZ / spectrum.CLOCK_HZ * count))
    return band + 1 - spectrum.DC_BINS - (2 * spectrum.LOBE + 1)


def noise_power(figures):
    """In-band noise of a record in the spectrum's units (a unit sine reads 1)."""
    return 10 ** ((figures["signal_dbfs"] - figures["sndr_db"]) / 10)


def harmonic_phasor(bits, order, tone_bin=model.TONE_BIN):
    return np.fft.rfft(bits * np.hanning(len(bits)))[order * tone_bin] / len(bits)


# ideal loop against its equations

def test_ideal_model_is_the_ideal_loop():
    inputs = model.tone(-6, cycles=4096, tone_bin=5)
    for delay, tau in ((0.5, (1.0, 1.0)), (0.4, (1.3, 0.9))):
        bits, samples = model.simulate(inputs, model.IDEAL.replace(delay=delay, tau1=tau[0], tau2=tau[1]))
        expected_bits, expected, _ = loop.simulate(inputs, delay, tau)
        np.testing.assert_array_equal(bits, expected_bits)
        np.testing.assert_allclose(samples, loop.to_volts(expected, FULLSCALE), rtol=0, atol=1e-12)


def test_bits_match_the_discrete_time_loop_of_the_ntf():
    # The loop filter 1/NTF - 1 = (a z^-1 + b z^-2) / (1 - z^-1)^2 acts on the bits, and a clock-long
    # input pulse through both integrators samples to (c1 + c2 z^-1) / (1 - z^-1)^2. Both double
    # integrators forget the start-up, so the recursion holds from the third decision on.
    a, b = D1 + 2, D2 - 1
    c1, c2 = 1.5 * a + 0.5 * b, 0.5 * (b - a)
    inputs = model.tone(-6, settle=0)
    bits, samples = model.simulate(inputs, model.IDEAL)
    y = list(decisions(bits, samples)[:2])
    v = list(bits[:2])
    for m in range(2, len(inputs)):
        y.append(2 * y[-1] - y[-2] + c1 * inputs[m] + c2 * inputs[m - 1] - a * v[-1] - b * v[-2])
        v.append(1.0 if y[-1] >= 0 else -1.0)
    np.testing.assert_array_equal(np.array(v), bits)


def test_sqnr_matches_the_in_band_noise_of_the_ntf():
    # The quantizer is taken as a gain K, fitted to each record by least squares, plus white error
    # of the fitted residual's variance, so the loop's noise transfer is 1 / (1 + K (1/NTF - 1)).
    # One record scatters by 2 dB, so we compare power averages over 16 tone phases. The loop comes
    # out about 1 dB better than this linear estimate, and we allow 1.5 dB.
    a, b = D1 + 2, D2 - 1
    omega = np.linspace(0, np.pi * 2 * spectrum.BAND_HZ / spectrum.CLOCK_HZ, 4001)
    delay = np.exp(-1j * omega)
    measured, predicted = [], []
    for phase in np.linspace(0, 2 * np.pi, 16, endpoint=False):
        bits, samples = model.simulate(model.tone(-6, phase=phase), model.IDEAL)
        y = decisions(bits, samples)[model.SETTLE_CYCLES:]
        v = bits[model.SETTLE_CYCLES:-1]
        gain = (v @ y) / (y @ y)
        ntf = (1 - delay) ** 2 / ((1 - delay) ** 2 + gain * (a * delay + b * delay ** 2))
        in_band = np.var(v - gain * y) / np.pi * np.trapezoid(np.abs(ntf) ** 2, omega)
        predicted.append(2 * in_band)
        measured.append(noise_power(spectrum.analyse(bits[model.SETTLE_CYCLES:])))
    assert 10 * np.log10(np.mean(predicted) / np.mean(measured)) == pytest.approx(0, abs=1.5)
    assert 10 * np.log10(10 ** -0.6 / np.mean(measured)) == pytest.approx(76.2, abs=1.0)


def test_dac1_levels_and_lag_follow_the_equations():
    lag, delay, tau1 = 0.25, 0.45, 1.4
    inputs = model.tone(-6, cycles=4096, tone_bin=5)
    bits, samples = model.simulate(inputs, model.IDEAL.replace(lag=lag, delay=delay, tau1=tau1))
    x1, _ = shares(samples)
    levels = np.concatenate([[-1.0, -1.0], bits])
    now, before, older = levels[1:-1], levels[:-2], np.concatenate([[-1.0], levels[:-3]])
    first = (inputs - (1 - lag) * before - lag * older) * delay / tau1
    second = (inputs - (1 - lag) * now - lag * before) * (1 - delay) / tau1
    np.testing.assert_allclose(x1[:, 1] - x1[:, 0], first, atol=1e-12)
    np.testing.assert_allclose(x1[1:, 0] - x1[:-1, 1], second[:-1], atol=1e-12)


# added noise, jitter and the comparator

def test_input_noise_sets_the_sndr():
    sigma, count = 0.01, model.CYCLES
    expected = 10 * np.log10(10 ** -0.6 / (2 * sigma ** 2 * in_band_bins(count) / (count / 2)))
    figures, = model.sweep(model.IDEAL.replace(noise=sigma), [-6], records=8)
    assert expected == pytest.approx(51.3, abs=0.1)
    assert figures["sndr_db"] == pytest.approx(expected, abs=1.0)


def test_jitter_adds_white_dac_error():
    # an edge late by t takes t * (new - old) of a full-scale clock from int1, independently each clock
    jitter, count = 2e-3, model.CYCLES
    parameters = model.IDEAL.replace(jitter=jitter)
    ideal, = model.sweep(model.IDEAL, [-6], records=4)
    noisy, = model.sweep(parameters, [-6], records=4)
    bits = model.sine(-6, parameters=parameters)
    steps = np.mean(np.diff(bits) ** 2)
    added = 2 * steps * jitter ** 2 * in_band_bins(count) / (count / 2)
    expected = 10 * np.log10(10 ** (noisy["signal_dbfs"] / 10) / (noise_power(ideal) + added))
    assert noisy["sndr_db"] == pytest.approx(expected, abs=1.0)


def test_late_decisions_keep_the_previous_bit():
    offset, late = 0.03, 0.05
    bits, samples = model.simulate(model.tone(-6, cycles=4096, tone_bin=5),
                                   model.IDEAL.replace(comparator_offset=offset, late_input=late))
    seen = decisions(bits, samples) + offset
    decided = np.where(seen >= 0, 1.0, -1.0)
    previous = np.concatenate([[-1.0], bits[:-2]])
    expected = np.where(np.abs(seen) < late, previous, decided)
    assert 50 < np.sum(np.abs(seen) < late) < 4000
    np.testing.assert_array_equal(bits[:-1], expected)


# int1's charge errors

def test_transition_charge_lands_at_the_dac_edge():
    error, tau1, tau2, delay = 0.02, 2.0, 1.5, 0.45
    base = model.IDEAL.replace(tau1=tau1, tau2=tau2, delay=delay)
    inputs = model.tone(-6, cycles=4096, tone_bin=5)
    bits, samples = model.simulate(inputs, base)
    _, changed = model.simulate(inputs, base.replace(per_transition=error))
    levels = np.concatenate([[-1.0], bits])
    first = int(np.argmax(levels[1:] != levels[:-1])) + 1
    difference = changed - samples
    np.testing.assert_allclose(difference[:first + 1].ravel(), 0, atol=1e-12)
    step = error / tau1
    assert difference[first + 1, 0, 0] == pytest.approx(step * FULLSCALE, rel=1e-9)
    assert difference[first + 1, 0, 1] == pytest.approx(step * (1 - delay) / tau2 * FULLSCALE / loop.TAU2, rel=1e-9)
    assert np.sign(difference[first + 1, 0, 0]) == 1


@pytest.mark.parametrize("error, reviewed", [(3e-4, -80), (1e-3, -69.5), (2e-3, -63)])
def test_transition_error_gives_the_reviewed_second_harmonic(error, reviewed):
    assert model.harmonic_dbc("transition", error) == pytest.approx(reviewed, abs=1.5)


def test_transition_error_for_minus_80_dbc():
    found = model.error_for_harmonic("transition")
    assert found == pytest.approx(3e-4, rel=0.15)
    assert model.harmonic_dbc("transition", found) == pytest.approx(-80, abs=1.0)
    doubled = model.harmonic_dbc("transition", 2 * found)
    assert doubled == pytest.approx(-80 + 6.02, abs=1.5)


@pytest.mark.parametrize("name", ["cubic", "input_cubic"])
def test_cubic_error_gives_the_third_harmonic(name):
    # u^3 of a sine of amplitude A carries A^3 / 4 at 3f, so the third harmonic is c A^2 / 4
    coefficient, amplitude = 1e-2, 10 ** (-6 / 20)
    bits = model.sine(-6, parameters=model.IDEAL.replace(**{name: coefficient}))
    expected = 20 * np.log10(coefficient * amplitude ** 2 / 4)
    assert spectrum.analyse(bits)["hd3_dbc"] == pytest.approx(expected, abs=0.5)


def test_cubic_error_for_minus_80_dbc():
    found = model.error_for_harmonic("cubic")
    assert 1.0e-3 < found < 1.7e-3
    assert model.harmonic_dbc("cubic", found) == pytest.approx(-80, abs=1.0)


@pytest.mark.parametrize("name, size, order", [("per_transition", 2e-3, 2), ("cubic", 1e-2, 3)])
def test_swapped_sign_flips_the_harmonic(name, size, order):
    # the ideal loop's own harmonic is taken out, so what is left is the error's alone
    ideal = harmonic_phasor(model.sine(-6, parameters=model.IDEAL), order)
    plus = harmonic_phasor(model.sine(-6, parameters=model.IDEAL.replace(**{name: size})), order) - ideal
    minus = harmonic_phasor(model.sine(-6, parameters=model.IDEAL.replace(**{name: -size})), order) - ideal
    assert abs(plus + minus) < 0.15 * abs(plus - minus)


# limits, slew and finite gain

def test_clipping_holds_int1_and_costs_sndr():
    limit = 0.35
    ideal_bits, ideal_samples = model.simulate(model.tone(-6), model.IDEAL)
    assert np.abs(ideal_samples[:, :, 0]).max() > 0.6
    bits, samples = model.simulate(model.tone(-6), model.IDEAL.replace(clip1=(-limit, limit)))
    assert samples[:, :, 0].max() <= limit + 1e-12
    assert samples[:, :, 0].min() >= -limit - 1e-12
    assert np.mean(np.abs(samples[:, :, 0]) > limit - 1e-9) > 0.01
    skip = model.SETTLE_CYCLES
    assert spectrum.analyse(bits[skip:])["sndr_db"] < spectrum.analyse(ideal_bits[skip:])["sndr_db"] - 15


def test_clipping_holds_int2():
    low, high = -0.15, 0.2
    bits, samples = model.simulate(model.tone(-6), model.IDEAL.replace(clip2=(low, high)))
    assert low - 1e-12 <= samples[:, :, 1].min() and samples[:, :, 1].max() <= high + 1e-12
    assert np.mean(samples[:, :, 1] > high - 1e-9) > 0.01
    assert np.mean(samples[:, :, 1] < low + 1e-9) > 0.01
    assert spectrum.analyse(bits[model.SETTLE_CYCLES:])["sndr_db"] < 65


def reference_states(inputs, bits, parameters, clocks, substeps=200):
    """Both states at each rising edge and DAC edge, by fine steps on the model's own bits."""
    p = parameters
    low1, high1 = (limit / p.fullscale for limit in p.clip1)
    low2, high2 = (limit * loop.TAU2 / p.fullscale for limit in p.clip2)
    levels = np.concatenate([[-1.0, -1.0], bits])
    x1 = x2 = 0.0
    states = np.empty((clocks, 2, 2))
    for n in range(clocks):
        for k, (length, level) in enumerate(((p.delay, levels[n]), (1 - p.delay, levels[n + 1]))):
            states[n, k] = x1, x2
            step = length / substeps
            for _ in range(substeps):
                following = min(max(x1 + (inputs[n] - level) / p.tau1 * step, low1), high1)
                x2 = min(max(x2 + (x1 + following) / 2 * step / p.tau2, low2), high2)
                x1 = following
    return states


def test_limits_follow_fine_steps():
    parameters = model.IDEAL.replace(clip1=(-0.35, 0.3), clip2=(-0.15, 0.2), tau1=1.2, tau2=0.9, delay=0.45)
    inputs = model.tone(-6, cycles=4096, tone_bin=5)
    bits, samples = model.simulate(inputs, parameters)
    clocks = 600
    x1, x2 = shares(samples[:clocks])
    expected = reference_states(inputs, bits, parameters, clocks)
    assert np.mean(np.isclose(samples[:clocks, :, 0], 0.3)) > 0.05
    assert np.mean(np.isclose(samples[:clocks, :, 1], 0.2)) > 0.05
    np.testing.assert_allclose(x1, expected[..., 0], atol=1e-9)
    np.testing.assert_allclose(x2, expected[..., 1], atol=1e-5)


def test_slew_limit_cuts_int1_slope():
    slew, delay = 1.0, 0.5
    inputs = model.tone(-6, cycles=4096, tone_bin=5)
    _, ideal = model.simulate(inputs, model.IDEAL)
    _, samples = model.simulate(inputs, model.IDEAL.replace(slew1=slew))
    for states in (ideal, samples):
        x1, _ = shares(states)
        slopes = np.abs(np.concatenate([x1[:, 1] - x1[:, 0], x1[1:, 0] - x1[:-1, 1]])) / delay
        if states is ideal:
            assert slopes.max() > 1.4
        else:
            assert slopes.max() <= slew + 1e-12
            assert np.mean(slopes > slew - 1e-9) > 0.1


def test_finite_gain_leaks_each_integrator():
    # From rest with the DAC at -1, int1 alone leaky follows x1' = (u + 1) - 2 x1 / A, and int2
    # alone leaky follows x2' = x1 - x2 / (TAU2 A) on int1's ramp x1 = (u + 1) t.
    share, time = 0.25, 0.5
    drive = share + 1

    gain = 20.0
    _, samples = model.simulate(np.full(2, share), model.IDEAL.replace(vx1=((-1.0, 1.0), (-1 / gain, 1 / gain))))
    pole = 2 / gain
    x1, _ = shares(samples)
    assert x1[0, 1] == pytest.approx(drive / pole * (1 - math.exp(-pole * time)), rel=1e-3)

    gain = 2.0
    _, samples = model.simulate(np.full(2, share), model.IDEAL.replace(vx2=((-1.0, 1.0), (-1 / gain, 1 / gain))))
    pole = 1 / (loop.TAU2 * gain)
    _, x2 = shares(samples)
    exact = drive * (time / pole - (1 - math.exp(-pole * time)) / pole ** 2)
    assert x2[0, 1] == pytest.approx(exact, rel=1e-3)
    assert x2[0, 1] < drive * time ** 2 / 2 * (1 - 0.01)


def test_finite_gain_raises_the_noise_floor():
    # Leaks of 2 / A per clock on int1 and 1 / (TAU2 A) on int2 lift the NTF's zeros off DC, and
    # the in-band noise grows by the ratio of the band integrals of the shaping.
    gain = 30.0
    table = ((-1.0, 1.0), (-1 / gain, 1 / gain))
    first, second = 2 / gain, 1 / (loop.TAU2 * gain)
    omega = np.linspace(0, np.pi * 2 * spectrum.BAND_HZ / spectrum.CLOCK_HZ, 2001)
    shaping = np.trapezoid((omega ** 2 + first ** 2) * (omega ** 2 + second ** 2), omega)
    expected = 10 * np.log10(shaping / np.trapezoid(omega ** 4, omega))
    ideal, = model.sweep(model.IDEAL, [-20], records=6)
    leaky, = model.sweep(model.IDEAL.replace(vx1=table, vx2=table), [-20], records=6)
    high, = model.sweep(model.IDEAL.replace(vx1=((-1.0, 1.0), (-1e-4, 1e-4))), [-20], records=6)
    assert expected == pytest.approx(9.9, abs=0.2)
    assert 10 * np.log10(noise_power(leaky) / noise_power(ideal)) == pytest.approx(expected, abs=2.5)
    assert 10 * np.log10(noise_power(high) / noise_power(ideal)) == pytest.approx(0, abs=1.0)


# static errors of the input path

def test_offset_moves_the_mean():
    bits, _ = model.simulate(np.zeros(8256), model.IDEAL.replace(offset=0.01))
    assert bits[64:].mean() == pytest.approx(0.01, abs=1e-3)
    bits, _ = model.simulate(np.zeros(8256), model.IDEAL.replace(offset=-0.01))
    assert bits[64:].mean() == pytest.approx(-0.01, abs=1e-3)


def test_input_gain_scales_the_tone():
    figures = spectrum.analyse(model.sine(-6, parameters=model.IDEAL.replace(input_gain=1.1)))
    assert figures["signal_dbfs"] == pytest.approx(-6 + 20 * np.log10(1.1), abs=0.05)


# summing weights

@pytest.mark.parametrize("int2, dac2", [(1.0, 1.6), (1.6, 1.0), (0.7, 1.2)])
def test_summing_weights_scale_their_own_coefficient(monkeypatch, int2, dac2):
    inputs = 0.3 * np.sin(2 * np.pi * np.arange(2048) / 512)
    bits, samples = model.simulate(inputs, model.IDEAL.replace(int2_weight=int2, dac2_weight=dac2))
    k0, k1, k2 = loop.coefficients()
    monkeypatch.setattr(model, "coefficients", lambda: (k0 * dac2, k1, k2 * int2))
    expected_bits, expected_samples = model.simulate(inputs, model.IDEAL)
    np.testing.assert_array_equal(bits, expected_bits)
    np.testing.assert_allclose(samples, expected_samples)


def test_a_stronger_dac2_needs_a_larger_int2():
    # DAC2 outweighs the integrators by more, so int2 must swing further to turn the decision
    inputs = np.full(2304, 0.25)
    _, plain = model.simulate(inputs, model.IDEAL)
    _, strong = model.simulate(inputs, model.IDEAL.replace(dac2_weight=1.6))
    assert np.abs(strong[256:, :, 1]).max() > 1.2 * np.abs(plain[256:, :, 1]).max()


# sweeps

def test_ideal_sweep_peaks_below_full_scale_and_overloads():
    results = model.sweep(model.IDEAL)
    sndr, amplitude = model.peak(results)
    assert 76 < sndr < 81
    assert -5 <= amplitude <= -1
    by_amplitude = {figures["amplitude_dbfs"]: figures["sndr_db"] for figures in results}
    assert by_amplitude[0] < sndr - 25
    assert by_amplitude[-40] == pytest.approx(by_amplitude[-20] - 20, abs=4)


def test_peak_needs_overload_on_the_sweep():
    results = [{"amplitude_dbfs": a, "sndr_db": s} for a, s in ((-20, 60), (-10, 70), (-6, 75))]
    with pytest.raises(MeasurementError):
        model.peak(results)
    with pytest.raises(MeasurementError):
        model.peak(list(reversed(results)))
    assert model.peak(results + [{"amplitude_dbfs": 0, "sndr_db": 40}]) == (75, -6)
    assert model.peak([results[2], {"amplitude_dbfs": 0, "sndr_db": 40}, *results[:2]]) == (75, -6)


def test_slow_time_constants_cost_sndr():
    slow = model.Parameters(tau1=1.51, tau2=1.36, lag=0.2, delay=0.53)
    amplitudes = (-40, -20, -6, -3, -1, 0)
    ideal = model.sweep(model.IDEAL, amplitudes, records=2)
    late = model.sweep(slow, amplitudes, records=2)
    assert model.peak(late)[0] < model.peak(ideal)[0] - 4


# parameters

@pytest.mark.parametrize("changes", [
    {"tau1": 0.0}, {"tau2": -1.0}, {"tau1": None}, {"lag": float("nan")}, {"lag": 1.0}, {"lag": -0.1},
    {"delay": 0.0}, {"delay": 1.2}, {"input_gain": 0.0}, {"input_cubic": -0.5}, {"offset": 0.7},
    {"per_transition": float("inf")}, {"cubic": "large"}, {"vx1": None}, {"vx1": ((0.0, 1.0), (0.0,))},
    {"vx2": ((1.0, 0.0), (0.0, 0.0))}, {"vx1": ((-1.0, 1.0), (1e-3, -1e-3))}, {"vx2": ((-1.0, float("nan")), (0, 0))},
    {"clip1": (0.3, -0.3)}, {"clip2": (0.0, 0.5)}, {"clip1": None}, {"slew1": 0.0}, {"slew1": -1.0},
    {"late_input": -1e-3}, {"noise": -1e-3}, {"jitter": -1e-4}, {"jitter": 0.02},
    {"delay": 0.02, "jitter": 0.005}, {"fullscale": 0.0}, {"comparator_offset": float("nan")},
    {"int2_weight": 0.0}, {"dac2_weight": -0.1}, {"int2_weight": float("nan")},
])
def test_bad_parameters_are_refused(changes):
    with pytest.raises(model.ParameterError):
        model.Parameters().replace(**changes)


def test_gain_table_takes_a_small_offset_residue():
    table = ((-1.0, -0.01, 0.01, 1.0), (-1e-3, 2e-6, -2e-6, 1e-3))
    assert model.Parameters(vx1=table).vx1[1] == table[1]


def test_unknown_parameter_is_refused():
    with pytest.raises(model.ParameterError):
        model.Parameters().replace(tau3=1.0)


@pytest.mark.parametrize("inputs", [[], [0.1, float("nan")], np.zeros((4, 2))])
def test_bad_inputs_are_refused(inputs):
    with pytest.raises(model.ParameterError):
        model.simulate(inputs)


def test_bad_search_is_refused():
    with pytest.raises(model.ParameterError):
        model.error_for_harmonic("offset")
    with pytest.raises(model.ParameterError):
        model.sine(-6, cycles=1024, tone_bin=600)


def _main_with(monkeypatch, isi_figures):
    """model.main on stand-in parameters and block figures, with the sweep stood in as well."""
    from nyadel import blocks, parameters

    monkeypatch.setattr(blocks, "environment", lambda: ("header", "netlist", "folder"))
    monkeypatch.setattr(parameters, "extract", lambda *arguments: (model.Parameters(), {"isi": isi_figures}))
    monkeypatch.setattr(model, "figures", lambda values: {"sndr_peak_db": 70.0})
    return model.main()


def test_main_prints_the_isi_records_harmonics(monkeypatch, capsys):
    assert _main_with(monkeypatch, {"int1_hd2_dbc": -68.75, "int1_hd3_dbc": -73.5}) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "isi_int1_hd2_dbc = -68.75" in lines
    assert "isi_int1_hd3_dbc = -73.5" in lines
    assert "sndr_peak_db = 70" in lines


@pytest.mark.parametrize("isi_figures", [{"int1_hd2_dbc": -68.75}, {"int1_hd2_dbc": -68.75, "int1_hd3_dbc": math.nan}, {}])
def test_main_fails_without_the_isi_records_harmonics(monkeypatch, capsys, isi_figures):
    assert _main_with(monkeypatch, isi_figures) == 1
    captured = capsys.readouterr()
    assert "int1_hd3_dbc" in captured.err
    assert "isi_int1" not in captured.out
