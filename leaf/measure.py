import argparse
import os
import sys
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from leaf.linearity import measure_linearity
from leaf.sampling import find_samples, select
from leaf.settle import BEND_TOLERANCE, check_holds, held_errors, long_hold_errors, normal_hold, pedestal, settle_errors, steps, wakeup_error
from leaf.spectrum import sfdr_db
from leaf.wave import WaveError, read_wave

NS = 1e-9
MV = 1e-3
US = 1e-6


def add_kind(kinds, name, summary, skip=0, count=None, sampled=True):
    # Each kind gets its own copies of the common options, because set_defaults on a parser
    # built from parents would change the shared defaults of every kind.
    kind = kinds.add_parser(name, help=summary)
    kind.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    kind.add_argument("--file", default="wave.txt", help="waveform file in the run folder")
    if not sampled:
        return kind
    kind.add_argument("--node", default="v(vout)", help="measured column")
    kind.add_argument("--skip", type=int, default=skip, help="samples dropped at the start")
    kind.add_argument("--count", type=int, default=count, help="samples used after the skipped ones")
    return kind


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m leaf.measure")
    kinds = parser.add_subparsers(dest="kind", required=True)

    add_kind(kinds, "function", "held error against the sampled input")

    settle = add_kind(kinds, "settle", "settling error, held error and kick after each step")
    settle.add_argument("--after-ns", type=float, required=True)
    settle.add_argument("--threshold-mv", type=float, default=10.0)
    settle.add_argument("--long-file", required=True, help="the steps again with a long hold, in the run folder")
    settle.add_argument("--long-hold-ns", type=float, required=True)

    wakeup = add_kind(kinds, "wakeup", "first sample after enable")
    wakeup.add_argument("--first-ns", type=float, default=1000.0)
    wakeup.add_argument("--second-ns", type=float, default=5000.0)
    wakeup.add_argument("--after-ns", type=float, default=40.0)
    wakeup.add_argument("--threshold-mv", type=float, default=10.0)

    add_kind(kinds, "sfdr", "SFDR of the held values", skip=10, count=128)
    add_kind(kinds, "pedestal", "held minus input against the input")
    add_kind(kinds, "linearity", "static SFDR of a tone through a .dc transfer curve", sampled=False)

    args = parser.parse_args(argv)
    if getattr(args, "skip", 0) < 0 or (getattr(args, "count", None) is not None and args.count < 1):
        parser.error("--skip must be 0 or more and --count 1 or more")
    if getattr(args, "after_ns", 1.0) <= 0 or getattr(args, "long_hold_ns", 1.0) <= 0:
        parser.error("--after-ns and --long-hold-ns must be positive")
    return args


@contextmanager
def reading(path):
    """Names the file in any error found while it is read or measured."""
    try:
        yield
    except WaveError as error:
        raise WaveError(f"{path}: {error}") from None


def sampled(path, name):
    wave = read_wave(path)
    node = wave.column(name)
    return wave.time, node, find_samples(wave.time, wave.column("v(clk)"), wave.column("v(gen)"), node)


def long_hold(args, folder, hold):
    """Settling error of each sample of the long-hold file at the normal hold's end, and its droop."""
    path = folder / args.long_file
    with reading(path):
        time, node, samples = sampled(path, args.node)
        check_holds(samples, args.long_hold_ns * NS)
        settling, droop = long_hold_errors(samples, time, node, hold, args.after_ns * NS, args.threshold_mv * MV)
        return samples, settling, droop


def settle_log(found, long_samples, long_settling, droop):
    log = [
        f"step {step.start:.3f} V to {step.level:.3f} V at {step.edge / NS:.1f} ns: held {step.held / MV:+.3f} mV,"
        f" static {step.static / MV:+.3f} mV, kick {step.kick / MV:+.3f} mV, settling {step.settling / MV:.3f} mV"
        for step in found
    ]
    for level, edge, value, rate, bend in zip(long_samples.input, long_samples.edge, long_settling, droop.rate, droop.bend):
        line = f"long hold, step to {level:.3f} V at {edge / NS:.1f} ns: droop {rate * US / MV:+.4f} mV/us"
        if bend > BEND_TOLERANCE:
            line += f", bent by {bend / MV:.3f} mV (taken at its end)"
        log.append(f"{line}, settling {value / MV:.3f} mV")
    return log


def measure(args, folder):
    """The figures and the lines for the run log."""
    path = folder / args.file
    if args.kind == "linearity":
        with reading(path):
            return measure_linearity(path), []

    with reading(path):
        time, node, samples = sampled(path, args.node)
        samples = select(samples, args.skip, args.count)

        if args.kind == "function":
            return {"held_error_mv": np.max(held_errors(samples)) / MV}, []

        if args.kind == "wakeup":
            error = wakeup_error(
                samples, time, node, args.first_ns * NS, args.second_ns * NS, args.after_ns * NS, args.threshold_mv * MV
            )
            return {"error_mv": error / MV}, []

        if args.kind == "sfdr":
            return {"sfdr_db": sfdr_db(samples.held)}, []

        if args.kind == "pedestal":
            step, residual = pedestal(samples)
            figures = {
                "pedestal_max_mv": np.max(np.abs(step)) / MV,
                "pedestal_nonlin_mv": np.max(np.abs(residual)) / MV,
            }

        if args.kind == "settle":
            settling = settle_errors(samples, time, node, args.after_ns * NS, args.threshold_mv * MV)
            found = steps(samples, settling)
            hold = normal_hold(samples)

    if args.kind == "pedestal":
        write_pedestal(folder / "pedestal.csv", samples.input, step)
        return figures, []

    # LONG HOLD
    # A sample can settle to its value at the next rising edge while still moving, so the same
    # steps are held longer and the larger error counts. The hold node's leak, a straight line,
    # is taken out beyond the normal hold; its rate is printed and gates nothing.
    long_samples, long_settling, droop = long_hold(args, folder, hold)
    figures = {
        "droop_mv_per_us": np.max(np.abs(droop.rate)) * US / MV,
        "error_mv": max(np.max(settling), np.max(long_settling)) / MV,
        "held_mv": max(abs(step.held) for step in found) / MV,
        "kick_mv": max(abs(step.kick) for step in found) / MV,
    }
    return figures, settle_log(found, long_samples, long_settling, droop)


def write_pedestal(table, levels, step):
    try:
        with open(table, "w") as out:
            out.write("input_v,pedestal_mv\n")
            for level, value in zip(levels, step / MV):
                out.write(f"{level:.6f},{value:.4f}\n")
    except OSError as error:
        raise WaveError(f"cannot write {table} ({error.strerror})") from None


def main(argv=None):
    args = parse(argv)
    where = args.dir or os.environ.get("SIGNOFF_DIR")
    if not where:
        print(f"leaf.measure {args.kind}: no run folder (set SIGNOFF_DIR or pass --dir)", file=sys.stderr)
        return 1
    folder = Path(where)

    try:
        figures, log = measure(args, folder)
    except WaveError as error:
        print(f"leaf.measure {args.kind}: {error}", file=sys.stderr)
        return 1

    for line in log:
        print(line)

    # fixed point, so that a small figure never reads as a missing unit prefix
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
