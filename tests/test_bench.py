import math

import pytest

from sentad.measure import MeasureError

from sentad.spice import SpiceError
from sentad import bench, measure, sequence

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
    waves = {"gate": gate, "reference": reference, "replica": replica}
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


# gate probe in either view

HIERARCHICAL = """\
.subckt core_stage vmon q vr vb vbp clri byp pdi vdd vss ncc=24
xcc g vmon sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult={ncc} m={ncc}
xmn a g vss vss sky130_fd_pr__nfet_01v8 w=1 l=2
.ends
.subckt sentad_core vmon q0 q1 q2 q3 vr1 vr2 vr3 vr4 vb1 vb2 vb3 vb4 vbp clri byp pdi vdd vss
xs1 vmon q0 vr1 vb1 vbp clri byp pdi vdd vss core_stage ncc=24
+ ndiv=1
.ends
"""

FLAT = """\
.subckt sentad_core vmon q0 q1 q2 q3 vr1 vr2 vr3 vr4 vb1 vb2 vb3 vb4 vbp clri byp pdi vdd vss
X0 xs1_a xs1_g vss vss sky130_fd_pr__nfet_01v8 ad=0.29 as=0.29 pd=2.58 ps=2.58 w=1 l=2
X1 xs1_g vmon sky130_fd_pr__cap_mim_m3_1 l=3 w=3
.ends
"""


