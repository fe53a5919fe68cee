from pathlib import Path

import pytest

from leaf.input_load import (PLACES, RANGES, STATES, capacitance_span, largest_met, main, need_text,
                             read_sweep_log, spice_number)
from leaf.runs import RunError

CASES = Path(__file__).parent / "cases" / "input_load"
FAST = ["100", "1k", "10k"]
SLOW = ["1k", "10k"]


@pytest.mark.parametrize("text, value", [("100", 100.0), ("100.0", 100.0), ("2.2k", 2200.0), ("10K", 1e4),
                                         ("1meg", 1e6), ("1m", 1e-3), ("4.7e3", 4700.0)])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "k10", "10 k", "1x", "1..0"])
def test_garbled_spice_numbers_fail(text):
    with pytest.raises(RunError):
        spice_number(text)


@pytest.mark.parametrize("corners", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_largest_met_takes_the_worst_corner_in_either_order(corners):
    first, second = corners
    by_corner = {first: {100.0: 1.0, 1000.0: 2.0, 10000.0: 40.0},
                 second: {100.0: 1.5, 1000.0: 12.0, 10000.0: 60.0}}

    assert largest_met(by_corner, 10.0) == (100.0, (1000.0, 12.0))
    assert largest_met(by_corner, 20.0) == (1000.0, (10000.0, 60.0))
    assert largest_met(by_corner, 100.0) == (1000.0 * 10, None)


def test_largest_met_stops_at_the_first_miss():
    # a value that meets again above a miss does not count
    assert largest_met({"tt": {100.0: 1.0, 1000.0: 20.0, 10000.0: 2.0}}, 10.0) == (100.0, (1000.0, 20.0))
    assert largest_met({"tt": {100.0: 11.0, 1000.0: 2.0}}, 10.0) == (None, (100.0, 11.0))


@pytest.mark.parametrize("corners", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_capacitance_span_over_corners_in_either_order(corners):
    first, second = corners
    capacitance = {first: {("track", "fast", "mid"): 3.4, ("hold", "fast", "mid"): 1.2},
                   second: {("track", "fast", "mid"): 2.9, ("hold", "fast", "mid"): 1.5}}

    assert capacitance_span(capacitance, "track") == (2.9, 3.4)
    assert capacitance_span(capacitance, "hold") == (1.2, 1.5)


def test_need_text():
    assert need_text(1000.0, (2200.0, 12.34)) == "1 kohm (next value run, 2.2 kohm, gives 12.3 mV)"
    assert need_text(None, (100.0, 11.0)) == "below 100 ohm (100 ohm gives 11 mV)"
    assert need_text(1e5, None) == "100 kohm or more (the largest value run)"


def test_sweep_log_reads_values_and_names(tmp_path):
    log = tmp_path / "fast.log"
    log.write_text((CASES / "fast.log").read_text())

    found = read_sweep_log(log, "rsrc")
    assert found.texts[100.0] == "100.0" and found.texts[1e4] == "10k"
    assert found.messages[("settle_fast", "ss_hot", 1000.0)] == "error_mv=9.5, held_mv=9.5, kick_mv=1"
    assert found.netlists.startswith("Schematic of")


def test_unfinished_or_garbled_sweep_log_fails(tmp_path):
    text = (CASES / "fast.log").read_text()
    log = tmp_path / "fast.log"

    log.write_text(text.replace("Not a sign-off.", "Not quite"))
    with pytest.raises(RunError, match="did not finish"):
        read_sweep_log(log, "rsrc")

    log.write_text(text.replace("rsrc=1k", "rsrc=1q"))
    with pytest.raises(RunError, match="not a SPICE number"):
        read_sweep_log(log, "rsrc")

    log.write_text(text.replace("rsrc=", "vdd="))
    with pytest.raises(RunError, match="sweeps vdd"):
        read_sweep_log(log, "rsrc")

    with pytest.raises(RunError, match="no such log"):
        read_sweep_log(tmp_path / "missing.log", "rsrc")


def run_folder(base, bench, name, text):
    folder = base / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)
    return folder


def cap_figures(vdd, track_pf=2.9, hold_pf=1.4):
    lines = []
    for state in STATES:
        for speed in RANGES:
            for place in PLACES:
                key = f"{state}_{speed}_{place}"
                lines.append(f"cin_{key}_pf = {track_pf if state == 'track' else hold_pf}")
                lines.append(f"phi_{key}_v = {vdd if state == 'track' else 0.0}")
    return "\n".join(lines) + "\n"


def tree(tmp_path):
    """Run folders and logs of the three runs, at tt and ss_hot."""
    cap = tmp_path / "cap"
    run_folder(cap, "input_cap", "tt", cap_figures(3.3))
    run_folder(cap, "input_cap", "ss_hot", cap_figures(3.0, track_pf=3.0, hold_pf=1.45))
    (tmp_path / "cap.log").write_text((CASES / "cap.log").read_text())

    fast = tmp_path / "fast"
    held = {"tt": [1.3, 2.0, 600.0], "ss_hot": [2.1, 3.0, 700.0]}
    settle = {"tt": [0.5, 9.5, 600.0], "ss_hot": [0.6, 9.5, 700.0]}
    for corner in ("tt", "ss_hot"):
        for text, value_held, value_settle in zip(["100.0", "1k", "10k"], held[corner], settle[corner]):
            run_folder(fast, "function", f"{corner}_rsrc_{text}", "x\n").joinpath("post.log").write_text(
                f"held_error_mv = {value_held}\n")
            run_folder(fast, "settle_fast", f"{corner}_rsrc_{text}", "x\n").joinpath("post.log").write_text(
                f"error_mv = {value_settle}\nheld_mv = 1\nkick_mv = 1\n")
    (tmp_path / "fast.log").write_text((CASES / "fast.log").read_text())

    slow = tmp_path / "slow"
    for corner in ("tt", "ss_hot"):
        for text, value in zip(["1k", "10k"], [1.5, 2.5]):
            run_folder(slow, "function_slow", f"{corner}_rsrc_{text}", "x\n").joinpath("post.log").write_text(
                f"held_error_mv = {value}\n")
    (tmp_path / "slow.log").write_text((CASES / "slow.log").read_text())


def arguments(tmp_path):
    return ["--cap", str(tmp_path / "cap"), str(tmp_path / "cap.log"),
            "--fast", str(tmp_path / "fast"), str(tmp_path / "fast.log"),
            "--slow", str(tmp_path / "slow"), str(tmp_path / "slow.log"),
            "--cap-corners", "tt,ss_hot", "--corners", "tt,ss_hot",
            "--fast-values", ",".join(FAST), "--slow-values", ",".join(SLOW),
            "--commit", "abc1234", "--command", "make input-load",
            "--output", str(tmp_path / "input_load.rst"), "--datasheet-output", str(tmp_path / "datasheet.rst")]


def test_record_written(tmp_path):
    tree(tmp_path)

    assert main(arguments(tmp_path)) == 0
    text = (tmp_path / "input_load.rst").read_text()
    assert "generated by ``make input-load``" in text
    assert "commit abc1234" in text
    assert "   * - ss_hot\n     - track\n     - fast\n     - 3.000\n     - 3.000\n     - 3.000" in text
    assert "   * - 1 kohm\n     - 9.500 (misses)\n     - 9.500 (misses)" in text
    assert "   * - fast\n     - settle_fast error (settle_fast)\n     - 1.4 mV\n     - 100 ohm (next value run, " \
           "1 kohm, gives 9.5 mV)" in text
    assert "   * - fast\n     - held error (function)\n     - 10 mV\n     - 1 kohm (next value run, 10 kohm, " \
           "gives 700 mV)" in text
    assert "   * - slow\n     - held error (function_slow)\n     - 10 mV\n     - 10 kohm or more" in text
    assert ".. list-table:: Held error after a 2 V step, fast range (settle_fast), mV (limit 10 mV)" in text
    datasheet = (tmp_path / "datasheet.rst").read_text()
    assert "   * - Input capacitance in track\n     - 2.90 to 3.00 pF" in datasheet
    assert "   * - Input capacitance in hold\n     - 1.40 to 1.45 pF" in datasheet


def test_failed_run_fails(tmp_path):
    tree(tmp_path)
    log = tmp_path / "fast.log"
    log.write_text(log.read_text().replace("function ss_hot rsrc=10k: held_error_mv=700",
                                           "function ss_hot rsrc=10k: ngspice: ERROR: timestep too small"))

    assert main(arguments(tmp_path)) == 1
    assert not (tmp_path / "input_load.rst").exists()


def test_missing_run_folder_fails(tmp_path):
    tree(tmp_path)
    (tmp_path / "slow" / "spec" / "function_slow" / "tt_rsrc_10k" / "post.log").unlink()

    assert main(arguments(tmp_path)) == 1


def test_garbled_figure_fails(tmp_path):
    tree(tmp_path)
    (tmp_path / "fast" / "spec" / "settle_fast" / "tt_rsrc_1k" / "post.log").write_text("error_mv = 9.5e\n")

    assert main(arguments(tmp_path)) == 1


def test_value_not_run_fails(tmp_path):
    tree(tmp_path)
    args = arguments(tmp_path)
    args[args.index("--fast-values") + 1] = "100,1k,4.7k,10k"

    assert main(args) == 1


def test_switch_in_the_wrong_state_fails(tmp_path):
    tree(tmp_path)
    folder = tmp_path / "cap" / "spec" / "input_cap" / "tt"
    (folder / "run.log").write_text((folder / "run.log").read_text().replace("phi_hold_slow_mid_v = 0.0",
                                                                           "phi_hold_slow_mid_v = 1.6"))

    assert main(arguments(tmp_path)) == 1


def test_missing_capacitance_fails(tmp_path):
    tree(tmp_path)
    folder = tmp_path / "cap" / "spec" / "input_cap" / "ss_hot"
    text = (folder / "run.log").read_text()
    (folder / "run.log").write_text("\n".join(line for line in text.splitlines()
                                              if not line.startswith("cin_hold_fast_hi")))

    assert main(arguments(tmp_path)) == 1
