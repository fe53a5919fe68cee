import pytest

from leaf.mismatch import main, read_samples, spread
from leaf.runs import RunError


def test_spread_known_answer():
    found = spread({1: -3.74142, 2: -0.678115, 3: 3.55004})

    assert found.mean == pytest.approx(-0.289832, abs=1e-6)
    assert found.sigma == pytest.approx(3.661205, abs=1e-6)  # sample sigma, as signoff prints it
    assert (found.worst, found.worst_sample, found.count) == (-3.74142, 1, 3)


@pytest.mark.parametrize("values, sample", [({1: 3.9, 2: -3.0}, 1), ({1: -3.0, 2: 3.9}, 2),
                                            ({1: -3.9, 2: 3.0}, 1), ({1: 3.0, 2: -3.9}, 2)])
def test_worst_offset_either_order_and_sign(values, sample):
    assert spread(values).worst_sample == sample


@pytest.mark.parametrize("values, sample", [({1: 70.0, 2: 65.0}, 2), ({1: 65.0, 2: 70.0}, 1)])
def test_worst_sfdr_is_lowest(values, sample):
    assert spread(values, "lowest").worst_sample == sample


def test_too_few_or_bad_samples_fail():
    with pytest.raises(RunError, match="1 samples"):
        spread({1: 2.0})
    with pytest.raises(RunError, match="finite"):
        spread({1: 2.0, 2: float("nan")})


def sample_folder(base, number, run_log, post_log="sfdr_static_db = 70.0\n"):
    folder = base / "spec" / "offset" / f"tt_sample_{number}"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(run_log)
    (folder / "post.log").write_text(post_log)


def test_samples_read_and_checked(tmp_path):
    sample_folder(tmp_path, 1, "vos_max_mv = 2.0\nvos_min_mv = -1.0\n")
    sample_folder(tmp_path, 2, "vos_max_mv = 4.0\nvos_min_mv = -3.0\n", "sfdr_static_db = 66.0\n")

    samples = read_samples(tmp_path, 2)
    assert samples[2] == {"vos_max_mv": 4.0, "vos_min_mv": -3.0, "sfdr_static_db": 66.0}

    with pytest.raises(RunError, match="2 sample folders, 3 expected"):
        read_samples(tmp_path, 3)


def test_sample_without_a_figure_fails(tmp_path):
    sample_folder(tmp_path, 1, "vos_max_mv = 2.0\nvos_min_mv = -1.0\n")
    sample_folder(tmp_path, 2, "vos_max_mv = 4.0\n")
    with pytest.raises(RunError, match="0 values of vos_min_mv"):
        read_samples(tmp_path, 2)


def test_whole_record(tmp_path):
    sample_folder(tmp_path, 1, "vos_max_mv = 2.0\nvos_min_mv = -1.0\n")
    sample_folder(tmp_path, 2, "vos_max_mv = 4.0\nvos_min_mv = -3.0\n", "sfdr_static_db = 66.0\n")
    log = tmp_path / "sim.log"
    log.write_text(
        "offset tt mismatch: vos_max_mv=2..4(sigma 1.41), vos_min_mv=-3..-1(sigma 1.41), sfdr_static_db=66..70(sigma 2.8)\n"
        "row offset_high, met on the schematic: -1.2 mV (at least -15, at most 15) at tt, 3sigma of 2 samples\n"
        "row offset_low, met on the schematic: -8.2 mV (at least -15, at most 15) at tt, 3sigma of 2 samples\n"
        "row sfdr_mismatch, met on the schematic: 66 dB (at least 62) at tt sample 2\n"
        "Not a sign-off. Schematic of leaf_bias, leaf_amp; runs in x\n")
    output = tmp_path / "offset.rst"

    assert main(["--output", str(output), "--commit", "abc1234", "--run", "2", str(tmp_path), str(log)]) == 0
    text = output.read_text()
    assert "   * - vos_max_mv (mV)\n     - 2\n     - 3.000\n     - 1.414\n     - -1.243\n     - 7.243\n     - 4.000\n     - 2" in text
    assert "- 2 samples, sfdr_mismatch: met, 66 dB (at least 62) at tt sample 2" in text
    assert "made on commit abc1234" in text

    log.write_text(log.read_text().replace("row offset_low", "row other_row"))
    assert main(["--output", str(output), "--commit", "abc1234", "--run", "2", str(tmp_path), str(log)]) == 1
