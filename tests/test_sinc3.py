"""Sinc3 decimator of the bitstream"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ricochet import sinc3

ROOT = Path(__file__).resolve().parent.parent
R = sinc3.RATIO


def density(pattern, periods):
    return np.tile(np.array(pattern, dtype=np.uint8), periods * R // len(pattern))


def reference(bits):
    """Codes of three cascaded boxcars at the full rate, taken on the last bit of every period."""
    box = np.ones(R)
    full = np.convolve(np.convolve(np.convolve(2.0 * bits - 1, box), box), box)
    ends = np.arange(3 * R - 1, bits.size, R)
    return full[ends].astype(np.int64)


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_dc_codes_of_known_density():
    print("checking 5 and 3 of every 8 bits high against +-0.25 of full scale")
    high = sinc3.decimate(density([1, 1, 0, 1, 0, 1, 1, 0], 6))
    low = sinc3.decimate(density([0, 0, 1, 0, 1, 0, 0, 1], 6))
    assert high.size == low.size == 4
    assert np.all(high == 2**22)
    assert np.all(low == -(2**22))
    assert sinc3.FULL_SCALE == 2**24


def test_full_scale_step_both_ways():
    print("checking the two codes in a full-scale step and its reverse")
    up = sinc3.decimate(np.r_[np.zeros(4 * R), np.ones(4 * R)].astype(np.uint8))
    down = sinc3.decimate(np.r_[np.ones(4 * R), np.zeros(4 * R)].astype(np.uint8))

    # the last period carries C(R+2, 3) of the weight, the first C(R, 3)
    last = (R + 2) * (R + 1) * R // 6
    first = R * (R - 1) * (R - 2) // 6
    expected = [-(2**24), -(2**24), -(2**24) + 2 * last, 2**24 - 2 * first, 2**24, 2**24]
    assert list(up) == expected
    assert list(down) == [-code for code in expected]


def test_step_between_densities_settles_in_three_codes():
    print("checking a step from 5/8 to 1/8 high and back against a full-rate filter")
    five = density([1, 1, 0, 1, 0, 1, 1, 0], 5)
    one = density([0, 0, 0, 1, 0, 0, 0, 0], 5)
    for first, second, before, after in [(five, one, 2**22, -3 * 2**22), (one, five, -3 * 2**22, 2**22)]:
        bits = np.r_[first, second]
        codes = sinc3.decimate(bits)
        assert np.array_equal(codes, reference(bits))

        # the step starts in the window of code 3 and has left it by code 5
        assert np.all(codes[:3] == before)
        assert np.all(codes[5:] == after)
        assert before > codes[3] > codes[4] > after or before < codes[3] < codes[4] < after


def test_decimate_rejects_bad_streams():
    print("checking short, truncated and garbled streams")
    for bits in ([], np.ones(2 * R), np.ones(3 * R + 5), np.r_[np.ones(3 * R - 1), 2], [[0, 1]] * (3 * R)):
        with pytest.raises(ValueError):
            sinc3.decimate(np.asarray(bits))


def test_file_codes_and_format(tmp_path, capsys):
    print("decimating a file with line breaks and spaces")
    bits = density([1, 1, 0, 1, 0, 1, 1, 0], 4)
    lines = ["".join(map(str, bits[start:start + 100])) for start in range(0, bits.size, 100)]
    path = write(tmp_path, "bits.txt", "\n".join(lines[:3]) + " \r\n" + "\n".join(lines[3:]) + "\n")
    assert sinc3.main([str(path)]) == 0
    out = capsys.readouterr()
    assert out.out.splitlines()[1:] == [str(2**22)] * 2
    assert "2 settled codes" in out.err


@pytest.mark.parametrize("name, text, message", [
    ("empty.txt", "", "no bits"),
    ("blank.txt", "\n \n", "no bits"),
    ("garbled.txt", "01" * 200 + "\n0110x1" + "01" * 400, ":2:5: 'x' is not a bit"),
    ("truncated.txt", "01" * (3 * R // 2) + "1", "not a whole number"),
    ("short.txt", "01" * R, "fewer than"),
])
def test_command_rejects_bad_files(tmp_path, capsys, name, text, message):
    progress = f"checking that {name} fails"
    print(progress)
    path = write(tmp_path, name, text)
    assert sinc3.main([str(path)]) == 1
    out = capsys.readouterr()
    assert out.out == progress + "\n"
    assert message in out.err


def test_command_line_run_and_missing_file(tmp_path):
    print("running the module as a command on a good and a missing file")
    path = write(tmp_path, "bits.txt", "1" * (4 * R) + "\n")
    good = subprocess.run([sys.executable, "-m", "ricochet.sinc3", str(path)],
                          cwd=ROOT, capture_output=True, text=True)
    assert good.returncode == 0
    assert good.stdout.split() == [str(2**24)] * 2
    missing = subprocess.run([sys.executable, "-m", "ricochet.sinc3", str(tmp_path / "none.txt")],
                             cwd=ROOT, capture_output=True, text=True)
    assert missing.returncode == 1
    assert missing.stdout == ""
    assert "No such file" in missing.stderr


def test_weighted_window_spans_exactly_its_bits():
    print("sinc3 window of three 86-bit boxcars over 256 bits")
    weights = sinc3.window(256)
    assert weights.size == 256
    assert weights.sum() == 86**3
    assert np.array_equal(weights, weights[::-1])
    assert weights[0] == 1 and weights[128] == weights.max()
    with pytest.raises(ValueError):
        sinc3.window(255)


def test_weighted_mean_of_known_density():
    print("a 3-of-4 pattern and its complement over 256 bits")
    assert sinc3.weighted_mean(density([1, 1, 1, 0], 1)) == pytest.approx(0.5, abs=2e-4)
    assert sinc3.weighted_mean(density([0, 0, 0, 1], 1)) == pytest.approx(-0.5, abs=2e-4)