def netlist(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def test_gate_probe_in_the_schematic(tmp_path):
    assert bench.gate_probe(netlist(tmp_path, HIERARCHICAL)) == "xdut.xcore.xs1.g"


def test_gate_probe_in_the_flat_extracted_core(tmp_path):
    assert bench.gate_probe(netlist(tmp_path, FLAT)) == "xdut.xcore.xs1_g"
    assert bench.gate_probe(netlist(tmp_path, FLAT.upper().replace("SENTAD_CORE", "sentad_core"))) == "xdut.xcore.xs1_g"


@pytest.mark.parametrize("text, reason", [
    (HIERARCHICAL.replace("xmn a g", "xmn a gate").replace("xcc g", "xcc gate"), "neither"),
    (FLAT.replace("xs1_g", "xs1_gate"), "neither"),
    (HIERARCHICAL.replace("sentad_core", "sentad_top"), "no sentad_core"),
    (HIERARCHICAL.replace("xs1 vmon", "xs1 xs1_g"), "both"),
    ("", "no sentad_core"),
])
def test_gate_probe_fails_without_exactly_one_form(tmp_path, text, reason):
    with pytest.raises(bench.SetupError, match=reason):
        bench.gate_probe(netlist(tmp_path, text))


def test_gate_probe_needs_the_netlist(tmp_path):
    with pytest.raises(bench.SetupError, match="cannot read"):
        bench.gate_probe(tmp_path / "absent.spice")


# trial plumbing, on a stand-in for the ngspice session

class RecordingSession:
    """high nodes rise at the excursion; early nodes are high from the start, for as many runs as listed."""

    def __init__(self, high=(), moving=(), early=(), failing=0, levels=None):
        self.commands, self.high, self.times = [], set(high), [index * NS for index in range(500)]
        self.moving, self.early, self.failing = list(moving), list(early), failing
        self.levels = dict(levels or {})

    def load(self, path):
        self.deck = path.read_text()
        self.loads = getattr(self, "loads", 0) + 1

    def command(self, text):
        self.commands.append(text)

    def transient(self, step, stop, saved, largest=None):
        self.saved = saved
        if self.failing and self.commands and self.commands[-1].startswith("option gminsteps=20"):
            self.failing -= 1
            raise SpiceError("ngspice failed on 'tran': source stepping failed")

    def vector(self, name):
        if name == "time":
            return self.times
        if name in self.moving:
            self.moving.remove(name)
            return [0.57] + [1.8] * (len(self.times) - 1)
        if name in self.early:
            self.early.remove(name)
            return [1.8] * len(self.times)
        if name in self.levels:
            return [self.levels[name]] * len(self.times)
        return [1.8 if name in self.high and time >= bench.T_PULSE else 0.0 for time in self.times]


def trials_on(tmp_path, session):
    setup = bench.Setup.from_environment(environment(tmp_path))
    setup.netlist.write_text(HIERARCHICAL)
    return bench.Trials(session, setup)


def test_trial_loads_codes_and_reads_bits(tmp_path):
    session = RecordingSession(high=["v(q0)", "v(q1)"])
    trials = trials_on(tmp_path, session)
    assert trials.pulse(0.3, [5, 8, 8, 8]) == (1, 1, 0, 0)
    alters = [command for command in session.commands if "xtrim1_" in command]
    assert alters == ["alter @v.xtrim1_0.vdrive[pwl] = [ 0 1.62 1 1.62 ]", "alter @v.xtrim1_1.vdrive[pwl] = [ 0 0 1 0 ]",
                      "alter @v.xtrim1_2.vdrive[pwl] = [ 0 1.62 1 1.62 ]", "alter @v.xtrim1_3.vdrive[pwl] = [ 0 0 1 0 ]"]
    assert all(f"v(xdut.xcore.xs{stage}.g)" in session.saved and f"v(xdut.vr{stage})" in session.saved for stage in range(1, 5))


def test_a_stage_set_with_its_gate_below_vr_runs_the_trial_again_with_default_tolerances(tmp_path):
    session = RecordingSession(high=["v(q3)", "v(xdut.xcore.xs4.g)"], levels={"v(xdut.vr4)": 1.9})
    trials = trials_on(tmp_path, session)
    assert trials.pulse(0.5, [8] * 4) == (0, 0, 0, 1)
    assert "option " + bench.TIMER_OPTIONS[0] in session.commands
    assert trials.count == 1 and trials.rechecked == 1


def test_a_stage_set_with_its_gate_above_vr_stands(tmp_path):
    session = RecordingSession(high=["v(q3)", "v(xdut.xcore.xs4.g)"], levels={"v(xdut.vr4)": 0.6})
    trials = trials_on(tmp_path, session)
    assert trials.pulse(0.5, [8] * 4) == (0, 0, 0, 1)
    assert not any(command.startswith("option") for command in session.commands)
    assert trials.rechecked == 0


@pytest.mark.parametrize("gates, wrong", [
    ((0.70, 0.60), [1]),
    ((0.60, 0.70), [0]),
])
def test_unfounded_sets_names_the_set_stage_whose_gate_stayed_below_its_replica(gates, wrong):
    times = [index * NS for index in range(300)]
    replicas = [[0.65] * len(times)] * 2
    waves = [[peak if time >= bench.T_PULSE else 0.5 for time in times] for peak in gates]
    assert bench.unfounded_sets(times, (1, 1), waves, replicas, bench.T_PULSE, 280 * NS) == wrong
    # a stage that reads clear is never named
    assert bench.unfounded_sets(times, (0, 0), waves, replicas, bench.T_PULSE, 280 * NS) == []


def test_unfounded_sets_needs_a_gate_and_a_replica_for_every_bit():
    times = [index * NS for index in range(300)]
    with pytest.raises(MeasureError):
        bench.unfounded_sets(times, (1, 0), [[0.7] * 300], [[0.6] * 300] * 2, bench.T_PULSE, 280 * NS)
    with pytest.raises(MeasureError):
        bench.unfounded_sets(times, (1,), [[0.7] * 300], [[0.6] * 299], bench.T_PULSE, 280 * NS)


def test_timer_runs_go_back_to_the_default_options(tmp_path):
    session = RecordingSession()
    trials = trials_on(tmp_path, session)
    trials.pulse(0.3, [8] * 4)
    assert not any(command.startswith("option") for command in session.commands)
    trials.run([8] * 4, [(0.0, 1.62)], 400 * NS, [], ["gate"], timers=True)
    assert session.commands[-1] == "option " + bench.TIMER_OPTIONS[0]
    assert "v(xdut.xcore.xs1.g)" in session.saved
    trials.pulse(0.3, [8] * 4)
    assert session.commands[-1] == "option " + bench.TIMER_OPTIONS[1]


def test_an_operating_point_that_moves_runs_its_trial_again_with_the_retry_options(tmp_path):
    session = RecordingSession(high=["v(q3)"], moving=["v(ref_gate)"])
    trials = trials_on(tmp_path, session)
    assert trials.pulse(0.8, [8] * 4) == (0, 0, 0, 1)
    assert "v(xdut.xbias.vbn)" in session.saved and "v(ref_gate)" in session.saved
    (retry, restore), (patient, impatient) = ((f"option {set_}", f"option {undo}") for set_, undo in bench.RETRY_OPTIONS)
    assert session.commands[-2:] == [retry, restore]
    assert trials.count == 1 and trials.retries == 1 and len(trials.record) == 1

    # the retry is for that trial only
    trials.pulse(0.8, [8] * 4)
    assert session.commands.count(retry) == 1 and trials.count == 2

    # a retry that still moves goes on to the next options
    session.moving = ["v(xdut.vb2)", "v(xdut.vb2)"]
    trials.pulse(0.8, [8] * 4)
    assert session.commands[-4:] == [retry, restore, patient, impatient] and trials.retries == 3

    session.moving = ["v(xdut.vb2)"] * 3
    with pytest.raises(SpiceError, match="no solution: xdut.vb2 moved by 1230 mV in the first 10 ns, also with gminsteps=20 and itl1=3000"):
        trials.pulse(0.8, [8] * 4)
    assert session.commands.count(patient) == 2 and session.commands[-1] == impatient


def test_a_retry_that_ngspice_refuses_goes_on_to_the_next_options(tmp_path):
    session = RecordingSession(high=["v(q0)"], moving=["v(ref_gate)"], failing=1)
    trials = trials_on(tmp_path, session)
    assert trials.pulse(0.3, [8] * 4) == (1, 0, 0, 0)
    assert [command for command in session.commands if command.startswith("option")] == [
        f"option {options}" for pair in bench.RETRY_OPTIONS for options in pair]
    assert trials.retries == 2


def test_an_operating_point_that_holds_still_needs_no_retry(tmp_path):
    session = RecordingSession()
    trials = trials_on(tmp_path, session)
    trials.pulse(0.3, [8] * 4)
    trials.pulse(0.4, [8] * 4)
    assert not any("gminsteps" in command for command in session.commands)
    assert session.loads == 1 and trials.count == 2 and trials.retries == 0


def test_a_latch_set_before_the_excursion_runs_the_trial_again_with_default_tolerances(tmp_path):
    session = RecordingSession(high=["v(q0)"], early=["v(q2)"])
    trials = trials_on(tmp_path, session)
    assert trials.pulse(0.3, [8] * 4) == (1, 0, 0, 0)
    assert session.commands[-1] == "option " + bench.TIMER_OPTIONS[0]
    assert trials.count == 1 and trials.rechecked == 1
    # the next trial goes back to the faster options
    trials.pulse(0.3, [8] * 4)
    assert session.commands[-1] == "option " + bench.TIMER_OPTIONS[1]


def test_a_latch_set_before_the_excursion_with_default_tolerances_stands(tmp_path):
    session = RecordingSession(early=["v(q1)", "v(q1)"])
    trials = trials_on(tmp_path, session)
    assert trials.pulse(0.1, [8] * 4) == (0, 1, 0, 0)
    assert trials.count == 1 and trials.rechecked == 1


def test_a_trial_holds_its_sources_while_the_operating_point_is_checked(tmp_path):
    trials = trials_on(tmp_path, RecordingSession())
    with pytest.raises(bench.SetupError, match="first 10 ns"):
        trials.run([8] * 4, [(0.0, 1.62), (5 * NS, 1.7)], 400 * NS, [])
    with pytest.raises(bench.SetupError, match="first 10 ns"):
        trials.run([8] * 4, [(0.0, 1.62)], 400 * NS, [], clear=((0.0, 1), (2 * NS, 0)))


def test_trial_refuses_a_start_without_clear(tmp_path):
    trials = trials_on(tmp_path, RecordingSession())
    with pytest.raises(bench.SetupError, match="CLR asserted"):
        trials.run([8] * 4, [(0.0, 1.62)], 400 * NS, [], clear=((0.0, 0), (1e-6, 0)))


def test_search_deck_serves_only_a_corner_at_27_c_and_1v8(tmp_path):
    assert bench.at_search_conditions(bench.Setup.from_environment(
        environment(tmp_path, SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27", SIGNOFF_VMON="1.8")))
    assert not bench.at_search_conditions(bench.Setup.from_environment(environment(tmp_path)))
    assert not bench.at_search_conditions(bench.Setup.from_environment(
        environment(tmp_path, SIGNOFF_VDD="1.8", SIGNOFF_TEMP="85", SIGNOFF_VMON="1.8")))



class SequenceSession(RecordingSession):
    """Q reads the expected code at every read of the function sequence; RDY follows a given list of levels."""

    def __init__(self, ready):
        super().__init__()
        timeline = sequence.build()
        self.times = sorted({0.0, *(time for time, _ in timeline.reads), *(time for time, _ in timeline.ready)})
        self.codes = dict(timeline.reads)
        self.ready = dict(zip((time for time, _ in timeline.ready), ready))

    def vector(self, name):
        if name == "time":
            return self.times
        if name == "v(rdy)":
            return [1.8 * self.ready.get(time, 0) for time in self.times]
        if name.startswith("v(q") and name[3:-1].isdigit():
            bit = int(name[3:-1])
            return [1.8 * int(self.codes[time][3 - bit]) if time in self.codes else 0.0 for time in self.times]
        return super().vector(name)


def test_function_errors_count_rdy_levels_beside_codes(tmp_path):
    timeline = sequence.build()
    right = [level for _, level in timeline.ready]
    trials = trials_on(tmp_path, SequenceSession(right))
    assert bench.function_errors(trials, [8] * 4) == 0
    assert "v(rdy)" in trials.session.saved

    # RDY high at the first read inside CLR and low at the last code read
    wrong = list(right)
    wrong[0], wrong[-1] = 1, 0
    trials = trials_on(tmp_path, SequenceSession(wrong))
    assert bench.function_errors(trials, [8] * 4) == 2
