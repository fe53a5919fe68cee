"""The model bench: figures of the blocks from transistor runs, then the model against the whole circuit.

signoff runs it as a command bench at each corner, from the project's root, with the corner's
models in $SIGNOFF_HEADER and the blocks' netlists (the drawn core extracted) in $SIGNOFF_NETLIST.
Every run writes into $SIGNOFF_DIR and reads nothing from an earlier one. It prints agree_mv, the
largest difference between the model's held values and the transistors' over a held-sample ramp
from 0.1 V to VDD-0.1 V in the fast range, and exits non-zero when a simulation or the model fails.
"""

import argparse
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
import sys
import time
from pathlib import Path

import numpy as np

from leaf.model_figures import agreement, kick_table, kicks, level_table, pedestal_table, read_model_samples
from leaf.runs import FIGURE
from leaf.sampling import find_samples
from leaf.wave import WaveError, read_wave

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "bench" / "model"
MODEL = [ROOT / "model" / "leaf_model.sv", ROOT / "model" / "leaf_model_tb.sv"]

# THE RAMP
# Fast range, as ramp.sp clocks it: CLK falls 55.5 ns after the start (midpoint of its 1 ns edge)
# and every 100 ns, low for 50 ns. Two warm-up samples at 0.1 V, then one level a sample.
PERIOD = 100e-9
FIRST_FALL = 55.5e-9
LOW = 50e-9
SETTLE = 5e-9  # a new level 5 ns after each rising CLK edge, as the function bench sets it
WARMUP = 2
RAMP_LEVELS = 32
SOURCE_OHM = 100.0  # the benches' generator impedance (rig.spice's RGEN)
MODEL_STEP = 20e-12  # the model's time step, s

# THE KICK'S RAMPS
# At each level, the input ramps into the sampling edge and on until the next rising CLK edge, as a
# tone does: up and down at a slow and a fast slope, and a still sample (a new level 5 ns after the
# rising edge, as the held-sample ramp) between them. Levels closer together about REF at
# mid-supply, where the input pairs hand over.
KICK = {
    # period, first falling CLK edge, CLK low, (slope V/s, ramp time s) slow and fast
    "fast": (100e-9, 55.5e-9, 50e-9, [(8e6, 30e-9), (40e6, 20e-9)]),
    "slow": (1e-6, 505.5e-9, 500e-9, [(1e6, 240e-9), (5e6, 160e-9)]),
}
KICK_OFFSETS = {  # from mid-supply, V; and the ends of the range, 0.3 V inside the supplies
    "fast": [0.0, 0.15, 0.3, 0.45, 0.75, 1.05],
    "slow": [0.0, 0.3, 0.75],
}
KICK_END = 0.3  # V from either supply
STILL = 1  # index of the still sample in each level's five: slow up, still, slow down, fast up, fast down

NGSPICE_ERROR = re.compile(r"^\s*error\b|simulation\(s\) aborted|timestep too small|no such vector", re.I)


class BenchError(Exception):
    pass


def ramp_levels(vdd):
    return np.concatenate((np.full(WARMUP, 0.1), np.linspace(0.1, vdd - 0.1, RAMP_LEVELS)))


def staircase(levels):
    """Time and level of each corner of a fast-range staircase, one level a sample, a new level
    SETTLE after each rising CLK edge, and the end of the run just after the last sample."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        change = FIRST_FALL + LOW + (index - 1) * PERIOD + SETTLE
        points.append((change, levels[index - 1]))
        points.append((change + 1e-9, levels[index]))
    stop = FIRST_FALL + (len(levels) - 1) * PERIOD + LOW + 10e-9
    return points, stop


def write_stimulus(path, points, stop, speed="fast"):
    """The model testbench's stimulus file for a piecewise-linear source in either range."""
    period, first, low = (PERIOD, FIRST_FALL, LOW) if speed == "fast" else KICK["slow"][:3]
    lines = [f"clock {first:.6e} {low:.6e} {period:.6e}", f"range {int(speed == 'fast')}", f"stop {stop:.6e}"]
    lines += [f"pwl {t:.6e} {v:.6f}" for t, v in points]
    path.write_text("\n".join(lines) + "\n")


