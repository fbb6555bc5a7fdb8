from pathlib import Path

import pytest

from sentad import plots

VALUES = """\
row,where,value,unit,netlist
function_tt,tt,0.0,codes,schematic
code_monotonic,tt,0.0,codes,extracted
code_monotonic,ss_cold,0.0,codes,extracted
code_monotonic_mismatch,tt sample 1,0.0,codes,extracted
code_monotonic,tt sample 1,0.0,codes,extracted
thr1_trimmed,tt temp=85 vdd=1.62,1.5625,%,extracted
thr1_trimmed,tt temp=-20 vdd=1.62,4.6875,%,extracted
thr1_trimmed,ss_cold temp=-20 vdd=1.98,-7.8125,%,extracted
thr2_trimmed,tt temp=-20 vdd=1.62,7.8125,%,extracted
thr3_trimmed,tt temp=-20 vdd=1.62,-4.6875,%,extracted
thr4_trimmed,ff_hot temp=85 vdd=1.98,1.5625,%,extracted
thr1_sigma,"tt, sigma/mean of 30 samples",0.0723,,extracted
"""

LOG = """\
stage 1: code 7 from 8 at 0.2000 V clear, 4 at 0.2000 V set
transitions 0.1969, 0.3350, 0.4922, 0.7875 V; 0 bubbles, 0 reversals
0.0500 V: 0000
0.3400 V: 0011
0.2000 V: 0001
0.2000 V: 0001
1.0000 V: 1111
-0.1 V from 0000: 0000, gate share 0.140
0.4061 V then -0.5 V: 0011 then 0011
errors = 0
"""


def spec_folder(tmp_path, values=VALUES, logs=None):
    (tmp_path / "values.csv").write_text(values)
    for corner, text in (logs if logs is not None else {"tt": LOG, "ss_cold": LOG.replace("0.2000 V: 0001", "0.2000 V: 0000")}).items():
        (tmp_path / "monotonic" / corner).mkdir(parents=True)
        (tmp_path / "monotonic" / corner / "command.log").write_text(text)
    return tmp_path


# values.csv

def test_values_are_read_as_numbers(tmp_path):
    rows = plots.read_values(spec_folder(tmp_path) / "values.csv")
    assert len(rows) == 12
    assert rows[6] == {"row": "thr1_trimmed", "where": "tt temp=-20 vdd=1.62", "value": 4.6875, "unit": "%", "netlist": "extracted"}


@pytest.mark.parametrize("text, reason", [
    ("", "no column"),
    ("row,where,value,unit\nthr1_trimmed,tt,1.0,%\n", "no column netlist"),
    ("row,where,value,unit,netlist\n", "no values"),
    ("row,where,value,unit,netlist\nthr1_trimmed,tt temp=27 vdd=1.8,n/a,%,extracted\n", "not a number"),
    ("row,where,value,unit,netlist\nthr1_trimmed,tt temp=27 vdd=1.8,nan,%,extracted\n", "not a finite number"),
    ("row,where,value,unit,netlist\nthr1_trimmed,tt temp=27 vdd=1.8,1.0\n", "fields"),
])
def test_garbled_values_fail(tmp_path, text, reason):
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(plots.PlotError, match=reason):
        plots.read_values(tmp_path / "values.csv")


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="cannot read"):
        plots.read_values(tmp_path / "values.csv")


# trimmed errors against temperature

def test_trimmed_errors_by_stage_corner_and_supply(tmp_path):
    errors, netlists = plots.trimmed_errors(plots.read_values(spec_folder(tmp_path) / "values.csv"))
    # temperatures come out in order whatever their order in the file, and the sign is kept
    assert errors[(0, "tt", 1.62)] == [(-20.0, 4.6875), (85.0, 1.5625)]
    assert errors[(0, "ss_cold", 1.98)] == [(-20.0, -7.8125)]
    assert errors[(2, "tt", 1.62)] == [(-20.0, -4.6875)]
    assert errors[(3, "ff_hot", 1.98)] == [(85.0, 1.5625)]
    assert len(errors) == 5 and netlists == ["extracted"]


def test_trimmed_errors_need_every_stage(tmp_path):
    rows = plots.read_values(spec_folder(tmp_path, VALUES.replace("thr3_trimmed", "thr3_other")) / "values.csv")
    with pytest.raises(plots.PlotError, match="no thr3_trimmed"):
        plots.trimmed_errors(rows)


