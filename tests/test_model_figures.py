import numpy as np
import pytest

from leaf.model_figures import agreement, kick_table, kicks, level_table, pedestal_table, read_model_samples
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

def test_kicks_are_transistor_minus_model_less_their_still_difference():
    levels = [0.5, 0.5, 1.5, 1.5]
    model = np.array([0.5010, 0.4990, 1.5030, 1.4970])
    # still input: the transistors 0.2 mV above the model at 0.5 V and 0.4 mV above at 1.5 V
    transistor = model + np.array([0.2e-3 + 1e-3, 0.2e-3 - 2e-3, 0.4e-3 + 3e-3, 0.4e-3 - 4e-3])
    found = kicks(levels, transistor, model, [0.5, 1.5], [0.2e-3, 0.4e-3])
    assert np.allclose(found, [1e-3, -2e-3, 3e-3, -4e-3])
    # the still difference is a straight line between its levels, in either order
    found = kicks([1.0], [1.0 + 0.3e-3], [1.0], [1.5, 0.5], [0.4e-3, 0.2e-3])
    assert np.allclose(found, [0.0])


def test_kicks_refuse_unequal_records_or_levels_beyond_the_still_ones():
    with pytest.raises(WaveError, match="2 inputs, 1 transistor"):
        kicks([0.5, 1.5], [0.5], [0.5, 1.5], [0.5, 1.5], [0.0, 0.0])
    with pytest.raises(WaveError, match="beyond"):
        kicks([0.4], [0.4], [0.4], [0.5, 1.5], [0.0, 0.0])
    with pytest.raises(WaveError, match="not a number"):
        kicks([0.5], [0.5], [0.5], [0.5, 1.5], [0.0, np.nan])


def test_kick_table_rises_in_level_then_lag_with_no_kick_at_no_lag():
    # two levels, samples in no order; a level's samples lie within a millivolt
    levels = [1.5, 0.5, 0.5, 1.5005, 0.5, 1.5]
    lags = [0.1, -0.02, 0.02, -0.1, 0.1, 0.02]
    values = [-15e-3, 1e-3, -1e-3, 14e-3, -4e-3, -3e-3]
    level, lag, value = kick_table(levels, lags, values)
    assert np.allclose(level, [0.5] * 4 + [1.5] * 4, atol=1e-3)
    assert np.allclose(lag, [-0.02, 0.0, 0.02, 0.1, -0.1, 0.0, 0.02, 0.1])
    assert np.allclose(value, [1e-3, 0.0, -1e-3, -4e-3, 14e-3, 0.0, -3e-3, -15e-3])


def test_kick_table_keeps_each_kick_with_its_lag_in_either_order():
    for order in (1, -1):
        level, lag, value = kick_table([1.0, 1.0][::order], [-0.05, 0.1][::order], [2e-3, -7e-3][::order])
        assert list(lag) == [-0.05, 0.0, 0.1]
        assert list(value) == [2e-3, 0.0, -7e-3]


@pytest.mark.parametrize("levels, lags, values, message", [
    ([1.0, 1.0], [0.02, 0.1], [0.0, 0.0], "both signs"),
    ([1.0, 1.0, 1.0], [-0.02, 0.1, 0.1], [0.0, 1e-3, 2e-3], "same lag"),
    ([1.0, 1.0], [-0.02, 0.00001], [0.0, 0.0], "no lag"),
    ([1.0, 1.0], [-0.02, 0.02], [0.0, np.nan], "not a number"),
    ([1.0, 1.0], [-0.02], [0.0], "2 levels, 1 lags"),
    ([], [], [], "0 levels"),
    ([1.0, 1.0008, 1.0016, 1.0016], [-0.02, 0.02, -0.05, 0.05], [0.0] * 4, "spread"),
])
def test_kick_table_refuses_what_the_model_cannot_read(levels, lags, values, message):
    with pytest.raises(WaveError, match=message):
        kick_table(levels, lags, values)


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
    good.write_text("5.55e-08 0.1 0.1013 0.002\n1.555e-07 0.2 0.2011 -0.001\n")
    edges, inputs, held, lag = read_model_samples(good)
    assert np.allclose(held, [0.1013, 0.2011])
    assert np.allclose(lag, [0.002, -0.001])
    good.write_text("5.55e-08 0.1 0.1013\n")
    with pytest.raises(WaveError, match="line 1 is not four numbers"):
        read_model_samples(good)
    with pytest.raises(WaveError, match="line 2"):
        read_model_samples(CASES / "model_garbled.txt")
    with pytest.raises(WaveError, match="cannot read"):
        read_model_samples(tmp_path / "absent.txt")
    with pytest.raises(WaveError, match="no samples"):
        read_model_samples(CASES / "empty.txt")
