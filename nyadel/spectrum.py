"""In-band SNDR and harmonics of a coherent sine from the bitstream after READY."""
import sys

import numpy as np

from nyadel.waveform import MeasurementError, crossings, report, value_at

CLOCK_HZ = 40e6
BAND_HZ = 200e3
SETTLE_CYCLES = 64
COLUMNS = ("time", "clk", "ready", "dout", "vdd", "cycles")

# Hann main lobe of a coherent tone, and the DC bins it leaves
LOBE = 1
DC_BINS = 2


def bits_after_ready(columns, settle=SETTLE_CYCLES):
    """The bitstream (+1 or -1) at rising CLK edges, from settle cycles after READY.

    The bench writes the record length in its own column, because the tone is coherent with it.
    """
    time = columns["time"]
    count = int(round(np.median(columns["cycles"])))
    half = np.median(columns["vdd"]) / 2
    ready = crossings(time, columns["ready"], half, rising=True)
    if len(ready) != 1:
        raise MeasurementError(f"READY rises {len(ready)} times")
    edges = crossings(time, columns["clk"], half, rising=True)
    edges = edges[edges > ready[0]][settle:]
    if len(edges) < count:
        raise MeasurementError(f"only {len(edges)} clock edges after settling, {count} needed")
    return np.where(value_at(time, columns["dout"], edges[:count]) > half, 1.0, -1.0)


def power_spectrum(bits):
    """One-sided power of each bin, scaled so that a sine of amplitude 1 reads 1 over its lobe."""
    window = np.hanning(len(bits))
    spectrum = np.abs(np.fft.rfft(bits * window)) ** 2
    # a unit sine gives (sum w / 2)^2 at its bin; the Hann lobe adds 1/4 + 1 + 1/4 of that
    return spectrum / ((window.sum() / 2) ** 2 * 1.5)


def analyse(bits, clock_hz=CLOCK_HZ, band_hz=BAND_HZ, harmonics=(2, 3)):
    """SNDR, signal level and in-band harmonics of a coherent tone."""
    power = power_spectrum(bits)
    band = int(np.floor(band_hz / clock_hz * len(bits)))
    if band <= DC_BINS + 2 * LOBE + 1:
        raise MeasurementError(f"{len(bits)} bits leave too few bins in band")
    in_band = np.arange(DC_BINS, band + 1)
    tone = in_band[np.argmax(power[in_band])]
    if tone - LOBE < DC_BINS:
        raise MeasurementError("the tone sits in the DC bins")

    def lobe(centre):
        return np.arange(centre - LOBE, centre + LOBE + 1)

    signal = power[lobe(tone)].sum()
    rest = np.setdiff1d(in_band, lobe(tone))
    noise = power[rest].sum()
    if noise <= 0:
        raise MeasurementError("no noise in band")
    figures = {"sndr_db": 10 * np.log10(signal / noise),
               "signal_dbfs": 10 * np.log10(signal),
               "tone_hz": tone * clock_hz / len(bits)}
    for order in harmonics:
        centre = order * tone
        if centre + LOBE <= band:
            figures[f"hd{order}_dbc"] = 10 * np.log10(power[lobe(centre)].sum() / signal)
    return figures


def main():
    return report("spectrum", "sine.txt", COLUMNS, lambda columns: analyse(bits_after_ready(columns)))


if __name__ == "__main__":
    sys.exit(main())
