import math

import pytest

from sentad import bench, measure

NS = 1e-9


def environment(tmp_path, **changes):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    values = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path / "work"),
              "SIGNOFF_CORNER": "ss_cold", "SIGNOFF_VDD": "1.62", "SIGNOFF_TEMP": "-20", "SIGNOFF_VMON": "1.62"}
    values.update(changes)
    return {name: value for name, value in values.items() if value is not None}


def test_setup_from_signoff_environment(tmp_path):
    setup = bench.Setup.from_environment(environment(tmp_path))
    assert (setup.vdd, setup.temp, setup.vmon, setup.corner) == (1.62, -20.0, 1.62, "ss_cold")


def test_setup_names_what_is_missing(tmp_path):
    with pytest.raises(bench.SetupError, match="SIGNOFF_NETLIST"):
        bench.Setup.from_environment(environment(tmp_path, SIGNOFF_NETLIST=None))


def test_setup_refuses_a_garbled_supply(tmp_path):
    with pytest.raises(bench.SetupError, match="not a number"):
        bench.Setup.from_environment(environment(tmp_path, SIGNOFF_VDD="1.8V"))


def test_setup_refuses_a_missing_header_file(tmp_path):
    with pytest.raises(bench.SetupError, match="no file"):
        bench.Setup.from_environment(environment(tmp_path, SIGNOFF_HEADER=str(tmp_path / "absent.spice")))


def test_search_deck_runs_at_27_c_and_1v8_after_the_header(tmp_path):
    setup = bench.Setup.from_environment(environment(tmp_path))
    lines = bench.write_deck(setup, "search", "* body", search=True).read_text().splitlines()
    header = lines.index(f".include {setup.header}")
    assert lines.index(".temp 27") > header
    assert lines.index(".param vdd=1.8") > header
    assert lines.index(".param vmon=1.8") > header
    assert lines.index(f".include {setup.netlist}") > header
    assert "set num_threads=1" in lines


def test_corner_deck_keeps_the_header_conditions(tmp_path):
    setup = bench.Setup.from_environment(environment(tmp_path))
    text = bench.write_deck(setup, "corner", "* body").read_text()
    assert ".temp" not in text and ".param vdd" not in text


def test_gate_share_against_the_armed_shift():
    times = [index * NS for index in range(1000)]
    reference = [0.49] * len(times)
    replica = [0.64] * len(times)
    gate = [0.49 + (0.075 if 500 * NS <= time <= 600 * NS else 0.0) for time in times]
    waves = {bench.GATE: gate, bench.REFERENCE: reference, bench.REPLICA: replica}
    assert bench.gate_share(times, waves, 400 * NS, 900 * NS) == pytest.approx(0.5)
    assert bench.gate_share(times, waves, 700 * NS, 900 * NS) == pytest.approx(0.0)
    # a reference that sags with the gate leaves the share against its rest value
    for index, time in enumerate(times):
        if 500 * NS <= time <= 600 * NS:
            reference[index] = 0.45
    assert bench.gate_share(times, waves, 400 * NS, 900 * NS) == pytest.approx(0.5)
    replica[int(bench.T_PULSE / NS) - 2] = math.nan
    with pytest.raises(measure.MeasureError):
        bench.gate_share(times, waves, 400 * NS, 900 * NS)
