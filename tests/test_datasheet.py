import shutil
import struct
from pathlib import Path

import numpy as np
import pytest

from leaf.datasheet import MAX_BYTES, core_of, main, read_table, spectrum, trace
from leaf.runs import RunError
from leaf.sampling import Samples
from leaf.wave import WaveError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "leaf.limits.toml"


def draw(tmp_path, *args, records=CASES / "records", runs=CASES / "datasheet_runs"):
    return main(["--runs", str(runs), "--records", str(records), "--limits", str(LIMITS),
                 "--output", str(tmp_path), "--plots", *args])


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


@pytest.mark.parametrize("name", ["held_error", "sfdr_freq", "stability"])
def test_plot_from_small_case(tmp_path, name):
    assert draw(tmp_path, name) == 0
    path = tmp_path / f"{name}.png"
    assert png_size(path) == (640, 400)
    assert path.stat().st_size < MAX_BYTES


def test_missing_file_fails(tmp_path, capsys):
    records = tmp_path / "records"
    records.mkdir()
    shutil.copy(CASES / "records" / "held_error.csv", records)

    assert draw(tmp_path, "held_error", records=records) == 1
    assert "held_error_check.csv: no such file" in capsys.readouterr().err
    assert not (tmp_path / "held_error.png").exists()


@pytest.mark.parametrize("name, message", [
    ("held_error", "held_error.csv: row 3: held_error_mv '0.5#20' is not a number"),
    ("sfdr_freq", "sfdr_freq.csv: range medium, expected fast or slow"),
])
def test_garbled_csv_fails(tmp_path, capsys, name, message):
    assert draw(tmp_path, name, records=CASES / "records_garbled") == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / f"{name}.png").exists()


@pytest.mark.parametrize("name", ["held_error", "sfdr_freq"])
def test_records_without_their_run_fail(tmp_path, capsys, name):
    records = tmp_path / "records"
    shutil.copytree(CASES / "records", records)
    (records / "run.txt").write_text("make model-records\n")
    assert draw(tmp_path, name, records=records) == 1
    assert "run.txt: not one line naming the command and its commit" in capsys.readouterr().err
    (records / "run.txt").unlink()
    assert draw(tmp_path, name, records=records) == 1
    assert "run.txt: no such file" in capsys.readouterr().err
    assert not (tmp_path / f"{name}.png").exists()


def test_table_checks(tmp_path):
    columns = ["corner", "range", "freq_hz", "model_db", "transistor_db"]
    table = read_table(CASES / "records" / "sfdr_check.csv", columns, text=["corner", "range"])
    assert table["corner"] == ["tt", "tt", "ss_hot", "ss_hot", "tt"]
    assert table["range"] == ["fast", "fast", "fast", "fast", "slow"]
    assert list(table["transistor_db"]) == [77.9, 58.2, 73.1, 55.0, 80.6]

    with pytest.raises(RunError, match="header"):
        read_table(CASES / "records" / "sfdr_check.csv", ["range", "freq_hz", "model_db", "transistor_db"])
    short = tmp_path / "short.csv"
    short.write_text("vin_v,held_error_mv\n0.1,0.5\n0.2\n")
    with pytest.raises(RunError, match="row 3 has 1 fields, 2 expected"):
        read_table(short, ["vin_v", "held_error_mv"])
    short.write_text("vin_v,held_error_mv\n0.1,nan\n")
    with pytest.raises(RunError, match="row 2: held_error_mv is nan"):
        read_table(short, ["vin_v", "held_error_mv"])


