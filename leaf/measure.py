import argparse
import os
import sys
from pathlib import Path

import numpy as np

from leaf.linearity import measure_linearity
from leaf.sampling import find_samples, select
from leaf.settle import held_errors, pedestal, settle_errors, wakeup_error
from leaf.spectrum import sfdr_db
from leaf.wave import WaveError, read_wave

NS = 1e-9
MV = 1e-3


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

    settle = add_kind(kinds, "settle", "settling error after the sampling edge")
    settle.add_argument("--after-ns", type=float, required=True)
    settle.add_argument("--threshold-mv", type=float, default=10.0)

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
    if getattr(args, "after_ns", 1.0) <= 0:
        parser.error("--after-ns must be positive")
    return args


def measure(args, folder):
    if args.kind == "linearity":
        return measure_linearity(folder / args.file)

    wave = read_wave(folder / args.file)
    time = wave.time
    node = wave.column(args.node)
    samples = find_samples(time, wave.column("v(clk)"), wave.column("v(gen)"), node)
    samples = select(samples, args.skip, args.count)

    if args.kind == "function":
        return {"held_error_mv": np.max(held_errors(samples)) / MV}

    if args.kind == "settle":
        errors = settle_errors(samples, time, node, args.after_ns * NS, args.threshold_mv * MV)
        return {"error_mv": np.max(errors) / MV}

    if args.kind == "wakeup":
        error = wakeup_error(
            samples, time, node, args.first_ns * NS, args.second_ns * NS, args.after_ns * NS, args.threshold_mv * MV
        )
        return {"error_mv": error / MV}

    if args.kind == "sfdr":
        return {"sfdr_db": sfdr_db(samples.held)}

    step, residual = pedestal(samples)
    table = folder / "pedestal.csv"
    try:
        with open(table, "w") as out:
            out.write("input_v,pedestal_mv\n")
            for level, value in zip(samples.input, step / MV):
                out.write(f"{level:.6f},{value:.4f}\n")
    except OSError as error:
        raise WaveError(f"cannot write {table} ({error.strerror})") from None
    return {"pedestal_max_mv": np.max(np.abs(step)) / MV, "pedestal_nonlin_mv": np.max(np.abs(residual)) / MV}


def main(argv=None):
    args = parse(argv)
    where = args.dir or os.environ.get("SIGNOFF_DIR")
    if not where:
        print(f"leaf.measure {args.kind}: no run folder (set SIGNOFF_DIR or pass --dir)", file=sys.stderr)
        return 1
    folder = Path(where)

    try:
        figures = measure(args, folder)
    except WaveError as error:
        print(f"leaf.measure {args.kind}: {folder / args.file}: {error}", file=sys.stderr)
        return 1

    # fixed point, so that a small figure never reads as a missing unit prefix
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
