import pytest

from leaf.spec_table import TableError, margin, model_table, read_table, table, worst_corner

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


# THE WORST CORNER OF A ROW, from a table that table() wrote

def written_table(tmp_path, lines):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value\n" + "\n".join(lines) + "\n")
    path = tmp_path / "rows.rst"
    path.write_text(table(CASES / "limits.toml", values, tmp_path / "no_pending"))
    return path


@pytest.mark.parametrize("low, high", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_worst_corner_is_the_least_margin_in_either_order(tmp_path, low, high):
    # gain has a min, so its lowest figure is the worst; error has a max, so its highest is
    lines = [f"gain,{low},49.0", f"gain,{high},55.5", "gain,ff_cold,51.0",
             f"error,{low},0.4", f"error,{high},1.2", "offset,tt,-9", "offset,tt,12.5"]
    path = written_table(tmp_path, lines)
    assert worst_corner(path, CASES / "limits.toml", "gain") == low
    assert worst_corner(path, CASES / "limits.toml", "error") == high
    assert read_table(path)["gain"] == {low: "49", high: "55.5", "ff_cold": "51"}


def test_worst_corner_refuses_a_garbled_or_missing_table_or_row(tmp_path):
    path = written_table(tmp_path, ["gain,tt,55.5", "offset,tt,-9", "offset,tt,12.5"])
    with pytest.raises(TableError, match="not a number"):
        worst_corner(path, CASES / "limits.toml", "offset")
    with pytest.raises(TableError, match="no figure of row error"):
        worst_corner(path, CASES / "limits.toml", "error")
    with pytest.raises(TableError, match="no row sfdr"):
        worst_corner(path, CASES / "limits.toml", "sfdr")
    with pytest.raises(TableError, match="cannot read"):
        worst_corner(tmp_path / "absent.rst", CASES / "limits.toml", "gain")
    text = path.read_text()
    garbled = tmp_path / "garbled.rst"
    garbled.write_text(text.replace("     - 55.5\n", "", 1))
    with pytest.raises(TableError, match="cells"):
        worst_corner(garbled, CASES / "limits.toml", "gain")
    garbled.write_text(text.replace("   * - Row", "   * - Name", 1))
    with pytest.raises(TableError, match="header"):
        worst_corner(garbled, CASES / "limits.toml", "gain")
    garbled.write_text(text.replace("     - 55.5\n", "     - 5x5\n", 1))
    with pytest.raises(TableError, match="not a number"):
        worst_corner(garbled, CASES / "limits.toml", "gain")
