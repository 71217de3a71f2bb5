"""Sinc2-weighted decoding of the demodulated bitstream.

The window spans one full system-chop period, 192 cycles, with triangular
weights w[i] = min(i + 1, 192 - i). Both chop halves carry the same total
weight, so an offset that the system chopper modulates cancels exactly when
the window starts on a system-chop edge.
"""
import argparse
import sys

import numpy as np

from measure.waveform import MeasureError, cycle_number, column, read_wrdata, rising_edges, sample

WINDOW = 192
FULL_SCALE_V = 0.2
VREF_V = 0.3


def weights(length=WINDOW):
    if length < 2 or length % 2:
        raise MeasureError(f"sinc2 window must be even and at least 2, not {length}")
    index = np.arange(length)
    return np.minimum(index + 1, length - index).astype(float)


def decode(bits, vref=VREF_V):
    """Input-referred value in volts of a window of bits (1 means v = +1)."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) != WINDOW:
        raise MeasureError(f"decoding needs {WINDOW} bits, got {bits.size}")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("decoding needs bits of 0 or 1")
    w = weights()
    return vref * float(np.sum(w * (2 * bits - 1)) / np.sum(w))


def bits_from_waveform(table, vdd, first_edge, delay=200e-9, count=WINDOW):
    """DOUT after each of count PH1 rises, from edge first_edge (counted from 1) on."""
    time = column(table, "time")
    ph1 = column(table, "v(ph1)")
    dout = column(table, "v(dout)")
    edges = rising_edges(time, ph1, vdd / 2)
    wanted = edges[first_edge - 1:first_edge - 1 + count]
    if len(wanted) < count:
        raise MeasureError(f"only {len(edges)} PH1 rises were simulated; the record needs "
                           f"{first_edge - 1 + count}")
    levels = sample(time, dout, wanted + delay)
    if np.any(np.abs(levels - vdd / 2) < 0.3 * vdd):
        raise MeasureError("DOUT is between logic levels at a sampling time")
    return (levels > vdd / 2).astype(int)


def error_pct_fs(decoded_v, vin_v):
    return abs(decoded_v - vin_v) / FULL_SCALE_V * 100


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("table", help="wrdata table with time, v(ph1) and v(dout)")
    parser.add_argument("--vin-mv", type=float, required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--first-edge", type=cycle_number, required=True,
                        help="PH1 rise that registers the window's first bit")
    args = parser.parse_args(argv)
    try:
        bits = bits_from_waveform(read_wrdata(args.table), args.vdd, args.first_edge)
    except MeasureError as error:
        print(f"sinc2: {error}", file=sys.stderr)
        return 1
    decoded = decode(bits)
    print(f"decoded_mv = {decoded * 1e3:.4f}")
    print(f"ones_fraction = {bits.mean():.4f}")
    print(f"error_pct_fs = {error_pct_fs(decoded, args.vin_mv * 1e-3):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
