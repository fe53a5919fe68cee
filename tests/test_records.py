"""Pieces of the long records' checks against transistor runs, on records with a known answer."""

import numpy as np
import pytest

from leaf.records import by_region, check_tone, conditions, model_corner, residual, rising, tone_of
from leaf.wave import WaveError

PERIOD = 100e-9


def tone(cycles, count=128, offset=1.65, amplitude=1.4, phase=0.0):
    edges = 55.5e-9 + np.arange(count) * PERIOD
    frequency = cycles / (count * PERIOD)
    return edges, offset + amplitude * np.sin(2 * np.pi * frequency * edges + phase), frequency


@pytest.mark.parametrize("cycles", [13, 63])
def test_tone_of_a_coherent_record(cycles):
    edges, inputs, frequency = tone(cycles)
    offset, amplitude, found, hertz = tone_of(edges, inputs)
    assert found == cycles
    assert hertz == pytest.approx(cycles / 128 * 10e6, rel=1e-9)
    assert offset == pytest.approx(1.65, abs=1e-9)
    assert amplitude == pytest.approx(1.4, rel=1e-9)


def test_tone_of_refuses_leaky_flat_short_or_uneven_records():
    edges, inputs, _ = tone(13)
    with pytest.raises(WaveError, match="not a coherent tone"):
        tone_of(edges, inputs + 1e-3 * np.sin(2 * np.pi * 0.3e6 * edges))  # a second tone
    with pytest.raises(WaveError, match="not a coherent tone"):
        tone_of(*tone(12.5)[:2])
    with pytest.raises(WaveError, match="does not move"):
        tone_of(edges, np.full(128, 1.65))
    with pytest.raises(WaveError, match="8 or more"):
        tone_of(edges[:4], inputs[:4])
    with pytest.raises(WaveError, match="8 or more"):
        tone_of(edges, np.where(np.arange(128) == 5, np.nan, inputs))
    uneven = edges.copy()
    uneven[7] += 2e-9
    with pytest.raises(WaveError, match="evenly spaced"):
        tone_of(uneven, inputs)


@pytest.mark.parametrize("cycles", [13, 63])
def test_rising_follows_the_slope_not_the_step_from_the_sample_before(cycles):
    edges, inputs, frequency = tone(cycles, phase=0.4)
    slope = np.cos(2 * np.pi * frequency * edges + 0.4)
    up = rising(edges, inputs, frequency)
    assert np.array_equal(up, slope > 0)
    assert np.any(up) and np.any(~up)


def test_residual_takes_out_gain_and_offset_only():
    inputs = np.linspace(0.2, 3.1, 50)
    bump = 1e-3 * np.where((inputs > 1.2) & (inputs < 1.8), 1.0, 0.0)
    bump -= np.mean(bump)
    held = 1.002 * inputs - 3e-3 + bump
    found = residual(inputs, held)
    line = np.polyfit(inputs, bump, 1)
    assert np.allclose(found, bump - np.polyval(line, inputs), atol=1e-12)
    assert np.allclose(residual(inputs, 0.99 * inputs + 0.5), 0.0, atol=1e-12)


def test_by_region_means_each_direction_apart():
    inputs = np.array([0.7, 0.8, 0.9, 1.0, 1.5, 1.6, 2.0])
    up = np.array([True, False, True, False, True, False, True])
    values = np.array([1.0, -2.0, 3.0, -4.0, 10.0, -20.0, 7.0])
    rows = by_region(inputs, up, values, regions=[(0.6, 1.2), (1.2, 1.8), (2.4, 3.0)])
    assert rows == [(0.6, 1.2, True, 2, 2.0), (0.6, 1.2, False, 2, -3.0),
                    (1.2, 1.8, True, 1, 10.0), (1.2, 1.8, False, 1, -20.0)]
    # a region's edge belongs to the region above it
    assert by_region(np.array([1.2]), np.array([True]), np.array([5.0]), regions=[(0.6, 1.2), (1.2, 1.8)]) == [
        (1.2, 1.8, True, 1, 5.0)]


HEADER = """* ss_hot
.lib /kit/cornerMOShv.lib mos_ss
.lib /kit/cornerCAP.lib cap_wcs
.option seed=1 method=gear
.temp 105
.param vdd=3.0
"""
RUN = """* run at ss, 3 V, 105 C, res wcs, cap wcs, hbt wcs
.lib /kit/cornerMOShv.lib mos_ss
.lib /kit/cornerCAP.lib cap_wcs
.temp 105
.param vdd=3.0
.param cycles=63.0
.include cells.spice
.param vdd=3.0
"""


def test_corner_of_a_model_run_and_its_conditions_against_a_deck(tmp_path):
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "run.sp").write_text(RUN)
    assert model_corner(tmp_path) == "ss_hot"
    assert conditions(tmp_path / "run.sp") == conditions(tmp_path / "header.spice")
    for other in (RUN.replace(".temp 105", ".temp 27"), RUN.replace("mos_ss", "mos_tt"),
                  RUN.replace("vdd=3.0", "vdd=3.3", 1)):
        (tmp_path / "run.sp").write_text(other)
        assert conditions(tmp_path / "run.sp") != conditions(tmp_path / "header.spice")


def test_garbled_or_missing_corners_fail(tmp_path):
    (tmp_path / "header.spice").write_text(".lib x\n* tt\n")
    with pytest.raises(WaveError, match="does not name the corner"):
        model_corner(tmp_path)
    (tmp_path / "header.spice").write_text("* tt ss_hot\n")
    with pytest.raises(WaveError, match="does not name the corner"):
        model_corner(tmp_path)
    (tmp_path / "header.spice").write_text("")
    with pytest.raises(WaveError, match="does not name the corner"):
        model_corner(tmp_path)
    (tmp_path / "run.sp").write_text(RUN.replace(".temp 105\n", ""))
    with pytest.raises(WaveError, match="no corner's"):
        conditions(tmp_path / "run.sp")
    with pytest.raises(WaveError, match="cannot read"):
        model_corner(tmp_path / "absent")
    with pytest.raises(WaveError, match="cannot read"):
        conditions(tmp_path / "absent.sp")


def test_check_refuses_a_model_run_of_another_corner_or_a_run_without_its_figure(tmp_path):
    run, model = tmp_path / "run", tmp_path / "model"
    run.mkdir()
    model.mkdir()
    (run / "run.sp").write_text(RUN.replace(".temp 105", ".temp 27"))
    (model / "header.spice").write_text(HEADER)
    with pytest.raises(WaveError, match="another corner"):
        check_tone(tmp_path / "check", model, "fast", run)
    (run / "run.sp").write_text(RUN)
    (run / "run.log").write_text("sfdr_db = garbled\n")
    with pytest.raises(WaveError, match="no 'name = number'"):
        check_tone(tmp_path / "check", model, "fast", run)
    (run / "run.log").write_text("thd_db = -60.0\n")
    with pytest.raises(WaveError, match="no sfdr_db"):
        check_tone(tmp_path / "check", model, "fast", run)
