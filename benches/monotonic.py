import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sentad import bench, measure

GRID = [round(0.05 * step, 2) for step in range(1, 21)]
NEGATIVE = (0.1, 0.3, 0.5)
LARGEST_NEGATIVE = 0.5


def run(setup, session, figure):
    search = bench.Trials(session, setup, search=True)
    codes = search.trim()
    ends = measure.count_end_codes(codes, bench.CODES)
    bench.log(f"trimmed codes {codes}, {ends} at code 0 or {bench.CODES - 1}")

    searched = search.count
    corner = search if bench.at_search_conditions(setup) else bench.Trials(session, setup)
    begun, first = corner.count, len(corner.record)
    transitions = corner.thresholds(codes, bench.TRIMMED)
    errors = [measure.error_pct(value, target) for value, target in zip(transitions, bench.TARGETS)]
    for amplitude in GRID:
        corner.pulse(amplitude, codes)
    trials = [(trial.amplitude, trial.bits) for trial in corner.record[first:]]
    bubbles, reversals = measure.count_bubbles(trials), measure.count_reversals(trials)
    bench.log(f"transitions {', '.join(f'{value:.4f}' for value in transitions)} V; {bubbles} bubbles, {reversals} reversals")
    for amplitude, bits in sorted(trials):
        bench.log(f"{amplitude:.4f} V: {measure.code_text(bits)}")

    changes = 0
    clear = (0,) * len(bench.TARGETS)
    for height in NEGATIVE:
        bits, share = corner.shifted(codes, -height)
        changes += bits != clear
        bench.log(f"-{height} V from 0000: {measure.code_text(bits)}, gate share {share:.3f}")
        if height == LARGEST_NEGATIVE:
            negative_share = share

    # the setting pulse sits midway between the second and third transitions, in ratio
    setting = (transitions[1] * transitions[2]) ** 0.5
    before, after = corner.after_pulse(codes, setting, -LARGEST_NEGATIVE)
    changes += after != before
    bench.log(f"{setting:.4f} V then -{LARGEST_NEGATIVE} V: {measure.code_text(before)} then {measure.code_text(after)}")
    if measure.code_text(before) != "0011":
        bench.log("the setting pulse did not give 0011")
        changes += 1

    figure("errors", bubbles + reversals)
    figure("negative_changes", changes)
    figure("first_set_v", transitions[0])
    figure("negative_share", negative_share)
    for stage, error in enumerate(errors):
        figure(f"thr{stage + 1}_err_pct", error)
    figure("worst_err_pct", measure.worst_error(errors))
    figure("end_codes", ends)
    bench.log(f"{searched} trials in the search, {corner.count - begun} at the corner")


if __name__ == "__main__":
    sys.exit(bench.main(run))
