# Bitstream spectrum
import argparse
import math
import sys
from typing import NamedTuple

import numpy as np

POINTS = 2 ** 16
SAMPLE_RATE = 12.8e6
BAND = 50e3
HARMONICS = range(2, 6)

# A Kaiser window with beta 20 keeps a tone's leakage 150 dB down beyond
# 6.5 bins, whether or not the tone sits on a bin, while a modulator's floor
# is about 90 dB down. Hann leaks -50 dB at 4 bins from a tone between bins.
KAISER_BETA = 20.0

# Take eight bins either side of a tone and at DC, one more than the window's
# main lobe.
TONE_HALF_WIDTH = 8
DC_BINS = TONE_HALF_WIDTH

# A short transistor record of 4,096 periods holds only 16 bins in the band,
# too few for the Kaiser window's lobes. Its tone sits on a bin, so a Hann
# window, whose lobe then spans one bin either side, does with one bin either
# side of the tone and two at DC.
SHORT_WINDOW = "hann"
SHORT_TONE_HALF_WIDTH = 1
SHORT_DC_BINS = 2


class Figures(NamedTuple):
    sndr_db: float
    thd_db: float
    tone_hz: float
    # (order, dBc) of each harmonic that folds into the band
    harmonics_dbc: tuple = ()


def read_bitstream(path, points=POINTS):
    """Read one '0' or '1' a line and return the bits as a uint8 array."""
    bits = []
    with open(path, "r", encoding="ascii", errors="replace", newline="") as stream:
        for number, line in enumerate(stream, start=1):
            token = line.rstrip("\n")
            if token.endswith("\r"):
                token = token[:-1]
            if token not in ("0", "1"):
                raise ValueError(f"{path}: line {number}: expected '0' or '1', found {token!r}")
            bits.append(token == "1")

    if len(bits) < points:
        raise ValueError(f"{path}: line {len(bits) + 1}: file ends after {len(bits)} bits, "
                         f"{points} are required")
    return np.array(bits, dtype=np.uint8)


def window(points, kind="kaiser"):
    """Periodic Kaiser or Hann window."""
    if kind == "kaiser":
        return np.kaiser(points + 1, KAISER_BETA)[:-1]
    if kind == "hann":
        return np.hanning(points + 1)[:-1]
    raise ValueError(f"unknown window {kind!r}")


def power_spectrum(samples, kind="kaiser"):
    """One-sided power of the windowed record, per FFT bin."""
    return np.abs(np.fft.rfft(samples * window(len(samples), kind))) ** 2


def tone_bins(center, last_bin, half_width):
    low = max(center - half_width, 0)
    high = min(center + half_width, last_bin)
    return set(range(low, high + 1))


def fold(frequency_bin, points):
    frequency_bin %= points
    return points - frequency_bin if frequency_bin > points // 2 else frequency_bin


def measure(samples, points=POINTS, sample_rate=SAMPLE_RATE, band=BAND, kind="kaiser",
            tone_half_width=None, dc_bins=None):
    """SNDR (dB) and THD (dBc) of the strongest in-band tone in the last `points` samples."""
    tone_half_width = TONE_HALF_WIDTH if tone_half_width is None else tone_half_width
    dc_bins = DC_BINS if dc_bins is None else dc_bins
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < points:
        raise ValueError(f"need {points} samples, got {samples.size}")
    if not np.all(np.isfinite(samples)):
        raise ValueError("samples contain NaN or infinity")

    # drop start-up settling
    power = power_spectrum(samples[-points:], kind)
    band_bin = int(math.floor(band / sample_rate * points))
    if band_bin <= dc_bins + tone_half_width:
        raise ValueError(f"band of {band} Hz holds only {band_bin} bins")

    # find the tone
    in_band = np.arange(dc_bins, band_bin + 1)
    peak = int(in_band[np.argmax(power[in_band])])
    signal = tone_bins(peak, band_bin, tone_half_width) - set(range(dc_bins))
    signal_bins = np.array(sorted(signal))
    signal_power = power[signal_bins].sum()
    if signal_power <= 0.0:
        raise ValueError("no tone in band")
    center = float(np.sum(signal_bins * power[signal_bins]) / signal_power)

    # Scale the noise from the bins kept to the whole band, because the skipped DC
    # and tone bins would otherwise read as missing noise (0.16 dB at a 10 kHz tone).
    noise_bins = np.array(sorted(set(in_band) - signal))
    noise_power = power[noise_bins].mean() * band_bin

    # sum harmonics that fold into the band
    harmonic = set()
    levels = []
    for order in HARMONICS:
        harmonic_bin = fold(int(round(order * center)), points)
        if harmonic_bin <= band_bin:
            bins = tone_bins(harmonic_bin, band_bin, tone_half_width) - signal - set(range(dc_bins))
            harmonic |= bins
            if bins:
                order_power = power[sorted(bins)].sum()
                levels.append((order, 10.0 * math.log10(order_power / signal_power)
                               if order_power > 0.0 else -math.inf))
    harmonic -= signal | set(range(dc_bins))
    if not harmonic:
        raise ValueError(f"no harmonic of the tone at {center * sample_rate / points:.1f} Hz "
                         f"falls in the band, so THD is undefined")
    harmonic_power = power[sorted(harmonic)].sum()
    if noise_power <= 0.0 or harmonic_power <= 0.0:
        raise ValueError("noise or harmonic power is zero")

    sndr_db = 10.0 * math.log10(signal_power / noise_power)
    thd_db = 10.0 * math.log10(harmonic_power / signal_power)
    if not (math.isfinite(sndr_db) and math.isfinite(thd_db)):
        raise ValueError(f"SNDR {sndr_db} dB or THD {thd_db} dBc is not finite")
    return Figures(sndr_db, thd_db, center * sample_rate / points, tuple(levels))


def measure_bitstream(bits, points=POINTS, sample_rate=SAMPLE_RATE, band=BAND, **analysis):
    """Measure a 0/1 bitstream, mapped to -1/+1."""
    return measure(2.0 * np.asarray(bits, dtype=float) - 1.0, points, sample_rate, band, **analysis)


def worst_corner(results, higher_is_better=True):
    """Return (corner, figure) of the worst corner, ties going to the first corner name."""
    pairs = list(results.items()) if hasattr(results, "items") else [tuple(pair) for pair in results]
    if not pairs:
        raise ValueError("no corner results")

    names = [name for name, _ in pairs]
    if len(set(names)) != len(names):
        raise ValueError("corner names repeat")
    for name, figure in pairs:
        if figure is None or not math.isfinite(float(figure)):
            raise ValueError(f"corner {name}: figure is {figure}")

    # rank worst first, then by name
    sign = 1.0 if higher_is_better else -1.0
    name, figure = min(pairs, key=lambda pair: (sign * float(pair[1]), str(pair[0])))
    return name, figure


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m okesigma.spectrum",
                                     description="SNDR and THD of a bitstream file")
    parser.add_argument("file", help="text file, one '0' or '1' a line")
    parser.add_argument("--points", type=int, default=POINTS)
    parser.add_argument("--fs", type=float, default=SAMPLE_RATE, help="sample rate in Hz")
    parser.add_argument("--band", type=float, default=BAND, help="signal band in Hz")
    arguments = parser.parse_args(argv)

    try:
        bits = read_bitstream(arguments.file, arguments.points)
        figures = measure_bitstream(bits, arguments.points, arguments.fs, arguments.band)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"tone_hz = {figures.tone_hz:.1f}")
    print(f"sndr_db = {figures.sndr_db:.2f}")
    print(f"thd_db = {figures.thd_db:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
