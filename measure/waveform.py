"""Reading ngspice wrdata tables and finding clock edges."""
import argparse

import numpy as np


class MeasureError(Exception):
    pass


def cycle_number(text):
    """A clock edge count, given as 33 or as 33.0 (the form a swept parameter takes)."""
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text} is not a number") from None
    if value != int(value) or value < 1:
        raise argparse.ArgumentTypeError(f"{text} is not a whole number of at least 1")
    return int(value)


def add_window_arguments(parser):
    """The window's start, as its first PH1 fall or as the PH1 rise that registers its first bit."""
    edge = parser.add_mutually_exclusive_group(required=True)
    edge.add_argument("--first-edge", type=cycle_number,
                      help="first PH1 fall of the window, counted from 1")
    edge.add_argument("--window-rise", type=cycle_number,
                      help="the PH1 rise that registers the window's first bit; its decision "
                           "was made at the fall before it")
    parser.add_argument("--count", type=int, default=192)


def first_fall(parser, args):
    first_edge = args.first_edge if args.first_edge is not None else args.window_rise - 1
    if first_edge < 1:
        parser.error("the window's first bit needs a PH1 fall before it")
    return first_edge


def read_wrdata(path):
    """Columns of a table written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read waveform table {path}: {error.strerror}") from None
    if not header or not rows:
        raise MeasureError(f"waveform table {path} is empty")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"waveform table {path} has a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"waveform table {path} has rows that do not match its {len(header)} names")
    return {name.lower(): data[:, index] for index, name in enumerate(header)}


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"waveform table has no column {name}; it has {', '.join(table)}") from None


def rising_edges(time, signal, threshold):
    """Times where the signal crosses the threshold going up, interpolated."""
    above = signal >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, signal, at):
    """Linear interpolation of the signal at the given times."""
    if len(at) and (at[0] < time[0] or at[-1] > time[-1]):
        raise MeasureError("a sampling time lies outside the simulated interval")
    return np.interp(at, time, signal)


def falling_edges(time, signal, threshold):
    """Times where the signal crosses the threshold going down, interpolated."""
    return rising_edges(time, -signal, -threshold)
