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
import sys
import time
from pathlib import Path

import numpy as np

from leaf.model_figures import agreement, kick_table, lags, level_table, pedestal_table, read_model_samples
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


def write_stimulus(path, points, stop):
    """The model testbench's stimulus file for a fast-range staircase."""
    lines = [f"clock {FIRST_FALL:.6e} {LOW:.6e} {PERIOD:.6e}", "range 1", f"stop {stop:.6e}"]
    lines += [f"pwl {t:.6e} {v:.6f}" for t, v in points]
    path.write_text("\n".join(lines) + "\n")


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

    figures, _ = ngspice("follower", folder, header, netlist)
    for speed in ("fast", "slow"):
        wanted = [f"ugf_{speed}_hz", f"pm_{speed}_deg", f"noise_{speed}_v", f"slew_up_{speed}", f"slew_down_{speed}"]
        scalars.update(need(figures, wanted, "follower"))
        tables[f"offset_{speed}_v"] = dc_table(folder / f"offset_{speed}.txt", "error", f"offset_{speed}")

    figures, _ = ngspice("switch", folder, header, netlist)
    scalars.update(need(figures, ["noise_hold_v", "clk_to_switch_s"], "switch"))
    tables["ron_ohm"] = dc_table(folder / "ron.txt", "ron", "ron")
    wave = read_wave(folder / "pedestal.txt")
    tables["pedestal_v"] = pedestal_table(
        find_samples(wave.time, wave.column("v(clk)"), wave.column("v(gen)"), wave.column("v(hold)"))
    )

    figures, _ = ngspice("wake", folder, header, netlist)
    scalars.update(need(figures, ["tau_wake_s"], "wake"))

    ngspice("kick", folder, header, netlist)
    for speed in ("fast", "slow"):
        wave = read_wave(folder / f"kick_{speed}.txt")
        hold = wave.column("v(xdut.hold)")
        samples = find_samples(wave.time, wave.column("v(clk)"), wave.column("v(gen)"), hold)
        lag = lags(samples, wave.time, hold, wave.column("v(vout)"))
        tables[f"kick_{speed}_v"] = kick_table(samples, lag)

    # kT/C: the hold node's capacitance is what its track noise says
    boltzmann = 1.380649e-23
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    scalars["c_hold_f"] = boltzmann * kelvin / scalars["noise_hold_v"] ** 2
    return scalars, tables


def write_parameters(path, vdd, scalars, tables):
    lines = [f"vdd_v {vdd:.6g}"]
    lines += [f"{name} {value:.9e}" for name, value in scalars.items()]
    for name, (levels, values) in tables.items():
        lines += [f"{name} {level:.9e} {value:.9e}" for level, value in zip(levels, values)]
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

        scalars, tables = characterise(folder, header, netlist)
        parameters = folder / "leaf_params.txt"
        write_parameters(parameters, vdd, scalars, tables)

        # THE SAME RAMP ON THE TRANSISTORS AND THE MODEL
        write_ramp(folder, vdd)
        _, spice_seconds = ngspice("ramp", folder, header, netlist)
        wave = read_wave(folder / "ramp.txt")
        samples = find_samples(wave.time, wave.column("v(clk)"), wave.column("v(gen)"), wave.column("v(vout)"))
        model_seconds = run_model(folder, parameters, folder / "stimulus.txt", folder / "model_ramp.txt")
        edges, inputs, held = read_model_samples(folder / "model_ramp.txt")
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
