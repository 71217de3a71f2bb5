#!/usr/bin/env python3
"""Model benches: the block decks at this corner, then the loop model in Icarus.

    python3 benches/model.py sndr|noise|agreement
    python3 benches/model.py record --points N --tone-bin K

Run by signoff as a command bench. The block decks are this project's own
benches, simulated on signoff's header and netlist at the bench's corner and
temperature; their figures set the model's parameters. Nothing is read from the
runs of signoff's own benches. Model benches at the same corner share each block
deck: the first to need it simulates it and keeps its log in build/model_blocks
under a hash of everything the prepared deck reads outside the kit, and another
model bench whose prepared deck hashes the same reads that log and names the run
that made it in a note.
"""
import argparse
import fcntl
import hashlib
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import sinc2, spectrum  # noqa: E402
from measure.waveform import MeasureError, read_wrdata  # noqa: E402

# design values
FS_HZ = 256e3
BAND_HZ = 600.0
OSR = FS_HZ / (2 * BAND_HZ)
CS, CREF, CINT1 = 2e-12, 1e-12, 4e-12
CS2, CINT2 = 0.25e-12, 1e-12
FULL_SCALE_MV = 200.0
SINE_DBFS = -1.0

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


class BenchError(Exception):
    pass


def subckt_names(path):
    names = set()
    for line in Path(path).read_text(errors="replace").splitlines():
        match = re.match(r"\s*\.subckt\s+(\S+)", line, re.IGNORECASE)
        if match:
            names.add(match.group(1).lower())
    return names


def flat_subckts(path):
    """Cells of a netlist that hold no subcircuit instance, as extractions do."""
    flat, current, nested = set(), None, False
    for line in Path(path).read_text(errors="replace").splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            current, nested = words[1].lower(), False
        elif keyword == ".ends" and current:
            if not nested:
                flat.add(current)
            current = None
        elif current and keyword.startswith("x") and not any(
                word.lower().startswith("sky130_fd_pr__") for word in words):
            nested = True
    return flat


def flat_probes(lines, flat):
    """Probes into a subcircuit of a flat cell, inst.xsub.node, named as its labels: inst.xsub_node.

    signoff renames them so in the plain decks; the extracted cells label those nets so."""
    instances = {}
    for line in lines:
        words = line.split()
        if words and words[0][0] in "xX" and not words[0].startswith("."):
            cells = [word for word in words[1:] if "=" not in word]
            if cells and cells[-1].lower() in flat:
                instances[words[0].lower()] = cells[-1].lower()
    out = []
    for line in lines:
        for instance in instances:
            line = re.sub(rf"\b({re.escape(instance)})\.(x\w+)\.(\w+)", r"\1.\2_\3", line,
                          flags=re.IGNORECASE)
        out.append(line)
    return out


def prepare_deck(name, rundir, header, netlist, overrides=None):
    """The block deck on signoff's header and netlist, with its own copies of those cells dropped."""
    deck = ROOT / "benches" / f"{name}.sp"
    lines = flat_probes(deck.read_text().splitlines(), flat_subckts(netlist))
    given = subckt_names(netlist)
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        include = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if include:
            path = Path(os.path.expandvars(include.group(1)))
            if not path.is_absolute():
                path = ROOT / path
            if not path.exists():
                raise BenchError(f"{name}: {path} is missing")
            names = subckt_names(path)
            if names and names <= given:
                continue
            if names & given:
                raise BenchError(f"{name}: {path} holds cells that the netlist also holds")
            out.append(f".include {path}")
            continue
        for key, value in (overrides or {}).items():
            if re.match(r"\s*\.param\b", line, re.IGNORECASE):
                line = re.sub(rf"\b{key}=\S+", f"{key}={value}", line)
        out.append(line.replace("$ROOT", str(ROOT)))
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / ".spiceinit").write_text(SPICEINIT)
    path = rundir / f"{name}.sp"
    path.write_text("\n".join(out) + "\n")
    return path


