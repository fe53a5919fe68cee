"""The real-number model under Icarus, on figures with a known answer."""

import subprocess

import numpy as np
import pytest

from leaf.model_bench import BenchError, run_model, write_parameters
from leaf.model_figures import read_model_samples

MODEL = __import__("pathlib").Path(__file__).resolve().parents[1] / "model" / "leaf_model.sv"

VDD = 3.3


def figures(**changes):
    scalars = {
        "ugf_fast_hz": 60e6, "pm_fast_deg": 75.0, "noise_fast_v": 400e-6,
        "slew_up_fast": 250e6, "slew_down_fast": 250e6,
        "ugf_slow_hz": 8e6, "pm_slow_deg": 78.0, "noise_slow_v": 300e-6,
        "slew_up_slow": 20e6, "slew_down_slow": 20e6,
        "noise_hold_v": 50e-6, "clk_to_switch_s": 0.8e-9, "tau_wake_s": 50e-9, "c_hold_f": 1.7e-12,
    }
    no_kick = (np.array([1.65, 1.65]), np.array([-1.0, 1.0]), np.array([0.0, 0.0]))
    tables = {
        "ron_ohm": (np.array([0.0, VDD]), np.array([100.0, 100.0])),
        "pedestal_v": (np.array([0.0, VDD]), np.array([1e-3, 1e-3])),
        "offset_fast_v": (np.array([0.0, VDD]), np.array([-0.5e-3, -0.5e-3])),
        "offset_slow_v": (np.array([0.0, VDD]), np.array([2e-3, 2e-3])),
        "kick_fast_v": no_kick,
        "kick_slow_v": no_kick,
    }
    for name, value in changes.items():
        (tables if name in tables else scalars)[name] = value
    return scalars, tables


def stimulus(path, levels, period=100e-9, fast=True):
    """A new level 5 ns after each rising CLK edge; CLK low for half of each period."""
    fall = period / 2 + 5.5e-9
    lines = [f"clock {fall:.6e} {period / 2:.6e} {period:.6e}", f"range {int(fast)}",
             f"stop {fall + len(levels) * period:.6e}", f"pwl 0 {levels[0]}"]
    for index in range(1, len(levels)):
        change = fall + period / 2 + (index - 1) * period + 5e-9
        lines += [f"pwl {change:.6e} {levels[index - 1]}", f"pwl {change + 1e-9:.6e} {levels[index]}"]
    path.write_text("\n".join(lines) + "\n")


def run(tmp_path, levels, period=100e-9, fast=True, noise=False, **changes):
    parameters = tmp_path / "params.txt"
    write_parameters(parameters, VDD, *figures(**changes))
    stimulus(tmp_path / "stim.txt", levels, period, fast)
    run_model(tmp_path, parameters, tmp_path / "stim.txt", tmp_path / "out.txt", noise=noise)
    return read_model_samples(tmp_path / "out.txt")


def test_held_value_is_input_plus_pedestal_plus_fast_offset(tmp_path):
    levels = [0.5, 0.5, 1.0, 2.0, 3.0]
    edges, inputs, held, _ = run(tmp_path, levels)
    assert np.allclose(inputs, levels[:len(inputs)])
    assert np.allclose(held[1:] - inputs[1:], 0.5e-3, atol=20e-6)
    assert np.allclose(edges[:2], [55.5e-9, 155.5e-9])


def test_slow_range_takes_the_slow_offset(tmp_path):
    edges, inputs, held, _ = run(tmp_path, [0.5, 0.5, 1.0, 2.0], period=1e-6, fast=False)
    assert np.allclose(held[1:] - inputs[1:], 3e-3, atol=20e-6)


def test_slew_limits_each_direction(tmp_path):
    # 10 V/us up and 5 V/us down, 100 ns from the step to the next rising edge: the output
    # moves about 1 V up and 0.5 V down, less the second pole's delay of a few ns
    limits = dict(slew_up_fast=10e6, slew_down_fast=5e6)
    _, _, held, _ = run(tmp_path, [1.0, 1.0, 3.0], **limits)
    assert 0.9 < held[2] - held[1] <= 1.0
    _, _, held, _ = run(tmp_path, [3.0, 3.0, 1.0], **limits)
    assert 0.45 < held[1] - held[2] <= 0.5


