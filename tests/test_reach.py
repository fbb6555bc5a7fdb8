import shutil
from pathlib import Path

import pytest

from sentad import reach

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def spec(tmp_path):
    shutil.copy(CASES / "reach_values.csv", tmp_path / "values.csv")
    folder = tmp_path / "rejection" / "ff_hot"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "reach_rejection.log", folder / "command.log")
    return tmp_path


def test_need_is_the_untrimmed_error_less_three_sigma(spec):
    rows = reach.table(reach.sigmas(spec / "values.csv"), reach.corner_figures(spec / "rejection" / "ff_hot" / "command.log"))
    stage, untrimmed, spread, need, found, margin = rows[1]
    assert (stage, untrimmed, spread, found) == (2, -7.8, pytest.approx(10.2), -37.0)
    assert need == pytest.approx(-38.4)
    assert margin == pytest.approx(-1.4)


def test_report_marks_each_stage_met_or_missed(spec):
    lines = reach.report(spec, "ff_hot")
    assert lines[2].endswith("met") and "missed" not in lines[2]
    assert lines[3].endswith("missed")
    assert "+5.1" in lines[4] and lines[4].endswith("met")


def test_missing_sigma_row_fails(spec):
    (spec / "values.csv").write_text("row,where,value,unit,netlist\nthr1_sigma,tt,0.06,,extracted\n")
    with pytest.raises(reach.ReachError, match="thr2_sigma"):
        reach.sigmas(spec / "values.csv")


def test_garbled_figure_fails(spec):
    log = spec / "rejection" / "ff_hot" / "command.log"
    log.write_text(log.read_text().replace("thr3_reach_pct = -40.0", "thr3_reach_pct = nan"))
    with pytest.raises(reach.ReachError, match="thr3_reach_pct"):
        reach.corner_figures(log)


def test_missing_log_fails_with_exit_status(spec, capsys):
    assert reach.main([str(spec), "--corner", "ss_cold"]) == 1
    assert "cannot read" in capsys.readouterr().err
