"""SNDR of a long transistor-level sine record: DOUT after each PH1 rise, then the spectrum.

The record's bits are the demodulated DOUT, read as sinc2 reads them, for as many PH1
rises as the FFT takes. The spectrum is the one of the model benches (Hann window,
signal +-3 bins, DC bins 0 to 2, band to 600 Hz), on this record's length and tone.
"""
import argparse
import sys

from measure import sinc2, spectrum
from measure.waveform import MeasureError, cycle_number, read_wrdata


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("table", help="wrdata table with time, v(ph1) and v(dout)")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--first-edge", type=cycle_number, required=True,
                        help="PH1 rise that registers the record's first bit")
    parser.add_argument("--points", type=spectrum.positive(int), required=True,
                        help="bits in the record, a power of two")
    parser.add_argument("--tone-bin", type=spectrum.positive(int), required=True)
    parser.add_argument("--bits", help="write the record's bits here, one 0 or 1 a line")
    args = parser.parse_args(argv)
    try:
        bits = sinc2.bits_from_waveform(read_wrdata(args.table), args.vdd, args.first_edge,
                                        count=args.points)
        sndr, level = spectrum.sndr_db(2 * bits - 1, tone_bin=args.tone_bin, points=args.points)
    except MeasureError as error:
        print(f"record: {error}", file=sys.stderr)
        return 1
    if args.bits:
        with open(args.bits, "w") as handle:
            handle.write("".join(f"{bit}\n" for bit in bits))
    print(f"record_bits = {len(bits)}")
    print(f"ones_fraction = {bits.mean():.4f}")
    print(f"signal_dbfs = {level:.2f}")
    print(f"sndr_db = {sndr:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