def kick_levels(vdd, speed):
    middle = vdd / 2
    levels = {round(KICK_END, 4), round(vdd - KICK_END, 4)}
    for offset in KICK_OFFSETS[speed]:
        for level in (middle - offset, middle + offset):
            if KICK_END <= level <= vdd - KICK_END:
                levels.add(round(level, 4))
    return sorted(levels)


def kick_ramps(vdd, speed):
    """Corners of the kick's source and its stop time, and the level of each sample after the
    two warm-up samples. A ramp's slope is cut where its start would leave 0.1 V to VDD-0.1 V, and
    it goes on after the edge to 0.05 V inside the supplies at most."""
    period, first, low, slopes = KICK[speed]
    (slow, slow_ramp), (fast, fast_ramp) = slopes
    samples = []  # (level, slope, ramp time); slope 0 is the still sample
    for level in kick_levels(vdd, speed):
        samples += [(level, slow, slow_ramp), (level, 0.0, 0.0), (level, -slow, slow_ramp),
                    (level, fast, fast_ramp), (level, -fast, fast_ramp)]
    points = []

    def add(time, value):
        points.append((max(time, points[-1][0] + 1e-12) if points else time, value))

    def start_of(level, slope, ramp):
        room = (level - 0.1) if slope > 0 else (vdd - 0.1 - level)
        slope = np.sign(slope) * min(abs(slope), room / ramp) if slope else 0.0
        return level - slope * ramp, slope

    add(0.0, start_of(*samples[0])[0])
    for index, (level, slope, ramp) in enumerate(samples):
        edge = first + (index + WARMUP) * period
        start, slope = start_of(level, slope, ramp)
        add(edge - low + 5e-9, points[-1][1])  # a new start 5 ns after the rising edge
        add(edge - low + 6e-9, start)
        if slope:
            add(edge - ramp, start)
            end = min(max(level + slope * (period - low - 1e-9), 0.05), vdd - 0.05)
            add(edge + (end - level) / slope, end)
    stop = first + (len(samples) + WARMUP - 1) * period + low + 10e-9
    return points, stop, np.array([level for level, _, _ in samples])


def write_kick(folder, vdd, speed):
    points, stop, levels = kick_ramps(vdd, speed)
    pwl = " ".join(f"{t:.6e} {v:.6f}" for t, v in points)
    (folder / f"kick_{speed}_source.spice").write_text(
        f"* ramps written by the model bench, the model's kick_{speed}_stimulus.txt has the same corners\n"
        f"VGEN gen 0 pwl({pwl})\n.csparam stop={stop:.6e}\n"
    )
    write_stimulus(folder / f"kick_{speed}_stimulus.txt", points, stop, speed)
    return levels


def write_ramp(folder, vdd):
    points, stop = staircase(ramp_levels(vdd))
    pwl = " ".join(f"{t:.6e} {v:.6f}" for t, v in points)
    (folder / "source.spice").write_text(
        "* staircase written by the model bench, the model's stimulus.txt has the same corners\n"
        f"VGEN gen 0 pwl({pwl})\n.csparam stop={stop:.6e}\n"
    )
    write_stimulus(folder / "stimulus.txt", points, stop)


def compose(name, folder, header, netlist):
    """The deck bench/model/NAME.sp with the corner's models and the netlists after its title,
    and its relative includes made absolute where the file sits beside the deck."""
    deck = DECKS / f"{name}.sp"
    try:
        lines = deck.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{deck}: cannot read ({error.strerror})") from None
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        found = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.I)
        if found and not os.path.isabs(found[1]) and (deck.parent / found[1]).is_file():
            line = f".include {(deck.parent / found[1]).resolve()}"
        out.append(line)
    path = folder / f"{name}.sp"
    path.write_text("\n".join(out) + "\n")
    return path


def ngspice(name, folder, header, netlist):
    """Runs one deck in the run folder; its figures are the 'name = number' lines it prints."""
    deck = compose(name, folder, header, netlist)
    log = folder / f"{name}.log"
    started = time.monotonic()
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    elapsed = time.monotonic() - started
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines() if NGSPICE_ERROR.search(line)]
    if result.returncode or bad:
        raise BenchError(f"{name}.sp: ngspice exit {result.returncode}; " + "; ".join(bad[:3]))
    figures = {}
    for line in text.splitlines():
        found = FIGURE.match(line)
        if found:
            figures[found[1]] = float(found[2])
    return figures, elapsed


