"""Figures that the model bench takes from transistor runs, and its agreement figure."""

from dataclasses import dataclass

import numpy as np

from leaf.settle import steps
from leaf.wave import WaveError

EDGE_TOLERANCE = 1e-9  # s, model and transistor sampling edges must coincide within this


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


def lags(samples, time, hold, output):
    """Hold node minus output at each sampling edge: how far the follower is behind."""
    return np.interp(samples.edge, time, hold) - np.interp(samples.edge, time, output)


def kick_table(samples, lag):
    """Kick of each step (held error after the step minus the static one at its level) against
    the follower's lag at the step's sampling edge.

    The kick is not one function of the lag alone (it also depends on which input pair carries
    the levels), so each sign gets its least-squares line through zero, drawn from the largest lag
    of that sign to no lag: a table of three points, rising in lag."""
    found = steps(samples, np.zeros(len(samples)))
    edges = list(samples.edge)
    step_lags = np.array([lag[edges.index(step.edge)] for step in found])
    kicks = np.array([step.kick for step in found])
    ends = []
    for side in (step_lags < 0, step_lags > 0):
        if not np.any(side):
            raise WaveError("the steps need lags of both signs, up and down")
        x, y = step_lags[side], kicks[side]
        slope = np.sum(x * y) / np.sum(x * x)
        end = x[np.argmax(np.abs(x))]
        ends.append((end, slope * end))
    (low, at_low), (high, at_high) = ends
    return level_table([low, 0.0, high], [at_low, 0.0, at_high], "kick")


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
    """The model testbench's output: edge_s input_v held_v, one line per sample."""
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
            if len(fields) != 3:
                raise ValueError
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveError(f"{path}: line {number} is not three numbers") from None
    if not rows:
        raise WaveError(f"{path}: no samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: a value is not a number")
    return data[:, 0], data[:, 1], data[:, 2]
