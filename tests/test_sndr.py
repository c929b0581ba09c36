import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.signal.windows import blackmanharris

from turnsense.loop import ideal_bits
from turnsense.sndr import BAND, SAMPLE_RATE, SndrError, main, read_bits, sndr_db

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def tone(n, cycles, amplitude=1.0, phase=0.0):
    """amplitude sin(2 pi cycles k / n + phase), k = 0..n-1: coherent for a whole number of cycles."""
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(n) / n + phase)


def db(ratio):
    return 10 * np.log10(ratio)


# A tone in white noise of known variance, on 2^16 samples. One record's estimate scatters by about
# 1 dB (one sigma) there, so we take the mean over 100 seeds, whose own scatter is about 0.1 dB.
NOISE_N = 2 ** 16
NOISE_CYCLES = 33  # 1007 Hz
SEEDS = range(1, 101)


@pytest.fixture(scope="module")
def white():
    return {seed: np.random.default_rng(seed).standard_normal(NOISE_N) for seed in SEEDS}


def expected_snr_db(amplitude, sigma):
    return db((amplitude ** 2 / 2) / (sigma ** 2 * 2 * BAND / SAMPLE_RATE))


@pytest.mark.parametrize("sigma", [0.01, 0.1])
def test_tone_in_white_noise(white, sigma):
    results = [sndr_db(tone(NOISE_N, NOISE_CYCLES) + sigma * white[seed]) for seed in SEEDS]
    assert np.mean(results) == pytest.approx(expected_snr_db(1.0, sigma), abs=0.3)


@pytest.mark.parametrize("amplitude, phase", [(-1.0, 0.0), (1.0, np.pi / 3), (1.0, -np.pi / 3), (-0.5, 2.0)])
def test_sign_and_phase_of_the_tone(white, amplitude, phase):
    results = []
    for seed in SEEDS:
        result = sndr_db(tone(NOISE_N, NOISE_CYCLES, amplitude, phase) + 0.01 * white[seed])
        # the same noise under a positive tone of the same size: only the tone's cross term with the noise differs
        reference = sndr_db(tone(NOISE_N, NOISE_CYCLES, abs(amplitude)) + 0.01 * white[seed])
        assert result == pytest.approx(reference, abs=0.02)
        results.append(result)
    assert np.mean(results) == pytest.approx(expected_snr_db(amplitude, 0.01), abs=0.3)


# Tones without noise, on 2^16 samples (30.5 Hz bins, 65 bins in the band)
N = 2 ** 16


def scale_db(n, noise_bins, sample_rate=SAMPLE_RATE, band=BAND):
    """What the estimator adds to the counted bins: the band's width in bins over the bins counted."""
    return db((band * n / sample_rate) / noise_bins)


def counted_bins(n, tone_bin, sample_rate=SAMPLE_RATE, band=BAND):
    """Bins 5..K less the tone's k0-4..k0+4."""
    last = int(band * n / sample_rate)
    return sum(1 for k in range(5, last + 1) if abs(k - tone_bin) > 4)


@pytest.mark.parametrize("cycles, tone_bin", [(20, 20), (19.7, 20)])  # 610 Hz coherent, and 601 Hz between bins
@pytest.mark.parametrize("ratio", [1e-2, 1e-3])
def test_third_harmonic_in_the_band(cycles, tone_bin, ratio):
    x = tone(N, cycles) + tone(N, 3 * cycles, ratio, 0.4)
    expected = -20 * np.log10(ratio) - scale_db(N, counted_bins(N, tone_bin))
    assert sndr_db(x) == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("cycles", [33.5, 40.25, 60.5])
def test_tone_between_bins_keeps_its_whole_main_lobe(cycles):
    # the lobe is +-4 bins; with +-3 a tone half a bin off would leave -58 dB in the noise
    assert sndr_db(tone(N, cycles)) > 85


@pytest.mark.parametrize("cycles, noise_bins", [(33, 52), (9, 52), (63, 54)])
def test_noise_bins_are_counted_one_by_one(cycles, noise_bins):
    # Of bins 0..65 the noise is 5..65 less the tone's k0-4..k0+4, which for a tone at bin 63 runs
    # past the edge. A coherent tone at bin 45, 40 dB down, puts all of its power in its own lobe,
    # and one bin more or less in the count is 0.08 dB.
    assert counted_bins(N, cycles) == noise_bins
    x = tone(N, cycles) + tone(N, 45, 0.01)
    assert sndr_db(x) == pytest.approx(40.0 - scale_db(N, noise_bins), abs=0.01)


