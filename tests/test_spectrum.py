"""In-band noise and dynamic range of the bitstream"""

import numpy as np
import pytest

from ricochet import spectrum

FS = 5.12e6
BAND = 10e3
OSR = FS / (2 * BAND)


def db(ratio):
    return 20 * np.log10(ratio)


def white(density, count, seed):
    """Gaussian samples of a given one-sided density (unit/sqrt(Hz)) at FS."""
    return np.random.default_rng(seed).normal(0, density * np.sqrt(FS / 2), count)


def tone(amplitude, frequency, count):
    return amplitude * np.sin(2 * np.pi * frequency * np.arange(count) / FS + 0.3)


def second_order(level, count, seed, dither=0.3):
    """Bits of a 1-bit modulator with NTF (1 - 1/z)^2 at a DC input, dithered at the comparator."""
    noise = np.random.default_rng(seed).uniform(-dither, dither, count)
    first = second = 0.0
    bits = np.empty(count, dtype=np.uint8)
    for index in range(count):
        bit = 1 if second + noise[index] >= 0 else 0
        feedback = 2 * bit - 1
        first += level - feedback
        second += first - feedback
        bits[index] = bit
    return bits


def test_white_noise_of_known_density():
    print("checking white noise of 1 uV/sqrt(Hz) in a 10 kHz and a 20 kHz band")
    samples = white(1e-6, 2**20, seed=1)
    assert db(spectrum.inband_noise(samples, FS, BAND) / (1e-6 * np.sqrt(BAND))) == pytest.approx(0, abs=0.5)
    assert db(spectrum.inband_noise(samples, FS, 2 * BAND) / (1e-6 * np.sqrt(2 * BAND))) == pytest.approx(0, abs=0.5)
    assert db(spectrum.inband_noise(samples + 0.5, FS, BAND) / (1e-6 * np.sqrt(BAND))) == pytest.approx(0, abs=0.5)


def test_linear_second_order_floor():
    print("checking y = u + (1 - 1/z)^2 e against its closed-form in-band noise")
    count = 2**21
    error = np.random.default_rng(2).uniform(-1, 1, count + 2)
    shaped = error[2:] - 2 * error[1:-1] + error[:-2]
    samples = shaped + tone(0.5, 100e3, count) + 0.1

    # sigma^2 (2/fs) integral of 16 sin^4(pi f/fs), with 16 sin^4 x = 6 - 8 cos 2x + 2 cos 4x
    angle = 2 * np.pi * BAND / FS
    integral = 6 * BAND - 8 * FS / (2 * np.pi) * np.sin(angle) + 2 * FS / (4 * np.pi) * np.sin(2 * angle)
    expected = np.sqrt(1 / 3 * 2 / FS * integral)
    assert db(spectrum.inband_noise(samples, FS, BAND) / expected) == pytest.approx(0, abs=0.5)


# The 1-bit loop only follows the textbook floor when the comparator is
# dithered (about +-0.3 here) and the input is not exactly zero. Without
# dither its idle tones move most of the noise out of band and the floor
# reads 5 to 30 dB low, and at zero input it reads about 5 dB high.
@pytest.mark.parametrize("level", [0.02, -0.05])
def test_one_bit_second_order_floor(level):
    print(f"checking a 1-bit second-order modulator at {level} against pi^4 / (5 OSR^5) Delta^2 / 12")
    bits = second_order(level, 2**18, seed=3)
    assert np.mean(2.0 * bits - 1) == pytest.approx(level, abs=1e-3)
    floor = np.sqrt(np.pi**4 / (5 * OSR**5) * 2**2 / 12)
    v_n, dr_db = spectrum.dynamic_range(bits, FS, 0.15)
    assert db(v_n / (0.15 * floor)) == pytest.approx(0, abs=3)
    assert dr_db == pytest.approx(db(50e-3 / np.sqrt(2) / (0.15 * floor)), abs=3)


def test_dynamic_range_of_random_bits():
    print("checking random bits, whose density is 2/fs, with V_REF of 150 and 300 mV")
    bits = np.random.default_rng(4).integers(0, 2, 2**20)
    expected = 0.15 * np.sqrt(2 * BAND / FS)
    v_n, dr_db = spectrum.dynamic_range(bits, FS, 0.15)
    assert db(v_n / expected) == pytest.approx(0, abs=0.5)
    assert dr_db == pytest.approx(db(50e-3 / np.sqrt(2) / expected), abs=0.5)

    # the same bits as -1/+1 and at twice V_REF
    assert spectrum.dynamic_range(2 * bits - 1, FS, 0.15) == pytest.approx((v_n, dr_db), rel=1e-12)
    doubled, dr_doubled = spectrum.dynamic_range(bits, FS, 0.30)
    assert doubled == pytest.approx(2 * v_n, rel=1e-12)
    assert dr_doubled == pytest.approx(dr_db - db(2), abs=1e-9)


def test_tones_on_either_side_of_the_band_edge():
    print("checking that tones below 10 kHz count as noise and tones above it do not")
    count = 2**20
    noise = white(1e-5, count, seed=5)
    alone = spectrum.inband_noise(noise, FS, BAND)
    for frequency in (10.5e3, 30e3, 200e3):
        above = spectrum.inband_noise(noise + tone(1.0, frequency, count), FS, BAND)
        assert db(above / alone) == pytest.approx(0, abs=0.05)
    for frequency in (1e3, 9.5e3):
        inside = spectrum.inband_noise(noise + tone(0.1, frequency, count), FS, BAND)
        assert db(inside / (0.1 / np.sqrt(2))) == pytest.approx(0, abs=0.5)


def test_bad_inputs_fail():
    print("checking empty, short, non-finite and out-of-range inputs")
    bits = np.random.default_rng(6).integers(0, 2, 2**16)
    for stream in ([], bits[:4000], np.r_[bits, np.nan], np.r_[bits, 2], np.r_[bits, -1], np.zeros(2**16),
                   bits.reshape(2, -1)):
        with pytest.raises(ValueError):
            spectrum.dynamic_range(stream, FS, 0.15)
    for v_ref in (0.0, -0.15, float("nan")):
        with pytest.raises(ValueError):
            spectrum.dynamic_range(bits, FS, v_ref)
    with pytest.raises(ValueError):
        spectrum.dynamic_range(bits, FS, 0.15, full_scale=0.0)
    for fs, band in ((FS, FS / 2), (FS, 0.0), (0.0, BAND), (FS, -BAND)):
        with pytest.raises(ValueError):
            spectrum.inband_noise(bits - 0.5, fs, band)
