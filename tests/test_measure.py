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


SETTLE = ["settle", "--after-ns", "40", "--long-file", "long.txt", "--long-hold-ns", "1000"]


def test_figures_from_file():
    # held 3 mV over and 5 mV under the input
    function = run("function", "--file", "two_samples.txt")

    assert function.returncode == 0
    assert function.stdout == "held_error_mv = 5.0000\n"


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
    result = run(*SETTLE, "--file", case)

    assert result.returncode != 0
    assert result.stdout == ""
    assert case in result.stderr and message in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1


@pytest.mark.parametrize(
    "args, message",
    [
        (["sfdr"], "2 samples, 10 skipped, 128 needed"),
        ([*SETTLE[:2], "55", *SETTLE[3:]], "past the next rising edge"),
        (["wakeup"], "no sample after 1000 ns"),
        (["pedestal"], "at least 3 needed"),
    ],
)
def test_waveform_short_of_measurement_fails(args, message):
    result = run(*args, "--file", "two_samples.txt")

    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def write_samples(path, inputs, helds, late=None, node="v(vout)", hold=50e-9, settled=None):
    """Piecewise-linear record, clock falling 50 ns into each sample and rising hold - 0.5 ns later.

    late gives each output 40 ns after its edge, less its held value, which the output reaches
    settled after the edge (at the end of the hold unless given).
    """
    late = late or [0.0] * len(inputs)
    rows = []
    previous = helds[0]
    start = 0.0
    for level, held, left in zip(inputs, helds, late):
        rows += [
            (start, 3.3, level, previous),
            (start + 49e-9, 3.3, level, level),
            (start + 51e-9, 0.0, level, held + left),
            (start + 90e-9, 0.0, level, held + left),
            *([(start + 50e-9 + settled, 0.0, level, held)] if settled else []),
            (start + 49e-9 + hold, 0.0, level, held),
        ]
        previous = held
        start += 50e-9 + hold
    rows.append((start, 3.3, inputs[-1], previous))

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
def test_worst_held_error_in_either_order(tmp_path, order):
    inputs = [1.0, 2.0, 1.5][::order]
    helds = [1.004, 1.999, 1.5][::order]
    write_samples(tmp_path / "wave.txt", inputs, helds)

    function = run("function", folder=tmp_path)

    assert function.stdout == "held_error_mv = 4.0000\n"


# Each block is a step to a level and a sample at that level with no step: the input, the held
# errors of the two samples and the settling error left 40 ns after the step's edge.
UP = (2.0, 8e-3, 1e-3, 0.3e-3)  # kick +7 mV
DOWN = (1.0, -9e-3, -5e-3, -1.2e-3)  # kick -4 mV


def write_steps(path, blocks):
    inputs = [blocks[-1][0]]
    helds = [blocks[-1][0]]
    late = [0.0]
    for level, held, static, left in blocks:
        inputs += [level, level]
        helds += [level + held, level + static]
        late += [left, 0.0]
    write_samples(path, inputs, helds, late)


@pytest.mark.parametrize("blocks", [(UP, DOWN), (DOWN, UP)])
@pytest.mark.parametrize("long_late, error", [((0.8e-3, -0.5e-3), 1.2), ((0.5e-3, -2.5e-3), 2.5)])
def test_settle_figures_in_either_order(tmp_path, blocks, long_late, error):
    write_steps(tmp_path / "wave.txt", blocks)
    write_samples(tmp_path / "long.txt", [2.0, 1.0], [2.0, 1.0], list(long_late), hold=1000e-9, settled=300e-9)

    result = run(*SETTLE, "--skip", "1", folder=tmp_path)

    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[-4:] == ["droop_mv_per_us = 0.0000", f"error_mv = {error:.4f}", "held_mv = 9.0000", "kick_mv = 7.0000"]
    assert "step 1.000 V to 2.000 V at " in result.stdout and "kick +7.000 mV" in result.stdout
    assert "step 2.000 V to 1.000 V at " in result.stdout and "kick -4.000 mV" in result.stdout
    assert len(lines) == 4 + 2 + 2


@pytest.mark.parametrize("order", [1, -1])
def test_droop_figure_in_either_order(tmp_path, order):
    # straight from 40 ns to the long hold's end (959 ns): -1.0 and +0.5 mV/us, which move the
    # output 0.0095 and 0.005 mV within the normal hold, so the normal record's 1.2 mV counts
    write_steps(tmp_path / "wave.txt", (UP, DOWN))
    long_late = [0.959e-3, -0.4795e-3][::order]
    write_samples(tmp_path / "long.txt", [2.0, 1.0][::order], [2.0, 1.0][::order], long_late, hold=1000e-9)

    result = run(*SETTLE, "--skip", "1", folder=tmp_path)

    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    # the clock's last half nanosecond before the rising edge is flat in this record
    assert lines[-3:] == ["error_mv = 1.2000", "held_mv = 9.0000", "kick_mv = 7.0000"]
    assert lines[-4].startswith("droop_mv_per_us = ")
    assert float(lines[-4].split(" = ")[1]) == pytest.approx(1.0, abs=1e-3)
    rates = [line.split("droop ")[1].split(" mV/us")[0] for line in lines if line.startswith("long hold")]
    assert [float(rate) for rate in rates] == pytest.approx([-1.0, 0.5][::order], abs=1e-3)
    assert all(rate[0] in "+-" for rate in rates)


@pytest.mark.parametrize(
    "long_name, hold, message",
    [
        ("absent.txt", 1000e-9, "absent.txt: no such file"),
        ("garbled.txt", 1000e-9, "garbled.txt: line 5: '1.0035e+0#' is not a number"),
        ("long.txt", 500e-9, "long.txt: sample at 50.0 ns is held for 499.5 ns, not the long hold of 1000 ns"),
        ("long.txt", 80e-9, "long.txt: sample at 50.0 ns: the long hold of 79.5 ns is too short to fit"),
    ],
)
def test_bad_long_hold_fails(tmp_path, long_name, hold, message):
    write_steps(tmp_path / "wave.txt", (UP, DOWN))
    write_samples(tmp_path / "long.txt", [2.0, 1.0], [2.0, 1.0], hold=hold)
    (tmp_path / "garbled.txt").write_text((CASES / "garbled.txt").read_text())
    long_hold = "80" if hold == 80e-9 else "1000"

    result = run("settle", "--after-ns", "40", "--long-file", long_name, "--long-hold-ns", long_hold, folder=tmp_path)

    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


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
