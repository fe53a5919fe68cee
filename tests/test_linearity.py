import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from leaf.linearity import static_sfdr_db

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

AMPLITUDE = 1.4
STEP = 0.05
SWEEP = 0.1 + STEP * np.arange(63)  # 0.1 V to 3.2 V, as at 3.3 V
MIDDLE = (SWEEP[0] + SWEEP[-1]) / 2


def run(*args, folder=CASES):
    return subprocess.run(
        [sys.executable, "-m", "leaf.measure", "linearity", *args, "--dir", str(folder)],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )


def write_sweep(path, inputs, outputs, names=("v-sweep", "v(gen)", "v(vout)")):
    """wrdata layout of a .dc sweep, with the scale column first."""
    columns = {"v-sweep": inputs, "v(gen)": inputs, "v(vout)": outputs}
    lines = [" " + "".join(f"{name:<18}" for name in names)]
    for row in zip(*(columns[name] for name in names)):
        lines.append(" " + "  ".join(f"{value:.10e}" for value in row) + " ")
    path.write_text("\n".join(lines) + "\n")


def offset_step(inputs, size):
    # interpolation makes a ramp of one sweep step between the two levels
    middle = (inputs[0] + inputs[-1]) / 2
    return np.where(inputs > middle + STEP / 4, size / 2, -size / 2)


# KNOWN ANSWERS
def test_straight_line_has_no_spur():
    # the floor is float rounding, near 300 dB
    assert static_sfdr_db(SWEEP, SWEEP + 4e-3) > 250.0


def test_gain_error_is_not_distortion():
    assert static_sfdr_db(SWEEP, 0.99 * SWEEP) > 250.0


@pytest.mark.parametrize("k", [2e-3, -2e-3, 1e-2])
def test_cubic(k):
    # k*(A sin)^3 puts k*A^3/4 in the third harmonic and adds 3*k*A^3/4 to the fundamental
    outputs = SWEEP + k * (SWEEP - MIDDLE) ** 3
    expected = 20 * np.log10(abs(AMPLITUDE + 3 * k * AMPLITUDE**3 / 4) / (abs(k) * AMPLITUDE**3 / 4))

    assert static_sfdr_db(SWEEP, outputs) == pytest.approx(expected, abs=0.02)


def test_offset_step_at_mid_supply():
    size = 5.5e-3
    third = 2 * size / (3 * np.pi)
    expected = 20 * np.log10(AMPLITUDE / third)

    rising = static_sfdr_db(SWEEP, SWEEP + 1e-3 + offset_step(SWEEP, size))
    falling = static_sfdr_db(SWEEP, SWEEP + 1e-3 + offset_step(SWEEP, -size))

    assert expected == pytest.approx(61.58, abs=0.01)
    assert rising == pytest.approx(expected, abs=0.1)
    assert falling == pytest.approx(rising, abs=0.1)


def test_figure_from_file():
    # 5.5 mV step on a 2 mV offset, in the layout that ngspice writes
    result = run("--file", "linearity_offset.txt")

    assert result.returncode == 0, result.stderr
    assert result.stdout == "sfdr_static_db = 61.6175\n"


def test_sweep_of_exactly_the_tone_span(tmp_path):
    inputs = 0.1 + STEP * np.arange(57)
    inputs[-1] = 2.9 - 1e-9
    write_sweep(tmp_path / "offset.txt", inputs, inputs + 1e-3 + offset_step(inputs, 5.5e-3))

    result = run("--file", "offset.txt", folder=tmp_path)

    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split(" = ")[1]) == pytest.approx(61.58, abs=0.1)


# BAD INPUT
@pytest.mark.parametrize(
    "case, message",
    [
        ("linearity_missing.txt", "no such file"),
        ("empty.txt", "empty file"),
        ("linearity_garbled.txt", "line 21: '1.0500000000e+0#' is not a number"),
    ],
)
def test_bad_file_fails(case, message):
    result = run("--file", case)

    assert result.returncode != 0
    assert result.stdout == ""
    assert case in result.stderr and message in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1


def sweep_cases():
    narrow = 0.1 + STEP * np.arange(55)
    backwards = SWEEP.copy()
    backwards[30], backwards[31] = backwards[31], backwards[30]
    repeated = SWEEP.copy()
    repeated[31] = repeated[30]
    broken = SWEEP + 1e-3
    broken[40] = np.nan
    return [
        pytest.param(
            narrow, narrow, {}, "spans 0.0500 V to 2.8500 V, outside the sweep from 0.1000 V to 2.8000 V", id="narrow"
        ),
        pytest.param(
            SWEEP[::-1], SWEEP[::-1], {}, "must rise at every step, but goes from 3.2000 V to 3.1500 V", id="falling"
        ),
        pytest.param(backwards, backwards, {}, "goes from 1.6500 V to 1.6000 V", id="backwards"),
        pytest.param(repeated, repeated, {}, "goes from 1.6000 V to 1.6000 V", id="repeated"),
        pytest.param(SWEEP, SWEEP, {"names": ("v-sweep", "v(gen)")}, "no column v(vout)", id="no_vout"),
        pytest.param(SWEEP, broken, {}, "line 42: v(vout) is nan", id="nan"),
        pytest.param(SWEEP, np.zeros_like(SWEEP), {}, "v(vout) stays at 0.0000 V over the tone", id="flat"),
    ]


@pytest.mark.parametrize("inputs, outputs, options, message", sweep_cases())
def test_bad_sweep_fails(tmp_path, inputs, outputs, options, message):
    write_sweep(tmp_path / "offset.txt", inputs, outputs, **options)

    result = run("--file", "offset.txt", folder=tmp_path)

    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1
