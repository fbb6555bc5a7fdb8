import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sentad import bench, measure

RAMP = (1.62, 1.98, 1000e-9)
STEP = 0.1
# code 15 lifts a threshold by 1.5 to 1.7 times over the corners; 4 steps over +-25% of 1.6 times the
# code 8 threshold resolve 3.1%, and one extension reaches 0.8 to 2.4 times it
REACH_LIFT = 1.6
REACH_BRACKET = (0.75, 1.25, 4, 1)


def run(setup, session, figure):
    search = bench.Trials(session, setup, search=True)
    codes = search.trim()
    bench.log(f"trimmed codes {codes}")

    searched = search.count
    corner = search if bench.at_search_conditions(setup) else bench.Trials(session, setup)
    begun = corner.count
    clear = (0,) * len(bench.TARGETS)
    step_changes, step_share, tau = 0, None, None
    for height in (STEP, -STEP):
        bits, share, decay = corner.step(codes, height)
        tau = decay if decay is not None else tau
        step_changes += measure.count_changed_bits(clear, bits)
        step_share = share if step_share is None else max(step_share, share)
        bench.log(f"{height:+.2f} V step: {measure.code_text(bits)}, gate share {share:.3f}")

    bits, ramp_share = corner.ramp(codes, *RAMP)
    bench.log(f"ramp {RAMP[0]} V to {RAMP[1]} V: {measure.code_text(bits)}, gate share {ramp_share:.3f}")

    # the untrimmed error is printed for each corner here, at the corner's own supply and temperature,
    # because this bench runs once a corner with no mismatch samples
    untrimmed = corner.thresholds([bench.MID_CODE] * len(bench.TARGETS), bench.UNTRIMMED)
    bench.log(f"thresholds at code {bench.MID_CODE} {', '.join(f'{value:.4f}' for value in untrimmed)} V")

    # Trim reach: code 15 lifts each threshold by a factor, so the lowest untrimmed error that it
    # corrects is the code 8 threshold over the code 15 one, less one. Each bisection is centred on
    # the code 8 threshold times REACH_LIFT.
    top = [corner.threshold(stage, [bench.CODES - 1] * len(bench.TARGETS), value * REACH_LIFT * REACH_BRACKET[0],
                            value * REACH_LIFT * REACH_BRACKET[1], *REACH_BRACKET[2:])[0] for stage, value in enumerate(untrimmed)]
    bench.log(f"thresholds at code {bench.CODES - 1} {', '.join(f'{value:.4f}' for value in top)} V")

    figure("ramp_changes", measure.count_changed_bits(clear, bits))
    figure("step_changes", step_changes)
    figure("ramp_share", ramp_share)
    figure("step_share", step_share)
    figure("tau_g_ns", tau / bench.NS)
    for stage, target in enumerate(bench.TARGETS):
        figure(f"thr{stage + 1}_untrimmed_err_pct", measure.error_pct(untrimmed[stage], target))
    for stage, value in enumerate(top):
        figure(f"thr{stage + 1}_reach_pct", measure.error_pct(untrimmed[stage], value))
    bench.log(f"{searched} trials in the search, {corner.count - begun} at the corner")


if __name__ == "__main__":
    sys.exit(bench.main(run))
