import numpy as np
import pytest

from leaf.sampling import Samples, find_samples
from leaf.settle import (
    check_holds,
    held_errors,
    long_hold_errors,
    normal_hold,
    pedestal,
    settle_errors,
    steps,
    wakeup_error,
)
from leaf.wave import WaveError

PERIOD = 100e-9
TRACK = 50e-9
HOLD = 50e-9
LEAD = 10e-9  # step arrives this long before the sampling edge
BASE = 0.65
TAU_1MV = 6.813e-9  # 2 V step, 1.0 mV from the held value 40 ns after the edge


def exponential(tau, offset=0.0):
    return lambda dt, start, final: final + offset + (start - final - offset) * np.exp(-dt / tau)


def record(levels, responses, holds=None, dt=0.05e-9, track=TRACK):
    """Clock, generator and output of one step per sample, sampled at the falling clock edges.

    Each sample tracks for 50 ns (unless given) and is held for its entry in holds (50 ns unless given).
    """
    holds = holds or [HOLD] * len(levels)
    falls = []
    rise = 0.0
    for hold in holds:
        falls.append(rise + track)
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


# DROOP
# Each range's track, normal hold, long hold and settling time, as the settle benches have them.
FAST = {"track": 50e-9, "hold": 50e-9, "long": 1e-6, "after": 40e-9, "dt": 0.05e-9}
SLOW = {"track": 500e-9, "hold": 500e-9, "long": 5e-6, "after": 400e-9, "dt": 0.5e-9}
US = 1e-6


def leaking(tail, tau, rate):
    """Output that reaches the input but for a tail of this size at the edge, and moves at rate (V/s) from the edge."""

    def response(dt, start, final):
        held = np.maximum(dt - LEAD, 0.0)
        return final + tail * np.exp(-held / tau) + rate * held

    return response


def both_holds(timing, responses, long=None):
    """Settling errors of the normal record, and of the long one with its droop lines."""
    levels = [2.65, 0.65, 2.65][: len(responses)]
    time, clock, generator, node = record(
        levels, responses, [timing["hold"]] * len(responses), timing["dt"], timing["track"]
    )
    normal = find_samples(time, clock, generator, node)
    hold = normal_hold(normal)
    normal_errors = settle_errors(normal, time, node, timing["after"])

    long = long or timing["long"]
    time, clock, generator, node = record(levels, responses, [long] * len(responses), timing["dt"], timing["track"])
    errors, droop = long_hold_errors(find_samples(time, clock, generator, node), time, node, hold, timing["after"])
    return normal_errors, errors, droop


@pytest.mark.parametrize("timing, tau", [(SLOW, 300e-9), (FAST, 30e-9)])
def test_slow_tail_counts_in_full(timing, tau):
    # 7 mV from the final value at the edge, 1.85 mV at 4/3 tau; the normal hold alone reads 0.52 mV
    normal, errors, droop = both_holds(timing, [leaking(7e-3, tau, 0.0)])

    assert normal[0] == pytest.approx(7e-3 * (np.exp(-4 / 3) - np.exp(-5 / 3)), rel=0.02)
    assert errors[0] == pytest.approx(7e-3 * np.exp(-4 / 3), rel=0.02)
    assert errors[0] > 1.4e-3
    assert droop.rate[0] == pytest.approx(0.0, abs=1e-3 * 1e-3 / US)
    assert droop.straight[0]


@pytest.mark.parametrize("timing", [SLOW, FAST])
@pytest.mark.parametrize("rate", [0.45e-3 / US, -0.45e-3 / US])
def test_droop_counts_within_normal_hold(timing, rate):
    # the line moves 0.045 mV (slow) or 0.0045 mV (fast) from the settling time to the normal
    # hold's end, and 2.07 or 0.43 mV to the long hold's end
    normal, errors, droop = both_holds(timing, [leaking(0.0, 1e-9, rate)])
    within = abs(rate) * (timing["hold"] - timing["after"])

    assert droop.rate[0] == pytest.approx(rate, rel=1e-3)
    assert errors[0] == pytest.approx(within, rel=0.02)
    assert normal[0] == pytest.approx(within, rel=0.02)


@pytest.mark.parametrize(
    "timing, tail, tau, rate, error",
    [
        # the tail 2e^-1 mV at 40 ns, the line 0.0045 mV to the normal hold's end, against it or with it
        (FAST, 2e-3, 40e-9, 0.45e-3 / US, 2e-3 * np.exp(-1) - 0.0045e-3),
        (FAST, 2e-3, 40e-9, -0.45e-3 / US, 2e-3 * np.exp(-1) + 0.0045e-3),
        (SLOW, 7e-3, 300e-9, 0.45e-3 / US, 7e-3 * np.exp(-4 / 3) - 0.045e-3),
        (SLOW, -7e-3, 300e-9, 0.45e-3 / US, 7e-3 * np.exp(-4 / 3) + 0.045e-3),
    ],
)
def test_droop_and_tail(timing, tail, tau, rate, error):
    # read against the long hold's end, the droop would hide 0.43 mV of the fast tail or add 2.07 mV
    normal, errors, droop = both_holds(timing, [leaking(tail, tau, rate)])

    assert droop.rate[0] == pytest.approx(rate, rel=1e-3)
    assert errors[0] == pytest.approx(error, rel=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_long_hold_worst_in_either_order(order):
    responses = [leaking(2e-3, 40e-9, 0.45e-3 / US), leaking(1e-3, 40e-9, -0.2e-3 / US)][::order]
    normal, errors, droop = both_holds(FAST, responses)

    assert np.max(errors) == pytest.approx(2e-3 * np.exp(-1) - 0.0045e-3, rel=0.01)
    assert np.min(errors) == pytest.approx(1e-3 * np.exp(-1) + 0.002e-3, rel=0.01)
    assert droop.rate == pytest.approx([0.45e-3 / US, -0.2e-3 / US][::order], rel=1e-3)
    assert np.max(np.abs(droop.rate)) == pytest.approx(0.45e-3 / US, rel=1e-3)


def test_tail_not_over_is_taken_at_the_end():
    # 300 ns in the fast range: still 0.3 mV moving when the fitted part starts, so no line is
    # taken out and the tail counts against the final value
    normal, errors, droop = both_holds(FAST, [leaking(2e-3, 300e-9, 0.0)])

    assert not droop.straight[0]
    assert errors[0] == pytest.approx(2e-3 * (np.exp(-40 / 300) - np.exp(-990 / 300)), rel=0.01)
    assert errors[0] > 1.4e-3


def test_long_hold_too_short_to_fit_fails():
    with pytest.raises(WaveError, match="too short to fit, its last 40% starts 48.0 ns after the edge"):
        both_holds(FAST, [leaking(0.0, 1e-9, 0.45e-3 / US)], long=80e-9)


def test_unequal_normal_holds_fail():
    time, clock, generator, node = record([2.65, 0.65, 2.65], [exponential(2e-9)] * 3, holds=[HOLD, 60e-9, HOLD])

    with pytest.raises(WaveError, match="sample at 150.0 ns is held for 60.0 ns, not the normal hold of 50 ns"):
        normal_hold(find_samples(time, clock, generator, node))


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
