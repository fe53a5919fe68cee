import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from leaf.noise import (GROUPS, OTHER, band, group_of, groups, integrate, ktc, main, quantisation, read_raw,
                        snr_db, split_devices, write_datasheet)
from leaf.runs import RunError

CASES = Path(__file__).parent / "cases" / "noise"
TOTAL = 274.7726e-6  # V rms of devices.raw's generators
POLE = 10e6


def test_white_and_flicker_integrals():
    frequency = np.logspace(3, 6, 61)
    white = integrate(frequency, np.full(61, 10e-9))[-1]
    assert white == pytest.approx(1e-16 * (1e6 - 1e3), rel=1e-9)

    flicker = integrate(frequency, np.sqrt(1e-12 / frequency))[-1]
    assert flicker == pytest.approx(1e-12 * math.log(1000), rel=1e-9)


def test_frequencies_must_rise():
    with pytest.raises(RunError, match="rising"):
        integrate([1e3, 1e3, 1e4], [1e-9, 1e-9, 1e-9])


def two_poles(total=TOTAL, start=1e3, stop=10e9, per_decade=20):
    """A density with two poles at POLE whose power from start to stop is total squared."""
    frequency = np.logspace(math.log10(start), math.log10(stop), round(per_decade * math.log10(stop / start)) + 1)

    def area(x):
        return x / (2 * (1 + x * x)) + math.atan(x) / 2

    plateau = total / math.sqrt(POLE * (area(stop / POLE) - area(start / POLE)))
    return frequency, plateau / (1 + (frequency / POLE) ** 2)


def test_band_of_two_poles():
    frequency, density = two_poles()
    found = band(frequency, density)

    assert found.total == pytest.approx(TOTAL, rel=1e-3)
    # the least density up to 10 MHz is at the pole, half the low-frequency value
    assert found.plateau == pytest.approx(density[0] / 2, rel=1e-3)
    # 40 dB below it where 1 + (f/POLE)^2 = 200, on the next point of the run at or above that
    assert 10 ** 8.15 <= found.fallen <= 10 ** 8.2
    assert found.below_fallen > 0.999
    assert found.first_decade == pytest.approx(9e3 / (POLE * math.pi / 4), rel=0.01)
    assert found.last_decade < 1e-6


def test_band_that_has_not_fallen_fails():
    frequency, density = two_poles(stop=60e6)
    with pytest.raises(RunError, match="not 40 dB below"):
        band(frequency, density)


def test_raw_read_in_order():
    entries = read_raw(CASES / "devices.raw")
    assert entries[1] == ("onoise_total", pytest.approx(TOTAL))
    assert entries[9] == ("onoise_total_n.xamp.xout.xrc1.nr1_body thermal noise", pytest.approx(100e-6))
    assert len(entries) == 14


def test_devices_sum_their_generators_not_their_own_totals():
    devices = split_devices(read_raw(CASES / "devices.raw"))

    assert devices.total == pytest.approx(TOTAL)
    # both generators called flicker count, and the device's own 900 uV does not
    assert devices.power["n.xamp.xin.xmn1.nsg13_hv_nmos"] == pytest.approx(200e-6 ** 2 + 20e-6 ** 2)
    assert devices.reported["n.xamp.xin.xmn1.nsg13_hv_nmos"] == pytest.approx(900e-6)
    assert sum(devices.power.values()) == pytest.approx(TOTAL ** 2, rel=1e-6)


