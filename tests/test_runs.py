from pathlib import Path

import pytest

from leaf.runs import RunError, read_figures, read_sim_log

CASES = Path(__file__).parent / "cases"


def test_figures_from_run_and_post_logs(tmp_path):
    (tmp_path / "run.log").write_text(
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
        "ipd                 =  -4.253845e-10 from=  2.000000e-06 to=  2.200022e-06\n"
        "ugf = 1.5e7\n"
        "ugf = 9.0e6\n"
        "OSDI(debug) n.x1.nsg13_hv_nmos: PSP103VA: Vgs=3.05 has exceeded Vgs_max=3\n")
    (tmp_path / "post.log").write_text("sfdr_db = 67.78\n")

    figures = read_figures(tmp_path)

    assert figures == {"ipd": [-4.253845e-10], "ugf": [1.5e7, 9.0e6], "sfdr_db": [67.78]}


def test_run_folder_without_figures_fails(tmp_path):
    with pytest.raises(RunError, match="no run.log"):
        read_figures(tmp_path)
    (tmp_path / "run.log").write_text("Error: no such vector ipd\n")
    with pytest.raises(RunError, match="no 'name = number' line"):
        read_figures(tmp_path)


def test_sim_log_rows_and_failed_bench():
    log = read_sim_log(CASES / "sim_crossing.log")

    assert [(row.name, row.status) for row in log.rows] == [("held", "met"), ("pm_fast", "missed"),
                                                            ("ugf_spread", "met")]
    assert log.rows[1].text == "54.2 deg (at least 55) at ss_hot_bcs"
    failures = log.failures()
    assert len(failures) == 1 and failures[0].startswith("bias ss_hot_bcs: ngspice: ERROR")


def test_unfinished_sim_log_fails(tmp_path):
    path = tmp_path / "cut.log"
    path.write_text("\n".join((CASES / "sim_crossing.log").read_text().splitlines()[:3]) + "\n")
    with pytest.raises(RunError, match="did not finish"):
        read_sim_log(path)
    with pytest.raises(RunError, match="no such log"):
        read_sim_log(tmp_path / "missing.log")


def test_sim_log_names_its_netlists(tmp_path):
    assert read_sim_log(CASES / "sim_crossing.log").netlists == "Schematic of leaf_bias, leaf_amp"
    log = tmp_path / "extracted.log"
    log.write_text("stability tt: pm_fast_deg=60.2\nNot a sign-off. Extracted netlists; runs in x\n")
    assert read_sim_log(log).netlists == "Extracted netlists"
    log.write_text("stability tt: pm_fast_deg=60.2\nNot a sign-off. ; runs in x\n")
    with pytest.raises(RunError, match="does not say which netlists ran"):
        read_sim_log(log)
