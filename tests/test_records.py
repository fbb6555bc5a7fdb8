import pytest

from sentad import bench, measure, records
from sentad.sequence import NS, READ

LOG = """\
+0.2000 V: 0001
transistor threshold 0.2156 V, bracket 0.2125 to 0.2188 V
stage 1 parameters: k0_1 0.8123, share_1 0.05812, tau_g_1 2.69e-07, n_sense 1.5
stage 2 parameters: k0_2 0.6031, share_2 0.1549, tau_g_2 2.25e-07
stage 3 parameters: k0_3 0.4069, share_3 0.1797, tau_g_3 2.4e-07
stage 4 parameters: k0_4 0.2673, share_4 0.1823, tau_g_4 2.65e-07
stage 1 parameters at 27 C and 1.8 V: k0_1 0.9, share_1 0.05, tau_g_1 3e-07, n_sense 1.5
model threshold 0.2174 V in 14 trials, 8 transistor trials
thr1_err_pct = 0.8
"""

HEADER = """\
* ss_cold
.include /somewhere/models.spice
.option seed=1
.temp -20
.param vdd=1.62
.param vmon=1.62
"""


def run_folder(tmp_path, log=LOG, header=HEADER):
    (tmp_path / "command.log").write_text(log)
    (tmp_path / "header.spice").write_text(header)
    return tmp_path


def test_parameters_and_conditions_of_a_model_run(tmp_path):
    corner = records.read_corner(run_folder(tmp_path))
    # the parameters measured at 27 C and 1.8 V are not the corner's
    assert corner.parameters["k0_1"] == 0.8123 and corner.parameters["tau_g_1"] == 2.69e-07
    assert corner.parameters["n_sense"] == 1.5
    assert [corner.parameters[f"k0_{stage}"] for stage in (2, 3, 4)] == [0.6031, 0.4069, 0.2673]
    assert len(corner.parameters) == 13
    assert (corner.name, corner.temp, corner.vdd, corner.vmon) == ("ss_cold", -20.0, 1.62, 1.62)


def test_later_header_lines_override_earlier_ones():
    # signoff's header comes first and a bench's own deck may set the search conditions after it
    title, temp, vdd, vmon = records.read_conditions((HEADER + ".temp 27\n.param vdd=1.8\n").splitlines())
    assert (temp, vdd, vmon) == (27.0, 1.8, 1.62)


@pytest.mark.parametrize("log, reason", [
    ("thr1_err_pct = 0.8\n", "no model parameters"),
    (LOG.replace("stage 3 parameters", "stage 3 parameters at 27 C and 1.8 V"), "no parameters of stage 3$"),
    ("stage 1 parameters: k0_1 0.8123\n", "no parameters of stage 2, 3, 4"),
    (LOG.replace("stage 4 parameters", "stage 2 parameters"), "stage 2 twice"),
    ("stage 1 parameters: k0_1 0.8123, share_1\n", "not a name and a number"),
    ("stage 1 parameters: k0_1 0.81x3\n", "not a number"),
    ("stage 1 parameters: k0_1 nan\n", "not a finite number"),
])
def test_garbled_parameters_fail(tmp_path, log, reason):
    with pytest.raises(records.RecordError, match=reason):
        records.read_corner(run_folder(tmp_path, log=log))


@pytest.mark.parametrize("header, reason", [
    (HEADER.replace(".temp -20\n", ""), "sets no temp"),
    (HEADER.replace("vmon=1.62", "vmon=low"), "not a number"),
])
def test_garbled_header_fails(tmp_path, header, reason):
    with pytest.raises(records.RecordError, match=reason):
        records.read_corner(run_folder(tmp_path, header=header))


def test_missing_run_fails(tmp_path):
    with pytest.raises(records.RecordError, match="cannot read .*command.log"):
        records.read_corner(tmp_path)


def test_pulse_width_counts_from_the_middle_of_each_edge():
    points = records.pulse(100 * NS, 0.3, 50 * NS)
    assert [moment / NS for moment, _ in points] == pytest.approx([100, 105, 150, 155])
    assert [level for _, level in points] == [0.0, 0.3, 0.3, 0.0]
    assert records.PULSE_WIDTH == pytest.approx(50 * NS)
    with pytest.raises(measure.MeasureError):
        records.pulse(0.0, 0.3, 4 * NS)


def test_missed_edges():
    times = [0.0, 1 * NS, 5 * NS, 5.05 * NS, 20 * NS]
    assert records.missed_edges(times, [1 * NS, 5 * NS, 20 * NS]) == 0
    assert records.missed_edges(times, [1 * NS, 6 * NS, 21 * NS]) == 2


def test_threshold_past_the_searched_range_is_written_as_text():
    # the model bracket reaches from 0.25 - 2 x 1.75 to 2 + 2 x 1.75 times the target
    assert records.threshold(lambda amplitude: amplitude >= 0.3137, 0.2) == pytest.approx(0.3137, abs=1e-4)
    assert records.threshold(lambda amplitude: False, 0.2) == "above 1.1000"
    assert records.threshold(lambda amplitude: True, 0.2) == "below -0.6500"


def test_failed_cells_are_listed():
    record = records.Record()

    def fails():
        raise measure.MeasureError("no fall through 0.9")

    assert record.cell("Q[0] at code 3", fails) == "failed"
    assert record.cell("Q[1] at code 3", lambda: 0.31234) == "0.3123"
    assert record.cell("Q[2] at code 3", lambda: "above 1.1000") == "above 1.1000"
    assert record.failures == ["Q[0] at code 3: no fall through 0.9"]


def test_record_names_the_model_its_conditions_and_failures(tmp_path):
    corner = records.read_corner(run_folder(tmp_path))
    record = records.Record()
    record.rows = [["0", "0.1200", "failed", "0.3300", "0.5000"]]
    record.failures = ["Q[1] at code 0: the model's latches read 0001 before the first pulse"]
    header = ["Code", *(f"Q[{stage}] (V)" for stage in range(len(bench.TARGETS)))]
    text = records.markdown("trim_curves", corner, header, record, 12.0)
    assert "Verilog-A model" in text and "-20 C" in text and "1.62 V" in text and "ss_cold run" in text
    assert "sentad/records.py" in text
    assert "Stage 1 takes k0 0.8123, share 0.05812, tau_g 2.69e-07." in text
    assert "Stage 4 takes k0 0.2673, share 0.1823, tau_g 2.65e-07." in text
    assert "Every stage takes n_sense 1.5." in text
    assert f"read {READ / NS:g} ns after the last pulse ({bench.LATE_READ / NS:g} ns after a negative one)" in text
    assert "default" not in text.split("Stage 1 takes")[0]
    assert "| 0 | 0.1200 | failed | 0.3300 | 0.5000 |" in text
    assert text.rstrip().endswith("- Q[1] at code 0: the model's latches read 0001 before the first pulse")


def test_record_without_a_compiled_model_fails_and_writes_nothing(tmp_path, capsys):
    (tmp_path / "run").mkdir()
    folder = run_folder(tmp_path / "run")
    output = tmp_path / "trim_curves_tt.md"
    status = records.main(["trim_curves", str(folder), str(output), "--osdi", str(tmp_path / "absent.osdi"),
                           "--work", str(tmp_path / "work")])
    assert status == 1 and "no compiled model" in capsys.readouterr().err
    assert not output.exists()
