"""Figures that the model bench takes from transistor runs, and its agreement figure."""

from dataclasses import dataclass

import numpy as np

from leaf.wave import WaveError

EDGE_TOLERANCE = 1e-9  # s, model and transistor sampling edges must coincide within this
LEVEL_TOLERANCE = 1e-3  # V, kick samples closer than this are at one level
MIN_LAG = 1e-4  # V, a kick sample has at least this lag


def level_table(levels, values, name):
    """A table rising in its levels; repeated or unsorted levels are an error, not averaged."""
    levels = np.asarray(levels, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(levels) < 2 or len(levels) != len(values):
        raise WaveError(f"{name}: {len(levels)} levels and {len(values)} values, two or more pairs needed")
    if not np.all(np.isfinite(levels)) or not np.all(np.isfinite(values)):
        raise WaveError(f"{name}: a level or value is not a number")
    order = np.argsort(levels)
    levels, values = levels[order], values[order]
    if np.any(np.diff(levels) <= 0):
        raise WaveError(f"{name}: two points at the level {levels[np.argmin(np.diff(levels))]:.6g}")
    return levels, values


def pedestal_table(samples):
    """Held hold node minus the input, against the input, one row per distinct level.

    A level repeated (the warm-up samples) keeps its last sample, which has settled longest."""
    last = {}
    for level, held in zip(samples.input, samples.held):
        last[round(float(level), 4)] = held - level
    levels = sorted(last)
    return level_table(levels, [last[level] for level in levels], "pedestal")


def kicks(inputs, transistor, model, static_levels, static_differences):
    """The kick of each sample: the transistors' held value minus that of the model without a kick
    on the same stimulus, less the two's difference on still input (the held-sample ramp) at the level."""
    inputs, transistor, model = (np.asarray(a, dtype=float) for a in (inputs, transistor, model))
    if not len(inputs) == len(transistor) == len(model):
        raise WaveError(f"{len(inputs)} inputs, {len(transistor)} transistor and {len(model)} model samples")
    static_levels, static_differences = level_table(static_levels, static_differences, "still input")
    if np.any(inputs < static_levels[0]) or np.any(inputs > static_levels[-1]):
        raise WaveError(f"kick levels reach beyond the still input's {static_levels[0]:.3f} to {static_levels[-1]:.3f} V")
    return transistor - model - np.interp(inputs, static_levels, static_differences)


def kick_table(levels, lags, values, tolerance=LEVEL_TOLERANCE):
    """The model's kick table: at each level (samples within tolerance are one level), the kicks
    against the lags, rising in the lag, with no kick at no lag. Rows: level, lag, kick."""
    levels, lags, values = (np.asarray(a, dtype=float) for a in (levels, lags, values))
    if not len(levels) == len(lags) == len(values) or not len(levels):
        raise WaveError(f"{len(levels)} levels, {len(lags)} lags and {len(values)} kicks")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(lags)) and np.all(np.isfinite(values))):
        raise WaveError("a level, lag or kick is not a number")
    if np.any(np.abs(lags) < MIN_LAG):
        raise WaveError(f"a sample at {levels[np.argmin(np.abs(lags))]:.3f} V has no lag")
    rows = []
    order = np.argsort(levels, kind="stable")
    groups = np.split(order, np.nonzero(np.diff(levels[order]) > tolerance)[0] + 1)
    for group in groups:
        level = float(np.mean(levels[group]))
        if np.ptp(levels[group]) > tolerance:
            raise WaveError(f"the samples near {level:.3f} V spread over {np.ptp(levels[group]) * 1e3:.1f} mV")
        if not (np.any(lags[group] < 0) and np.any(lags[group] > 0)):
            raise WaveError(f"the level {level:.3f} V needs lags of both signs")
        points = sorted(zip(lags[group], values[group])) + [(0.0, 0.0)]
        points.sort()
        if any(b[0] - a[0] <= 0 for a, b in zip(points, points[1:])):
            raise WaveError(f"two samples at {level:.3f} V have the same lag")
        rows += [(level, lag, value) for lag, value in points]
    return tuple(np.array(column) for column in zip(*rows))


@dataclass
class Agreement:
    worst: float  # largest |model - transistor| held value, V
    at: float  # input level of that sample, V
    differences: np.ndarray  # model - transistor, V, one per sample


def agreement(samples, model_edges, model_inputs, model_held):
    """Compares the model's held samples with the transistors', sample by sample."""
    model_edges = np.asarray(model_edges, dtype=float)
    model_inputs = np.asarray(model_inputs, dtype=float)
    model_held = np.asarray(model_held, dtype=float)
    if len(model_held) != len(samples):
        raise WaveError(f"the model gave {len(model_held)} samples and the transistors {len(samples)}")
    if not len(samples):
        raise WaveError("no samples to compare")
    if not np.all(np.isfinite(model_held)):
        raise WaveError("a held value of the model is not a number")
    off = np.nonzero(np.abs(model_edges - samples.edge) > EDGE_TOLERANCE)[0]
    if len(off):
        first = off[0]
        raise WaveError(
            f"sample {first}: the model samples at {model_edges[first] * 1e9:.2f} ns,"
            f" the transistors at {samples.edge[first] * 1e9:.2f} ns"
        )
    wrong = np.nonzero(np.abs(model_inputs - samples.input) > 1e-3)[0]
    if len(wrong):
        first = wrong[0]
        raise WaveError(
            f"sample {first}: the model's input is {model_inputs[first]:.4f} V,"
            f" the transistors' {samples.input[first]:.4f} V"
        )
    differences = model_held - samples.held
    worst = int(np.argmax(np.abs(differences)))
    return Agreement(abs(differences[worst]), samples.input[worst], differences)


def read_model_samples(path):
    """The model testbench's output: edge_s input_v held_v lag_v, one line per sample."""
    try:
        text = open(path).read()
    except OSError as error:
        raise WaveError(f"{path}: cannot read ({error.strerror})") from None
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            if len(fields) != 4:
                raise ValueError
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveError(f"{path}: line {number} is not four numbers") from None
    if not rows:
        raise WaveError(f"{path}: no samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: a value is not a number")
    return data[:, 0], data[:, 1], data[:, 2], data[:, 3]