@pytest.mark.parametrize("device, group", [
    ("n.xamp.xin.xmn1.nsg13_hv_nmos", "input pairs"),
    ("n.xamp.xin.xmp2.nsg13_hv_pmos", "input pairs"),
    ("n.xamp.xin.xmn4.nsg13_hv_nmos", "steering pairs"),
    ("n.xamp.xin.xr3.nr1", "REF divider and its switches"),
    ("n.xamp.xin.xmrt.nsg13_hv_pmos", "REF divider and its switches"),
    ("n.xamp.xin.xmp5.nsg13_hv_pmos", "tails and their diodes"),
    ("n.xamp.xout.xm5d.nsg13_hv_pmos", "folding sources and bottom mirror"),
    ("n.xamp.xout.xm12.nsg13_hv_nmos", "folding sources and bottom mirror"),
    ("n.xamp.xout.xm10.nsg13_hv_nmos", "cascodes and their gate diodes"),
    ("n.xamp.xout.xm27.nsg13_hv_nmos", "class-AB control and output pair"),
    ("n.xamp.xout.xmpo.nsg13_hv_pmos", "class-AB control and output pair"),
    ("n.xamp.xout.xrc2.nr1", "Miller resistors"),
    ("n.xamp.xout.xms5.nsg13_hv_pmos", "slow-range Miller switches"),
    ("n.xamp.xmi3.nsg13_hv_nmos", "power-down clamps and control inverters"),
    ("n.xbias.xmn7.nsg13_hv_nmos", "bias lines (leaf_bias)"),
    ("n.xrefo.nsg13_hv_pmos", "bench reference current"),
    ("n.xamp.xout.xm1.nsg13_hv_nmos", OTHER),
])
def test_groups_by_instance(device, group):
    assert group_of(device) == group


def test_every_group_has_a_pattern():
    assert len({name for name, _ in GROUPS}) == len(GROUPS)


def test_group_powers():
    found = groups(split_devices(read_raw(CASES / "devices.raw")))

    assert found["input pairs"][0] == pytest.approx(200e-6 ** 2 + 20e-6 ** 2 + 150e-6 ** 2)
    assert found["input pairs"][1] == ["xamp.xin.xmn1", "xamp.xin.xmp2"]
    assert found["Miller resistors"][0] == pytest.approx(100e-6 ** 2)
    assert found[OTHER] == (pytest.approx(10e-6 ** 2), ["xamp.xnew.xmq"])
    assert "steering pairs" not in found


def test_quantisation_and_snr():
    assert quantisation() == pytest.approx(3.3 / 1024 / math.sqrt(12))
    assert snr_db(quantisation()) == pytest.approx(6.02 * 10 + 1.76, abs=0.01)
    # noise equal to the quantisation noise costs 3 dB
    assert snr_db(quantisation(), quantisation()) == pytest.approx(snr_db(quantisation()) - 3.01, abs=0.01)
    assert ktc(27.0) == pytest.approx(52.5e-6, rel=0.01)


@pytest.mark.parametrize("name", ["devices_complex.raw", "missing.raw"])
def test_wrong_raw_fails(name):
    with pytest.raises(RunError):
        read_raw(CASES / name)


@pytest.mark.parametrize("old, new, message", [
    ("No. Variables: 14", "No. Variables: 15", "14 names and 14 values, 15 expected"),
    ("No. Points: 1", "No. Points: 141", "141 points"),
    ("\t1.500000000000000e-04\n", "\t1.5000000000e-0x\n", "is not a number"),
    ("\t1.500000000000000e-04\n", "\t-1.500000000000000e-04\n", "not a noise voltage"),
    ("\t1.500000000000000e-04\n", "\tnan\n", "not a noise voltage"),
    ("\t5\tv(onoise", "\t7\tv(onoise", "garbled variable"),
    ("Values:\n", "", "no Variables: or Values:"),
])
def test_garbled_raw_fails(tmp_path, old, new, message):
    text = (CASES / "devices.raw").read_text()
    assert old in text
    path = tmp_path / "devices.raw"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(RunError, match=message):
        read_raw(path)


def test_no_total_fails(tmp_path):
    entries = [entry for entry in read_raw(CASES / "devices.raw") if entry[0] != "onoise_total"]
    with pytest.raises(RunError, match="0 onoise_total"):
        split_devices(entries)


def noise_run(base, corner, total=TOTAL, printed=None):
    folder = base / "spec" / "noise" / corner
    folder.mkdir(parents=True)
    lines = []
    for speed in ("fast", "slow"):
        shutil.copy(CASES / "devices.raw", folder / f"devices_{speed}.raw")
        frequency, density = two_poles(total)
        rows = "\n".join(f"{f:.12e} {d:.12e}" for f, d in zip(frequency, density))
        (folder / f"spectrum_{speed}.txt").write_text(f"frequency onoise_spectrum\n{rows}\n")
        lines.append(f"noise_{speed}_uv = {printed or TOTAL * 1e6}")
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    return folder


