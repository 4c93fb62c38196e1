# Spectrum tests
import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from okesigma import spectrum
from okesigma.loop import simulate, sine_input
from okesigma.spectrum import (BAND, POINTS, SAMPLE_RATE, main, measure, measure_bitstream,
                               read_bitstream, worst_corner)

CASES = pathlib.Path(__file__).resolve().parent / "cases"
ROOT = pathlib.Path(__file__).resolve().parents[1]
TONE_CYCLES = 51
AMPLITUDE = 0.5
SEEDS = 16

# The specification's tone is exactly 10 kHz, which is 51.2 bins.
TEN_KHZ_CYCLES = 10e3 * POINTS / SAMPLE_RATE


def noisy_sine(snr_db, seed, amplitude=AMPLITUDE, cycles=TONE_CYCLES, offset=0.0):
    # set the noise variance so that its in-band share gives snr_db
    in_band_fraction = BAND / (SAMPLE_RATE / 2.0)
    variance = (AMPLITUDE ** 2 / 2.0) / 10.0 ** (snr_db / 10.0) / in_band_fraction
    rng = np.random.default_rng(seed)
    time = np.arange(POINTS)
    tone = amplitude * np.sin(2.0 * np.pi * cycles * time / POINTS + 0.4)
    return offset + tone + rng.normal(0.0, math.sqrt(variance), POINTS)


def mean_sndr(snr_db, amplitude=AMPLITUDE, cycles=TONE_CYCLES, offset=0.0):
    # Average the noise over 16 seeds, because one record scatters by about 0.45 dB.
    ratios = [10.0 ** (-measure(noisy_sine(snr_db, seed, amplitude, cycles, offset)).sndr_db / 10.0)
              for seed in range(SEEDS)]
    return -10.0 * math.log10(np.mean(ratios))


# Known-answer cases: (SNR, cycles, DC offset). The 100 dB case shows a
# window's lobe spreading past the tone bins.
KNOWN_CASES = [(70.0, TONE_CYCLES, 0.0), (70.0, TEN_KHZ_CYCLES, 0.0), (70.0, 51.5, 0.0),
               (70.0, TEN_KHZ_CYCLES, 0.05), (100.0, TEN_KHZ_CYCLES, 0.0)]


def known_case_errors():
    return [mean_sndr(snr_db, cycles=cycles, offset=offset) - snr_db
            for snr_db, cycles, offset in KNOWN_CASES]


def write_bits(path, bits):
    path.write_text("".join(f"{bit}\n" for bit in bits))


@pytest.mark.parametrize("snr_db", [60.0, 80.0])
def test_known_snr(snr_db):
    reading = mean_sndr(snr_db)
    print(f"spectrum: white noise at {snr_db:.0f} dB reads {reading:.2f} dB")
    assert abs(reading - snr_db) < 0.5


@pytest.mark.parametrize("snr_db, cycles, offset", KNOWN_CASES)
def test_known_snr_off_bin(snr_db, cycles, offset):
    reading = mean_sndr(snr_db, cycles=cycles, offset=offset)
    print(f"spectrum: {snr_db:.0f} dB sine at {cycles:.2f} bins with {offset} DC reads {reading:.2f} dB")
    assert abs(reading - snr_db) < 0.5


def doubled_window(points, kind="kaiser", single=spectrum.window):
    return single(points, kind) ** 2


def no_window(points, kind="kaiser"):
    return np.ones(points)


@pytest.mark.parametrize("mutation, name, value", [
    ("missing window", "window", no_window),
    ("doubled window", "window", doubled_window),
    ("DC counted as noise", "DC_BINS", 0),
    ("tone width cut to one bin", "TONE_HALF_WIDTH", 0),
])
def test_known_cases_catch_mutation(monkeypatch, mutation, name, value):
    # apply the slip to the measurement and expect a known case to miss
    monkeypatch.setattr(spectrum, name, value)
    errors = known_case_errors()
    print(f"spectrum: with {mutation} the known cases read {np.round(errors, 2)} dB off")
    assert max(abs(error) for error in errors) > 1.0


def test_no_harmonic_in_band_fails():
    # a 30 kHz tone puts its second harmonic out of band, so THD can't be read
    cycles = 30e3 * POINTS / SAMPLE_RATE
    with pytest.raises(ValueError, match="harmonic"):
        measure(noisy_sine(70.0, 0, cycles=cycles))
    print("spectrum: a tone with no in-band harmonic fails")


