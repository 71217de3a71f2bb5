"""Loop-state swings: each integrator's differential output as the summer takes it.

The state is read just before PH1 falls, when the comparator decides; spikes
at switching instants in between do not count.
"""
import argparse
import sys

import numpy as np

from measure.waveform import (MeasureError, add_window_arguments, column, falling_edges, first_fall,
                              read_wrdata, sample)

BEFORE_FALL = 20e-9


def state_samples(table, vdd, positive, negative, first_edge, count):
    time = column(table, "time")
    ph1 = column(table, "v(ph1)")
    difference = column(table, positive) - column(table, negative)
    edges = falling_edges(time, ph1, vdd / 2)[first_edge - 1:first_edge - 1 + count]
    if len(edges) < count:
        raise MeasureError(f"the window needs {count} PH1 falls from fall {first_edge}, "
                           f"{len(edges)} were simulated")
    return sample(time, difference, edges - BEFORE_FALL)


def peak(values):
    return float(np.max(np.abs(values)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("table", help="wrdata table with time, v(ph1) and the state nodes")
    parser.add_argument("--vdd", type=float, required=True)
    add_window_arguments(parser)
    parser.add_argument("--state", action="append", required=True, metavar="NAME=POS,NEG",
                        help="a state and its two columns, for example x1=v(x1p),v(x1n)")
    args = parser.parse_args(argv)
    first_edge = first_fall(parser, args)
    try:
        table = read_wrdata(args.table)
        peaks = {}
        for state in args.state:
            name, _, nodes = state.partition("=")
            positive, _, negative = nodes.partition(",")
            if not name or not positive or not negative:
                raise MeasureError(f"--state {state} is not NAME=POS,NEG")
            peaks[name] = peak(state_samples(table, args.vdd, positive, negative,
                                             first_edge, args.count))
    except MeasureError as error:
        print(f"states: {error}", file=sys.stderr)
        return 1
    for name, value in peaks.items():
        print(f"peak_{name}_v = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