def test_trimmed_error_at_an_unreadable_point_fails(tmp_path):
    rows = plots.read_values(spec_folder(tmp_path, VALUES.replace("tt temp=85 vdd=1.62", "tt vdd=1.62")) / "values.csv")
    with pytest.raises(plots.PlotError, match="not at a corner, temperature and supply"):
        plots.trimmed_errors(rows)


# code against amplitude

def test_code_trials_are_read_and_sorted():
    trials = plots.code_trials(LOG.splitlines())
    assert trials == [(0.05, "0000"), (0.2, "0001"), (0.2, "0001"), (0.34, "0011"), (1.0, "1111")]


@pytest.mark.parametrize("line", ["0.0500 V: 00x0", "0.0500 V: 000", "0.0500 V: 0000 0001", "0.05.00 V: 0000"])
def test_garbled_code_line_fails(line):
    with pytest.raises(plots.PlotError, match="line 4"):
        plots.code_trials((LOG.splitlines()[:3] + [line]))


def test_log_without_codes_fails():
    with pytest.raises(plots.PlotError, match="logs no amplitude"):
        plots.code_trials(["errors = 0"])


def test_levels_and_bubbles():
    assert [plots.level(code) for code in ("0000", "0001", "0011", "0111", "1111")] == [0, 1, 2, 3, 4]
    assert plots.is_thermometer("0011") and plots.is_thermometer("0000")
    # Q[1] set over a clear Q[0], and Q[2] set over a clear Q[1]
    assert not plots.is_thermometer("0010") and not plots.is_thermometer("0101")


def test_monotonic_runs_at_each_corner(tmp_path):
    runs = plots.monotonic_runs(spec_folder(tmp_path), plots.read_values(tmp_path / "values.csv"))
    assert sorted(runs) == ["ss_cold", "tt"]
    assert runs["tt"][0][1] == (0.2, "0001") and runs["ss_cold"][0][1] == (0.2, "0000")
    assert runs["tt"][1] == "extracted"


def test_monotonic_run_without_its_log_fails(tmp_path):
    folder = spec_folder(tmp_path, logs={"tt": LOG})
    with pytest.raises(plots.PlotError, match="ss_cold.*command.log"):
        plots.monotonic_runs(folder, plots.read_values(folder / "values.csv"))


# trim curves from the model record

RECORD = """\
# Trim curves

Thresholds of the model at each trim code.

| Code | Q[0] (V) | Q[1] (V) | Q[2] (V) | Q[3] (V) |
|---|---|---|---|---|
| 0 | 0.1200 | 0.2000 | above 1.6000 | 0.5000 |
| 1 | 0.1300 | failed | 0.3300 | 0.5500 |

Note below the table.
"""


def test_trim_curves_from_the_record(tmp_path):
    path = tmp_path / "trim_curves.md"
    path.write_text(RECORD)
    curves = plots.trim_curves(path)
    assert curves[0] == [(0.0, 0.12), (1.0, 0.13)]
    assert curves[1] == [(0.0, 0.2)]
    assert curves[2] == [(1.0, 0.33)]
    assert curves[3] == [(0.0, 0.5), (1.0, 0.55)]


@pytest.mark.parametrize("old, new, reason", [
    ("| 1 | 0.1300", "| 1 | 0.13O0", "not a number"),
    ("| 1 | 0.1300", "| 1 |", "not a number"),
    ("| Code | Q[0] (V)", "| Code | Q[0] (mV)", "columns"),
    ("| 0.5500 |", "|", "cells"),
    ("| 0 | 0.1200", "0 | 0.1200", "breaks off at line 7"),
])
def test_garbled_trim_record_fails(tmp_path, old, new, reason):
    path = tmp_path / "trim_curves.md"
    path.write_text(RECORD.replace(old, new))
    with pytest.raises(plots.PlotError, match=reason):
        plots.trim_curves(path)


def test_trim_record_without_a_table_fails(tmp_path):
    path = tmp_path / "trim_curves.md"
    path.write_text("# Trim curves\n\nThe run failed.\n")
    with pytest.raises(plots.PlotError, match="no table"):
        plots.trim_curves(path)


# threshold against pulse width

