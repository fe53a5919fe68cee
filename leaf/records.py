"""Long records with the real-number model, too long for CI (make model-records).

Spectra of 4096 held samples against input frequency up to Nyquist and against amplitude in both
ranges, and the held error against VIN in 1 mV steps in the fast range. The model takes its
figures from a model bench run (leaf_params.txt) and runs with its noise estimate from .noise on.
Points of the curves are compared with transistor runs: the sfdr bench at its two tones and its
slow-range twin (noise off, on the transistors' own 128 samples, with the figures of the model bench
at the run's corner), and the model bench's ramp.
"""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from leaf.model_bench import BenchError, run_model, staircase, write_stimulus
from leaf.model_figures import agreement, read_model_samples
from leaf.runs import read_figures, RunError
from leaf.sampling import find_samples, select
from leaf.spectrum import sfdr_db
from leaf.wave import WaveError, read_wave

SAMPLES = 4096
WARMUP = 16
RANGES = {
    # period, model time step; the slow range's dynamics are about eight times slower
    "fast": (100e-9, 50e-12),
    "slow": (1e-6, 400e-12),
}
FREQUENCIES = [0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.45, 0.49]  # of the sampling rate
AMPLITUDES = [0.2, 0.5, 1.0, 1.5, 2.0, 2.5, 2.8, 3.0]  # Vpp; 3.1 Vpp spans 0.1 V to VDD-0.1 V at 3.3 V
TONE = 2.8  # Vpp of the frequency sweep
NEAR = 0.1  # of the sampling rate, the amplitude sweep's tone (13/128 in the sfdr bench)
CHECK_SKIP, CHECK_COUNT = 3, 128  # the sfdr bench's warm-up and record, as its post takes them
COHERENT = 1e-9  # largest share of a check tone's input power outside its bin (-90 dB)
# input regions of the held-value comparison, V: below the PMOS-only region, PMOS pair alone, the
# pairs' hand-over about REF at mid-supply, NMOS pair alone, above
REGIONS = [(0.1, 0.6), (0.6, 1.2), (1.2, 1.8), (1.8, 2.4), (2.4, 3.5)]


