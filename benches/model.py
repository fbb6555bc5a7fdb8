import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sentad import bench, measure, model
from sentad.sequence import NS

CODES = [bench.MID_CODE] * len(bench.TARGETS)
STAGES = range(1, len(bench.TARGETS) + 1)

# Fit trials lie just below and above the bisected bracket, so that the latch node covers the
# overdrives that decide the threshold, and one negative trial, shared by every stage, lets the gate
# fit tell the filter share from tau_G.
BELOW, ABOVE = 0.96, 1.08
NEGATIVE = -0.75 * bench.TARGETS[0]

# The 25 ns threshold lies above the 50 ns one, so its bracket starts there: 3 steps over +25%
# resolve 3.1% of the 50 ns threshold, and one extension reaches from -25% to +50%.
SHORT_WIDTH = 25 * NS
SHORT_BRACKET = (1.0, 1.25, 3, 1)


def transistor_threshold(trials, stage, bracket, scale, width=bench.WIDTH, what="threshold"):
    """A stage's bisected threshold at code 8 and its final bracket; a threshold at an end of the searched range is an error."""
    low, high, steps, extensions = bracket
    value, (clear, setting) = trials.threshold(stage - 1, CODES, scale * low, scale * high, steps, extensions, width)
    reach = (scale * (low - extensions * (high - low)), scale * (high + extensions * (high - low)))
    if clear <= reach[0] or setting >= reach[1]:
        raise measure.MeasureError(f"the Q[{stage - 1}] {what} lies outside {reach[0]:.3f} to {reach[1]:.3f} V")
    bench.log(f"Q[{stage - 1}] transistor {what} {value:.4f} V, bracket {clear:.4f} to {setting:.4f} V")
    return value, (clear, setting)


def fit_trial(trials, amplitude, probes):
    """One 50 ns pulse with the inner nodes of the given stages probed; a model.Record for each stage."""
    read = bench.T_PULSE + bench.PULSE + bench.READ
    stop = read + 5 * NS
    marks = [mark for mark in model.marks(bench.T_PULSE) if mark <= stop]
    saved = [node for nodes in probes.values() for node in nodes.values()]
    (bits,), times, waves = trials.run(CODES, trials.excursion(amplitude), stop, [read], saved, marks=marks, armed=bench.ARMED)
    model.check_marks(times, marks)
    bench.log(f"fit trial at {amplitude:+.4f} V: {measure.code_text(bits)}")
    return {stage: model.Record(amplitude, bench.T_PULSE, bool(bits[stage - 1]), times,
                                {role: waves[node] for role, node in nodes.items()})
            for stage, nodes in probes.items()}


def measure_stages(trials, probes, vdd, temp, where=""):
    """The transistors' thresholds at code 8 of the probed stages, and the model parameters fitted on them."""
    found, records = {}, {stage: [] for stage in probes}
    for stage in probes:
        found[stage] = transistor_threshold(trials, stage, bench.MID_CODE_BRACKET, bench.TARGETS[stage - 1])
    for stage, (_, (clear, setting)) in found.items():
        for amplitude in (clear * BELOW, setting * ABOVE):
            records[stage].append(fit_trial(trials, amplitude, {stage: probes[stage]})[stage])
    for stage, record in fit_trial(trials, NEGATIVE, probes).items():
        records[stage].append(record)

    parameters = {}
    for stage in probes:
        fitted = model.stage_parameters(records[stage], vdd, temp, stage)
        bench.log(f"stage {stage} parameters{where}: " + ", ".join(f"{name} {value:.6g}" for name, value in fitted.items()))
        parameters.update(fitted)
    return {stage: value for stage, (value, _) in found.items()}, parameters


def run(setup, session, figure):
    probes = {stage: model.stage_nodes(setup.netlist, stage) for stage in STAGES}

    # every stage of the model against the transistors at the corner
    corner = bench.Trials(session, setup)
    transistors, parameters = measure_stages(corner, probes, setup.vdd, setup.temp)
    short, _ = transistor_threshold(corner, 1, SHORT_BRACKET, transistors[1], SHORT_WIDTH, "threshold at 25 ns")
    counted = corner.count

    model_trials = model.ModelTrials(session, setup.folder, parameters, setup.vdd, setup.vmon, setup.temp)
    own = {stage: model_trials.threshold(stage - 1, CODES, bench.TARGETS[stage - 1]) for stage in STAGES}
    own_short = model_trials.threshold(0, CODES, bench.TARGETS[0], width=SHORT_WIDTH)
    bench.log("model thresholds " + ", ".join(f"{own[stage]:.4f}" for stage in STAGES) + f" V, {own_short:.4f} V at 25 ns")

    for name, value in model.agreement(own, transistors, own_short, short).items():
        figure(name, value)
    figure("model_corner_thr1_err_pct", measure.error_pct(own[1], bench.TARGETS[0]))
    for stage in STAGES:
        figure(f"transistor_thr{stage}_v", transistors[stage])
        figure(f"model_thr{stage}_v", own[stage])
    figure("transistor_thr1_25_v", short)
    figure("model_thr1_25_v", own_short)
    figure("transistor_width1_ratio", short / transistors[1])
    figure("model_width1_ratio", own_short / own[1])
    for stage in STAGES:
        figure(f"k0_{stage}", parameters[f"k0_{stage}"])
        figure(f"share_{stage}", parameters[f"share_{stage}"])
        figure(f"tau_g_{stage}_ns", parameters[f"tau_g_{stage}"] / NS)
        figure(f"dv_{stage}_mv", parameters[f"dv_{stage}"] * 1e3)

    # The model's own threshold is held where trim is set, at 27 C and 1.8 V on the corner's process,
    # because the circuit's own untrimmed Q[0] threshold reaches +20% at ss_cold's supply and temperature.
    # Only stage 1 is measured there, and a corner that runs at those conditions already has it.
    where = f" at {bench.SEARCH_TEMP:g} C and {bench.SEARCH_VDD:g} V"
    if bench.at_search_conditions(setup):
        bench.log(f"the corner runs{where}, so its stage 1 serves for the model's own threshold")
        search_transistor, search_own = transistors[1], own[1]
    else:
        bench.log(where.strip() + " on the corner's process")
        search = bench.Trials(session, setup, search=True)
        found, search_parameters = measure_stages(search, {1: probes[1]}, bench.SEARCH_VDD, bench.SEARCH_TEMP, where)
        search_transistor = found[1]
        counted += search.count
        search_model = model.ModelTrials(session, setup.folder / "search", search_parameters, bench.SEARCH_VDD,
                                         bench.SEARCH_VDD, bench.SEARCH_TEMP)
        search_own = search_model.threshold(0, CODES, bench.TARGETS[0])
        model_trials.count += search_model.count
    figure("model_thr1_err_pct", measure.error_pct(search_own, bench.TARGETS[0]))
    figure("transistor_search_thr1_v", search_transistor)

    bench.log(f"{counted} transistor trials, {model_trials.count} model trials")
    figure("transistor_trials", counted)
    figure("model_trials", model_trials.count)


if __name__ == "__main__":
    sys.exit(bench.main(run))
