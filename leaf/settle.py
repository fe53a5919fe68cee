import numpy as np

from leaf.wave import WaveError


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