def test_kick_follows_the_lag_at_the_level(tmp_path):
    # 30 V/us: a 2 V step 45 ns before the edge is still about 0.65 V behind there, which is beyond
    # the table's lags, so the kick is the end value of its level: -10 mV at 3 V up, +4 mV at 1 V down
    kick = (np.array([1.0, 1.0, 1.0, 3.0, 3.0, 3.0]), np.array([-0.5, 0.0, 0.5, -0.5, 0.0, 0.5]),
            np.array([4e-3, 0.0, -2e-3, 6e-3, 0.0, -10e-3]))
    slow = dict(slew_up_fast=30e6, slew_down_fast=30e6)
    for levels, expected in (([1.0, 1.0, 3.0, 3.0], -10e-3), ([3.0, 3.0, 1.0, 1.0], 4e-3)):
        _, _, plain, lag = run(tmp_path, levels, **slow)
        _, _, kicked, _ = run(tmp_path, levels, kick_fast_v=kick, **slow)
        assert abs(lag[2]) > 0.5 and np.sign(lag[2]) == np.sign(levels[2] - levels[1])
        assert kicked[2] - plain[2] == pytest.approx(expected, abs=0.1e-3)
        assert abs(kicked[1] - plain[1]) <= 10.1e-6  # no step: the lag is the offset, 0.5 mV, 0.02 V/V of it
    # between the levels and within the lags: straight lines in both, here a quarter of the way
    # from 1 V to 3 V and at -0.25 V of lag: 0.75 * 2 mV + 0.25 * 3 mV
    parameters = tmp_path / "params.txt"
    write_parameters(parameters, VDD, *figures(kick_fast_v=kick))
    stimulus(tmp_path / "stim.txt", [1.5, 1.5])
    assert interpolated(tmp_path, parameters, 1.5, -0.25) == pytest.approx(0.75 * 2e-3 + 0.25 * 3e-3, abs=1e-9)


def interpolated(tmp_path, parameters, level, lag):
    """The model's kick at a level and lag, from a testbench that calls its function."""
    bench = tmp_path / "kick_tb.sv"
    bench.write_text(f"""
module kick_tb;
  real vin = 1.0, vout;
  logic clk = 1, range = 1, en = 1;
  leaf_model dut (.vin(vin), .clk(clk), .range(range), .en(en), .vout(vout));
  initial begin
    #1;
    $display("kick %.12e", dut.kick(0, {level}, {lag}));
    $finish;
  end
endmodule
""")
    compiled = tmp_path / "kick_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(MODEL), str(bench)], check=True)
    out = subprocess.run(["vvp", "-n", str(compiled), f"+leaf_params={parameters}"], capture_output=True,
                         text=True, check=True).stdout
    return float(next(line.split()[1] for line in out.splitlines() if line.startswith("kick ")))


def test_noise_is_drawn_from_a_fixed_seed(tmp_path):
    levels = [1.0] * 40
    _, _, first, _ = run(tmp_path, levels, noise=True)
    _, _, second, _ = run(tmp_path, levels, noise=True)
    assert np.array_equal(first, second)
    # kT/C 50 uV and the follower's 400 uV together
    assert 250e-6 < np.std(first[1:]) < 600e-6


def test_a_missing_figure_fails(tmp_path):
    scalars, tables = figures()
    del scalars["pm_fast_deg"]
    write_parameters(tmp_path / "params.txt", VDD, scalars, tables)
    stimulus(tmp_path / "stim.txt", [1.0, 1.0])
    with pytest.raises(BenchError, match="missing"):
        run_model(tmp_path, tmp_path / "params.txt", tmp_path / "stim.txt", tmp_path / "out.txt")


def test_an_unknown_figure_or_garbled_stimulus_fails(tmp_path):
    write_parameters(tmp_path / "params.txt", VDD, *figures(nokit_gain=1.0))
    stimulus(tmp_path / "stim.txt", [1.0, 1.0])
    with pytest.raises(BenchError, match="unknown figure"):
        run_model(tmp_path, tmp_path / "params.txt", tmp_path / "stim.txt", tmp_path / "out.txt")
    write_parameters(tmp_path / "params.txt", VDD, *figures())
    (tmp_path / "stim.txt").write_text("clock 55e-9 50e-9\n")
    with pytest.raises(BenchError, match="clock needs"):
        run_model(tmp_path, tmp_path / "params.txt", tmp_path / "stim.txt", tmp_path / "out.txt")


@pytest.mark.parametrize("kick, message", [
    ((np.array([3.0, 3.0, 1.0, 1.0]), np.array([-0.5, 0.5, -0.5, 0.5]), np.zeros(4)), "does not rise at level"),
    ((np.array([1.0, 1.0]), np.array([0.5, -0.5]), np.zeros(2)), "does not rise in the lag"),
    ((np.array([1.0, 1.0, 3.0]), np.array([-0.5, 0.5, 0.5]), np.zeros(3)), "has 1 lags at 3"),
    ((np.array([1.0]), np.array([0.5])), "needs level, lag and kick"),
])
def test_a_garbled_kick_table_fails(tmp_path, kick, message):
    write_parameters(tmp_path / "params.txt", VDD, *figures(kick_fast_v=kick))
    stimulus(tmp_path / "stim.txt", [1.0, 1.0])
    with pytest.raises(BenchError, match=message):
        run_model(tmp_path, tmp_path / "params.txt", tmp_path / "stim.txt", tmp_path / "out.txt")
