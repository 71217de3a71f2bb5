"""Two runs of the modulator bench compared decision by decision.

Two runs with different simulator settings follow the same trajectory until one
decision differs. If that decision was taken against an input within the
comparator's resolution in both runs, either outcome is legitimate and the runs
simply part there; if not, a setting changed a decision.
"""
import argparse
import sys

import numpy as np

from measure import decisions
from measure.waveform import MeasureError, cycle_number, read_wrdata


def first_difference(bits_a, bits_b):
    """Index of the first decision that differs, or None."""
    bits_a = np.asarray(bits_a)
    bits_b = np.asarray(bits_b)
    if bits_a.shape != bits_b.shape:
        raise MeasureError(f"the runs have {bits_a.size} and {bits_b.size} decisions")
    differ = np.nonzero(bits_a != bits_b)[0]
    return int(differ[0]) if len(differ) else None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("reference", help="wrdata table of the reference run")
    parser.add_argument("other", help="wrdata table of the run under test")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--window-rise", type=cycle_number, required=True)
    parser.add_argument("--count", type=int, default=192)
    parser.add_argument("--input", default="v(xdut.sump),v(xdut.sumn)")
    parser.add_argument("--output", default="v(xdut.d)")
    parser.add_argument("--resolution-mv", type=float, required=True)
    args = parser.parse_args(argv)
    positive, _, negative = args.input.partition(",")
    resolution = args.resolution_mv * 1e-3
    try:
        if args.window_rise < 2:
            raise MeasureError("the window's first bit needs a PH1 fall before it")
        runs = []
        for path in (args.reference, args.other):
            runs.append(decisions.decisions(read_wrdata(path), args.vdd, positive, negative,
                                            args.output, args.window_rise - 1, args.count))
        index = first_difference(runs[0][1], runs[1][1])
    except MeasureError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    for label, (inputs, bits, _) in zip(("reference", "other"), runs):
        print(f"{label}_wrong_decisions = {int(decisions.wrong(inputs, bits, resolution).sum())}")
    if index is None:
        print(f"same_decisions = {args.count}")
        print("parting_input_mv = 0")
        return 0
    parting = max(abs(runs[0][0][index]), abs(runs[1][0][index]))
    print(f"same_decisions = {index}")
    print(f"parting_input_mv = {parting * 1e3:.3f}")
    print(f"parting_within_resolution = {int(parting <= resolution)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
