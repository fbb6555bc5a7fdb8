import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sentad import bench, measure

RAMP = (1.62, 1.98, 1000e-9)
STEP = 0.1


def run(setup, session, figure):
    codes = bench.Trials(session, setup, search=True).trim()
    bench.log(f"trimmed codes {codes}")

    corner = bench.Trials(session, setup)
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

    figure("ramp_changes", measure.count_changed_bits(clear, bits))
    figure("step_changes", step_changes)
    figure("ramp_share", ramp_share)
    figure("step_share", step_share)
    figure("tau_g_ns", tau / bench.NS)


if __name__ == "__main__":
    sys.exit(bench.main(run))
