"""Comparator decisions against the comparator's own input, from a modulator run.

Each decision is judged against the summer's differential output at the instant
PH1 falls, when the comparator starts to evaluate. D is read just before the
next PH1 fall, so a decision that changes after it was made is judged by its
final value.
"""
import argparse
import sys

import numpy as np

from measure.waveform import (MeasureError, add_window_arguments, column, falling_edges, first_fall,
                              read_wrdata, sample)

READ_BEFORE_NEXT = 10e-9


def decisions(table, vdd, positive, negative, output, first_edge, count):
    """Per decision: the comparator input (V), D's final level (0 or 1) and the
    time of D's last crossing of VDD/2 after PH1 fell (s, 0 if D did not move)."""
    time = column(table, "time")
    ph1 = column(table, "v(ph1)")
    difference = column(table, positive) - column(table, negative)
    level = column(table, output)
    falls = falling_edges(time, ph1, vdd / 2)[first_edge - 1:]
    if len(falls) < count + 1:
        raise MeasureError(f"the window needs {count + 1} PH1 falls from fall {first_edge}, "
                           f"{len(falls)} were simulated")
    inputs = sample(time, difference, falls[:count])
    finals = sample(time, level, falls[1:count + 1] - READ_BEFORE_NEXT)
    if np.any(np.abs(finals - vdd / 2) < 0.3 * vdd):
        raise MeasureError("D is between logic levels where a decision is read")
    bits = (finals > vdd / 2).astype(int)
    high = level >= vdd / 2
    crossing = np.nonzero(high[:-1] != high[1:])[0]
    crossing_times = time[crossing + 1]
    last_move = np.zeros(count)
    for index in range(count):
        start, end = falls[index], falls[index + 1] - READ_BEFORE_NEXT
        inside = crossing_times[(crossing_times > start) & (crossing_times <= end)]
        if len(inside):
            last_move[index] = inside[-1] - start
    return inputs, bits, last_move


def wrong(inputs, bits, resolution):
    """Decisions whose sign disagrees with an input beyond the resolution."""
    inputs = np.asarray(inputs)
    bits = np.asarray(bits)
    return (np.abs(inputs) > resolution) & ((inputs > 0) != (bits == 1))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("table", help="wrdata table with time, v(ph1), the comparator inputs and D")
    parser.add_argument("--vdd", type=float, required=True)
    add_window_arguments(parser)
    parser.add_argument("--input", required=True, metavar="POS,NEG",
                        help="the comparator's input columns, for example v(sump),v(sumn)")
    parser.add_argument("--output", required=True, help="the column of D")
    parser.add_argument("--resolution-mv", type=float, required=True)
    args = parser.parse_args(argv)
    positive, _, negative = args.input.partition(",")
    first_edge = first_fall(parser, args)
    try:
        if not positive or not negative:
            raise MeasureError(f"--input {args.input} is not POS,NEG")
        table = read_wrdata(args.table)
        inputs, bits, last_move = decisions(table, args.vdd, positive, negative, args.output,
                                            first_edge, args.count)
    except MeasureError as error:
        print(f"decisions: {error}", file=sys.stderr)
        return 1
    bad = wrong(inputs, bits, args.resolution_mv * 1e-3)
    beyond = np.abs(inputs) > args.resolution_mv * 1e-3
    worst = float(np.max(np.abs(inputs[bad]))) if bad.any() else 0.0
    print(f"wrong_decisions = {int(bad.sum())}")
    print(f"worst_wrong_input_mv = {worst * 1e3:.3f}")
    print(f"decision_settle_ns = {float(np.max(last_move[beyond], initial=0.0)) * 1e9:.2f}")
    print(f"peak_comparator_input_v = {float(np.max(np.abs(inputs))):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
