import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sentad import bench, measure
from sentad.bench import NS

SHORT = 25 * NS
STAGES = (0, 3)

# The width rows read a ratio against 10%, so each threshold is resolved to well under 1% of itself.
# The 50 ns threshold takes 6 steps over +-25% of its target (0.8% of the target), and one
# extension reaches +-75%. The 25 ns threshold starts from the 50 ns result and takes 5 steps over
# the next 20% (0.6%), with one extension for a ratio past 1.2.
STANDARD_BRACKET = (0.75, 1.25, 6, 1)
SHORT_BRACKET = (1.0, 1.2, 5, 1)


def run(setup, session, figure):
    trials = bench.Trials(session, setup)
    codes = [bench.MID_CODE] * len(bench.TARGETS)

    results = {}
    for stage in STAGES:
        def sets(width):
            return lambda amplitude: bool(trials.pulse(amplitude, codes, width)[stage])

        (standard, standard_final), (short, short_final) = measure.width_thresholds(
            sets(bench.WIDTH), sets(SHORT), bench.TARGETS[stage], STANDARD_BRACKET, SHORT_BRACKET)
        bench.log(f"stage {stage + 1}: 50 ns bracket {standard_final[0]:.4f} to {standard_final[1]:.4f} V, "
                  f"25 ns bracket {short_final[0]:.4f} to {short_final[1]:.4f} V, {trials.count} trials so far")
        results[stage] = standard, short

    for stage, (standard, short) in results.items():
        figure(f"thr{stage + 1}_50_v", standard)
        figure(f"thr{stage + 1}_25_v", short)
    for stage, (standard, short) in results.items():
        figure(f"width{stage + 1}_err_pct", measure.error_pct(short, standard))
    bench.log(f"{trials.count} trials")


if __name__ == "__main__":
    sys.exit(bench.main(run))
