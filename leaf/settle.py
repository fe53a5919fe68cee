from dataclasses import dataclass

import numpy as np

from leaf.wave import WaveError

LEVEL_TOLERANCE = 1e-3  # V, inputs closer than this are the same level
HOLD_TOLERANCE = 0.02  # of the long hold


def held_errors(samples):
    return np.abs(samples.held - samples.input)


def settle_errors(samples, time, node, after, threshold=10e-3):
    at = samples.edge + after
    late = np.nonzero(at >= samples.release)[0]
    if len(late):
        first = late[0]
        raise WaveError(
            f"sample at {samples.edge[first] * 1e9:.1f} ns: {after * 1e9:g} ns after the edge"
            f" is past the next rising edge at {samples.release[first] * 1e9:.1f} ns"
        )

    # A held value far from the input is the error itself. Comparing the output only with
    # its own final value would pass an output that never moved.
    held_error = held_errors(samples)
    settling = np.abs(np.interp(at, time, node) - samples.held)
    return np.where(held_error > threshold, held_error, settling)


def check_holds(samples, hold):
    length = samples.release - samples.edge
    wrong = np.nonzero(np.abs(length - hold) > HOLD_TOLERANCE * hold)[0]
    if len(wrong):
        first = wrong[0]
        raise WaveError(
            f"sample at {samples.edge[first] * 1e9:.1f} ns is held for {length[first] * 1e9:.1f} ns,"
            f" not the long hold of {hold * 1e9:g} ns"
        )


@dataclass
class Step:
    edge: float  # s
    start: float  # input at the edge before, V
    level: float  # input at this edge, V
    held: float  # held value minus input, V
    static: float  # the same of the first later sample at this level with no step, V
    settling: float  # V

    @property
    def kick(self):
        return self.held - self.static


def steps(samples, settling):
    """Every sample whose input moved since the edge before, with its kick on the held value."""
    if samples.start is None:
        raise WaveError("the samples carry no previous input")
    error = samples.held - samples.input
    moved = np.abs(samples.input - samples.start) > LEVEL_TOLERANCE
    still = np.abs(samples.input - samples.start) <= LEVEL_TOLERANCE  # the first sample is neither

    found = []
    for index in np.nonzero(moved)[0]:
        same = np.abs(samples.input - samples.input[index]) <= LEVEL_TOLERANCE
        later = np.nonzero(still & same & (np.arange(len(samples)) > index))[0]
        if not len(later):
            raise WaveError(
                f"the step to {samples.input[index]:.3f} V at {samples.edge[index] * 1e9:.1f} ns"
                " has no later sample at that level without a step"
            )
        found.append(
            Step(
                samples.edge[index],
                samples.start[index],
                samples.input[index],
                error[index],
                error[later[0]],
                settling[index],
            )
        )
    if not found:
        raise WaveError("no step: every sample has the input of the one before")
    return found


def first_after(samples, moment):
    later = np.nonzero(samples.edge > moment)[0]
    if not len(later):
        raise WaveError(f"no sample after {moment * 1e9:g} ns (last edge at {samples.edge[-1] * 1e9:.1f} ns)")
    return later[0]


def wakeup_error(samples, time, node, first=1e-6, second=5e-6, after=40e-9, threshold=10e-3):
    woken = first_after(samples, first)
    steady = first_after(samples, second)

    settling = settle_errors(samples.take([woken]), time, node, after, threshold)[0]
    drift = abs(samples.held[woken] - samples.held[steady])
    return max(settling, drift)


def pedestal(samples):
    """Pedestal and its residual from the least-squares line against the input, both in V."""
    if len(samples) < 3:
        raise WaveError(f"{len(samples)} samples, at least 3 needed for a straight-line fit")
    if np.ptp(samples.input) == 0:
        raise WaveError("every sample has the same input, so no line can be fitted")

    step = samples.held - samples.input
    slope, offset = np.polyfit(samples.input, step, 1)
    return step, step - (slope * samples.input + offset)