CASES = Path(__file__).resolve().parent / "cases"
WIDTH_VALUES = """\
row,where,value,unit,netlist
width_thr1,tt,10.5189,%,schematic
width_thr4,tt,12.3155,%,schematic
width_thr1,ff_hot,4.2,%,schematic
"""


def width_folder(tmp_path, values=WIDTH_VALUES, log=None):
    (tmp_path / "values.csv").write_text(values)
    (tmp_path / "width" / "tt").mkdir(parents=True)
    text = (CASES / "plots_width_tt.log").read_text() if log is None else log
    (tmp_path / "width" / "tt" / "command.log").write_text(text)
    return tmp_path


def test_width_curves_from_the_record():
    curves = plots.width_curves(CASES / "plots_pulse_width_tt.md")
    assert curves[0] == [(10.0, 0.2709), (25.0, 0.231), (50.0, 0.2192), (200.0, 0.217)]
    # failed cells and thresholds past the searched range have no point
    assert [width for width, _ in curves[1]] == [10.0, 25.0, 200.0]
    assert [width for width, _ in curves[2]] == [25.0, 50.0, 200.0]


def test_width_record_needs_its_own_columns(tmp_path):
    path = tmp_path / "pulse_width.md"
    path.write_text((CASES / "plots_pulse_width_tt.md").read_text().replace("Width (ns)", "Code"))
    with pytest.raises(plots.PlotError, match="not Width \\(ns\\)"):
        plots.width_curves(path)
    with pytest.raises(plots.PlotError, match="not a number"):
        path.write_text((CASES / "plots_pulse_width_tt.md").read_text().replace("| 25 |", "| 25 ns |"))
        plots.width_curves(path)


def test_transistor_widths_from_the_width_run_at_tt(tmp_path):
    folder = width_folder(tmp_path)
    points, netlists = plots.transistor_widths(folder, plots.read_values(folder / "values.csv"))
    assert points == {0: [(25.0, 0.228809), (50.0, 0.207031)], 3: [(25.0, 0.796738), (50.0, 0.709375)]}
    assert netlists == ["schematic"]


def test_transistor_widths_need_a_width_row_at_tt(tmp_path):
    folder = width_folder(tmp_path, WIDTH_VALUES.replace("width_thr1,tt", "width_thr1,ss_cold").replace("width_thr4,tt", "other,tt"))
    with pytest.raises(plots.PlotError, match="no width_thr1 or width_thr4 row at tt"):
        plots.transistor_widths(folder, plots.read_values(folder / "values.csv"))


def test_transistor_widths_without_the_log_fail(tmp_path):
    folder = width_folder(tmp_path)
    (folder / "width" / "tt" / "command.log").unlink()
    with pytest.raises(plots.PlotError, match="cannot read .*width/tt/command.log"):
        plots.transistor_widths(folder, plots.read_values(folder / "values.csv"))


@pytest.mark.parametrize("old, new, reason", [
    ("thr4_25_v = 0.796738\n", "", "prints no thr4_25_v"),
    ("thr1_50_v = 0.207031", "thr1_50_v = 0.2O7031", "not a number"),
    ("thr1_25_v = 0.228809", "thr1_25_v = inf", "not a finite number"),
    ("22 trials", "thr1_25_v = 0.25", "prints thr1_25_v as 0.228809 and as 0.25"),
])
def test_garbled_width_log_fails(tmp_path, old, new, reason):
    text = (CASES / "plots_width_tt.log").read_text()
    assert old in text
    folder = width_folder(tmp_path, log=text.replace(old, new))
    with pytest.raises(plots.PlotError, match=reason):
        plots.transistor_widths(folder, plots.read_values(folder / "values.csv"))


def test_printed_figures_keep_repeats_of_one_value():
    assert plots.printed_figures(["a_v = 1.5", "note: 3 = 3", "a_v = 1.5", "b = -2e-3"]) == {"a_v": 1.5, "b": -0.002}


@pytest.mark.parametrize("arguments", [["width", "spec", "out.png"], ["trim", "record.md", "out.png", "--record", "r.md"]])
def test_width_plot_and_its_record_go_together(arguments, capsys):
    with pytest.raises(SystemExit) as stop:
        plots.main(arguments)
    assert stop.value.code == 2 and "--record" in capsys.readouterr().err