def simulate(name, path, rundir):
    log = rundir / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=rundir, stdout=handle,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    return log


def deck_key(path, kit=None):
    """Hash of what a prepared deck reads: its lines, each included file outside the kit
    in its place, and the kit's files by path; comment and blank lines left out."""
    kit = Path(kit or os.environ.get("PDK_ROOT", "/opt/pdk")).resolve()
    digest = hashlib.sha256()
    digest.update(SPICEINIT.encode())
    version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, check=True)
    digest.update(version.stdout.encode())

    def add(file, depth=0):
        if depth > 20:
            raise BenchError(f"{file}: includes nested more than 20 deep")
        for line in Path(file).read_text(errors="replace").splitlines():
            line = line.rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            include = re.match(r"\s*\.(include|lib)\s+(\S+)(.*)$", line, re.IGNORECASE)
            if include:
                target = Path(os.path.expandvars(include.group(2).strip("'\""))).resolve()
                if not target.exists():
                    raise BenchError(f"{file}: included {target} is missing")
                if kit in target.parents:
                    digest.update(f"{include.group(1)} {target}{include.group(3)}\n".encode())
                elif include.group(1).lower() == "include":
                    add(target, depth + 1)
                else:
                    raise BenchError(f"{file}: .lib outside the kit is not read into the key")
                continue
            digest.update(line.encode() + b"\n")

    add(path)
    return digest.hexdigest()


def read_figures(name, log, wanted):
    """Figures (NAME = value) and note lines of a deck's log."""
    figures = {}
    notes = []
    for line in log.read_text(errors="replace").splitlines():
        # ngspice quotes an echo that expands a vector
        line = line.strip().strip('"')
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
        elif line.startswith("note:"):
            notes.append(line)
    missing = [key for key in wanted if key not in figures or not math.isfinite(figures[key])]
    if missing:
        raise BenchError(f"{name}: no figure {', '.join(missing)} in {log}")
    return figures, notes


def run_deck(name, rundir, header, netlist, wanted, overrides=None):
    """Simulate one deck and return its figures and note lines."""
    path = prepare_deck(name, rundir, header, netlist, overrides)
    return read_figures(name, simulate(name, path, rundir), wanted)


