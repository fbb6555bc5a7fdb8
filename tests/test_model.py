import math

import pytest

from sentad import bench, measure, model
from sentad.sequence import FALL, NS, RISE, TOP

VDD = 1.8
THERMAL = model.thermal_voltage(27.0)
START = bench.T_PULSE
STOP = START + RISE + TOP + FALL + 150 * NS

# stage 1 as the synthetic circuit below draws it
CIRCUIT = {"k0": 0.85, "share": 0.07, "kf": 0.45, "rate": 0.55e6, "n_filter": 1.7, "tau": 240 * NS,
           "alpha": 9e6, "dv": 0.134, "clamp": 1.1, "switch": 0.55, "vr": 0.68}


def vmon_at(time, amplitude):
    if time < START:
        return 0.0
    if time < START + RISE:
        return amplitude * (time - START) / RISE
    if time < START + RISE + TOP:
        return amplitude
    if time < START + RISE + TOP + FALL:
        return amplitude * (1 - (time - START - RISE - TOP) / FALL)
    return 0.0


def synthetic(amplitude, circuit=CIRCUIT, step=0.05 * NS, every=10):
    """Waveforms of one pulse on the circuit that the model describes, by explicit integration."""
    nvt_filter = circuit["n_filter"] * THERMAL
    nvt_sense = model.SENSE_SLOPE * THERMAL
    mirror = circuit["k0"] * circuit["share"] / circuit["kf"]
    rest_gate = circuit["vr"] - circuit["dv"]
    f, gate, node, latched = 0.0, rest_gate, circuit["clamp"], False
    times, waves = [], {name: [] for name in ("vmon", "g", "f", "a", "b", "vr")}
    count = round(STOP / step)
    previous = 0.0
    for index in range(count + 1):
        time = index * step
        vmon = vmon_at(time, amplitude)
        if index % every == 0:
            times.append(time)
            for name, value in (("vmon", 1.8 + vmon), ("g", gate), ("f", 0.45 + f), ("a", node),
                                ("b", VDD if latched else 0.0), ("vr", circuit["vr"])):
                waves[name].append(value)
        change = vmon - previous
        previous = vmon
        diode = circuit["rate"] * (math.exp(f / nvt_filter) - 1.0)
        f += circuit["kf"] * change - diode * step
        gate += circuit["k0"] * change - mirror * diode * step - (gate - rest_gate) / circuit["tau"] * step
        if not latched:
            node += circuit["alpha"] * (1.0 - math.exp((gate - circuit["vr"]) / nvt_sense)) * step
            node = min(node, circuit["clamp"])
            latched = node < circuit["switch"]
        else:
            node = max(node - 1e8 * step, 0.0)
    return model.Record(amplitude, START, latched, times, waves)


@pytest.fixture(scope="module")
def records():
    return [synthetic(0.22), synthetic(0.26), synthetic(-0.15)]


# fits on a circuit with known values

def test_filter_fit_finds_coupling_rate_and_slope(records):
    found = model.fit_filter(records, THERMAL)
    assert found.kf == pytest.approx(CIRCUIT["kf"], rel=0.03)
    assert found.rate == pytest.approx(CIRCUIT["rate"], rel=0.05)
    assert found.nvt / THERMAL == pytest.approx(CIRCUIT["n_filter"], abs=0.1)
    assert found.rest == pytest.approx(0.45, abs=0.005)


def test_gate_fit_finds_coupling_share_and_tau(records):
    found = model.fit_gate(records, CIRCUIT["kf"], VDD)
    assert found.k0 == pytest.approx(CIRCUIT["k0"], rel=0.01)
    assert found.share == pytest.approx(CIRCUIT["share"], rel=0.15)
    assert found.tau == pytest.approx(CIRCUIT["tau"], rel=0.05)


def test_gate_fit_needs_a_negative_trial(records):
    with pytest.raises(measure.MeasureError, match="both polarities"):
        model.fit_gate([record for record in records if record.amplitude > 0], CIRCUIT["kf"], VDD)


def test_latch_fit_finds_keeper_rate_and_switching_level(records):
    found = model.fit_latch(records, VDD, model.SENSE_SLOPE * THERMAL)
    assert found.alpha == pytest.approx(CIRCUIT["alpha"], rel=0.05)
    assert found.clamp == pytest.approx(CIRCUIT["clamp"], abs=1e-6)
    assert found.switch == pytest.approx(CIRCUIT["switch"], abs=0.02)


