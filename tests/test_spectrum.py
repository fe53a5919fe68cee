import numpy as np
import pytest

from leaf.sampling import Samples, select
from leaf.spectrum import sfdr_db
from leaf.wave import WaveError

COUNT = 128
CYCLES = 13


def tone(harmonics):
    """2.8 Vpp coherent tone at mid-supply with harmonics given as {order: dBc}."""
    phase = 2 * np.pi * CYCLES * np.arange(COUNT) / COUNT + 0.3
    values = 1.65 + 1.4 * np.sin(phase)
    for order, level in harmonics.items():
        values += 1.4 * 10 ** (level / 20) * np.sin(order * phase + 1.1)
    return values


def test_third_harmonic():
    assert sfdr_db(tone({3: -66.0})) == pytest.approx(66.0, abs=0.1)


@pytest.mark.parametrize("harmonics", [{2: -70.0, 3: -64.0}, {2: -64.0, 3: -70.0}])
def test_worst_spur_in_either_order(harmonics):
    assert sfdr_db(tone(harmonics)) == pytest.approx(64.0, abs=0.1)


def test_harmonic_folded_past_nyquist():
    # the fifth lands on bin 65, folded to 63
    assert sfdr_db(tone({5: -60.0, 3: -75.0})) == pytest.approx(60.0, abs=0.1)


def test_flat_record_fails():
    with pytest.raises(WaveError):
        sfdr_db(np.full(COUNT, 1.65))


def test_too_few_samples_fail():
    held = tone({})
    samples = Samples(np.arange(100.0), np.arange(100.0) + 0.5, held[:100], held[:100])

    with pytest.raises(WaveError, match="128 needed"):
        select(samples, skip=10, count=COUNT)