def run_blocks(decks, workdir, header, netlist, shared):
    """Run the block decks, each (name, wanted figures, parameter overrides), sharing them
    through the folder shared with other model benches.

    A deck whose hash has a kept log is read from it. Otherwise the deck is simulated
    here under a lock on its hash, which a bench needing the same deck waits for. A deck
    whose lock is held is put off while the others run, so that benches at one corner
    that start together split the decks between them. Returns, by name, the figures,
    the notes and the folder of the run that simulated the deck."""
    shared.mkdir(parents=True, exist_ok=True)
    prepared = []
    for name, wanted, overrides in decks:
        rundir = workdir / name
        path = prepare_deck(name, rundir, header, netlist, overrides)
        prepared.append((name, wanted, rundir, path, f"{name}-{deck_key(path)[:24]}"))
    results = {}

    def attempt(name, wanted, rundir, path, key, wait):
        with open(shared / f"{key}.lock", "w") as lock:
            try:
                fcntl.flock(lock, fcntl.LOCK_EX if wait else fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                return False
            # the run's folder on the first line, then its log, written whole before it is renamed
            kept = shared / f"{key}.log"
            log = rundir / f"{name}.log"
            if kept.exists():
                origin, text = kept.read_text(errors="replace").split("\n", 1)
                origin = Path(origin)
                log.write_text(text)
            else:
                origin = rundir
                simulate(name, path, rundir)
                partial = shared / f"{key}.partial"
                partial.write_text(f"{rundir}\n" + log.read_text(errors="replace"))
                os.replace(partial, kept)
            results[name] = read_figures(name, log, wanted) + (origin,)
            return True

    later = [deck for deck in prepared if not attempt(*deck, wait=False)]
    for deck in later:
        attempt(*deck, wait=True)
    return results


def numbers_after(notes, prefix, count):
    for note in notes:
        if note.startswith(prefix):
            values = re.findall(r"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?", note[len(prefix):])
            if len(values) >= count:
                return [float(value) for value in values[:count]]
    raise BenchError(f"no note line '{prefix}' with {count} numbers")


# the packet bench's inputs, in order
PACKET_INPUTS = [0.2, -0.2, -0.2, 0.2, 0.1, -0.1, -0.1, 0.1, 0.0,
                 0.2, 0.2, -0.2, -0.2, -0.2, -0.2, 0.2, 0.2]


def packet_fit(inputs, errors):
    """Packet error as a quartic in u plus terms in x1 at the packet's start and end.

    x1 starts each packet where the previous ones left it. The linear term in x1
    at the end is u plus the one at the start, so only the start's is fitted.
    """
    packets = inputs + errors
    start = np.concatenate(([0.0], np.cumsum(packets)[:-1]))
    end = start + packets
    basis = np.column_stack([np.ones_like(inputs), inputs, inputs ** 2, inputs ** 3, inputs ** 4,
                             start, start ** 2, start ** 3, end ** 2, end ** 3])
    solution, _, rank, _ = np.linalg.lstsq(basis, errors, rcond=None)
    if rank < basis.shape[1]:
        raise BenchError("the packet bench's inputs do not separate u from x1")
    names = ["P0", "P1", "P2", "P3", "P4", "S1", "S2_START", "S3_START", "S2_END", "S3_END"]
    fit = dict(zip(names, (float(value) for value in solution)))
    fit["P1"] += 1.0
    return fit


def settling_tau_ns(settle_us, slew_v_per_us, step_v):
    """Time constant that, after slewing at the measured rate, meets the bench's 0.1 % time."""
    def settle_time(tau_us):
        linear = slew_v_per_us * tau_us
        if step_v <= linear:
            return tau_us * math.log(1000)
        return (step_v - linear) / slew_v_per_us + tau_us * math.log(linear / (1e-3 * step_v))

    low, high = 1e-6, settle_us / math.log(1000)
    if settle_time(high) < settle_us:
        return high * 1e3
    for _ in range(60):
        middle = 0.5 * (low + high)
        if settle_time(middle) < settle_us:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high) * 1e3


SHARED = ROOT / "build" / "model_blocks"

# set by the agreement row for the modulator deck; no block deck reads it
MODULATOR_ONLY = ("vin_mv",)