def test_latch_switch_comes_from_the_lowest_set_trial_in_either_order():
    low, high = synthetic(0.26), synthetic(0.32)
    assert low.set and high.set
    forward = model.fit_latch([low, high], VDD, model.SENSE_SLOPE * THERMAL)
    backward = model.fit_latch([high, low], VDD, model.SENSE_SLOPE * THERMAL)
    expected = low.at("a", low.regenerates(VDD))
    assert forward.switch == backward.switch == pytest.approx(expected)


def test_latch_fit_refuses_a_node_that_never_leaves_the_clamp():
    quiet = synthetic(0.05)
    with pytest.raises(measure.MeasureError):
        model.fit_latch([quiet], VDD, model.SENSE_SLOPE * THERMAL, switch=CIRCUIT["switch"])


def test_stage_parameters_carry_the_measured_drop(records):
    found = model.stage_parameters(records, VDD, 27.0)
    assert found["dv_1"] == pytest.approx(CIRCUIT["dv"], abs=1e-6)
    assert found["ca_1"] == pytest.approx(found["ikeep_1"] / CIRCUIT["alpha"], rel=0.05)
    assert found["irep_1"] == found["ikeep_1"]


# later stages, each with values of its own
LATER = {
    2: (dict(CIRCUIT, k0=0.60, share=0.15, kf=0.63, rate=0.31e6, n_filter=1.65, tau=225 * NS, alpha=10.5e6, switch=0.58),
        (0.31, 0.36)),
    3: (dict(CIRCUIT, k0=0.41, share=0.18, kf=0.40, rate=0.36e6, n_filter=1.6, tau=260 * NS, alpha=11e6, switch=0.6,
             dv=0.14, vr=0.7, clamp=1.08), (0.49, 0.55)),
    4: (dict(CIRCUIT, k0=0.27, share=0.18, kf=0.41, rate=0.32e6, n_filter=1.55, tau=265 * NS, alpha=12e6, switch=0.62,
             dv=0.124, clamp=1.03), (0.66, 0.72)),
}


@pytest.mark.parametrize("stage", sorted(LATER))
def test_later_stages_are_fitted_under_their_own_names(stage):
    circuit, (below, above) = LATER[stage]
    trials = [synthetic(below, circuit), synthetic(above, circuit), synthetic(-0.15, circuit)]
    assert [trial.set for trial in trials] == [False, True, False]
    found = model.stage_parameters(trials, VDD, 27.0, stage)
    assert found[f"k0_{stage}"] == pytest.approx(circuit["k0"], rel=0.01)
    assert found[f"share_{stage}"] == pytest.approx(circuit["share"], rel=0.15)
    assert found[f"tau_g_{stage}"] == pytest.approx(circuit["tau"], rel=0.05)
    assert found[f"kf_{stage}"] == pytest.approx(circuit["kf"], rel=0.03)
    assert found[f"rate_{stage}"] == pytest.approx(circuit["rate"], rel=0.05)
    assert found[f"n_filter_{stage}"] == pytest.approx(circuit["n_filter"], abs=0.1)
    assert found[f"dv_{stage}"] == pytest.approx(circuit["dv"], abs=1e-6)
    assert found[f"ikeep_{stage}"] / found[f"ca_{stage}"] == pytest.approx(circuit["alpha"], rel=0.05)
    assert found[f"a_clamp_{stage}"] == pytest.approx(circuit["clamp"], abs=1e-6)
    assert found[f"a_switch_{stage}"] == pytest.approx(circuit["switch"], abs=0.03)
    # the shared parameters come from stage 1 alone
    assert all(name.endswith(f"_{stage}") for name in found)


def test_stage_1_also_gives_the_shared_parameters(records):
    found = model.stage_parameters(records, VDD, 27.0, 1)
    assert found["n_sense"] == model.SENSE_SLOPE and found["vr_rest"] == pytest.approx(CIRCUIT["vr"])
    assert {name for name in found if not name.endswith("_1")} == {"n_sense", "vr_rest"}