def sim_log(base, corners, message=None):
    lines = [f"noise {corner}: {message or 'noise_fast_uv=274.77, noise_slow_uv=274.77'}" for corner in corners]
    lines.append("Not a sign-off. Schematic of leaf_bias, leaf_amp; runs in x")
    (base / "noise.log").write_text("\n".join(lines) + "\n")


def arguments(base, corners="tt,ss_hot"):
    return ["--folder", str(base), "--log", str(base / "noise.log"), "--corners", corners,
            "--commit", "abc1234", "--command", "make noise",
            "--output", str(base / "noise.rst"), "--datasheet-output", str(base / "datasheet_noise.rst")]


def test_record_written(tmp_path):
    noise_run(tmp_path, "tt")
    noise_run(tmp_path, "ss_hot")
    sim_log(tmp_path, ["tt", "ss_hot"])

    assert main(arguments(tmp_path)) == 0
    text = (tmp_path / "noise.rst").read_text()
    assert "generated by ``make noise``" in text
    assert "no periodic noise analysis" in text
    assert ".. list-table:: ss_hot, slow range: 274.8 uV rms" in text
    assert "   * - input pairs\n     - 250.8\n     - 83.3%\n     - 2" in text
    assert f"   * - {OTHER}\n     - 10.0\n     - 0.1%\n     - 1 (xamp.xnew.xmq)" in text
    assert "   * - sum of the groups\n     - 274.8\n     - 100.0%" in text
    assert "4 device totals over the runs differ" in " ".join(text.split())
    assert "   * - xamp.xin.xmn1\n     - input pairs\n     - 201.0\n     - 53.5%" in text
    datasheet = (tmp_path / "datasheet_noise.rst").read_text()
    assert "   * - tt\n     - fast\n     - 275 uV rms\n     - input pairs, 83% of the power" in datasheet


@pytest.mark.parametrize("first, second", [(3e-8, 1e-8), (1e-8, 3e-8)])
def test_datasheet_names_the_largest_group_in_either_order(first, second):
    class Result:
        total = math.sqrt(first + second)
        groups = {"input pairs": (first, ["a"]), "tails and their diodes": (second, ["b"])}

    text = write_datasheet({"tt": {"fast": Result()}}, {"tt": 27.0}, "abc1234")
    largest = "input pairs" if first > second else "tails and their diodes"
    assert f"     - {largest}, 75% of the power" in text


def test_groups_that_do_not_sum_to_the_total_fail(tmp_path):
    folder = noise_run(tmp_path, "tt", total=2 * TOTAL)
    text = (folder / "devices_fast.raw").read_text().replace("2.747726000000000e-04", "5.495452000000000e-04")
    (folder / "devices_fast.raw").write_text(text)
    (folder / "run.log").write_text(f"noise_fast_uv = {2 * TOTAL * 1e6}\nnoise_slow_uv = {2 * TOTAL * 1e6}\n")
    sim_log(tmp_path, ["tt"])

    assert main(arguments(tmp_path, "tt")) == 1
    assert not (tmp_path / "noise.rst").exists()


def test_spectrum_that_does_not_match_the_total_fails(tmp_path):
    folder = noise_run(tmp_path, "tt")
    frequency, density = two_poles(1.1 * TOTAL)
    rows = "\n".join(f"{f:.12e} {d:.12e}" for f, d in zip(frequency, density))
    (folder / "spectrum_slow.txt").write_text(f"frequency onoise_spectrum\n{rows}\n")
    sim_log(tmp_path, ["tt"])

    assert main(arguments(tmp_path, "tt")) == 1


def test_printed_total_that_differs_fails(tmp_path):
    noise_run(tmp_path, "tt", printed=300.0)
    sim_log(tmp_path, ["tt"])

    assert main(arguments(tmp_path, "tt")) == 1


def test_failed_bench_fails(tmp_path):
    noise_run(tmp_path, "tt")
    sim_log(tmp_path, ["tt"], message="ngspice: ERROR: fatal error in ngspice, exit(1)")

    assert main(arguments(tmp_path, "tt")) == 1


def test_garbled_spectrum_fails(tmp_path):
    folder = noise_run(tmp_path, "tt")
    text = (folder / "spectrum_fast.txt").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (folder / "spectrum_fast.txt").write_text("\n".join(text) + "\n")
    sim_log(tmp_path, ["tt"])

    assert main(arguments(tmp_path, "tt")) == 1
