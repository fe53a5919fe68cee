import pytest

from leaf.spec_table import TableError, margin, model_table, table

CASES = __import__("pathlib").Path(__file__).parent / "cases" / "spec_table"


def test_margin_is_inside_the_limit_on_either_side():
    assert margin({"name": "g", "min": 50}, 55.5) == pytest.approx(5.5)
    assert margin({"name": "g", "min": 50}, 49.0) == pytest.approx(-1.0)
    assert margin({"name": "e", "max": 1.4}, 0.4) == pytest.approx(1.0)
    assert margin({"name": "o", "min": -15, "max": 15}, -9.0) == pytest.approx(6.0)
    assert margin({"name": "o", "min": -15, "max": 15}, 12.5) == pytest.approx(2.5)


def test_table_gives_the_least_margin_of_each_row(tmp_path):
    text = table(CASES / "limits.toml", CASES / "values.csv", tmp_path / "no_pending")
    rows = text.split("   * - ")
    gain = next(row for row in rows if row.startswith("gain"))
    error = next(row for row in rows if row.startswith("error"))
    offset = next(row for row in rows if row.startswith("offset"))
    assert "- -1\n" in gain and "missed" in gain
    assert "- +0.4\n" in error and "met" in error
    assert "-9 to 12.5" in offset and "- +2.5\n" in offset


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(TableError, match="cannot read"):
        table(CASES / "limits.toml", tmp_path / "absent.csv", tmp_path / "no_pending")
    with pytest.raises(TableError, match="not a number"):
        table(CASES / "limits.toml", CASES / "garbled.csv", tmp_path / "no_pending")


def test_model_table_needs_every_corner_and_figure(tmp_path):
    with pytest.raises(TableError, match="cannot read"):
        model_table(tmp_path)
    for corner in ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "command.log").write_text("agree_mv = 0.05\n")
    with pytest.raises(TableError, match="no ugf_fast_mhz"):
        model_table(tmp_path)


def test_least_margin_in_either_order(tmp_path):
    for first, second in (("55.5", "49.0"), ("49.0", "55.5")):
        values = tmp_path / "values.csv"
        values.write_text(f"row,where,value\ngain,tt,{first}\ngain,ss_hot,{second}\n")
        text = table(CASES / "limits.toml", values, tmp_path / "no_pending")
        gain = next(row for row in text.split("   * - ") if row.startswith("gain"))
        assert "- -1\n" in gain
