import numpy as np

from leaf.spectrum import sfdr_db
from leaf.wave import WaveError, read_wave

COUNT = 128
CYCLES = 13
AMPLITUDE = 1.4  # V, a 2.8 Vpp tone

# A sweep from 0.1 V to VDD - 0.1 V at 3.0 V covers exactly the tone's span, and the last
# point of a .dc sweep can fall short of it by rounding.
SLACK = 1e-6  # V


def tone(centre):
    phase = 2 * np.pi * CYCLES * np.arange(COUNT) / COUNT
    return centre + AMPLITUDE * np.sin(phase)


def static_sfdr_db(inputs, outputs):
    """SFDR of a coherent tone mapped through the transfer curve outputs(inputs)."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)

    falls = np.nonzero(np.diff(inputs) <= 0)[0]
    if len(falls):
        first = falls[0]
        raise WaveError(
            f"v(gen) must rise at every step, but goes from {inputs[first]:.4f} V to {inputs[first + 1]:.4f} V"
        )

    low, high = inputs[0], inputs[-1]
    centre = (low + high) / 2
    if high - low < 2 * AMPLITUDE - SLACK:
        raise WaveError(
            f"tone spans {centre - AMPLITUDE:.4f} V to {centre + AMPLITUDE:.4f} V,"
            f" outside the sweep from {low:.4f} V to {high:.4f} V"
        )

    mapped = np.interp(tone(centre), inputs, outputs)
    if np.ptp(mapped) == 0:
        raise WaveError(f"v(vout) stays at {mapped[0]:.4f} V over the tone")
    return sfdr_db(mapped)


def measure_linearity(path):
    sweep = read_wave(path, timed=False)
    return {"sfdr_static_db": static_sfdr_db(sweep.column("v(gen)"), sweep.column("v(vout)"))}
