"""In-band noise and dynamic range of the bitstream"""

import numpy as np

BAND = 10e3
FULL_SCALE = 50e-3
SKIP_BINS = 3
MIN_BINS = 32


def inband_noise(samples, fs, band):
    """Rms of a real sequence from 0 to band (Hz), in the sequence's own unit.

    The mean is removed and a Hann window applied, and the one-sided PSD is
    scaled by the window's power so that it reads in unit^2/Hz. The DC bin and
    the two bins next to it hold what is left of the input's offset after the
    window, so they are not counted. The mean PSD of the other bins up to band
    is multiplied by band, which is exact for white noise and close for noise
    that rises with frequency, because the skipped bins hold little of it."""
    data = np.asarray(samples, dtype=float)
    if data.ndim != 1 or data.size == 0:
        raise ValueError("the samples must be a non-empty sequence")
    if not np.all(np.isfinite(data)):
        raise ValueError("the samples hold a value that is not finite")
    if not fs > 0 or not 0 < band < fs / 2:
        raise ValueError(f"the band edge {band} Hz must lie between 0 and half of {fs} Hz")
    last = int(np.floor(band * data.size / fs))
    if last - SKIP_BINS + 1 < MIN_BINS:
        needed = int(np.ceil((MIN_BINS + SKIP_BINS - 1) * fs / band))
        raise ValueError(f"{data.size} samples give fewer than {MIN_BINS} bins in band, {needed} are needed")

    # one-sided PSD through a Hann window
    window = np.hanning(data.size + 1)[:-1]
    spectrum = np.fft.rfft((data - data.mean()) * window)
    psd = 2 * np.abs(spectrum) ** 2 / (fs * np.sum(window**2))

    # mean over the band above the offset bins
    density = np.mean(psd[SKIP_BINS:last + 1])
    return float(np.sqrt(density * band))


def dynamic_range(bits, fs, v_ref, band=BAND, full_scale=FULL_SCALE):
    """In-band noise (V rms) and dynamic range (dB) of an undecimated bitstream.

    The bits are 0/1 or -1/+1 and are read as +-V_REF at the input, so the
    noise is input-referred. The range is that of a full-scale sine, whose
    rms is full_scale / sqrt(2), over the noise from 0 to band."""
    data = np.asarray(bits, dtype=float)
    if data.ndim != 1 or data.size == 0:
        raise ValueError("the bitstream must be a non-empty sequence")
    if not np.all(np.isfinite(data)):
        raise ValueError("the bitstream holds a value that is not finite")
    if not np.isfinite(v_ref) or v_ref <= 0:
        raise ValueError(f"V_REF of {v_ref} V is not positive")
    if not np.isfinite(full_scale) or full_scale <= 0:
        raise ValueError(f"the full scale of {full_scale} V is not positive")

    # map 0/1 to -1/+1
    if np.all((data == 0) | (data == 1)):
        data = 2 * data - 1
    elif not np.all(np.abs(data) == 1):
        raise ValueError("the bitstream holds a value other than 0/1 or -1/+1")

    noise = v_ref * inband_noise(data, fs, band)
    if noise == 0:
        raise ValueError("the bitstream has no noise in band, so it cannot be a modulator's output")
    return noise, float(20 * np.log10(full_scale / np.sqrt(2) / noise))
