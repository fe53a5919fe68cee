import numpy as np
import pytest

from leaf.sampling import Samples, find_samples
from leaf.settle import held_errors, pedestal, settle_errors, wakeup_error
from leaf.wave import WaveError

PERIOD = 100e-9
LEAD = 10e-9  # step arrives this long before the sampling edge
BASE = 0.65
TAU_1MV = 6.813e-9  # 2 V step, 1.0 mV from the held value 40 ns after the edge


def exponential(tau, offset=0.0):
    return lambda dt, start, final: final + offset + (start - final - offset) * np.exp(-dt / tau)


def record(levels, responses, dt=0.05e-9):
    """Clock, generator and output of one step per period, sampled at the falling clock edges."""
    count = len(levels)
    time = np.arange(0.0, count * PERIOD + 10e-9, dt)

    # CLOCK
    corners = [(0.0, 3.3)]
    for k in range(count):
        fall = k * PERIOD + PERIOD / 2
        rise = (k + 1) * PERIOD
        corners += [(fall - 0.5e-9, 3.3), (fall + 0.5e-9, 0.0), (rise - 0.5e-9, 0.0), (rise + 0.5e-9, 3.3)]
    clock = np.interp(time, *zip(*corners))

    # GENERATOR AND OUTPUT
    generator = np.full_like(time, BASE)
    node = np.full_like(time, BASE)
    start = BASE
    for k, (level, response) in enumerate(zip(levels, responses)):
        arrival = k * PERIOD + PERIOD / 2 - LEAD
        after = time >= arrival
        generator[after] = level
        node[after] = response(time[after] - arrival, start, level)
        start = level
    return time, clock, generator, node


def measure(levels, responses, after=40e-9, **options):
    time, clock, generator, node = record(levels, responses)
    samples = find_samples(time, clock, generator, node)
    return settle_errors(samples, time, node, after, **options)


# SAMPLING
def test_samples_sit_on_falling_edges():
    time, clock, generator, node = record([2.65, 0.65, 2.65], [exponential(2e-9)] * 3)
    samples = find_samples(time, clock, generator, node)

    assert samples.edge == pytest.approx([50e-9, 150e-9, 250e-9], abs=1e-12)
    assert samples.release == pytest.approx([100e-9, 200e-9, 300e-9], abs=1e-12)
    assert samples.input == pytest.approx([2.65, 0.65, 2.65])


def test_edge_without_release_is_dropped():
    time, clock, generator, node = record([2.65, 0.65], [exponential(2e-9)] * 2)
    keep = time < 1.6e-7  # ends after the second falling edge, before its rising edge
    samples = find_samples(time[keep], clock[keep], generator[keep], node[keep])

    assert len(samples) == 1


def test_ringing_clock_adds_no_edges():
    time, clock, generator, node = record([2.65, 0.65], [exponential(2e-9)] * 2)
    clock = clock + 0.3 * np.sin(2 * np.pi * time / 3e-9) * (np.abs(clock - 1.65) < 1.0)
    samples = find_samples(time, clock, generator, node)

    assert len(samples) == 2


# SETTLING
def test_exponential_settling():
    errors = measure([2.65, 0.65], [exponential(TAU_1MV)] * 2)

    assert errors == pytest.approx([1.0e-3, 1.0e-3], rel=0.02)


@pytest.mark.parametrize("taus", [(TAU_1MV, 5e-9), (5e-9, TAU_1MV)])
def test_worst_settling_in_either_order(taus):
    errors = measure([2.65, 0.65], [exponential(tau) for tau in taus])

    assert np.max(errors) == pytest.approx(1.0e-3, rel=0.02)
    assert np.min(errors) == pytest.approx(0.0785e-3, rel=0.02)


def test_flat_output_fails():
    errors = measure([2.65], [lambda dt, start, final: np.full_like(dt, BASE)])

    assert errors[0] == pytest.approx(2.0, rel=0.01)


def slow_tail(dt, start, final):
    return final + 5e-3 * np.exp(-np.maximum(dt - LEAD, 0) / 100e-9)


def test_slow_tail_against_held_value():
    errors = measure([2.65], [slow_tail])

    assert errors[0] == pytest.approx(5e-3 * (np.exp(-0.4) - np.exp(-0.5)), rel=0.02)


# Listed miss: the tail is 3.4 mV from its end value 40 ns after the edge, but the figure compares
# with the held value at the next rising edge and reads 0.3 mV.
@pytest.mark.xfail(strict=True, reason="a 5 mV, 100 ns tail reads 0.3 mV against the held value")
def test_slow_tail_reads_as_failing():
    errors = measure([2.65], [slow_tail])

    assert errors[0] > 1.4e-3


def test_settled_to_wrong_value_fails():
    errors = measure([2.65, 0.65], [exponential(2e-9, offset=20e-3), exponential(2e-9)])

    assert errors[0] == pytest.approx(20e-3, rel=0.01)
    assert errors[1] < 0.01e-3


def test_offset_under_threshold_is_settling():
    errors = measure([2.65], [exponential(TAU_1MV, offset=8e-3)])

    assert errors[0] == pytest.approx(1.0e-3 * 2.008 / 2.0, rel=0.02)


def test_window_past_release_fails():
    with pytest.raises(WaveError, match="past the next rising edge"):
        measure([2.65], [exponential(2e-9)], after=50e-9)


# HELD ERROR
@pytest.mark.parametrize("offsets", [(3e-3, -7e-3), (-7e-3, 3e-3)])
def test_held_error_worst_in_either_order(offsets):
    time, clock, generator, node = record([2.65, 0.65], [exponential(2e-9, offset) for offset in offsets])
    samples = find_samples(time, clock, generator, node)

    assert np.max(held_errors(samples)) == pytest.approx(7e-3, rel=1e-3)


# WAKEUP
def wake(responses):
    levels = [2.65, 0.65] * 4
    time, clock, generator, node = record(levels, responses)
    samples = find_samples(time, clock, generator, node)
    return wakeup_error(samples, time, node, first=250e-9, second=650e-9)


def test_wakeup_settled():
    assert wake([exponential(2e-9)] * 8) < 0.01e-3


def test_wakeup_held_value_differs_from_steady_state():
    responses = [exponential(2e-9)] * 8
    responses[3] = exponential(2e-9, offset=5e-3)

    assert wake(responses) == pytest.approx(5e-3, rel=0.01)


def test_wakeup_slow_first_sample():
    responses = [exponential(2e-9)] * 8
    responses[3] = exponential(TAU_1MV)

    assert wake(responses) == pytest.approx(1.0e-3, rel=0.02)


def test_wakeup_output_asleep():
    responses = [exponential(2e-9)] * 8
    responses[3] = lambda dt, start, final: np.full_like(dt, start)

    assert wake(responses) == pytest.approx(2.0, rel=0.01)


# PEDESTAL
def test_pedestal_residual_of_quadratic():
    middle, half = 1.65, 1.55
    level = middle + half * np.array([-1.0, -0.5, 0.0, 0.5, 1.0])
    offset = 1.5e-3 + 0.8e-3 * (level - middle) + 2e-3 * (level - middle) ** 2
    samples = Samples(np.zeros(5), np.ones(5), level, level + offset)

    step, residual = pedestal(samples)

    # the best line through a parabola on this grid is its mean, 0.5*a*h^2 from either end
    assert step == pytest.approx(offset)
    assert np.max(np.abs(residual)) == pytest.approx(0.5 * 2e-3 * half**2, rel=1e-6)
    assert np.max(np.abs(step)) == pytest.approx(1.5e-3 + 0.8e-3 * half + 2e-3 * half**2)
