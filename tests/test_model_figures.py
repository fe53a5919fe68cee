import numpy as np
import pytest

from leaf.model_figures import agreement, kick_table, lags, level_table, pedestal_table, read_model_samples
from leaf.sampling import Samples
from leaf.wave import WaveError

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def samples(inputs, errors, edges=None):
    """Samples with the given inputs and held errors, 100 ns apart."""
    inputs = np.asarray(inputs, dtype=float)
    edges = np.arange(len(inputs)) * 100e-9 + 55e-9 if edges is None else np.asarray(edges)
    start = np.concatenate(([np.nan], inputs[:-1]))
    return Samples(edges, edges + 50e-9, inputs, inputs + np.asarray(errors, dtype=float), start)


# LEVEL TABLES

def test_level_table_sorts_its_points():
    levels, values = level_table([2.0, 0.5, 1.0], [20.0, 5.0, 10.0], "t")
    assert list(levels) == [0.5, 1.0, 2.0]
    assert list(values) == [5.0, 10.0, 20.0]


@pytest.mark.parametrize("levels, values", [([1.0, 1.0], [0.0, 1.0]), ([1.0], [0.0]), ([0.0, np.nan], [1.0, 2.0]),
                                            ([0.0, 1.0], [1.0])])
def test_level_table_refuses_repeated_short_or_bad_points(levels, values):
    with pytest.raises(WaveError):
        level_table(levels, values, "t")


def test_pedestal_is_held_minus_input_and_keeps_the_last_warm_up_sample():
    record = samples([0.1, 0.1, 0.2, 0.3], [5e-3, 1e-3, 2e-3, -3e-3])
    levels, values = pedestal_table(record)
    assert np.allclose(levels, [0.1, 0.2, 0.3])
    assert np.allclose(values, [1e-3, 2e-3, -3e-3])


# KICK

def kick_record():
    # steps 0 -> 1 (kick +1 mV), 1 -> 0 (-0.5 mV), 0 -> 2 (+2 mV), each followed by a still sample
    inputs = [0.0, 0.0, 1.0, 1.0, 0.0, 0.0, 2.0, 2.0]
    static = 0.3e-3
    errors = [static, static, static + 1e-3, static, static - 0.5e-3, static, static + 2e-3, static]
    lag = np.array([0.0, 0.0, 0.1, 0.0, -0.1, 0.0, 0.2, 0.0])
    return samples(inputs, errors), lag


def test_kick_table_is_a_line_through_zero_for_each_sign():
    record, lag = kick_record()
    levels, values = kick_table(record, lag)
    assert np.allclose(levels, [-0.1, 0.0, 0.2])
    # up: slope 10 mV/V through (0.1, 1 mV) and (0.2, 2 mV); down: 5 mV/V
    assert np.allclose(values, [-0.5e-3, 0.0, 2e-3])


def test_kick_table_follows_the_sign_of_the_lag():
    record, lag = kick_record()
    levels, values = kick_table(record, -lag)
    assert np.allclose(levels, [-0.2, 0.0, 0.1])
    assert np.allclose(values, [2e-3, 0.0, -0.5e-3])


def test_kick_table_needs_both_signs():
    record, lag = kick_record()
    with pytest.raises(WaveError, match="both signs"):
        kick_table(record, np.abs(lag))


def test_lag_is_hold_minus_output_at_the_edge():
    record = samples([1.0, 2.0], [0.0, 0.0], edges=[10e-9, 20e-9])
    time = np.array([0.0, 30e-9])
    hold = np.array([1.0, 1.0])
    output = np.array([0.7, 1.0])  # 0.8 V at 10 ns, 0.9 V at 20 ns
    assert np.allclose(lags(record, time, hold, output), [0.2, 0.1])


# AGREEMENT

def test_agreement_picks_the_largest_difference_in_either_order():
    record = samples([0.1, 0.2, 0.3], [0.0, 0.0, 0.0])
    for model in ([0.1, 0.2 + 0.4e-3, 0.3 - 0.9e-3], [0.1 - 0.9e-3, 0.2 + 0.4e-3, 0.3]):
        result = agreement(record, record.edge, record.input, model)
        assert result.worst == pytest.approx(0.9e-3)
    assert result.at == pytest.approx(0.1)
    assert result.differences[0] == pytest.approx(-0.9e-3)


def test_agreement_refuses_samples_that_do_not_line_up():
    record = samples([0.1, 0.2, 0.3], [0.0, 0.0, 0.0])
    with pytest.raises(WaveError, match="gave 2 samples"):
        agreement(record, record.edge[:2], record.input[:2], record.held[:2])
    with pytest.raises(WaveError, match="samples at"):
        agreement(record, record.edge + 5e-9, record.input, record.held)
    with pytest.raises(WaveError, match="input"):
        agreement(record, record.edge, record.input + 0.1, record.held)
    with pytest.raises(WaveError, match="not a number"):
        agreement(record, record.edge, record.input, [0.1, np.nan, 0.3])


def test_model_samples_are_read_and_garbled_or_missing_ones_fail(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("5.55e-08 0.1 0.1013\n1.555e-07 0.2 0.2011\n")
    edges, inputs, held = read_model_samples(good)
    assert np.allclose(held, [0.1013, 0.2011])
    with pytest.raises(WaveError, match="line 2"):
        read_model_samples(CASES / "model_garbled.txt")
    with pytest.raises(WaveError, match="cannot read"):
        read_model_samples(tmp_path / "absent.txt")
    with pytest.raises(WaveError, match="no samples"):
        read_model_samples(CASES / "empty.txt")


def test_kick_table_takes_the_largest_lag_in_either_order():
    # the +2 V step first this time
    inputs = [0.0, 0.0, 2.0, 2.0, 0.0, 0.0, 1.0, 1.0]
    static = 0.3e-3
    errors = [static, static, static + 2e-3, static, static - 0.5e-3, static, static + 1e-3, static]
    lag = np.array([0.0, 0.0, 0.2, 0.0, -0.1, 0.0, 0.1, 0.0])
    levels, values = kick_table(samples(inputs, errors), lag)
    assert np.allclose(levels, [-0.1, 0.0, 0.2])
    assert np.allclose(values, [-0.5e-3, 0.0, 2e-3])
