import numpy as np
import pytest

from leaf.sampling import Samples, find_samples
from leaf.settle import check_holds, held_errors, pedestal, settle_errors, steps, wakeup_error
from leaf.wave import WaveError

PERIOD = 100e-9
TRACK = 50e-9
HOLD = 50e-9
LEAD = 10e-9  # step arrives this long before the sampling edge
BASE = 0.65
TAU_1MV = 6.813e-9  # 2 V step, 1.0 mV from the held value 40 ns after the edge


def exponential(tau, offset=0.0):
    return lambda dt, start, final: final + offset + (start - final - offset) * np.exp(-dt / tau)


def record(levels, responses, holds=None, dt=0.05e-9):
    """Clock, generator and output of one step per sample, sampled at the falling clock edges.

    Each sample tracks for 50 ns and is held for its entry in holds (50 ns unless given).
    """
    holds = holds or [HOLD] * len(levels)
    falls = []
    rise = 0.0
    for hold in holds:
        falls.append(rise + TRACK)
        rise = falls[-1] + hold
    time = np.arange(0.0, rise + 10e-9, dt)

    # CLOCK
    corners = [(0.0, 3.3)]
    for fall, hold in zip(falls, holds):
        corners += [(fall - 0.5e-9, 3.3), (fall + 0.5e-9, 0.0), (fall + hold - 0.5e-9, 0.0), (fall + hold + 0.5e-9, 3.3)]
    clock = np.interp(time, *zip(*corners))

    # GENERATOR AND OUTPUT
    generator = np.full_like(time, BASE)
    node = np.full_like(time, BASE)
    start = BASE
    for fall, level, response in zip(falls, levels, responses):
        arrival = fall - LEAD
        after = time >= arrival
        generator[after] = level
        node[after] = response(time[after] - arrival, start, level)
        start = level
    return time, clock, generator, node


def measure(levels, responses, after=40e-9, holds=None, **options):
    time, clock, generator, node = record(levels, responses, holds)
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


def test_slow_tail_reads_as_failing():
    # held for 1 us, the tail is compared with its end value, 3.35 mV away 40 ns after the edge
    errors = measure([2.65, 2.65], [slow_tail] * 2, holds=[HOLD, 1e-6])

    assert errors[0] == pytest.approx(0.3e-3, abs=0.02e-3)
    assert errors[1] == pytest.approx(5e-3 * (np.exp(-0.4) - np.exp(-10.0)), rel=0.02)
    assert errors[1] > 1.4e-3


def test_long_hold_checked():
    time, clock, generator, node = record([2.65, 0.65], [exponential(2e-9)] * 2, holds=[1e-6, 1.05e-6])
    samples = find_samples(time, clock, generator, node)

    check_holds(samples.take([0]), 1e-6)
    with pytest.raises(WaveError, match="held for 1050.0 ns, not the long hold of 1000 ns"):
        check_holds(samples, 1e-6)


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


# STEPS AND KICK
def step_record(levels, offsets):
    """Samples whose outputs settle to the input plus an offset each, with their steps."""
    responses = [exponential(2e-9, offset) for offset in offsets]
    time, clock, generator, node = record(levels, responses)
    samples = find_samples(time, clock, generator, node)
    return steps(samples, settle_errors(samples, time, node, 40e-9))


def test_kick_against_static_sample():
    found = step_record([BASE, 2.65, 2.65], [0.0, 6e-3, 2e-3])

    assert len(found) == 1
    assert found[0].start == pytest.approx(BASE)
    assert found[0].level == pytest.approx(2.65)
    assert found[0].edge == pytest.approx(150e-9, abs=1e-12)
    assert found[0].held == pytest.approx(6e-3, abs=1e-6)
    assert found[0].static == pytest.approx(2e-3, abs=1e-6)
    assert found[0].kick == pytest.approx(4e-3, abs=1e-6)


def test_kick_from_first_later_static_sample():
    # the step at 550 ns is read against the static sample after it (8 - 4), not the earlier
    # one (8 - 1) or the last (8 - 9)
    levels = [BASE, 2.65, 2.65, 0.65, 0.65, 2.65, 2.65, 2.65]
    offsets = [0.0, 3e-3, 1e-3, -2e-3, -5e-3, 8e-3, 4e-3, 9e-3]
    found = step_record(levels, offsets)

    assert [step.level for step in found] == pytest.approx([2.65, 0.65, 2.65])
    assert [step.start for step in found] == pytest.approx([0.65, 2.65, 0.65])
    assert [step.kick for step in found] == pytest.approx([2e-3, 3e-3, 4e-3], abs=1e-6)


def test_step_without_static_sample_fails():
    with pytest.raises(WaveError, match="step to 0.650 V at 350.0 ns has no later sample at that level"):
        step_record([BASE, 2.65, 2.65, 0.65, 2.65, 2.65], [0.0, 1e-3, 1e-3, 1e-3, 1e-3, 1e-3])


def test_record_without_step_fails():
    with pytest.raises(WaveError, match="no step"):
        step_record([BASE, BASE, BASE], [0.0, 1e-3, 1e-3])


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