@pytest.mark.parametrize("stage", [0, 5])
def test_stage_parameters_refuse_a_stage_that_the_model_lacks(records, stage):
    with pytest.raises(measure.MeasureError, match=f"no stage {stage}"):
        model.stage_parameters(records, VDD, 27.0, stage)


# agreement with the transistors

def test_agreement_figures_by_stage():
    transistors = {1: 0.20, 2: 0.32, 3: 0.50, 4: 0.80}
    own = {1: 0.21, 2: 0.304, 3: 0.55, 4: 0.80}
    figures = model.agreement(own, transistors, 0.22, 0.25)
    assert list(figures) == ["thr1_err_pct", "thr2_err_pct", "thr3_err_pct", "thr4_err_pct", "thr1_25_err_pct"]
    assert figures["thr1_err_pct"] == pytest.approx(5.0)
    assert figures["thr2_err_pct"] == pytest.approx(-5.0)
    assert figures["thr3_err_pct"] == pytest.approx(10.0)
    assert figures["thr4_err_pct"] == pytest.approx(0.0)
    assert figures["thr1_25_err_pct"] == pytest.approx(-12.0)
    # the transistors are the reference, so swapping the two sides gives another figure
    swapped = model.agreement(transistors, own, 0.25, 0.22)
    assert swapped["thr3_err_pct"] == pytest.approx(-100 / 11)
    assert swapped["thr1_25_err_pct"] == pytest.approx(300 / 22)


@pytest.mark.parametrize("own, transistors, reason", [
    ({1: 0.2, 2: 0.3, 3: 0.5}, {1: 0.2, 2: 0.3, 3: 0.5, 4: 0.8}, "model thresholds are given for stages \\[1, 2, 3\\]"),
    ({1: 0.2, 2: 0.3, 3: 0.5, 4: 0.8}, {0: 0.2, 1: 0.3, 2: 0.5, 3: 0.8}, "transistor thresholds"),
    ({1: 0.2, 2: 0.3, 3: 0.5, 4: math.nan}, {1: 0.2, 2: 0.3, 3: 0.5, 4: 0.8}, "not a finite number"),
    ({1: 0.2, 2: 0.3, 3: 0.5, 4: 0.8}, {1: 0.2, 2: 0.3, 3: 0.0, 4: 0.8}, "target of zero"),
])
def test_agreement_refuses_missing_or_garbled_thresholds(own, transistors, reason):
    with pytest.raises(measure.MeasureError, match=reason):
        model.agreement(own, transistors, 0.22, 0.25)


def test_agreement_refuses_a_missing_short_pulse_threshold():
    values = {1: 0.2, 2: 0.3, 3: 0.5, 4: 0.8}
    with pytest.raises(measure.MeasureError, match="not a finite number"):
        model.agreement(values, values, None, 0.25)


# bad input

def test_record_refuses_a_missing_waveform():
    good = synthetic(0.22)
    waves = dict(good.waves)
    del waves["a"]
    with pytest.raises(measure.MeasureError, match="no waveform a"):
        model.Record(0.22, START, True, good.times, waves)


def test_record_refuses_a_value_that_is_not_a_number():
    good = synthetic(0.22)
    waves = {name: list(values) for name, values in good.waves.items()}
    waves["g"][5] = math.nan
    with pytest.raises(measure.MeasureError):
        model.Record(0.22, START, True, good.times, waves)


def test_record_refuses_a_run_that_stops_inside_the_pulse():
    good = synthetic(0.22)
    keep = sum(time < START + RISE + TOP for time in good.times)
    waves = {name: values[:keep] for name, values in good.waves.items()}
    with pytest.raises(measure.MeasureError, match="span"):
        model.Record(0.22, START, True, good.times[:keep], waves)


def test_filter_fit_needs_a_positive_trial():
    with pytest.raises(measure.MeasureError, match="positive"):
        model.fit_filter([synthetic(-0.15)], THERMAL)


# step marks

def test_marks_fit_in_one_alter_command():
    points = sorted({0.0, *model.marks(START), 1.0})
    command = "alter @vstep[pwl] = [ " + " ".join(f"{time:.9g} {0.0:.9g}" for time in points) + " ]"
    assert len(command) < 1000