def block_header(header, workdir):
    """signoff's header less the parameters that only the modulator deck reads, so that
    the block decks of rows that differ only in those are the same decks."""
    lines = [line for line in Path(header).read_text().splitlines()
             if not re.match(rf"\s*\.param\s+({'|'.join(MODULATOR_ONLY)})\s*=\s*\S+\s*$", line,
                             re.IGNORECASE)]
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def block_parameters(workdir, header, netlist, vicm=None, shared=SHARED):
    """Model parameters from the block benches of this corner."""
    header = block_header(header, workdir)
    # longest first, so that benches that start together begin on different decks
    decks = [("settling", ["settle_us", "inversion_error_pct", "slew_v_per_us", "x1_final"], None),
             ("integrator2", ["a2", "x2_swing_v", "x2_inversion_error_pct", "x2_settle_us"], None),
             ("packet", ["packet_gain_err_pct", "x1_swing_v"],
              {"vicm": f"{vicm:g}"} if vicm is not None else None),
             ("comparator", ["offset_mv", "hysteresis_mv", "sign_errors"], None),
             ("summer", ["weight_u", "weight_x1", "weight_x2", "sum_gain"], None),
             ("ota1", ["gain_db"], None),
             ("noise", ["ph2_inband_uv", "flicker_inband_uv", "cs_ph1_inband_uv",
                        "cref_ph1_inband_uv"], None),
             ("ota2", ["gain_db"], None)]
    for name, _, _ in decks:
        text = (ROOT / "benches" / f"{name}.sp").read_text()
        for word in MODULATOR_ONLY:
            if re.search(rf"\b{word}\b", text):
                raise BenchError(f"{name}: the deck reads {word}, which its header leaves out")
    results = run_blocks(decks, workdir, header, netlist, shared)
    simulated = [name for name, _, _ in decks if results[name][2] == workdir / name]
    read = [f"{name} ({results[name][2]})" for name, _, _ in decks if name not in simulated]

    def deck(name):
        return results[name][:2]

    params = {}
    notes = []

    # integrator leakage from the OTAs' DC gain: the charge that Cs and Cref
    # leave behind on the virtual ground each cycle
    ota1, _ = deck("ota1")
    ota2, _ = deck("ota2")
    gain1 = 10 ** (ota1["gain_db"] / 20)
    gain2 = 10 ** (ota2["gain_db"] / 20)
    params["LEAK1"] = (CS + CREF) / (gain1 * CINT1)
    params["LEAK2"] = CS2 / (gain2 * CINT2)
    notes.append(f"ota1 {ota1['gain_db']:.2f} dB, ota2 {ota2['gain_db']:.2f} dB")

    # first integrator: slewing, settling and state inversion
    settling, settling_notes = deck("settling")
    step = abs(settling["x1_final"])
    params["SLEW1"] = settling["slew_v_per_us"]
    params["TAU1_NS"] = settling_tau_ns(settling["settle_us"], settling["slew_v_per_us"], step)
    params["EPS1"] = settling["inversion_error_pct"] / 100
    notes.append(f"settling {settling['settle_us']:.3f} us for {step:.3f} V, slew "
                 f"{settling['slew_v_per_us']:.2f} V/us")

    # second integrator: coefficient, swing, inversion and settling
    integrator2, _ = deck("integrator2")
    params["A2"] = integrator2["a2"]
    params["X2_CLIP"] = integrator2["x2_swing_v"]

    params["EPS2"] = integrator2["x2_inversion_error_pct"] / 100
    params["TAU2_NS"] = integrator2["x2_settle_us"] * 1e3 / math.log(1000)

    # charge packet of the first integrator against u and against x1 at the start
    # and end of the packet, least squares over the bench's seventeen packets;
    # the same run's climbing packets give the first integrator's linear swing.
    # The input common mode of the row, where it sets one, goes to this deck.
    packet, packet_notes = deck("packet")
    params["X1_CLIP"] = packet["x1_swing_v"]
    errors = np.array(numbers_after(packet_notes, "note: packet errors", len(PACKET_INPUTS))) * 1e-6
    fit = packet_fit(np.array(PACKET_INPUTS), errors)
    params.update(fit)
    params["S1"] += params["LEAK1"]
    notes.append("packet fit " + " ".join(f"{key}={value:.4g}" for key, value in fit.items()))

    # summer weights, and its gain from u to the comparator
    summer, _ = deck("summer")
    params["C1"] = summer["weight_x1"] / summer["weight_u"]
    params["C2"] = summer["weight_x2"] / summer["weight_u"]
    sum_gain = summer["sum_gain"]

    # comparator, referred to u through the summer. Offset and hysteresis come from the
    # bench's two sweeps in 0.2 mV steps; its +-1 mV steps in alternation set the band
    # in which the model decides at random (1 mV where they make no sign error).
    comparator, _ = deck("comparator")
    band_mv = 1.0 if comparator["sign_errors"] == 0 else 2.0
    params["CMP_OFFSET"] = -comparator["offset_mv"] * 1e-3 / sum_gain
    params["CMP_HYST"] = comparator["hysteresis_mv"] * 1e-3 / sum_gain
    params["CMP_BAND"] = band_mv * 1e-3 / sum_gain
    notes.append(f"comparator offset {comparator['offset_mv']:.2f} mV, hysteresis "
                 f"{comparator['hysteresis_mv']:.2f} mV, {comparator['sign_errors']:.0f} sign "
                 f"errors at 1 mV, summer gain {sum_gain:.4f}")

    # noise in band, as white draws per sample: sigma = in-band rms * sqrt(OSR)
    noise, _ = deck("noise")
    params["SIGMA_CS"] = noise["cs_ph1_inband_uv"] * 1e-6 * math.sqrt(OSR)
    params["SIGMA_CREF"] = noise["cref_ph1_inband_uv"] * 1e-6 * math.sqrt(OSR)
    params["SIGMA_OTA"] = noise["ph2_inband_uv"] * 1e-6 * math.sqrt(OSR)
    params["SIGMA_FLICKER"] = noise["flicker_inband_uv"] * 1e-6 * math.sqrt(OSR)

    # The residual offset after both choppers comes from mismatch. These benches
    # run without mismatch, where it is zero by symmetry and the offset deck reads
    # only its numerical floor, so VOS_RESIDUAL keeps its default of 0 here.
    notes.append("block decks simulated in this run: " + (", ".join(simulated) or "none"))
    notes.append("block decks read from another model bench's run of the same deck: "
                 + (", ".join(read) or "none"))
    return params, notes


