import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sentad import bench, measure


def run(setup, session, figure):
    trials = bench.Trials(session, setup)
    values = trials.thresholds([bench.MID_CODE] * len(bench.TARGETS), bench.MID_CODE_BRACKET)
    for stage, value in enumerate(values):
        figure(f"thr{stage + 1}_v", value)
    for stage, (value, target) in enumerate(zip(values, bench.TARGETS)):
        figure(f"thr{stage + 1}_err_pct", measure.error_pct(value, target))
    bench.log(f"{trials.count} trials")


if __name__ == "__main__":
    sys.exit(bench.main(run))
