import numpy as np

from leaf.wave import WaveError


def sfdr_db(values):
    """Spurious-free dynamic range of a coherent record, no window, DC excluded."""
    values = np.asarray(values, dtype=float)
    if len(values) < 4:
        raise WaveError(f"{len(values)} values, too few for a spectrum")

    magnitude = np.abs(np.fft.rfft(values - np.mean(values)))[1:]
    fundamental = int(np.argmax(magnitude))
    spur = np.max(np.delete(magnitude, fundamental))
    if magnitude[fundamental] == 0:
        raise WaveError("held values do not vary")
    if spur == 0:
        raise WaveError("spectrum has no spur at all")
    return 20 * np.log10(magnitude[fundamental] / spur)