def test_marks_must_each_have_a_time_point():
    marks = model.marks(START)
    model.check_marks(sorted([0.0, *marks, STOP]), marks)
    with pytest.raises(model.ModelError, match="did not reach"):
        model.check_marks([0.0, *marks[:-3], STOP], marks)


# probes

def test_stage_nodes_in_the_flat_core(tmp_path):
    netlist = tmp_path / "flat.spice"
    netlist.write_text(".subckt sentad_core vmon q0 vr1 vb1 vss\n"
                       "x1 xs1_g vmon c\nx2 xs1_a xs1_g vss vss n\nx3 xs1_b xs1_a vss vss n\nx4 xs1_f xs1_f vss vss n\n.ends\n")
    nodes = model.stage_nodes(netlist)
    assert nodes["g"] == "xdut.xcore.xs1_g" and nodes["a"] == "xdut.xcore.xs1_a"
    assert nodes["vr"] == "xdut.vr1"


FLAT = (".subckt sentad_core vmon q0 vr1 vb1 vss\n"
        "x1 xs1_g vmon c\nx2 xs1_a xs1_g vss vss n\nx3 xs1_b xs1_a vss vss n\nx4 xs1_f xs1_f vss vss n\n"
        "x5 xs3_g vmon c\nx6 xs3_a xs3_g vss vss n\nx7 xs3_b xs3_a vss vss n\nx8 xs3_f xs3_f vss vss n\n.ends\n")

HIERARCHICAL = (".subckt core_stage vmon q vr vb vss\nxcc g vmon c\nxmn a g vss vss n\n.ends\n"
                ".subckt sentad_core vmon q0 q1 q2 q3 vr1 vr2 vr3 vr4 vss\n"
                + "".join(f"xs{stage} vmon q{stage - 1} vr{stage} vss core_stage\n" for stage in range(1, 5)) + ".ends\n")


def test_stage_nodes_of_a_later_stage_in_either_view(tmp_path):
    flat, hierarchical = tmp_path / "flat.spice", tmp_path / "schematic.spice"
    flat.write_text(FLAT)
    hierarchical.write_text(HIERARCHICAL)
    nodes = model.stage_nodes(flat, 3)
    assert nodes == {"g": "xdut.xcore.xs3_g", "f": "xdut.xcore.xs3_f", "a": "xdut.xcore.xs3_a", "b": "xdut.xcore.xs3_b",
                     "vmon": "vmon", "vr": "xdut.vr3"}
    nodes = model.stage_nodes(hierarchical, 4)
    assert nodes["g"] == "xdut.xcore.xs4.g" and nodes["b"] == "xdut.xcore.xs4.b" and nodes["vr"] == "xdut.vr4"


def test_stage_nodes_refuse_a_stage_that_the_flat_core_lacks(tmp_path):
    netlist = tmp_path / "flat.spice"
    netlist.write_text(FLAT)
    with pytest.raises(bench.SetupError, match="xs2_g"):
        model.stage_nodes(netlist, 2)
    with pytest.raises(bench.SetupError, match="no stage 5"):
        model.stage_nodes(netlist, 5)


def test_stage_nodes_refuse_a_flat_core_without_the_latch_node(tmp_path):
    netlist = tmp_path / "flat.spice"
    netlist.write_text(".subckt sentad_core vmon q0 vr1 vb1 vss\nx1 xs1_g vmon c\nx4 xs1_f xs1_f vss vss n\n.ends\n")
    with pytest.raises(bench.SetupError, match="xs1_a"):
        model.stage_nodes(netlist)


# the model deck

def test_model_deck_names_every_pin_in_order():
    deck = model.model_deck({"k0_1": 0.8, "dv_1": 0.12}, 1.62, 1.62, -20)
    instance = next(line for line in deck.splitlines() if line.startswith("nmodel "))
    words = instance.split()
    assert len(words) == 2 + 27
    assert words[1:5] == ["vmon", "ibias", "pd", "clr"] and words[-3:] == ["vdd", "vss", "sentad_va"]
    assert "k0_1=0.8" in deck and "dv_1=0.12" in deck and ".temp -20" in deck


# the compiled model in ngspice

@pytest.fixture(scope="module")
def session(tmp_path_factory):
    from sentad.spice import Session

    folder = tmp_path_factory.mktemp("model")
    running = Session(open(folder / "ngspice.log", "w"))
    running.start(["set num_threads=1"])
    return running, folder


