"""Phase margin from loop-gain files"""

import os
import sys

import numpy as np

from ricochet import wrdata


def read_loop_gain(path):
    """Read an ngspice wrdata file of a complex vector: frequency, real, imaginary."""
    data = wrdata.read(path)
    if data.shape[1] != 3:
        raise ValueError(f"{path}: expected frequency, real and imaginary")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def loop_figures(freq, loop_gain):
    """Phase margin in degrees and crossover frequency in Hz at the first unity crossing of T."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(loop_gain, dtype=complex)
    if freq.size < 2 or freq.shape != gain.shape:
        raise ValueError("frequency and loop gain must be two equal series")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise ValueError("the loop gain holds a value that is not finite")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("frequency must rise")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise ValueError("the loop gain is below one at the lowest frequency")
    if gain[0].real <= 0:
        raise ValueError("the loop gain is not positive at the lowest frequency, so the loop is not negative feedback")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise ValueError("the loop gain never falls to one")
    k = below[0]

    # interpolate the crossing on log magnitude and log frequency
    m0, m1 = np.log10(magnitude[k - 1]), np.log10(magnitude[k])
    share = m0 / (m0 - m1)
    phase = np.unwrap(np.angle(gain))
    crossing = phase[k - 1] + share * (phase[k] - phase[k - 1])
    log_freq = np.log10(freq[k - 1]) + share * (np.log10(freq[k]) - np.log10(freq[k - 1]))
    return float(180.0 + np.degrees(crossing)), float(10.0 ** log_freq)


def phase_margin(freq, loop_gain):
    """Phase margin in degrees at the first unity crossing of the return ratio T."""
    return loop_figures(freq, loop_gain)[0]


def main(argv):
    if not argv:
        print("usage: python3 -m ricochet.stability NAME=FILE[,FILE...] ...", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    for item in argv:
        name, _, files = item.partition("=")
        if not name or not files:
            print(f"stability: cannot read '{item}'", file=sys.stderr)
            return 2
        margins = []
        crossovers = []
        for file in files.split(","):
            path = os.path.join(folder, file)
            try:
                freq, gain = read_loop_gain(path)
                margin, crossover = loop_figures(freq, gain)
            except (OSError, ValueError) as error:
                print(f"stability: {error}", file=sys.stderr)
                return 1
            print(f"{file}: phase margin {margin:.1f} deg at {crossover / 1e6:.2f} MHz")
            margins.append(margin)
            crossovers.append(crossover)
        print(f"{name} = {min(margins):.2f}")
        print(f"{name}_crossover_mhz = {min(crossovers) / 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