@pytest.mark.parametrize("cycles", [33, 9, 63])
def test_flat_spectrum_reads_its_own_level(cycles):
    # A click where the window is 1 (sample N/2) has a flat spectrum, 2 h^2 / (N sum(w^2)) in each
    # bin, which is what white noise of the same power leaves. The bins left out take the counted
    # bins' mean, so the band holds band N / fs of them wherever the tone sits.
    x = tone(N, cycles)
    x[N // 2] += 2.0
    per_bin = 2 * 2.0 ** 2 / (N * np.sum(blackmanharris(N, sym=False) ** 2))
    assert sndr_db(x) == pytest.approx(db(0.5 / (per_bin * BAND * N / SAMPLE_RATE)), abs=0.01)


@pytest.mark.parametrize("large, small, tone_bin", [(16.3, 49.1, 16), (49.1, 16.3, 49)])  # 497 Hz and 1498 Hz
def test_larger_of_two_tones_is_the_signal(large, small, tone_bin):
    x = tone(N, large) + tone(N, small, 0.1, 1.0)
    assert sndr_db(x) == pytest.approx(20.0 - scale_db(N, counted_bins(N, tone_bin)), abs=0.2)


def test_tone_outside_the_band_is_neither_signal_nor_noise():
    # 10 kHz at full size and 2.1 kHz just past the edge count for nothing; 1 kHz is the signal and
    # 1.5 kHz, 40 dB under it, the distortion
    x = tone(N, 327.68) + tone(N, 68.8, 0.3) + tone(N, 33, 0.1) + tone(N, 49, 1e-3)
    assert sndr_db(x) == pytest.approx(40.0 - scale_db(N, counted_bins(N, 33)), abs=0.1)


def test_band_and_sample_rate_are_taken():
    x = tone(N, 33) + tone(N, 120, 0.01)  # 1007 Hz and 3662 Hz
    assert sndr_db(x) > 150
    wide = 40.0 - scale_db(N, counted_bins(N, 33, band=4e3), band=4e3)
    assert sndr_db(x, band=4e3) == pytest.approx(wide, abs=0.1)
    slow = 40.0 - scale_db(N, counted_bins(N, 33, sample_rate=1e6), sample_rate=1e6)
    assert sndr_db(x, sample_rate=1e6) == pytest.approx(slow, abs=0.1)  # 1.83 kHz at 1 MHz


# Bitstreams of the ideal loop: a -6 dBFS tone is 0.25 in DAC units (full scale is half the DAC)
BITS_N = 2 ** 20
BITS_CYCLES = 509  # 970.8 Hz, a prime number of cycles


@pytest.fixture(scope="module")
def bitstreams():
    return {amplitude: ideal_bits(tone(BITS_N, BITS_CYCLES, amplitude)) for amplitude in (0.25, 0.125)}


def independent_sndr_db(bits, x):
    """Least-squares sine fit, then the in-band power of the residual by an FFT without a window.

    The fit's DC term removes the offset of a 0/1 coding. The record must wrap without a step: its
    x - y sums to zero, so the first integrator ends where it started, and the coherent tone and the
    noise are then periodic enough for the plain DFT.
    """
    assert abs(np.sum(x - bits)) < 1e-6
    n = len(bits)
    angle = 2 * np.pi * BITS_CYCLES * np.arange(n) / n
    basis = np.column_stack([np.ones(n), np.cos(angle), np.sin(angle)])
    coefficients = np.linalg.lstsq(basis, bits, rcond=None)[0]
    residual = bits - basis @ coefficients
    last = int(BAND * n / SAMPLE_RATE)
    noise = 2 * np.sum(np.abs(np.fft.rfft(residual)[1:last + 1]) ** 2) / n ** 2
    return db((coefficients[1] ** 2 + coefficients[2] ** 2) / 2 / noise)


@pytest.mark.parametrize("amplitude", [0.25, 0.125])
def test_bitstream_against_an_independent_computation(bitstreams, amplitude):
    bits = bitstreams[amplitude]
    result = sndr_db(bits)
    assert result == pytest.approx(independent_sndr_db(bits, tone(BITS_N, BITS_CYCLES, amplitude)), abs=1.0)
    assert 100 < result < 120


def test_bitstream_codings_agree(bitstreams):
    bits = bitstreams[0.25]
    assert sndr_db((bits + 1) // 2) == pytest.approx(sndr_db(bits), abs=1e-9)


def test_halving_the_tone_costs_six_db(bitstreams):
    # At this tone the ideal loop's in-band noise hardly moves with the input (the independent
    # computation gives 5.7 dB); at other tones near 1 kHz the loop's own noise falls by up to 2 dB.
    assert sndr_db(bitstreams[0.25]) - sndr_db(bitstreams[0.125]) == pytest.approx(6.0, abs=1.0)


# Records that can't be measured
@pytest.mark.parametrize("samples", [[], np.zeros((2, 40000)), np.zeros((40000, 1)), 3.0, ["a", "b"]])
def test_record_that_is_not_a_sequence_fails(samples):
    with pytest.raises(SndrError):
        sndr_db(samples)


@pytest.mark.parametrize("bad", [np.nan, np.inf, -np.inf])
def test_value_that_is_not_finite_fails(bad):
    x = tone(N, 33)
    x[1000] = bad
    with pytest.raises(SndrError, match="sample 1000"):
        sndr_db(x)


def test_truncated_record_fails():
    with pytest.raises(SndrError, match="512 samples"):
        sndr_db(ideal_bits(tone(512, 1, 0.25)))


def test_shortest_record_has_sixteen_noise_bins():
    # 29000 samples put the band edge at bin 29: 5 DC bins, 9 of the tone and 16 of noise
    x = tone(29000, 15) + tone(29000, 25, 0.01)
    assert counted_bins(29000, 15) == 16
    assert sndr_db(x) == pytest.approx(40.0 - scale_db(29000, 16), abs=0.1)
    with pytest.raises(SndrError):
        sndr_db(x[:28999])


@pytest.mark.parametrize("level", [0.0, 1.0, -1.0, 0.5])
def test_constant_record_has_no_tone(level):
    with pytest.raises(SndrError, match="no tone"):
        sndr_db(np.full(N, level))


def test_bitstream_of_no_input_has_no_tone():
    bits = ideal_bits(np.zeros(N))
    with pytest.raises(SndrError, match="no tone"):
        sndr_db((bits + 1) // 2)


def test_white_noise_has_no_tone():
    with pytest.raises(SndrError, match="no tone"):
        sndr_db(np.random.default_rng(3).standard_normal(N))


def test_tone_at_dc_leakage_fails():
    # bin 9 is the lowest tone whose lobe stays clear of bins 0..4
    with pytest.raises(SndrError, match="near DC"):
        sndr_db(tone(N, 8))


@pytest.mark.parametrize("band", [1.1e6, 0.0, -2e3])
def test_band_beyond_nyquist_fails(band):
    with pytest.raises(SndrError):
        sndr_db(tone(N, 33), band=band)


# Files of decisions
def test_read_bits_takes_whitespace_and_a_trailing_newline(tmp_path):
    for text in ("1\n0\n1\n", " 1 \r\n\t0\n1", "1\n0\n1"):
        path = tmp_path / "bits.txt"
        path.write_bytes(text.encode())
        assert read_bits(path).tolist() == [1, 0, 1]


@pytest.mark.parametrize("name, line", [("sndr_two.txt", 4), ("sndr_half.txt", 3), ("sndr_text.txt", 3),
                                        ("sndr_empty_line.txt", 3)])
def test_garbled_file_fails_at_its_line(name, line):
    with pytest.raises(SndrError, match=f"line {line} "):
        read_bits(CASES / name)


def test_empty_file_fails():
    with pytest.raises(SndrError, match="no decision"):
        read_bits(CASES / "sndr_empty.txt")


def test_second_trailing_newline_is_an_empty_line(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("1\n0\n\n")
    with pytest.raises(SndrError, match="line 3 "):
        read_bits(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SndrError, match="can't read"):
        read_bits(tmp_path / "nothing.txt")


# The command
def run_sndr(*arguments):
    return subprocess.run([sys.executable, "-m", "turnsense.sndr", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def test_command_prints_one_line(tmp_path):
    bits = (ideal_bits(tone(N, 33, 0.25)) + 1) // 2
    path = tmp_path / "bits.txt"
    path.write_text("".join(f"{bit}\n" for bit in bits))
    done = run_sndr(path)
    assert done.returncode == 0, done.stderr
    match = re.fullmatch(r"sndr_db = (\d+\.\d\d)\n", done.stdout)
    assert match, done.stdout
    assert float(match[1]) == pytest.approx(sndr_db(bits), abs=0.005)


@pytest.mark.parametrize("name", ["sndr_two.txt", "sndr_empty.txt", "missing.txt"])
def test_command_fails_on_a_bad_file(name):
    done = run_sndr(CASES / name)
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.startswith("Error: sndr: ")


def test_command_fails_on_a_record_without_a_tone(tmp_path):
    path = tmp_path / "ones.txt"
    path.write_text("1\n" * N)
    done = run_sndr(path)
    assert (done.returncode, done.stdout) == (1, "")
    assert "no tone" in done.stderr


@pytest.mark.parametrize("arguments", [[], ["a.txt", "b.txt"]])
def test_command_needs_one_file(arguments, capsys):
    assert main(arguments) == 2
    assert capsys.readouterr().err.startswith("usage: ")


def test_command_without_a_file_exits_two():
    done = run_sndr()
    assert done.returncode == 2
    assert "usage" in done.stderr
