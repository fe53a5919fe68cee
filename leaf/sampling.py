from dataclasses import dataclass

import numpy as np

from leaf.wave import WaveError

HYSTERESIS = 0.1  # of the clock swing, either side of the midpoint


@dataclass
class Samples:
    edge: np.ndarray  # sampling edge, s
    release: np.ndarray  # next rising edge, s
    input: np.ndarray  # generator at the edge, V
    held: np.ndarray  # node at the release, V
    start: np.ndarray = None  # generator at the sample's previous edge, nan for the first, V

    def __len__(self):
        return len(self.edge)

    def take(self, index):
        start = None if self.start is None else self.start[index]
        return Samples(self.edge[index], self.release[index], self.input[index], self.held[index], start)


def clock_edges(time, clock):
    """Falling and rising midpoint crossings of the clock, in seconds."""
    low = float(np.min(clock))
    high = float(np.max(clock))
    swing = high - low
    if not swing > 0:
        raise WaveError("v(clk) never switches")
    middle = low + swing / 2

    # A crossing counts only once the clock has gone past the band on the far side, so that
    # ringing near the midpoint cannot add edges.
    state = np.where(clock > middle + HYSTERESIS * swing, 1, 0)
    state = np.where(clock < middle - HYSTERESIS * swing, -1, state)
    known = np.nonzero(state)[0]
    last_known = np.maximum.accumulate(np.where(state != 0, np.arange(len(state)), known[0]))
    level = state[last_known]
    changes = np.nonzero(np.diff(level))[0] + 1

    # midpoint crossing just before each change
    above = clock > middle
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    segment = crossings[np.searchsorted(crossings, changes) - 1]
    fraction = (middle - clock[segment]) / (clock[segment + 1] - clock[segment])
    times = time[segment] + fraction * (time[segment + 1] - time[segment])

    falling = level[changes] < 0
    return times[falling], times[~falling]


def find_samples(time, clock, generator, node):
    falling, rising = clock_edges(time, clock)

    following = np.searchsorted(rising, falling, side="right")
    complete = following < len(rising)
    if not np.any(complete):
        raise WaveError("no complete sample (no falling v(clk) edge followed by a rising one)")

    edge = falling[complete]
    release = rising[following[complete]]
    level = np.interp(edge, time, generator)
    start = np.concatenate(([np.nan], level[:-1]))
    return Samples(edge, release, level, np.interp(release, time, node), start)


def select(samples, skip=0, count=None):
    available = len(samples) - skip
    needed = 1 if count is None else count
    if available < needed:
        raise WaveError(f"{len(samples)} samples, {skip} skipped, {needed} needed")
    stop = len(samples) if count is None else skip + count
    return samples.take(slice(skip, stop))
