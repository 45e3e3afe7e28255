"""Sinc3 decimator of the bitstream"""

import sys

import numpy as np

RATIO = 256
FULL_SCALE = RATIO**3
SETTLE = 3
WHITESPACE = np.frombuffer(b" \t\r\n", dtype=np.uint8)


def kernel():
    """Integer sinc3 weights over the three periods that one code spans, as a 3 x RATIO array.

    The 3 RATIO - 2 taps of the three cascaded boxcars end on the last bit of
    the third period, so the first two bits of the first period carry no
    weight. Every row sums to an integer and all rows sum to FULL_SCALE."""
    box = np.ones(RATIO, dtype=np.int64)
    taps = np.convolve(np.convolve(box, box), box)
    return np.concatenate([np.zeros(2, dtype=np.int64), taps]).reshape(SETTLE, RATIO)


def window(span):
    """Integer sinc3 weights of three cascaded boxcars whose 3 L - 2 taps span exactly span bits."""
    length, rest = divmod(span + 2, SETTLE)
    if rest or length < 1:
        raise ValueError(f"{span} bits are not 3 L - 2 for a whole boxcar length L")
    box = np.ones(length, dtype=np.int64)
    return np.convolve(np.convolve(box, box), box)


def weighted_mean(bits, span=RATIO):
    """Sinc3-weighted mean of exactly span bits, with a 1 as +1 and a 0 as -1.

    The weights fall to zero at both ends, so the integrators' states at the
    window's edges barely reach the mean. On an ideal second-order loop 256
    bits give the input within 1e-3 of itself, where a plain mean is only
    good to a step of 2/256."""
    data = np.asarray(bits)
    if data.ndim != 1 or data.size != span:
        raise ValueError(f"the weighted mean takes exactly {span} bits, not {data.size}")
    if not np.all((data == 0) | (data == 1)):
        raise ValueError("the bitstream holds a value other than 0 and 1")
    weights = window(span)
    return float(np.dot(weights, 2 * data.astype(np.int64) - 1) / weights.sum())


def decimate(bits):
    """Settled sinc3 codes of a 0/1 bitstream, one for every RATIO bits (20 kHz at 5.12 MHz).

    A 1 counts as +1 and a 0 as -1, and the DC gain is RATIO**3, so
    code / FULL_SCALE is V_S/V_REF and +-V_REF reads +-2**24. The filter's
    first two outputs still hold its zero start and are dropped, so code k
    ends on bit (k + 3) RATIO - 1 and a stream of n periods gives n - 2 codes.
    The group delay is 3 (RATIO - 1) / 2 bits (74.7 us). The length must be a
    whole number of periods and at least three periods."""
    data = np.asarray(bits)
    if data.ndim != 1:
        raise ValueError("the bitstream must be one-dimensional")
    if data.size == 0:
        raise ValueError("the bitstream is empty")
    if not np.all((data == 0) | (data == 1)):
        raise ValueError("the bitstream holds a value other than 0 and 1")
    if data.size % RATIO:
        raise ValueError(f"{data.size} bits are not a whole number of {RATIO}-bit periods")
    if data.size < SETTLE * RATIO:
        raise ValueError(f"{data.size} bits are fewer than the {SETTLE * RATIO} that one settled code needs")

    # map 0/1 to -1/+1, one row a period
    periods = (2 * data.astype(np.int64) - 1).reshape(-1, RATIO)
    weights = kernel()
    count = len(periods) - SETTLE + 1
    codes = np.zeros(count, dtype=np.int64)
    for row in range(SETTLE):
        codes += periods[row:row + count] @ weights[row]
    return codes


def read_bits(path):
    """Bits of a text file of '0' and '1' characters, with whitespace and line breaks ignored."""
    with open(path, "rb") as handle:
        text = handle.read()
    data = np.frombuffer(text, dtype=np.uint8)
    kept = np.flatnonzero(~np.isin(data, WHITESPACE))
    if kept.size == 0:
        raise ValueError(f"{path}: no bits")

    # locate the first character that is not a bit
    chars = data[kept]
    bad = np.flatnonzero((chars != ord("0")) & (chars != ord("1")))
    if bad.size:
        position = int(kept[bad[0]])
        line = text.count(b"\n", 0, position) + 1
        column = position - text.rfind(b"\n", 0, position)
        shown = text[position:position + 1].decode("latin-1")
        raise ValueError(f"{path}:{line}:{column}: {shown!r} is not a bit")
    return (chars == ord("1")).astype(np.uint8)


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m ricochet.sinc3 BITS.txt", file=sys.stderr)
        return 2
    try:
        print(f"sinc3: reading {argv[0]}", file=sys.stderr)
        bits = read_bits(argv[0])
        print(f"sinc3: decimating {bits.size} bits by {RATIO}", file=sys.stderr)
        codes = decimate(bits)
    except (OSError, ValueError) as error:
        print(f"sinc3: {error}", file=sys.stderr)
        return 1
    sys.stdout.write("".join(f"{code}\n" for code in codes))
    print(f"sinc3: {codes.size} settled codes, full scale {FULL_SCALE}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