def coherent(fraction, count=SAMPLES):
    """Odd bin nearest to fraction * count, so that the record holds whole cycles and no bin repeats."""
    odd = 2 * round((fraction * count - 1) / 2) + 1
    return min(max(odd, 1), count // 2 - 1)


def clock(period):
    return period / 2 + 5.5e-9  # first falling edge, as the benches' pulse sources give it


def write_tone(path, speed, offset, amplitude, frequency, count):
    period, _ = RANGES[speed]
    fall = clock(period)
    stop = fall + (count - 1) * period + period / 2 + 10e-9
    path.write_text(
        f"clock {fall:.6e} {period / 2:.6e} {period:.6e}\nrange {int(speed == 'fast')}\nstop {stop:.6e}\n"
        f"tone {offset:.6f} {amplitude:.6f} {frequency:.9e}\n"
    )


def write_staircase(path, levels):
    write_stimulus(path, *staircase(levels))


def spectrum(held):
    """SFDR and SINAD (dB) of a coherent record, no window, DC excluded."""
    held = np.asarray(held, dtype=float)
    power = np.abs(np.fft.rfft(held - np.mean(held)))[1:] ** 2
    fundamental = int(np.argmax(power))
    rest = np.sum(power) - power[fundamental]
    if rest <= 0:
        raise WaveError("the record has nothing but its tone")
    return sfdr_db(held), 10 * math.log10(power[fundamental] / rest)


def model_run(folder, parameters, speed, write, noise=True):
    folder.mkdir(parents=True, exist_ok=True)
    write(folder / "stimulus.txt")
    _, step = RANGES[speed]
    run_model(folder, parameters, folder / "stimulus.txt", folder / "held.txt", noise=noise, step=step)
    return read_model_samples(folder / "held.txt")


def tone_record(folder, parameters, vdd, speed, frequency_bin, amplitude):
    period, _ = RANGES[speed]
    frequency = frequency_bin / (SAMPLES * period)
    edges, _, held, _ = model_run(
        folder, parameters, speed,
        lambda path: write_tone(path, speed, vdd / 2, amplitude / 2, frequency, WARMUP + SAMPLES),
    )
    if len(held) < WARMUP + SAMPLES:
        raise WaveError(f"{folder}: {len(held)} samples, {WARMUP + SAMPLES} expected")
    sfdr, sinad = spectrum(held[WARMUP:WARMUP + SAMPLES])
    return {"range": speed, "freq_hz": frequency, "vpp": amplitude, "sfdr_db": sfdr, "sinad_db": sinad}


def conditions(path):
    """The corner's models, temperature and supply of a deck or corner header: its .lib, .temp and
    .param vdd lines."""
    path = Path(path)
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise WaveError(f"{path}: cannot read ({error.strerror})") from None
    found = {line.split("$")[0].strip() for line in lines
             if re.match(r"^\s*(\.lib\s|\.temp\s|\.param\s+vdd\s*=)", line, re.I)}
    kinds = {line.split()[0].lower() for line in found}
    if kinds != {".lib", ".temp", ".param"}:
        raise WaveError(f"{path}: no corner's .lib, .temp and .param vdd lines")
    return found


def model_corner(model_folder):
    """The corner of a model bench run, from its corner header's first line ('* tt')."""
    path = Path(model_folder) / "header.spice"
    try:
        first = path.read_text(errors="replace").splitlines()[:1]
    except OSError as error:
        raise WaveError(f"{path}: cannot read ({error.strerror})") from None
    found = re.match(r"^\* (\w+)\s*$", first[0]) if first else None
    if not found:
        raise WaveError(f"{path}: the first line does not name the corner")
    return found[1]


def tone_of(edges, inputs):
    """Offset, amplitude (V), cycles in the record and frequency (Hz) of a coherent tone sampled at
    evenly spaced edges; a record whose power is not all in one bin is refused."""
    inputs = np.asarray(inputs, dtype=float)
    if len(inputs) < 8 or not np.all(np.isfinite(inputs)):
        raise WaveError(f"{len(inputs)} input samples, 8 or more numbers needed for a tone")
    period = np.diff(np.asarray(edges, dtype=float))
    if np.any(np.abs(period / np.median(period) - 1) > 1e-3):
        raise WaveError("the sampling edges are not evenly spaced")
    spectrum = np.fft.rfft(inputs - np.mean(inputs))
    power = np.abs(spectrum) ** 2
    cycles = int(np.argmax(power))
    if cycles == 0 or power[cycles] == 0:
        raise WaveError("the input does not move")
    if (np.sum(power) - power[cycles]) > COHERENT * np.sum(power):
        raise WaveError(f"the input is not a coherent tone (power outside bin {cycles})")
    amplitude = 2 * np.abs(spectrum[cycles]) / len(inputs)
    return np.mean(inputs), amplitude, cycles, cycles / (len(inputs) * np.median(period))


def rising(edges, inputs, frequency):
    """True where the tone rises at the sampling edge: the sign of the fitted sine's slope."""
    phase = 2 * math.pi * frequency * np.asarray(edges, dtype=float)
    basis = np.column_stack((np.ones_like(phase), np.sin(phase), np.cos(phase)))
    _, a, b = np.linalg.lstsq(basis, inputs, rcond=None)[0]
    return a * np.cos(phase) - b * np.sin(phase) > 0


def residual(inputs, held):
    """Held values minus their least-squares line against the input (gain and offset), V."""
    basis = np.column_stack((inputs, np.ones_like(inputs)))
    return held - basis @ np.linalg.lstsq(basis, held, rcond=None)[0]


def by_region(inputs, up, values, regions=REGIONS):
    """Mean of values in each input region, rising and falling: [(low, high, rising, count, mean)]."""
    rows = []
    for low, high in regions:
        for direction in (True, False):
            inside = (inputs >= low) & (inputs < high) & (up == direction)
            if np.any(inside):
                rows.append((low, high, direction, int(np.sum(inside)), float(np.mean(values[inside]))))
    return rows


def check_tone(folder, model_folder, speed, run_folder):
    """The model, with the figures of its bench at the run's corner and its noise off as ngspice's
    transient is silent, on the transistor record's tone: both SFDRs over the same 128 samples, and
    each one's held values minus its fitted line, by input region and direction."""
    corner = model_corner(model_folder)
    if conditions(Path(run_folder) / "run.sp") != conditions(Path(model_folder) / "header.spice"):
        raise WaveError(f"{run_folder} ran at another corner than the model bench's {model_folder} ({corner})")
    try:
        figures = read_figures(run_folder)
    except RunError as error:
        raise WaveError(str(error)) from None
    if "sfdr_db" not in figures:
        raise WaveError(f"{run_folder}: no sfdr_db")
    wave = read_wave(Path(run_folder) / "wave.txt")
    samples = find_samples(wave.time, wave.column("v(clk)"), wave.column("v(gen)"), wave.column("v(vout)"))
    record = select(samples, CHECK_SKIP, CHECK_COUNT)
    offset, amplitude, cycles, frequency = tone_of(record.edge, record.input)
    period, _ = RANGES[speed]
    if abs(np.median(np.diff(record.edge)) / period - 1) > 1e-3:
        raise WaveError(f"{run_folder}: samples {np.median(np.diff(record.edge)) * 1e9:.1f} ns apart, not the {speed} range's")
    transistor = sfdr_db(record.held)
    if abs(transistor - figures["sfdr_db"][-1]) > 0.01:
        raise WaveError(f"{run_folder}: sfdr_db printed {figures['sfdr_db'][-1]:.3f}, the record gives {transistor:.3f}")

    parameters = Path(model_folder) / "leaf_params.txt"
    edges, inputs, held, _ = model_run(folder, parameters, speed,
                                    lambda path: write_tone(path, speed, offset, amplitude, frequency, len(samples)),
                                    noise=False)
    agreement(samples, edges, inputs, held)  # the same number of samples, edges and inputs
    model = np.asarray(held[CHECK_SKIP:CHECK_SKIP + CHECK_COUNT])
    up = rising(record.edge, record.input, frequency)
    regions = by_region(record.input, up, residual(record.input, record.held))
    model_regions = by_region(record.input, up, residual(record.input, model))
    return {"corner": corner, "range": speed, "freq_hz": frequency, "cycles": cycles, "vpp": 2 * amplitude,
            "model_db": sfdr_db(model), "transistor_db": transistor, "run": str(run_folder),
            "regions": [(*row, model_row[4]) for row, model_row in zip(regions, model_regions)]}


def held_error(folder, parameters, vdd):
    """Held minus input over 0.1 V to VDD-0.1 V in 1 mV steps, one sample a level, noise off: the
    noise estimate would bury the curve, and its rms is a figure of its own."""
    levels = np.round(np.arange(0.1, vdd - 0.1 + 0.5e-3, 1e-3), 6)
    levels = np.concatenate(([levels[0]] * 4, levels))
    _, inputs, held, _ = model_run(folder, parameters, "fast", lambda path: write_staircase(path, levels), noise=False)
    return inputs[4:], held[4:] - inputs[4:]


def ramp_check(model_run_folder, inputs, errors):
    """The model bench's ramp: its transistor held errors against the record's at the same levels."""
    text = (Path(model_run_folder) / "command.log").read_text(errors="replace")
    rows = []
    for line in text.splitlines():
        if line.startswith("ramp ") and "transistors" in line:
            fields = line.replace(",", "").split()
            rows.append((float(fields[1]), float(fields[4])))
    if not rows:
        raise WaveError(f"{model_run_folder}: the model bench's log has no ramp lines")
    checks = []
    for level, transistor in rows[len(rows) // 2:len(rows) // 2 + 1]:  # the level nearest mid-supply
        index = int(np.argmin(np.abs(inputs - level)))
        checks.append({"vin_v": inputs[index], "model_mv": errors[index] * 1e3, "transistor_mv": transistor})
    return checks


def write_csv(path, rows, columns):
    with open(path, "w") as out:
        out.write(",".join(columns) + "\n")
        for row in rows:
            out.write(",".join(f"{row[name]}" if isinstance(row[name], str) else f"{row[name]:.6g}"
                               for name in columns) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m leaf.records", description=__doc__.splitlines()[0])
    parser.add_argument("--model-run", required=True, help="the model bench's run folder (leaf_params.txt)")
    parser.add_argument("--check", nargs=3, action="append", required=True, metavar=("RANGE", "TONE_RUN", "MODEL_RUN"),
                        help="a transistor tone run (the sfdr bench or sfdr_slow) and the model bench's run at its corner")
    parser.add_argument("--folder", required=True, help="where the records' runs and CSV files go")
    parser.add_argument("--output", required=True, help="the record in reStructuredText")
    parser.add_argument("--command", required=True, help="the command that made the runs, for the record")
    parser.add_argument("--commit", required=True, help="the commit that the runs were made at, for the record")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)

    folder = Path(args.folder)
    parameters = Path(args.model_run) / "leaf_params.txt"
    try:
        vdd = next(float(line.split()[1]) for line in parameters.read_text().splitlines()
                   if line.startswith("vdd_v "))
        jobs = []
        for speed in RANGES:
            for fraction in FREQUENCIES:
                jobs.append(("freq", speed, coherent(fraction), TONE))
            for amplitude in AMPLITUDES:
                jobs.append(("amp", speed, coherent(NEAR), amplitude))

        def one(job):
            kind, speed, frequency_bin, amplitude = job
            return kind, tone_record(folder / f"{kind}_{speed}_{frequency_bin}_{amplitude:g}", parameters, vdd,
                                     speed, frequency_bin, amplitude)

        for speed, _, _ in args.check:
            if speed not in RANGES:
                raise WaveError(f"--check {speed}: the range is fast or slow")
        with ThreadPoolExecutor(args.jobs) as pool:
            results = list(pool.map(one, jobs))
            checks = list(pool.map(
                lambda item: check_tone(folder / f"check_{item[0]}", item[1][2], item[1][0], item[1][1]),
                enumerate(args.check)))
        inputs, errors = held_error(folder / "held_error", parameters, vdd)
        held_checks = ramp_check(args.model_run, inputs, errors)
    except (BenchError, WaveError, OSError, ValueError, StopIteration) as error:
        print(f"leaf.records: {error}", file=sys.stderr)
        return 1

    frequency_rows = [row for kind, row in results if kind == "freq"]
    amplitude_rows = [row for kind, row in results if kind == "amp"]
    write_csv(folder / "sfdr_freq.csv", frequency_rows, ["range", "freq_hz", "sfdr_db"])
    write_csv(folder / "sfdr_amp.csv", amplitude_rows, ["range", "vpp", "sfdr_db"])
    write_csv(folder / "sfdr_check.csv", checks, ["corner", "range", "freq_hz", "model_db", "transistor_db"])
    write_csv(folder / "held_error.csv", [{"vin_v": v, "held_error_mv": e * 1e3} for v, e in zip(inputs, errors)],
              ["vin_v", "held_error_mv"])
    write_csv(folder / "held_error_check.csv", held_checks, ["vin_v", "model_mv", "transistor_mv"])
    (folder / "run.txt").write_text(f"{args.command} at commit {args.commit}\n")
    Path(args.output).write_text(report(args, frequency_rows, amplitude_rows, checks, inputs, errors, held_checks))
    print(f"wrote {args.output}")
    return 0


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def report(args, frequency_rows, amplitude_rows, checks, inputs, errors, held_checks):
    corner = Path(args.model_run).name
    text = [
        "Long records with the model",
        "===========================",
        "",
        "This file is generated by ``make model-records`` (``leaf/records.py``). Do not edit it.",
        "",
        f"Every figure below comes from the real-number model (``model/leaf_model.sv`` under Icarus), with",
        f"the figures that the model bench took from the transistors at {corner} (its run folder",
        f"``{args.model_run}``), unless it says transistor. Runs: ``{args.command}`` at commit {args.commit}.",
        "The noise in the spectra is an estimate from .noise (kT/C of the hold node and the follower's",
        "output noise, drawn from a fixed seed), since ngspice has no periodic noise analysis; SINAD",
        "includes it. Each spectrum has 4096 samples after 16 warm-up samples, a coherent tone in an",
        "odd bin, no window.",
        "",
        "SFDR against input frequency, 2.8 Vpp about mid-supply",
        "------------------------------------------------------",
        "",
        table(["Range", "Frequency (kHz)", "SFDR (dB)", "SINAD (dB)"],
              [[r["range"], f"{r['freq_hz'] / 1e3:.2f}", f"{r['sfdr_db']:.1f}", f"{r['sinad_db']:.1f}"]
               for r in frequency_rows]),
        "SFDR against amplitude, tone near a tenth of the sampling rate",
        "--------------------------------------------------------------",
        "",
        table(["Range", "Frequency (kHz)", "Amplitude (Vpp)", "SFDR (dB)", "SINAD (dB)"],
              [[r["range"], f"{r['freq_hz'] / 1e3:.2f}", f"{r['vpp']:g}", f"{r['sfdr_db']:.1f}", f"{r['sinad_db']:.1f}"]
               for r in amplitude_rows]),
        "Checks against transistor runs",
        "------------------------------",
        "",
        "The sfdr bench (fast range, extracted core) at its tone of 13/128 of the sampling rate and, with",
        "``--at cycles=63``, at 63/128, at tt and at the corner where the datasheet's table has the sfdr",
        "row's least margin, and its slow-range twin ``sfdr_slow`` (the outside configuration) at tt;",
        f"2.8 Vpp, {CHECK_COUNT} samples after {CHECK_SKIP} warm-up samples. The model runs on the same samples, with the",
        "figures of the model bench at the run's corner and its noise off, as ngspice's transient is",
        "silent. Runs: " + ", ".join(f"``{c['run']}``" for c in checks) + ".",
        "",
        table(["Corner", "Range", "Frequency (kHz)", "Model SFDR (dB)", "Transistor SFDR (dB)",
               "Model minus transistor (dB)"],
              [[c["corner"], c["range"], f"{c['freq_hz'] / 1e3:.2f}", f"{c['model_db']:.1f}",
                f"{c['transistor_db']:.1f}", f"{c['model_db'] - c['transistor_db']:+.1f}"] for c in checks]),
        "Held values of the same checks, model and transistors, each minus its own least-squares line",
        "against the input (gain and offset): the mean in each input region, for rising and falling input",
        "(the sign of the tone's slope at the sampling edge). A part that follows the slope's sign alone",
        "is a delay and moves only the fundamental's phase; where it changes from region to region it",
        "makes harmonics.",
        "",
    ] + [
        part for c in checks for part in (
            f"{c['corner']}, {c['range']} range, {c['freq_hz'] / 1e3:.2f} kHz:",
            "",
            table(["Input (V)", "Input", "Samples", "Transistors (mV)", "Model (mV)", "Model minus transistors (mV)"],
                  [[f"{low:.1f} to {high:.1f}", "rising" if up else "falling", f"{count}", f"{mean * 1e3:+.2f}",
                    f"{model * 1e3:+.2f}", f"{(model - mean) * 1e3:+.2f}"]
                   for low, high, up, count, mean, model in c["regions"]]),
        )
    ] + [
        "Held error against VIN, fast range, 1 mV steps",
        "----------------------------------------------",
        "",
        f"{len(inputs)} levels from {inputs[0]:.3f} V to {inputs[-1]:.3f} V, one sample a level, a new level at each",
        "rising CLK edge, with the model's noise off (its estimate is in the spectra's SINAD). Held error",
        "is the held VOUT minus the input at the sampling edge.",
        "",
        table(["Figure", "Value"], [
            ["largest held error (mV)", f"{np.max(np.abs(errors)) * 1e3:.3f}"],
            ["at VIN (V)", f"{inputs[int(np.argmax(np.abs(errors)))]:.3f}"],
            ["mean held error (mV)", f"{np.mean(errors) * 1e3:.3f}"],
            ["rms about the mean (mV)", f"{np.std(errors) * 1e3:.3f}"],
        ]),
        "Check against the model bench's transistor ramp, at its level nearest mid-supply:",
        "",
        table(["VIN (V)", "Model (mV)", "Transistors (mV)", "Difference (mV)"],
              [[f"{c['vin_v']:.3f}", f"{c['model_mv']:+.3f}", f"{c['transistor_mv']:+.3f}",
                f"{c['model_mv'] - c['transistor_mv']:+.3f}"] for c in held_checks]),
    ]
    return "\n".join(text)


if __name__ == "__main__":
    sys.exit(main())
