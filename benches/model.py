import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sentad import bench, measure, model
from sentad.model import CODES, SHORT_BRACKET, SHORT_WIDTH, measure_stages, transistor_threshold
from sentad.sequence import NS

STAGES = range(1, len(bench.TARGETS) + 1)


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

    bench.log(f"{counted} transistor trials, {model_trials.count} model trials")
    figure("transistor_trials", counted)
    figure("model_trials", model_trials.count)


if __name__ == "__main__":
    sys.exit(bench.main(run))
