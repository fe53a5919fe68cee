from dataclasses import dataclass

import numpy as np

from leaf.sampling import Samples
from leaf.wave import WaveError

LEVEL_TOLERANCE = 1e-3  # V, inputs closer than this are the same level
HOLD_TOLERANCE = 0.02  # of the hold

# DROOP LINE
# Fitted over the long hold's last 40 %, from 600 ns after the edge (fast) or 3 us (slow): 6 time
# constants of a 100 ns tail in the fast range or of a 500 ns tail in the slow one, whose bias is
# 8 times lower, and 4 of the REF tail before its fix (150 ns, fast). A longer part takes in more
# of a tail, a shorter one fits less of the line.
FIT_SHARE = 0.4  # of the long hold, at its end
FIT_GRID = 100  # intervals of the fitted part; the record is straight between its points
# A tail still moving there bends the line: where its halves' slopes, carried back to the normal
# hold's end, part by more than this (under 4 % of the 1.4 mV limit), the final value counts as it
# is, droop and all.
BEND_TOLERANCE = 0.05e-3  # V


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


def check_holds(samples, hold, name="long hold"):
    length = samples.release - samples.edge
    wrong = np.nonzero(np.abs(length - hold) > HOLD_TOLERANCE * hold)[0]
    if len(wrong):
        first = wrong[0]
        raise WaveError(
            f"sample at {samples.edge[first] * 1e9:.1f} ns is held for {length[first] * 1e9:.1f} ns,"
            f" not the {name} of {hold * 1e9:g} ns"
        )


def normal_hold(samples):
    """The hold that every sample of the record shares, s."""
    hold = float(np.median(samples.release - samples.edge))
    check_holds(samples, hold, "normal hold")
    return hold


@dataclass
class Droop:
    rate: np.ndarray  # slope of the line fitted over each long hold's last part, V/s
    bend: np.ndarray  # its halves' slopes apart, times the long hold's excess over the normal one, V

    @property
    def straight(self):
        return self.bend <= BEND_TOLERANCE


def slope(time, node):
    return np.polyfit(time - time[0], node, 1)[0]


def droop(samples, time, node, hold):
    """Droop line of each long-hold sample; hold is the normal hold."""
    rates, bends = [], []
    for edge, release in zip(samples.edge, samples.release):
        length = release - edge
        start = release - FIT_SHARE * length
        if start < edge + hold:
            raise WaveError(
                f"sample at {edge * 1e9:.1f} ns: the long hold of {length * 1e9:.1f} ns is too short to fit,"
                f" its last {FIT_SHARE:.0%} starts {(start - edge) * 1e9:.1f} ns after the edge,"
                f" before the normal hold's end at {hold * 1e9:.1f} ns"
            )
        grid = np.linspace(start, release, FIT_GRID + 1)
        line = np.interp(grid, time, node)
        half = FIT_GRID // 2
        rates.append(slope(grid, line))
        bends.append(abs(slope(grid[: half + 1], line[: half + 1]) - slope(grid[half:], line[half:])) * (length - hold))
    return Droop(np.array(rates), np.array(bends))


def long_hold_errors(samples, time, node, hold, after, threshold=10e-3):
    """Settling error of each long-hold sample against its held value at the normal hold's end.

    The final value is taken back along the droop line, so that the hold node's leak counts only
    as far as the normal hold reaches, and a tail that is over by the fitted part counts in full.
    """
    found = droop(samples, time, node, hold)
    moved = np.where(found.straight, found.rate * (samples.release - samples.edge - hold), 0.0)
    at_end = Samples(samples.edge, samples.edge + hold, samples.input, samples.held - moved, samples.start)
    return settle_errors(at_end, time, node, after, threshold), found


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