def run_model(workdir, params, dc_mv, amplitude_mv, record, first_edge, seed,
              tone_bin=spectrum.TONE_BIN, folder="model"):
    build = workdir / folder
    build.mkdir(parents=True, exist_ok=True)
    binary = build / "model.vvp"
    defparams = build / "model_parameters.sv"
    defparams.write_text("// written by benches/model.py\nmodule model_parameters;\n"
                         + "".join(f"    defparam model_tb.loop_model.{key} = {value!r};\n"
                                   for key, value in params.items())
                         + f"    defparam model_tb.loop_model.SEED = {seed};\nendmodule\n")
    options = [f"-Pmodel_tb.DC_MV={dc_mv!r}", f"-Pmodel_tb.AMPLITUDE_MV={amplitude_mv!r}",
               f"-Pmodel_tb.RECORD={record}", f"-Pmodel_tb.FIRST_EDGE={first_edge}",
               f"-Pmodel_tb.TONE_BIN={tone_bin}"]
    sources = [ROOT / "tb/model_tb.sv", ROOT / "rtl/myschop_model.sv", ROOT / "rtl/chop_timing.sv",
               defparams]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + options + [str(s) for s in sources],
                   check=True)
    dout = build / "dout.txt"
    result = subprocess.run(["vvp", "-n", str(binary), f"+out={dout}"], capture_output=True,
                            text=True, check=True)
    peaks = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            peaks[match.group(1)] = float(match.group(2))
    if set(peaks) != {"x1_peak_v", "x2_peak_v"}:
        raise BenchError(f"model run printed no peak states:\n{result.stdout}")
    bits = spectrum.read_record(dout)
    if len(bits) != record:
        raise BenchError(f"model wrote {len(bits)} bits, not {record}")
    return bits, peaks


