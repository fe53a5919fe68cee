import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run(*args, folder=CASES):
    return subprocess.run(
        [sys.executable, "-m", "leaf.measure", *args, "--dir", str(folder)],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )


def test_figures_from_file():
    # held 3 mV over and 5 mV under the input, 0.5 and 2.0 mV left 40 ns after the edges
    function = run("function", "--file", "two_samples.txt")
    settle = run("settle", "--after-ns", "40", "--file", "two_samples.txt")

    assert function.returncode == 0 and settle.returncode == 0
    assert function.stdout == "held_error_mv = 5.0000\n"
    assert settle.stdout == "error_mv = 2.0000\n"


@pytest.mark.parametrize(
    "case, message",
    [
        ("missing.txt", "no such file"),
        ("empty.txt", "empty file"),
        ("garbled.txt", "line 5: '1.0035e+0#' is not a number"),
        ("short_row.txt", "line 8: 3 values under 4 column names"),
        ("no_header.txt", "column names expected"),
        ("no_vout.txt", "no column v(vout)"),
        ("backwards.txt", "line 7: time goes backwards"),
        ("nan.txt", "line 11: v(vout) is nan"),
    ],
)
def test_bad_file_fails(case, message):
    result = run("settle", "--after-ns", "40", "--file", case)

    assert result.returncode != 0
    assert result.stdout == ""
    assert case in result.stderr and message in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1


@pytest.mark.parametrize(
    "args, message",
    [
        (["sfdr"], "2 samples, 10 skipped, 128 needed"),
        (["settle", "--after-ns", "55"], "past the next rising edge"),
        (["wakeup"], "no sample after 1000 ns"),
        (["pedestal"], "at least 3 needed"),
    ],
)
def test_waveform_short_of_measurement_fails(args, message):
    result = run(*args, "--file", "two_samples.txt")

    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def write_samples(path, inputs, helds, late=None, node="v(vout)"):
    """Piecewise-linear record, 100 ns per sample, clock falling at 50 ns and rising at 99.5 ns.

    late gives each output 40 ns after its edge, less its held value.
    """
    late = late or [0.0] * len(inputs)
    rows = []
    previous = helds[0]
    for k, (level, held, left) in enumerate(zip(inputs, helds, late)):
        start = k * 100e-9
        rows += [
            (start, 3.3, level, previous),
            (start + 49e-9, 3.3, level, level),
            (start + 51e-9, 0.0, level, held + left),
            (start + 90e-9, 0.0, level, held + left),
            (start + 99e-9, 0.0, level, held),
        ]
        previous = held
    rows.append((len(inputs) * 100e-9, 3.3, inputs[-1], previous))

    lines = [f"time v(clk) v(gen) {node}"] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("slope, curve", [(0.8e-3, 2e-3), (-0.8e-3, 2e-3), (0.8e-3, -2e-3)])
def test_pedestal_of_quadratic(tmp_path, slope, curve):
    middle, half = 1.65, 1.55
    inputs = [middle + half * x for x in (-1.0, 0.0, 1.0)]
    helds = [level + slope * (level - middle) + curve * (level - middle) ** 2 for level in inputs]
    write_samples(tmp_path / "wave.txt", inputs, helds, node="v(hold)")

    result = run("pedestal", "--node", "v(hold)", folder=tmp_path)

    # the best line through the parabola's three points is flat at 2/3 of a*h^2
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["pedestal_max_mv"]) == pytest.approx(1e3 * (abs(curve) * half**2 + abs(slope) * half), abs=1e-3)
    assert float(figures["pedestal_nonlin_mv"]) == pytest.approx(1e3 * abs(curve) * half**2 * 2 / 3, abs=1e-3)

    table = (tmp_path / "pedestal.csv").read_text().splitlines()
    assert table[0] == "input_v,pedestal_mv"
    assert [float(line.split(",")[1]) for line in table[1:]] == pytest.approx(
        [1e3 * (held - level) for level, held in zip(inputs, helds)], abs=1e-3
    )


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_file_in_either_order(tmp_path, order):
    inputs = [1.0, 2.0, 1.5][::order]
    helds = [1.004, 1.999, 1.5][::order]
    late = [0.3e-3, -1.2e-3, 0.0][::order]
    write_samples(tmp_path / "wave.txt", inputs, helds, late)

    function = run("function", folder=tmp_path)
    settle = run("settle", "--after-ns", "40", folder=tmp_path)

    assert function.stdout == "held_error_mv = 4.0000\n"
    assert settle.stdout == "error_mv = 1.2000\n"


def test_signoff_dir_is_read(tmp_path):
    write_samples(tmp_path / "wave.txt", [1.0, 2.0], [1.004, 1.999])

    result = subprocess.run(
        [sys.executable, "-m", "leaf.measure", "function"],
        cwd=ROOT,
        capture_output=True,
        text=True,
        env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
    )

    assert result.returncode == 0, result.stderr
    assert result.stdout == "held_error_mv = 4.0000\n"