def test_amplitude_factor_of_two_is_caught():
    reading = mean_sndr(70.0, amplitude=2.0 * AMPLITUDE)
    print(f"spectrum: doubled tone over 70 dB noise reads {reading:.2f} dB")
    assert abs(reading - (70.0 + 20.0 * math.log10(2.0))) < 0.5
    assert abs(reading - 70.0) > 5.0


@pytest.mark.parametrize("thd_db", [-60.0, -80.0])
def test_known_third_harmonic(thd_db):
    time = np.arange(POINTS)
    phase = 2.0 * np.pi * TONE_CYCLES * time / POINTS
    third = AMPLITUDE * 10.0 ** (thd_db / 20.0)
    samples = AMPLITUDE * np.sin(phase) + third * np.sin(3.0 * phase + 1.0)
    samples += np.random.default_rng(3).normal(0.0, 1e-6, POINTS)
    figures = measure(samples)
    print(f"spectrum: 3rd harmonic at {thd_db:.0f} dBc reads THD {figures.thd_db:.2f} dBc, "
          f"tone {figures.tone_hz:.1f} Hz")
    assert abs(figures.thd_db - thd_db) < 0.5
    assert figures.tone_hz == pytest.approx(TONE_CYCLES * SAMPLE_RATE / POINTS, abs=1.0)


def test_worst_corner_order():
    sndr = [("tt", 84.1), ("ss_cold", 79.3), ("ff_hot", 81.7)]
    thd = [("tt", -91.0), ("ss_cold", -85.5), ("ff_hot", -88.2)]
    for results, higher_is_better, expected in ((sndr, True, ("ss_cold", 79.3)),
                                                (thd, False, ("ss_cold", -85.5))):
        forward = worst_corner(results, higher_is_better)
        backward = worst_corner(list(reversed(results)), higher_is_better)
        mapping = worst_corner(dict(reversed(results)), higher_is_better)
        print(f"spectrum: worst corner {forward} in both orders")
        assert forward == backward == mapping == expected

    # check that a swapped min/max is caught
    assert worst_corner(sndr, higher_is_better=False) == ("tt", 84.1)


def test_worst_corner_ties():
    results = [("ss_hot", 80.0), ("ff_cold", 80.0), ("tt", 85.0)]
    forward = worst_corner(results)
    backward = worst_corner(list(reversed(results)))
    print(f"spectrum: tie goes to {forward}")
    assert forward == backward == ("ff_cold", 80.0)


@pytest.mark.parametrize("results", [[], [("tt", float("nan"))], [("tt", 80.0), ("tt", 81.0)]])
def test_worst_corner_bad_input(results):
    print(f"spectrum: worst corner rejects {results}")
    with pytest.raises(ValueError):
        worst_corner(results)


def test_read_bitstream(tmp_path):
    bits = (np.random.default_rng(5).random(POINTS) < 0.5).astype(int)
    path = tmp_path / "bits.txt"
    write_bits(path, bits)
    read = read_bitstream(path)
    print(f"spectrum: read {len(read)} bits back")
    assert np.array_equal(read, bits)


@pytest.mark.parametrize("name, line", [
    ("bitstream_truncated.txt", 1001),
    ("bitstream_garbled_digit.txt", 17),
    ("bitstream_garbled_letter.txt", 24),
])
def test_bad_bitstream_files(name, line):
    with pytest.raises(ValueError, match=f"line {line}:") as error:
        read_bitstream(CASES / name)
    print(f"spectrum: {name} raises: {error.value}")


@pytest.mark.parametrize("content, line", [("0\n1\n \n", 3), ("0\n1 \n", 2), ("0\n\n1\n", 2)])
def test_blank_and_spaced_lines(tmp_path, content, line):
    path = tmp_path / "bits.txt"
    path.write_text(content)
    with pytest.raises(ValueError, match=f"line {line}:"):
        read_bitstream(path, points=1)
    print(f"spectrum: {content!r} rejected at line {line}")


