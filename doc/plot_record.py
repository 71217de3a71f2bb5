"""Draws the transistor sine record's spectrum over the model's on the same record (make sine-record).

    python3 doc/plot_record.py TRANSISTOR_BITS MODEL_BITS POINTS TONE_BIN OUTPUT

TRANSISTOR_BITS is the bits.txt that the sine_record bench writes, MODEL_BITS the
dout.txt of the model_record bench's run with its noise draws off (model_quiet).
"""
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import spectrum  # noqa: E402


def level_dbfs(record, points):
    power = spectrum.power_spectrum(record, points)
    full_scale = (spectrum.FULL_SCALE_V / spectrum.VREF_V) ** 2 / 2
    return 10 * np.log10(np.maximum(power, 1e-30) / full_scale)


def main(argv):
    if len(argv) != 5:
        raise SystemExit(__doc__)
    transistor_path, model_path, points, tone_bin, output = argv
    points, tone_bin = int(points), int(tone_bin)
    frequency = np.arange(points // 2 + 1) * spectrum.FS_HZ / points
    plt.figure(figsize=(7, 4))
    for path, label, width in ((model_path, "model, noise draws off", 0.9),
                               (transistor_path, "transistors, extracted integrator1", 0.6)):
        record = spectrum.read_record(path)
        if len(record) != points:
            raise SystemExit(f"{path} holds {len(record)} bits, not {points}")
        sndr, _ = spectrum.sndr_db(record, tone_bin=tone_bin, points=points)
        plt.semilogx(frequency[1:], level_dbfs(record, points)[1:], linewidth=width,
                     label=f"{label}: SNDR {sndr:.1f} dB")
    plt.axvline(spectrum.BAND_HZ, color="grey", linestyle="--", linewidth=0.8)
    plt.xlabel("frequency (Hz)")
    plt.ylabel("power per bin (dBFS)")
    plt.title(f"tt, 27 C, -1 dBFS at {tone_bin * spectrum.FS_HZ / points:.1f} Hz, {points} decisions")
    plt.ylim(-160, 5)
    plt.legend(loc="lower right", fontsize=8)
    plt.grid(True, which="both", linewidth=0.3)
    plt.tight_layout()
    plt.savefig(output, dpi=110)
    plt.close()


if __name__ == "__main__":
    main(sys.argv[1:])
