"""In-band SNDR and noise of a modulator record from a Hann-windowed FFT."""
import argparse
import sys

import numpy as np

from measure.sinc2 import FULL_SCALE_V, VREF_V
from measure.waveform import MeasureError

POINTS = 2 ** 16
FS_HZ = 256e3
TONE_BIN = 15
BAND_HZ = 600.0
DC_BINS = 3
TONE_HALF_WIDTH = 3


def read_record(path):
    """Samples of a record, one number a line; a 0/1 bitstream becomes -1/+1."""
    values = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                text = line.strip()
                if not text:
                    continue
                try:
                    values.append(float(text))
                except ValueError:
                    raise MeasureError(f"{path}, line {number}: '{text}' is not a number") from None
    except OSError as error:
        raise MeasureError(f"cannot read record {path}: {error.strerror}") from None
    record = np.array(values)
    if not record.size:
        raise MeasureError(f"record {path} is empty")
    if not np.all(np.isfinite(record)):
        first = int(np.nonzero(~np.isfinite(record))[0][0])
        raise MeasureError(f"record {path} holds a non-finite value ({record[first]}) at sample {first + 1}")
    if np.all((record == 0) | (record == 1)):
        record = 2 * record - 1
    return record


def hann(points):
    # periodic form, so a coherent tone leaks into its two neighbours only
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(points) / points)


def band_bin(band_hz, fs_hz, points):
    return int(np.floor(band_hz * points / fs_hz))


def power_spectrum(record, points=POINTS):
    """One-sided power a bin, scaled so that summing bins gives a tone's or a noise's true power.

    The last `points` samples are used, to leave a start-up transient out.
    """
    if points < 16 or points & (points - 1):
        raise MeasureError(f"the FFT length must be a power of two, not {points}")
    if len(record) < points:
        raise MeasureError(f"the record holds {len(record)} samples, fewer than the {points} asked for")
    window = hann(points)
    spectrum = np.fft.rfft(record[-points:] * window)
    noise_bandwidth = points * np.sum(window ** 2) / np.sum(window) ** 2
    power = 2 * np.abs(spectrum) ** 2 / (np.sum(window) ** 2 * noise_bandwidth)
    power[0] /= 2
    return power


def check_bins(tone_bin, last_bin, points):
    if last_bin >= points // 2:
        raise MeasureError(f"the band ends at bin {last_bin}, beyond Nyquist")
    if tone_bin is not None and not DC_BINS + TONE_HALF_WIDTH <= tone_bin <= last_bin - TONE_HALF_WIDTH:
        raise MeasureError(f"tone bin {tone_bin} and its {TONE_HALF_WIDTH} neighbours each side "
                           f"must lie between the DC bins and the band's end (bin {last_bin})")


def sndr_db(record, fs_hz=FS_HZ, tone_bin=TONE_BIN, band_hz=BAND_HZ, points=POINTS, vr=VREF_V):
    """SNDR and the tone's level against a 200 mV-peak sine, both in dB."""
    last_bin = band_bin(band_hz, fs_hz, points)
    check_bins(tone_bin, last_bin, points)
    power = power_spectrum(record, points)

    signal_bins = np.arange(tone_bin - TONE_HALF_WIDTH, tone_bin + TONE_HALF_WIDTH + 1)
    in_band = np.arange(DC_BINS, last_bin + 1)
    noise_bins = np.setdiff1d(in_band, signal_bins)
    signal = power[signal_bins].sum()
    noise = power[noise_bins].sum()
    if signal <= 0:
        raise MeasureError(f"no signal at bin {tone_bin}")
    if noise <= 0:
        raise MeasureError("the band holds no noise or distortion at all")

    full_scale = (FULL_SCALE_V / vr) ** 2 / 2
    return 10 * np.log10(signal / noise), 10 * np.log10(signal / full_scale)


def noise_uvrms(record, fs_hz=FS_HZ, band_hz=BAND_HZ, points=POINTS, vr=VREF_V):
    """In-band rms of a record taken with its input shorted, input-referred, in uV."""
    last_bin = band_bin(band_hz, fs_hz, points)
    check_bins(None, last_bin, points)
    power = power_spectrum(record, points)
    return vr * np.sqrt(power[DC_BINS:last_bin + 1].sum()) * 1e6


def positive(kind):
    def parse(text):
        try:
            value = kind(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"{text} is not a number") from None
        if not value > 0:
            raise argparse.ArgumentTypeError(f"{text} must be above zero")
        return value
    return parse


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record", help="one sample a line: a bitstream of +-1 or 0/1, or decoded "
                                       "values where 1 is a conversion of +Vr")
    parser.add_argument("--fs", type=positive(float), default=FS_HZ, help="sampling rate in Hz")
    parser.add_argument("--tone-bin", type=positive(int), default=TONE_BIN)
    parser.add_argument("--band-hz", type=positive(float), default=BAND_HZ)
    parser.add_argument("--points", type=positive(int), default=POINTS,
                        help="FFT length, a power of two; the record's last samples are used")
    parser.add_argument("--vr", type=positive(float), default=VREF_V,
                        help="reference in V that a decoded 1 stands for")
    parser.add_argument("--noise", action="store_true",
                        help="print the in-band noise of a record with the input shorted")
    args = parser.parse_args(argv)

    try:
        record = read_record(args.record)
        if args.noise:
            noise = noise_uvrms(record, args.fs, args.band_hz, args.points, args.vr)
        else:
            sndr, level = sndr_db(record, args.fs, args.tone_bin, args.band_hz, args.points, args.vr)
    except MeasureError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1

    if args.noise:
        print(f"noise_uvrms = {noise:.4f}")
    else:
        print(f"sndr_db = {sndr:.2f}")
        print(f"signal_dbfs = {level:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
