import numpy as np
import pytest

from nyadel import spectrum
from nyadel.waveform import MeasurementError

COUNT = 4096
BIN = 5


def tone(amplitude, bin_=BIN, count=COUNT, phase=0.3):
    return amplitude * np.sin(2 * np.pi * bin_ * np.arange(count) / count + phase)


def test_signal_level_of_a_half_scale_tone():
    figures = spectrum.analyse(tone(0.5) + 1e-6 * np.random.default_rng(1).standard_normal(COUNT))
    assert figures["signal_dbfs"] == pytest.approx(-6.02, abs=0.05)
    assert figures["tone_hz"] == pytest.approx(BIN * 40e6 / COUNT)


def test_sndr_of_a_tone_in_white_noise():
    # noise of rms 1e-3 over the whole Nyquist band puts 1e-6 * 2 * 200k / 40M in band
    noise = 1e-3 * np.random.default_rng(2).standard_normal(COUNT)
    figures = spectrum.analyse(tone(0.5) + noise)
    in_band = 1e-6 * 2 * 200e3 / 40e6
    expected = 10 * np.log10(0.125 / in_band)
    assert figures["sndr_db"] == pytest.approx(expected, abs=1.5)


def test_third_harmonic_level_and_order():
    # -60 dBc third harmonic, and a second harmonic 20 dB below it
    signal = tone(0.5) + tone(0.5e-3, 3 * BIN) + tone(0.5e-4, 2 * BIN)
    figures = spectrum.analyse(signal + 1e-7 * np.random.default_rng(3).standard_normal(COUNT))
    assert figures["hd3_dbc"] == pytest.approx(-60, abs=0.2)
    assert figures["hd2_dbc"] == pytest.approx(-80, abs=0.5)
    assert figures["sndr_db"] == pytest.approx(60, abs=0.2)


def test_harmonics_out_of_band_are_not_given():
    figures = spectrum.analyse(tone(0.5, bin_=8) + 1e-6 * np.random.default_rng(4).standard_normal(COUNT))
    assert "hd3_dbc" not in figures
    assert "hd2_dbc" in figures


def test_bitstream_of_a_tone():
    # a first-order modulator of a -6 dBFS tone: the bits carry it at the right level
    inputs = tone(0.5)
    state, bits = 0.0, np.empty(COUNT)
    for n, value in enumerate(inputs):
        bits[n] = 1.0 if state >= 0 else -1.0
        state += value - bits[n]
    figures = spectrum.analyse(bits)
    assert figures["signal_dbfs"] == pytest.approx(-6.02, abs=0.1)
    assert 30 < figures["sndr_db"] < 70


def test_too_short_a_record_fails():
    with pytest.raises(MeasurementError):
        spectrum.analyse(tone(0.5, bin_=1, count=256))


def waves(count, ready_at=1e-6, period=25e-9, step=2.5e-9, vdd=1.8):
    time = np.arange(0, ready_at + (spectrum.SETTLE_CYCLES + count + 4) * period, step)
    clock = np.where((time % period) < period / 2, vdd, 0.0)
    ready = np.where(time > ready_at, vdd, 0.0)
    # DOUT changes after each falling edge, high in the cycles of even index
    cycle = np.floor((time - period / 2) / period)
    dout = np.where((cycle % 2 == 0) & (time > ready_at), vdd, 0.0)
    return {"time": time, "clk": clock, "ready": ready, "dout": dout,
            "vdd": np.full_like(time, vdd), "cycles": np.full_like(time, count)}


def test_bits_follow_dout_at_rising_edges():
    bits = spectrum.bits_after_ready(waves(64))
    assert len(bits) == 64
    assert np.all(bits[1:] == -bits[:-1])


def test_record_shorter_than_asked_fails():
    columns = waves(64)
    columns["cycles"][:] = 4096
    with pytest.raises(MeasurementError):
        spectrum.bits_after_ready(columns)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert spectrum.main() == 1


def test_garbled_file_fails(tmp_path, monkeypatch):
    names = " ".join(spectrum.COLUMNS)
    (tmp_path / "sine.txt").write_text(f"{names}\n0 0 0 0 1.8 64\n1e-9 x 0 0 1.8 64\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert spectrum.main() == 1
