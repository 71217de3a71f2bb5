"""Draws the datasheet's model plots from a signoff run (make model-plots).

    python3 doc/plot_model.py RUN_FOLDER CORNER_RUN OUT_FOLDER

RUN_FOLDER is build/signoff/myschop of a whole signoff run. CORNER_RUN names
the model_sndr run whose spectrum and parameters are drawn (for example
ff_hot_temp_105). The level sweep reruns the model with that run's parameters.
"""
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
from measure import spectrum  # noqa: E402

LEVELS_DBFS = [-100, -90, -80, -70, -60, -50, -40, -30, -20, -10, -6, -3, -2, -1, 0]


def parameters(command_log):
    for line in Path(command_log).read_text().splitlines():
        if line.startswith("note: model parameters"):
            return {key: float(value) for key, value in re.findall(r"(\w+)=([-+0-9.eE]+)", line)}
    raise SystemExit(f"{command_log} holds no model parameters")


def figure(command_log):
    for line in Path(command_log).read_text().splitlines():
        match = re.match(r"(\w+) = ([-+0-9.eE]+)$", line.strip())
        if match:
            yield match.group(1), float(match.group(2))


def plot_spectrum(record_path, title, output):
    record = spectrum.read_record(record_path)
    power = spectrum.power_spectrum(record)
    full_scale = (spectrum.FULL_SCALE_V / spectrum.VREF_V) ** 2 / 2
    frequency = np.arange(len(power)) * spectrum.FS_HZ / spectrum.POINTS
    level = 10 * np.log10(np.maximum(power, 1e-30) / full_scale)
    sndr, _ = spectrum.sndr_db(record)

    plt.figure(figsize=(7, 4))
    plt.semilogx(frequency[1:], level[1:], linewidth=0.6)
    plt.axvline(spectrum.BAND_HZ, color="grey", linestyle="--", linewidth=0.8)
    plt.xlabel("frequency (Hz)")
    plt.ylabel("power per bin (dBFS)")
    plt.title(f"{title}: SNDR {sndr:.1f} dB in 600 Hz")
    plt.ylim(-180, 5)
    plt.grid(True, which="both", linewidth=0.3)
    plt.tight_layout()
    plt.savefig(output, dpi=110)
    plt.close()


def plot_levels(params, title, workdir, output):
    sndr = []
    for level in LEVELS_DBFS:
        amplitude = spectrum.FULL_SCALE_V * 1e3 * 10 ** (level / 20)
        bits, _ = model.run_model(workdir, params, 0.0, amplitude, spectrum.POINTS, 513, 1)
        sndr.append(spectrum.sndr_db(bits)[0])
    plt.figure(figsize=(6, 4))
    plt.plot(LEVELS_DBFS, sndr, marker="o")
    plt.axhline(82, color="grey", linestyle="--", linewidth=0.8)
    plt.xlabel("input level (dBFS, 0 dBFS = 200 mV peak)")
    plt.ylabel("SNDR in 600 Hz (dB)")
    plt.title(title)
    plt.grid(True, linewidth=0.3)
    plt.tight_layout()
    plt.savefig(output, dpi=110)
    plt.close()
    return list(zip(LEVELS_DBFS, sndr))


def plot_dc(run_folder, output):
    points = {}
    for log in sorted(Path(run_folder, "spec", "model_agreement").glob("*/command.log")):
        values = dict(figure(log))
        match = re.match(r"(\w+?)_vin_mv_(-?[0-9.]+)", log.parent.name)
        if not match or "model_decoded_mv" not in values:
            continue
        corner, vin = match.group(1), float(match.group(2))
        points.setdefault(corner, []).append((vin, values["transistor_decoded_mv"],
                                              values["model_decoded_mv"]))
    if not points:
        raise SystemExit(f"no model_agreement runs under {run_folder}")
    plt.figure(figsize=(6, 4))
    for corner, rows in sorted(points.items()):
        rows.sort()
        vin = np.array([row[0] for row in rows])
        plt.plot(vin, np.array([row[1] for row in rows]) - vin, marker="o", label=f"{corner} transistors")
        plt.plot(vin, np.array([row[2] for row in rows]) - vin, marker="x", linestyle="--",
                 label=f"{corner} model")
    plt.xlabel("DC input (mV)")
    plt.ylabel("sinc2 decoded minus input (mV)")
    plt.title("Decoded DC, 192 cycles, transistors and model")
    plt.legend(fontsize=7)
    plt.grid(True, linewidth=0.3)
    plt.tight_layout()
    plt.savefig(output, dpi=110)
    plt.close()


def main(run_folder, corner_run, out_folder):
    out = Path(out_folder)
    run = Path(run_folder, "spec", "model_sndr", corner_run)
    plot_spectrum(run / "model" / "dout.txt", f"Model at {corner_run}, -1 dBFS",
                  out / "model_spectrum.png")
    levels = plot_levels(parameters(run / "command.log"), f"Model SNDR against level, {corner_run}",
                         ROOT / "build" / "plots", out / "model_sndr_level.png")
    for level, sndr in levels:
        print(f"note: {level} dBFS, {sndr:.2f} dB")
    plot_dc(run_folder, out / "dc_transfer.png")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
