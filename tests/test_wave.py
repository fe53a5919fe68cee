import numpy as np
import pytest

from leaf.wave import WaveError, read_wave


def test_columns_by_either_name(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" TIME V(CLK) gen\n 0 3.3 1.0\n 1e-9 0.0 1.0\n 1e-9 0.0 1.1\n")

    wave = read_wave(path)

    assert wave.time == pytest.approx([0.0, 1e-9, 1e-9])
    assert wave.column("clk") == pytest.approx([3.3, 0.0, 0.0])
    assert wave.column("v(gen)") == pytest.approx([1.0, 1.0, 1.1])
    with pytest.raises(WaveError, match="no column v\\(vout\\)"):
        wave.column("v(vout)")


def test_header_without_rows_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(clk)\n")

    with pytest.raises(WaveError, match="0 data rows"):
        read_wave(path)