def need(figures, names, deck):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{deck}.sp printed no {', '.join(missing)}")
    return {name: figures[name] for name in names}


def dc_table(path, column, name):
    """A .dc sweep's written vector against the swept level (the file's first column)."""
    wave = read_wave(path, timed=False)
    return level_table(wave.data[:, 0], wave.column(column), name)


def characterise(folder, header, netlist):
    """Every figure of the model, from the blocks at this corner."""
    scalars, tables = {}, {}

    # The transistor decks do not depend on each other, so they run side by side, one ngspice
    # process each; the model's parts follow once their decks are in.
    vdd = float(os.environ["SIGNOFF_VDD"])
    levels = {speed: write_kick(folder, vdd, speed) for speed in KICK}
    write_ramp(folder, vdd)
    names = ["follower", "switch", "wake", *(f"kick_{speed}" for speed in KICK), "ramp"]
    with ThreadPoolExecutor(max_workers=len(names)) as pool:
        pending = {name: pool.submit(ngspice, name, folder, header, netlist) for name in names}
    runs = {name: job.result() for name, job in pending.items()}

    figures, _ = runs["follower"]
    for speed in ("fast", "slow"):
        wanted = [f"ugf_{speed}_hz", f"pm_{speed}_deg", f"noise_{speed}_v", f"slew_up_{speed}", f"slew_down_{speed}"]
        scalars.update(need(figures, wanted, "follower"))
        tables[f"offset_{speed}_v"] = dc_table(folder / f"offset_{speed}.txt", "error", f"offset_{speed}")

    figures, _ = runs["switch"]
    scalars.update(need(figures, ["noise_hold_v", "clk_to_switch_s"], "switch"))
    tables["ron_ohm"] = dc_table(folder / "ron.txt", "ron", "ron")
    wave = read_wave(folder / "pedestal.txt")
    tables["pedestal_v"] = pedestal_table(
        find_samples(wave.time, wave.column("v(clk)"), wave.column("v(gen)"), wave.column("v(hold)"))
    )

    figures, _ = runs["wake"]
    scalars.update(need(figures, ["tau_wake_s"], "wake"))

    # kT/C: the hold node's capacitance is what its track noise says
    boltzmann = 1.380649e-23
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    scalars["c_hold_f"] = boltzmann * kelvin / scalars["noise_hold_v"] ** 2

    # KICK: the transistors against the model without one, on the same ramps
    write_parameters(folder / "leaf_params_no_kick.txt", vdd, scalars,
                     {**tables, **{f"kick_{speed}_v": ([vdd / 2, vdd / 2], [-1.0, 1.0], [0.0, 0.0]) for speed in KICK}})
    for speed in KICK:
        wave = read_wave(folder / f"kick_{speed}.txt")
        samples = find_samples(wave.time, wave.column("v(clk)"), wave.column("v(gen)"), wave.column("v(vout)"))
        run_model(folder, folder / "leaf_params_no_kick.txt", folder / f"kick_{speed}_stimulus.txt",
                  folder / f"model_kick_{speed}.txt")
        edges, inputs, held, lag = read_model_samples(folder / f"model_kick_{speed}.txt")
        agreement(samples, edges, inputs, held)  # the same samples, edges and inputs
        if not np.allclose(inputs[WARMUP:], levels[speed], atol=1e-4):
            raise BenchError(f"kick_{speed}: the model's inputs at the edges are not the ramps' levels")
        measured, model = samples.take(slice(WARMUP, None)), held[WARMUP:]
        found = kicks(levels[speed], measured.held, model, levels[speed][STILL::5],
                      measured.held[STILL::5] - model[STILL::5])
        moving = np.ones(len(levels[speed]), dtype=bool)
        moving[STILL::5] = False
        tables[f"kick_{speed}_v"] = kick_table(levels[speed][moving], lag[WARMUP:][moving], found[moving])
    return scalars, tables, runs["ramp"][1]


