"""SNDR of a record in the band from DC to BAND, from its Blackman-Harris windowed spectrum."""

import sys
from pathlib import Path

import numpy as np
from scipy.signal.windows import blackmanharris

SAMPLE_RATE = 2e6
BAND = 2e3

DC_BINS = 5                                   # bins 0..4
LOBE = 4                                      # the tone's main lobe is k0-4..k0+4
MIN_NOISE_BINS = 16
MIN_LAST_BIN = DC_BINS + 2 * LOBE + MIN_NOISE_BINS  # K >= 29: bins 5..K hold the lobe and 16 more
TONE_OVER_MEDIAN = 100.0                      # 20 dB
ROUNDING = 1e-20


class SndrError(ValueError):
    """A record whose SNDR can't be measured."""


def sndr_db(samples, sample_rate=SAMPLE_RATE, band=BAND):
    """SNDR in dB of a record (0/1 or -1/+1 decisions, or any real sequence) from DC to band.

    With w the 4-term Blackman-Harris window (periodic) and X = rfft(w x) over N samples, bin k
    holds

        P[k] = 2 |X[k]|^2 / (N sum(w^2))

    so that white noise of variance s^2 puts s^2 2 / N in each bin and s^2 2 band / fs in the band,
    and a tone of amplitude A puts A^2 / 2 in its main lobe. Dividing by sum(w^2) instead of
    sum(w)^2 is dividing by the window's noise power bandwidth, N sum(w^2) / sum(w)^2 = 2.00 bins.

    The band is bins 0..K, K = floor(band N / fs). Bins 0..4 hold DC and its leakage and count for
    neither signal nor noise. The tone is the largest of bins 5..K and the signal is its main lobe,
    k0-4..k0+4 (the whole lobe, also where it runs past the band edge). Noise plus distortion is
    the sum of every other bin of 5..K, scaled by (band N / fs) / (bins counted), so the 13 bins
    under the DC and tone lobes take the counted bins' mean. White noise then reads right at any
    record length, where the plain sum put the SNDR of white noise 1.0 dB high at N = 2^16. A
    harmonic or a second tone is counted high by the same factor (1.0 dB at N = 2^16, 0.01 dB at
    N = 2^22), which errs on the safe side.

    A record must leave at least 16 noise bins, K >= 29 (29000 samples at 2 MHz for 2 kHz). A tone
    must stand clear of DC (k0 >= 9), and its peak bin must stand 20 dB above the median of bins
    5..K and above the FFT's rounding (1e-20 of the record's mean square), or the record has no
    tone.
    """
    try:
        x = np.asarray(samples, dtype=float)
    except (TypeError, ValueError):
        raise SndrError("the record is not a sequence of numbers") from None
    if x.ndim != 1 or x.size == 0:
        raise SndrError(f"the record must be a non-empty one-dimensional sequence, not of shape {x.shape}")
    if not np.all(np.isfinite(x)):
        raise SndrError(f"the record holds a value that is not finite, at sample {int(np.argmin(np.isfinite(x)))}")
    if not 0 < band <= sample_rate / 2:
        raise SndrError(f"a band of {band:g} Hz is not between DC and Nyquist ({sample_rate / 2:g} Hz)")

    n = len(x)
    last = int(np.floor(band * n / sample_rate))  # K
    if last < MIN_LAST_BIN:
        raise SndrError(f"{n} samples resolve the {band:g} Hz band into {last + 1} bins, fewer than the "
                        f"{MIN_LAST_BIN + 1} needed for DC, the tone and {MIN_NOISE_BINS} noise bins")

    w = blackmanharris(n, sym=False)
    power = 2 * np.abs(np.fft.rfft(w * x)) ** 2 / (n * np.sum(w ** 2))

    band_bins = power[DC_BINS:last + 1]
    tone = DC_BINS + int(np.argmax(band_bins))
    if not power[tone] > TONE_OVER_MEDIAN * np.median(band_bins) or power[tone] <= ROUNDING * np.mean(x ** 2):
        raise SndrError("no tone stands above the noise in the band")
    if tone - LOBE < DC_BINS:
        raise SndrError(f"the tone, at {tone * sample_rate / n:g} Hz, is too near DC to tell from it")
    lobe = np.arange(tone - LOBE, tone + LOBE + 1)
    noise = np.setdiff1d(np.arange(DC_BINS, last + 1), lobe)

    signal = np.sum(power[lobe])
    scale = (band * n / sample_rate) / len(noise)
    with np.errstate(divide="ignore"):
        return float(10 * np.log10(signal / (scale * np.sum(power[noise]))))


def read_bits(path):
    """Decisions 0 and 1 of a file that holds one decision a line."""
    try:
        text = Path(path).read_text(encoding="ascii", errors="replace")
    except OSError as error:
        raise SndrError(f"can't read {path}: {error.strerror}") from None
    if not text.strip():
        raise SndrError(f"{path} holds no decision")
    lines = text.split("\n")
    if lines[-1] == "":
        lines.pop()
    bits = []
    for number, line in enumerate(lines, start=1):
        word = line.strip()
        if word not in ("0", "1"):
            raise SndrError(f"{path} line {number} holds {word!r}, not a decision 0 or 1")
        bits.append(int(word))
    return np.array(bits)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m turnsense.sndr FILE  (one decision 0 or 1 a line, at 2 MHz)", file=sys.stderr)
        return 2
    try:
        result = sndr_db(read_bits(argv[0]))
    except (SndrError, OSError) as error:
        print(f"Error: sndr: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {result:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