def test_command_line(tmp_path, capsys):
    # write the ideal loop's bitstream and run the command on it
    bits = simulate(sine_input(POINTS, TONE_CYCLES, POINTS, -6.0))
    path = tmp_path / "bits.txt"
    write_bits(path, bits)
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "python"))
    run = subprocess.run([sys.executable, "-m", "okesigma.spectrum", str(path)],
                         capture_output=True, text=True, env=environment, check=False)
    print(f"spectrum: command printed {run.stdout.split()}")
    assert run.returncode == 0
    values = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert 70.0 < float(values["sndr_db"]) < 95.0
    assert float(values["thd_db"]) < -70.0

    # check that a bad file fails
    assert main([str(CASES / "bitstream_truncated.txt")]) != 0
    assert main([str(tmp_path / "missing.txt")]) != 0
    assert "line 1001" in capsys.readouterr().err


@pytest.mark.parametrize("cycles", [TONE_CYCLES, TEN_KHZ_CYCLES])
def test_ideal_loop_sndr(cycles):
    settle = 1024
    u = sine_input(settle + POINTS, cycles, POINTS, -6.0)
    figures = measure_bitstream(simulate(u))
    print(f"spectrum: ideal loop at -6 dBFS, {figures.tone_hz:.1f} Hz: "
          f"SNDR {figures.sndr_db:.2f} dB, THD {figures.thd_db:.2f} dBc")
    assert 75.0 < figures.sndr_db < 90.0
    assert math.isfinite(figures.thd_db)


# Short transistor records: 4,096 periods with the tone on bin 3 (9,375 Hz)
SHORT_POINTS = 4096
SHORT_CYCLES = 3


def short_measure(samples):
    return measure(samples, SHORT_POINTS, kind=spectrum.SHORT_WINDOW,
                   tone_half_width=spectrum.SHORT_TONE_HALF_WIDTH, dc_bins=spectrum.SHORT_DC_BINS)


def short_sine(snr_db, seed, offset=0.0, third_dbc=None):
    in_band_fraction = BAND / (SAMPLE_RATE / 2.0)
    variance = (AMPLITUDE ** 2 / 2.0) / 10.0 ** (snr_db / 10.0) / in_band_fraction
    phase = 2.0 * np.pi * SHORT_CYCLES * np.arange(SHORT_POINTS) / SHORT_POINTS + 0.4
    samples = offset + AMPLITUDE * np.sin(phase)
    if third_dbc is not None:
        samples += AMPLITUDE * 10.0 ** (third_dbc / 20.0) * np.sin(3.0 * phase + 1.0)
    return samples + np.random.default_rng(seed).normal(0.0, math.sqrt(variance), SHORT_POINTS)


@pytest.mark.parametrize("snr_db, offset", [(60.0, 0.0), (75.0, 0.0), (75.0, 0.05)])
def test_short_record_known_snr(snr_db, offset):
    # Average over 64 seeds, because 12 noise bins scatter by about 1.2 dB.
    ratios = [10.0 ** (-short_measure(short_sine(snr_db, seed, offset)).sndr_db / 10.0) for seed in range(64)]
    reading = -10.0 * math.log10(np.mean(ratios))
    print(f"spectrum: 4,096-point record, {snr_db:.0f} dB sine with {offset} DC reads {reading:.2f} dB")
    assert abs(reading - snr_db) < 0.5


def test_short_record_known_third_harmonic():
    figures = short_measure(short_sine(120.0, 0, third_dbc=-70.0))
    print(f"spectrum: 4,096-point record, 3rd harmonic at -70 dBc reads {figures.thd_db:.2f} dBc")
    assert abs(figures.thd_db + 70.0) < 0.5
    levels = dict(figures.harmonics_dbc)
    assert sorted(levels) == [2, 3, 4, 5]
    assert abs(levels[3] + 70.0) < 0.5
    assert max(levels[2], levels[4], levels[5]) < -100.0
    assert figures.tone_hz == pytest.approx(9375.0, abs=1.0)


def test_short_record_needs_its_own_window():
    # the default Kaiser lobes do not fit 16 band bins
    with pytest.raises(ValueError, match="bins"):
        measure(short_sine(75.0, 0), SHORT_POINTS)
    with pytest.raises(ValueError, match="window"):
        measure(short_sine(75.0, 0), SHORT_POINTS, kind="flat", tone_half_width=1, dc_bins=2)
    print("spectrum: a 4,096-point record fails with the long record's window")