def transistor_decoded_mv(workdir, header, netlist, vin_mv, vdd):
    rundir = workdir / "modulator"
    figures, _ = run_deck("modulator", rundir, header, netlist, ["supply_ua"],
                          overrides={"vin_mv": f"{vin_mv:g}"})
    table = read_wrdata(rundir / "modulator_dout.txt")
    bits = sinc2.bits_from_waveform(table, vdd, first_edge=33)
    return sinc2.decode(bits) * 1e3


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("kind", choices=["sndr", "noise", "agreement", "record"])
    parser.add_argument("--points", type=spectrum.positive(int), default=spectrum.POINTS,
                        help="record: bits in the record, a power of two")
    parser.add_argument("--tone-bin", type=spectrum.positive(int), default=spectrum.TONE_BIN,
                        help="record: the tone's bin in that record")
    args = parser.parse_args(argv)

    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model bench: signoff's environment is incomplete ({error})", file=sys.stderr)
        return 2
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    try:
        vicm = float(os.environ["SIGNOFF_VICM"]) if "SIGNOFF_VICM" in os.environ else None
        params, notes = block_parameters(workdir / "blocks", header, netlist, vicm)
        for note in notes:
            print(f"note: {note}")
        print("note: model parameters " + " ".join(f"{key}={value:.6g}"
                                                   for key, value in sorted(params.items())))

        if args.kind == "sndr":
            amplitude = FULL_SCALE_MV * 10 ** (SINE_DBFS / 20)
            bits, peaks = run_model(workdir, params, 0.0, amplitude, spectrum.POINTS, 513, seed)
            sndr, signal_dbfs = spectrum.sndr_db(bits)
            print(f"signal_dbfs = {signal_dbfs:.2f}")
            print(f"sndr_db = {sndr:.2f}")
        elif args.kind == "noise":
            bits, peaks = run_model(workdir, params, 0.0, 0.0, spectrum.POINTS, 513, seed)
            print(f"noise_uvrms = {spectrum.noise_uvrms(bits):.3f}")
        elif args.kind == "record":
            # the transistor sine record's length and tone, from PH1 rise 33 as there:
            # first with the noise draws off (transient transistors make no noise),
            # then with them on; the comparator's random band stays in both
            amplitude = FULL_SCALE_MV * 10 ** (SINE_DBFS / 20)
            quiet = dict(params, SIGMA_CS=0.0, SIGMA_CREF=0.0, SIGMA_OTA=0.0, SIGMA_FLICKER=0.0)
            bits, peaks = run_model(workdir, quiet, 0.0, amplitude, args.points, 33, seed,
                                    args.tone_bin, "model_quiet")
            sndr, signal_dbfs = spectrum.sndr_db(bits, tone_bin=args.tone_bin, points=args.points)
            noisy, _ = run_model(workdir, params, 0.0, amplitude, args.points, 33, seed,
                                 args.tone_bin, "model_noise")
            sndr_noise, _ = spectrum.sndr_db(noisy, tone_bin=args.tone_bin, points=args.points)
            # One short record without noise depends on the loop's exact decisions, so
            # the comparator band's draws (seeds 1 to 8) show its spread, and the ideal
            # loop (every parameter at its default) its quantization alone.
            spread = []
            for band_seed in range(1, 9):
                bits, _ = run_model(workdir, quiet, 0.0, amplitude, args.points, 33, band_seed,
                                    args.tone_bin, "model_spread")
                spread.append(spectrum.sndr_db(bits, tone_bin=args.tone_bin, points=args.points)[0])
            ideal, _ = run_model(workdir, {}, 0.0, amplitude, args.points, 33, seed, args.tone_bin,
                                 "model_ideal")
            sndr_ideal, _ = spectrum.sndr_db(ideal, tone_bin=args.tone_bin, points=args.points)
            print(f"signal_dbfs = {signal_dbfs:.2f}")
            print(f"sndr_db = {sndr:.2f}")
            print(f"sndr_seeds_min_db = {min(spread):.2f}")
            print(f"sndr_seeds_max_db = {max(spread):.2f}")
            print(f"sndr_ideal_db = {sndr_ideal:.2f}")
            print(f"sndr_with_noise_db = {sndr_noise:.2f}")
        else:
            vin_mv = float(os.environ["SIGNOFF_VIN_MV"])
            bits, peaks = run_model(workdir, params, vin_mv, 0.0, sinc2.WINDOW, 33, seed)
            model_mv = sinc2.decode(((np.asarray(bits) + 1) // 2).astype(int)) * 1e3
            transistor_mv = transistor_decoded_mv(workdir, header, netlist, vin_mv, vdd)
            print(f"model_decoded_mv = {model_mv:.4f}")
            print(f"transistor_decoded_mv = {transistor_mv:.4f}")
            print(f"error_pct_fs = {abs(model_mv - transistor_mv) / FULL_SCALE_MV * 100:.4f}")
        for key, value in peaks.items():
            print(f"{key} = {value}")
    except (BenchError, MeasureError, subprocess.CalledProcessError, KeyError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