def copy_runs(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(CASES / "datasheet_runs", runs)
    return runs


def test_stability_table_must_agree_with_the_printed_figures(tmp_path, capsys):
    # slow and fast swapped: the least fast margin is then 76 deg, not the printed 70
    runs = copy_runs(tmp_path)
    table = runs / "extracted" / "spec" / "stability" / "tt" / "stability.txt"
    lines = table.read_text().splitlines()
    swapped = [lines[0]] + [("0" if line[0] == "1" else "1") + line[1:] for line in lines[1:]]
    table.write_text("\n".join(swapped) + "\n")

    assert draw(tmp_path, "stability", runs=runs) == 1
    assert "pm_fast_deg printed 70, drawn from the run 76" in capsys.readouterr().err


def test_run_on_other_netlists_fails(tmp_path, capsys):
    runs = copy_runs(tmp_path)
    log = runs / "extracted.log"
    log.write_text(log.read_text().replace("leaf_hold;", "leaf_hold, leaf_amp;"))

    assert draw(tmp_path, "stability", runs=runs) == 1
    assert "the core ran as schematic, not extracted" in capsys.readouterr().err


def test_core_of_closing_line():
    assert core_of("Schematic of leaf_bias, leaf_hold") == "extracted"
    assert core_of("Schematic of leaf_bias, leaf_amp") == "schematic"
    with pytest.raises(RunError, match="not which blocks"):
        core_of("Extracted netlists")


def step_wave(kick, tau, sign=1):
    """Clock falling at 100, 300 and 500 ns and rising 100 ns later; a 2 V rising step at 290 ns
    and a 1 V one at 490 ns; the output settles to input + kick with time constant tau after each edge."""
    time = np.arange(0, 650e-9, 0.1e-9)
    clock = np.where((time % 200e-9) < 100e-9, 3.3, 0.0)
    generator = np.where(time < 290e-9, 0.65, np.where(time < 490e-9, 2.65, 3.65))
    node = generator.copy()
    for edge, level in ((100e-9, 0.65), (300e-9, 2.65), (500e-9, 3.65)):
        held = (time >= edge) & (time < edge + 105e-9)  # past the release, which is read between two points
        node[held] = level + sign * kick * (1 - np.exp(-(time[held] - edge) / tau))
    return time, clock, generator, node


@pytest.mark.parametrize("sign", [1, -1])
def test_trace_known_answer(sign):
    # 5 mV kick settling with tau = 20 ns: held 5 (1 - exp(-5)) mV at the release 100 ns after the
    # edge, and 40 ns after the edge 5 (exp(-5) - exp(-2)) = -0.643 mV from that held value
    found = trace(*step_wave(5e-3, 20e-9, sign), after=40e-9)

    assert (found.start, found.level) == (0.65, 2.65)  # the 2 V step, not the 1 V one
    assert found.held_mv == pytest.approx(sign * 5 * (1 - np.exp(-5)), abs=0.01)
    assert found.after_mv == pytest.approx(sign * 5 * (np.exp(-5) - np.exp(-2)), abs=0.01)
    assert found.time_ns[0] == pytest.approx(-15, abs=0.2)
    assert found.time_ns[-1] == pytest.approx(100, abs=0.2)


def test_trace_without_a_step_fails():
    time, clock, generator, node = step_wave(5e-3, 10e-9)
    with pytest.raises(WaveError, match="no rising step"):
        trace(time, clock, np.full_like(generator, 1.0), node, after=40e-9)
    with pytest.raises(WaveError, match="past the hold"):
        trace(time, clock, generator, node, after=120e-9)


def test_spectrum_known_answer():
    # 13 cycles in 128 samples at 10 MS/s, third harmonic 60 dB below
    count = 128
    edge = np.arange(count) * 100e-9
    phase = 2 * np.pi * 13 * np.arange(count) / count
    held = 1.65 + 1.4 * np.sin(phase) + 1.4e-3 * np.sin(3 * phase)
    frequency, dbc, sfdr = spectrum(Samples(edge, edge + 50e-9, held, held))

    assert frequency[12] == pytest.approx(13 / 128 * 10e6)
    assert dbc[12] == pytest.approx(0.0)
    assert dbc[38] == pytest.approx(-60.0, abs=0.01)
    assert sfdr == pytest.approx(60.0, abs=0.01)
    assert np.max(np.delete(dbc, [12, 38])) < -200