def write_parameters(path, vdd, scalars, tables):
    """The model's figures: a line for each scalar, and for each table a line for each of its rows
    (level and value, or the kick's level, lag and value)."""
    lines = [f"vdd_v {vdd:.6g}"]
    lines += [f"{name} {value:.9e}" for name, value in scalars.items()]
    for name, columns in tables.items():
        lines += [" ".join([name] + [f"{value:.9e}" for value in row]) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def run_model(folder, parameters, stimulus, output, noise=False, step=MODEL_STEP, seed=1):
    """Compiles and runs the model testbench; returns the seconds that vvp took."""
    compiled = folder / "leaf_model.vvp"
    compile_log = folder / "iverilog.log"
    command = ["iverilog", "-g2012", f"-Pleaf_model_tb.DT={step}", f"-Pleaf_model_tb.RSOURCE={SOURCE_OHM}",
               "-o", str(compiled)] + [str(path) for path in MODEL]
    with open(compile_log, "w") as out:
        if subprocess.run(command, stdout=out, stderr=subprocess.STDOUT).returncode:
            raise BenchError(f"iverilog failed: {compile_log.read_text().strip()[:400]}")
    log = folder / "vvp.log"
    started = time.monotonic()
    with open(log, "w") as out:
        result = subprocess.run(
            ["vvp", "-n", str(compiled), f"+leaf_params={parameters}", f"+stim={stimulus}", f"+out={output}",
             f"+leaf_noise={int(noise)}", f"+leaf_seed={seed}"],
            stdout=out, stderr=subprocess.STDOUT,
        )
    elapsed = time.monotonic() - started
    text = log.read_text(errors="replace")
    if result.returncode or "FATAL" in text or "ERROR" in text:
        raise BenchError(f"the model failed: {text.strip()[:400]}")
    return elapsed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m leaf.model_bench", description=__doc__.splitlines()[0])
    parser.parse_args(argv)
    try:
        names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set (signoff sets them for a command bench)")
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])

        scalars, tables, spice_seconds = characterise(folder, header, netlist)
        parameters = folder / "leaf_params.txt"
        write_parameters(parameters, vdd, scalars, tables)

        # THE SAME RAMP ON THE TRANSISTORS AND THE MODEL
        wave = read_wave(folder / "ramp.txt")
        samples = find_samples(wave.time, wave.column("v(clk)"), wave.column("v(gen)"), wave.column("v(vout)"))
        model_seconds = run_model(folder, parameters, folder / "stimulus.txt", folder / "model_ramp.txt")
        edges, inputs, held, _ = read_model_samples(folder / "model_ramp.txt")
        result = agreement(samples, edges, inputs, held)
    except (BenchError, WaveError, OSError, ValueError) as error:
        print(f"leaf.model_bench: {error}", file=sys.stderr)
        return 1

    for level, transistor, difference in zip(samples.input, samples.held, result.differences):
        print(f"ramp {level:.4f} V: transistors {(transistor - level) * 1e3:+.3f} mV,"
              f" model {(transistor + difference - level) * 1e3:+.3f} mV, difference {difference * 1e3:+.3f} mV")
    print(f"worst difference at {result.at:.4f} V; the model ran with its noise off, as ngspice's transient is silent")
    # figures in units that need no prefix
    print(f"agree_mv = {result.worst * 1e3:.4f}")
    print(f"ugf_fast_mhz = {scalars['ugf_fast_hz'] / 1e6:.3f}")
    print(f"pm_fast_deg = {scalars['pm_fast_deg']:.2f}")
    print(f"ugf_slow_mhz = {scalars['ugf_slow_hz'] / 1e6:.3f}")
    print(f"pm_slow_deg = {scalars['pm_slow_deg']:.2f}")
    for name in ("slew_up_fast", "slew_down_fast", "slew_up_slow", "slew_down_slow"):
        print(f"{name}_v_per_us = {scalars[name] / 1e6:.2f}")
    print(f"c_hold_pf = {scalars['c_hold_f'] * 1e12:.4f}")
    print(f"clk_to_switch_ns = {scalars['clk_to_switch_s'] * 1e9:.4f}")
    print(f"tau_wake_ns = {scalars['tau_wake_s'] * 1e9:.2f}")
    print(f"noise_hold_uv = {scalars['noise_hold_v'] * 1e6:.2f}")
    print(f"noise_fast_uv = {scalars['noise_fast_v'] * 1e6:.2f}")
    print(f"noise_slow_uv = {scalars['noise_slow_v'] * 1e6:.2f}")
    print(f"pedestal_max_mv = {np.max(np.abs(tables['pedestal_v'][1])) * 1e3:.4f}")
    print(f"speed_ratio = {spice_seconds / model_seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
