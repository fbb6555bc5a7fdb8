import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sentad import bench, measure, model
from sentad.model import CODES, measure_stages


def run(setup, session, figure):
    """The model's own Q[0] threshold at code 8, with stage 1's parameters measured at 27 C and 1.8 V on the corner's process.

    It is held there, where trim is set, because the circuit's own untrimmed Q[0] threshold reaches +20% at
    ss_cold's supply and temperature. It is a bench of its own, so that the planted fault that moves it
    reruns this part alone.
    """
    probes = {1: model.stage_nodes(setup.netlist, 1)}
    search = bench.Trials(session, setup, search=True)
    where = f" at {bench.SEARCH_TEMP:g} C and {bench.SEARCH_VDD:g} V"
    found, parameters = measure_stages(search, probes, bench.SEARCH_VDD, bench.SEARCH_TEMP, where)
    own = model.ModelTrials(session, setup.folder / "search", parameters, bench.SEARCH_VDD, bench.SEARCH_VDD, bench.SEARCH_TEMP)
    threshold = own.threshold(0, CODES, bench.TARGETS[0])
    bench.log(f"model threshold {threshold:.4f} V{where}, {search.count} transistor trials, {own.count} model trials")
    figure("model_thr1_err_pct", measure.error_pct(threshold, bench.TARGETS[0]))
    figure("transistor_search_thr1_v", found[1])


if __name__ == "__main__":
    sys.exit(bench.main(run))
