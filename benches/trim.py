import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sentad import bench, measure


def run(setup, session, figure):
    search = bench.Trials(session, setup, search=True)
    codes = search.trim()
    for stage, code in enumerate(codes):
        figure(f"code{stage + 1}", code)

    corner = bench.Trials(session, setup, extra=bench.function_marker())
    trimmed = corner.thresholds(codes, bench.TRIMMED)
    for stage, target in enumerate(bench.TARGETS):
        figure(f"thr{stage + 1}_err_pct", measure.error_pct(trimmed[stage], target))
    bench.log(f"trimmed thresholds {', '.join(f'{value:.4f}' for value in trimmed)} V")

    figure("function_errors", bench.function_errors(corner, codes))
    bench.log(f"{search.count} trials in the search, {corner.count} at the corner with the function sequence")


if __name__ == "__main__":
    sys.exit(bench.main(run))