def trials(session, parameters=None, vdd=1.8, temp=27.0):
    running, folder = session
    return model.ModelTrials(running, folder, parameters or {}, vdd, vdd, temp)


def test_missing_compiled_model_is_an_error(session, tmp_path):
    running, folder = session
    with pytest.raises(model.ModelError, match="no compiled model"):
        model.ModelTrials(running, folder, {}, 1.8, 1.8, 27.0, osdi=tmp_path / "absent.osdi")


def test_threshold_follows_the_coupling(session):
    plain = {"share_1": 0.0}
    full = trials(session, {**plain, "k0_1": 0.8}).threshold(0, [8] * 4, 0.2)
    half = trials(session, {**plain, "k0_1": 0.4}).threshold(0, [8] * 4, 0.4)
    assert half / full == pytest.approx(2.0, rel=0.005)


def test_threshold_follows_the_trim_law(session):
    pulses = trials(session)
    found = {code: pulses.threshold(0, [code, 8, 8, 8], 0.2) for code in (0, 8, 15)}
    assert found[0] < found[8] < found[15]
    for code in (0, 15):
        expected = (bench.TRIM_OFFSET + code) / (bench.TRIM_OFFSET + bench.MID_CODE)
        assert found[code] / found[8] == pytest.approx(expected, rel=0.1)


def test_shorter_pulse_needs_more_amplitude(session):
    pulses = trials(session)
    standard = pulses.threshold(0, [8] * 4, 0.2)
    short = pulses.threshold(0, [8] * 4, 0.2, width=25 * NS)
    assert pulses.threshold(0, [8] * 4, 0.2, width=bench.WIDTH) == standard
    # the latch needs about the same charge from the sense NMOS in half the time
    assert 1.01 < short / standard < 1.5
    with pytest.raises(bench.SetupError, match="no flat top"):
        pulses.pulse(0.3, [8] * 4, width=4 * NS)


def test_latch_parameters_act_on_their_own_stage(session):
    plain = trials(session)
    base = [plain.threshold(stage, [8] * 4, bench.TARGETS[stage]) for stage in range(4)]
    changed = trials(session, {"a_switch_2": 0.9, "n_filter_3": 3.0, "k0_4": 0.127})
    found = [changed.threshold(stage, [8] * 4, bench.TARGETS[stage]) for stage in range(4)]
    # the stages share only the time steps
    assert found[0] == pytest.approx(base[0], rel=0.002)
    # a switching level nearer the clamp needs less charge from the sense NMOS
    assert found[1] < 0.98 * base[1]
    assert found[2] != base[2]
    assert found[3] == pytest.approx(2 * base[3], rel=0.05)


def test_default_model_reads_the_thermometer_code(session):
    pulses = trials(session)
    for amplitude, expected in ((0.10, "0000"), (0.26, "0001"), (0.41, "0011"), (0.65, "0111"), (0.95, "1111"), (-0.5, "0000")):
        assert measure.code_text(pulses.pulse(amplitude, [8] * 4)) == expected


def test_ready_follows_clear_hold_and_wake(session):
    running, _ = session
    pulses = trials(session)
    pulses._set("vclr", ((0.0, 1.8), (100 * NS, 1.8), (101 * NS, 0.0)))
    pulses._set("vpd", ((0.0, 0.0), (1000 * NS, 0.0), (1001 * NS, 1.8), (2000 * NS, 1.8), (2001 * NS, 0.0)))
    pulses._set("vvmon", ((0.0, 1.8), (1.0, 1.8)))
    running.transient(bench.STEP, 3000 * NS, ["v(rdy)"], 5 * NS)
    times, ready = running.vector("time"), running.vector("v(rdy)")
    rises = [time for time, before, after in zip(times[1:], ready, ready[1:]) if before < 0.9 <= after]
    falls = measure.falling_edges(times, ready, 0.9)
    assert len(rises) == 2 and len(falls) == 1
    assert 100 * NS < rises[0] - 101 * NS < 125 * NS
    assert abs(falls[0] - 1000.5 * NS) < 10 * NS
    assert 450 * NS < rises[1] - 2001 * NS < 550 * NS
