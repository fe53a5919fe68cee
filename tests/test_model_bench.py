"""The model bench's kick ramps: the levels, and the source at and around each sampling edge."""

import numpy as np
import pytest

from leaf.model_bench import KICK, STILL, WARMUP, kick_levels, kick_ramps


def test_kick_levels_gather_about_mid_supply():
    assert kick_levels(3.3, "fast") == [0.3, 0.6, 0.9, 1.2, 1.35, 1.5, 1.65, 1.8, 1.95, 2.1, 2.4, 2.7, 3.0]
    assert kick_levels(3.3, "slow") == [0.3, 0.9, 1.35, 1.65, 1.95, 2.4, 3.0]
    # at 3.0 V mid-supply moves to 1.5 V, and offsets beyond the ends are left out
    assert kick_levels(3.0, "slow") == [0.3, 0.75, 1.2, 1.5, 1.8, 2.25, 2.7]


@pytest.mark.parametrize("speed", ["fast", "slow"])
def test_kick_ramps_reach_each_level_at_its_edge_with_the_slopes_asked(speed):
    period, first, low, ((slow, slow_ramp), (fast, _)) = KICK[speed]
    points, stop, levels = kick_ramps(3.3, speed)
    time, value = np.array(points).T
    assert np.all(np.diff(time) > 0)
    assert len(levels) == 5 * len(kick_levels(3.3, speed))
    edges = first + (np.arange(len(levels)) + WARMUP) * period
    assert np.allclose(np.interp(edges, time, value), levels, atol=1e-9)
    assert stop > edges[-1] + low > stop - period / 2
    # slope at each edge: slow up, still, slow down, fast up, fast down, where the range leaves room
    slope = (np.interp(edges + 1e-9, time, value) - np.interp(edges - 1e-9, time, value)) / 2e-9
    middle = 5 * kick_levels(3.3, speed).index(1.65)
    assert np.allclose(slope[middle:middle + 5] / np.array([slow, 1, -slow, fast, -fast]), [1, 0, 1, 1, 1], atol=1e-6)
    assert slope[0] == pytest.approx(0.2 / slow_ramp)  # up to 0.3 V from 0.1 V at most
    # the still sample is flat from 5 ns after its rising edge on
    still = edges[STILL::5]
    for before in (low - 6e-9, low / 2, 1e-9):
        assert np.allclose(np.interp(still - before, time, value), levels[STILL::5], atol=1e-9)
