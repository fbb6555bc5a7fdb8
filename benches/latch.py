import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sentad import bench, latch, measure, spice
from sentad.bench import NS

US = 1e-6
STAGES = (1, 2, 3, 4)
# shift current of code 8, (2 + 8) x 100 nA
SHIFT = 1e-6

# armed rest and the clamp sweep
BYPASS_OPEN = 100 * NS
CLEAR_END = 200 * NS
REST = 1 * US
# Node A is moved by taking the clamp's gate (pdi) below ground. The clamp, a source follower, then
# sets A wherever the feedback device takes only part of the keeper current, so the onset lies on a
# stable branch.
CLAMP_TIME = 2 * US
CLAMP_LOW = -1.2
CLAMP_STEP = 5 * NS
ONSET_SHARE = 0.01
SIGMAS = 3

# Gate ramp. Each VB is lifted by lowering its shift sink, given in shares of SHIFT. A DC sweep with
# CLR asserted, so that the latch cannot trip, shows where the sense current reaches START and NEAR of
# the keeper current. The slow ramp then starts at START and lifts the ratio by 1% in RAMP_PERCENT,
# one stage at a time, because a stage that trips kicks the shared vbp line and every keeper current
# by a few percent. The ramp is slow against the few microseconds in which a 1% excess current moves
# node A: at tt, halving its rate moved every stage's trip by at most 0.06% of the keeper current.
SINK_STEP = 0.005
START, NEAR = 0.9, 0.99
RAMP_PERCENT = 10 * US
RAMP_END = 1.1
RAMP_STEP = 200 * NS
OPTIONS = ".option noinit klu reltol=1e-4"

SAVED = ("sense", "keeper", "feedback")


def deck_body(stages):
    lines = ["xdut vmon q0 q1 q2 q3 vr1 vr2 vr3 vr4 vb1 vb2 vb3 vb4 vbp clri byp pdi vdd vss sentad_core",
             "vdd vdd 0 {vdd}", "vss vss 0 0", "vvmon vmon 0 {vmon}",
             "* keeper line at 50 nA a unit",
             "ibp vbp 0 200n",
             "xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4",
             "* shift current into each vr, and a sink out of each vb that the gate ramp lowers"]
    for stage in STAGES:
        lines += [f"isr{stage} vdd vr{stage} {SHIFT:g}", f"gsb{stage} vb{stage} 0 sink{stage} 0 {SHIFT:g}",
                  f"vsink{stage} sink{stage} 0 pwl(0 1 1 1)"]
    lines += ["* control lines", "vclr clri 0 pwl(0 {vdd} 1 {vdd})", "vbyp byp 0 pwl(0 {vdd} 1 {vdd})", "vpdi pdi 0 pwl(0 0 1 0)",
              *(f"cq{bit} q{bit} 0 50f" for bit in range(4))]
    for stage in stages:
        lines += [f".save v({node})" for node in stage.nodes.values()]
        lines += [f".save {finger.parameter('id')}" for role in SAVED for finger in stage.devices[role]]
    return lines


def write_deck(setup, stages):
    lines = ["sentad latch bench on the core alone", f".include {setup.header}", f".include {setup.netlist}",
             *deck_body(stages), OPTIONS, ".control", "set num_threads=1", ".endc", ".end"]
    setup.folder.mkdir(parents=True, exist_ok=True)
    path = setup.folder / "latch.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


class Bench:
    def __init__(self, session, setup, stages):
        self.session, self.setup, self.stages = session, setup, stages
        self.vdd = setup.vdd
        self.runs = 0
        self.base = {}
        session.load(write_deck(setup, stages))

    def _set(self, source, points):
        values = " ".join(f"{time:.9g} {level:.9g}" for time, level in points)
        self.session.command(f"alter @{source}[pwl] = [ {values} ]")

    def _sources(self, stop, clear, bypass, pdi, sinks):
        self._set("vclr", tuple((time, self.vdd * level) for time, level in clear) + ((stop + 1.0, self.vdd * clear[-1][1]),))
        self._set("vbyp", tuple((time, self.vdd * level) for time, level in bypass) + ((stop + 1.0, self.vdd * bypass[-1][1]),))
        self._set("vpdi", (*pdi, (stop + 1.0, pdi[-1][1])))
        for stage in STAGES:
            points = (sinks or {}).get(stage, ((0.0, 1.0),))
            self._set(f"vsink{stage}", (*points, (stop + 1.0, points[-1][1])))

    def run(self, stop, largest, pdi=((0.0, 0.0),), sinks=None):
        """One transient from the operating point with CLR and the bypass asserted; the waveforms."""
        self._sources(stop, ((0.0, 1), (CLEAR_END, 1), (CLEAR_END + NS, 0)), ((0.0, 1), (BYPASS_OPEN, 1), (BYPASS_OPEN + NS, 0)),
                      pdi, sinks)
        self.session.command("destroy all")
        self.session.command(f"tran {largest / 10:.6g} {stop:.6g} 0 {largest:.6g}")
        self.runs += 1
        return self.session.vector("time"), self._waves()

    def sweep(self, stage):
        """A DC sweep of one stage's sink from SHIFT down to zero with CLR asserted and the bypass open; levels and waveforms."""
        self._sources(1.0, ((0.0, 1),), ((0.0, 0),), ((0.0, 0.0),), None)
        self.session.command("destroy all")
        self.session.command(f"dc vsink{stage} 1 0 {-SINK_STEP:g}")
        self.runs += 1
        return self.session.vector("v-sweep"), self._waves()

    def _waves(self):
        waves = {}
        for stage in self.stages:
            for node, name in stage.nodes.items():
                waves[stage.number, node] = self.session.vector(f"v({name})")
            for role in SAVED:
                waves[stage.number, role] = latch.device_current([self.session.vector(finger.parameter("id"))
                                                                  for finger in stage.devices[role]])
        return waves

    # mismatch

    def read_thresholds(self):
        """Each finger's own delvto, which holds the corner's shift."""
        for stage in self.stages:
            for fingers in stage.devices.values():
                for finger in fingers:
                    name = finger.parameter("delvto")
                    self.base[finger.instance] = spice.parse_value(self.session.command(f"print {name}"), name)

    def shift(self, shifts):
        """Set delvto of every finger to its own value plus the shift of its device; shifts maps (stage, role) to volts."""
        for (stage, role), volts in shifts.items():
            for finger in self.stages[stage - 1].devices[role]:
                self.session.command(f"alter {finger.parameter('delvto')} = {self.base[finger.instance] + volts:.9g}")

    # part 1: clamp level, feedback share and onset

    def armed(self, label):
        stop = REST + CLAMP_TIME
        times, waves = self.run(stop, CLAMP_STEP, pdi=((0.0, 0.0), (REST, 0.0), (stop, CLAMP_LOW)))
        found = {}
        for stage in self.stages:
            number = stage.number
            a = waves[number, "a"]
            shares = latch.current_ratio(waves[number, "feedback"], waves[number, "keeper"])
            clamp = measure.value_at(times, a, REST, "node A")
            share = measure.value_at(times, shares, REST, "the feedback share")
            b = measure.value_at(times, waves[number, "b"], REST, "node B")
            if b > 0.5 * self.vdd:
                raise measure.MeasureError(f"stage {number} rests set ({label}), node B at {b:.3f} V")
            sweep = [index for index, time in enumerate(times) if time >= REST]
            onset = latch.onset_level([a[index] for index in sweep], [shares[index] for index in sweep], ONSET_SHARE)
            found[number] = clamp, share, clamp - onset
            bench.log(f"{label}, stage {number}: clamp {clamp:.4f} V, feedback {100 * share:.3g}% of the keeper, "
                      f"onset at {onset:.4f} V, {clamp - onset:.4f} V below the clamp")
        return found

    # part 2: trip on a slow gate ramp

    def trip(self, stage):
        levels, waves = self.sweep(stage.number)
        ratios = latch.current_ratio(waves[stage.number, "sense"], waves[stage.number, "keeper"])
        start, near = latch.levels_at(levels, ratios, (START, NEAR))
        # sink share a unit of the ratio, near where the latch trips
        slope = (near - start) / (NEAR - START)
        duration = 100 * (RAMP_END - START) * RAMP_PERCENT
        end = start + slope * (RAMP_END - START)
        ramp = ((0.0, start), (REST, start), (REST + duration, end))
        times, waves = self.run(REST + duration, RAMP_STEP, sinks={stage.number: ramp})
        ratio, rise = latch.trip_ratio(times, waves[stage.number, "sense"], waves[stage.number, "keeper"],
                                       waves[stage.number, "b"], 0.5 * self.vdd, REST)
        keeper = measure.value_at(times, waves[stage.number, "keeper"], REST, "the keeper current")
        bench.log(f"stage {stage.number}: ramp from {start:.4f} to {end:.4f} of the shift sink, trips at {100 * (ratio - 1):+.3f}% "
                  f"of the keeper current ({keeper * 1e9:.1f} nA at the ramp's start), B rises {(rise - REST) / US:.1f} us into the ramp")
        return 100 * (ratio - 1)


def run(setup, session, figure):
    try:
        text = setup.netlist.read_text(errors="replace")
    except OSError as error:
        raise bench.SetupError(f"cannot read the netlist {setup.netlist}: {error}") from None
    stages = [latch.stage_devices(text, stage) for stage in STAGES]
    test = Bench(session, setup, stages)

    # nominal rest, then each role's threshold raised by three sigma in every stage
    nominal = test.armed("nominal")
    test.read_thresholds()
    sigmas = {(stage.number, role): latch.threshold_sigma(stage.devices[role]) for stage in stages for role in latch.MISMATCH_ROLES}
    raised = {}
    for role in latch.MISMATCH_ROLES:
        test.shift({(stage.number, role): SIGMAS * sigmas[stage.number, role] for stage in stages})
        found = test.armed(f"{role} raised {SIGMAS} sigma")
        test.shift({(stage.number, role): 0.0 for stage in stages})
        for stage in stages:
            raised[stage.number, role] = found[stage.number][2]

    # The devices mismatch independently, so the gap's own three sigma is the root sum of squares of
    # the single changes. The rest is taken again at that point, where each device carries its share
    # of three sigma in the direction that narrows the gap.
    shares = {}
    for stage in stages:
        point = latch.sigma_point(nominal[stage.number][2], {role: raised[stage.number, role] for role in latch.MISMATCH_ROLES},
                                  SIGMAS)
        shares.update({(stage.number, role): share for role, share in point.items()})
    bench.log(f"{SIGMAS} sigma point in stage 1: " + ", ".join(f"{role} {1e3 * shares[1, role] * sigmas[1, role]:+.1f} mV"
                                                                for role in latch.MISMATCH_ROLES))
    test.shift({key: share * sigmas[key] for key, share in shares.items()})
    worst = test.armed(f"{SIGMAS} sigma point")
    test.shift({key: 0.0 for key in shares})

    gap_stage = min(worst, key=lambda number: worst[number][2])
    figure("clamp_v", worst[gap_stage][0])
    figure("feedback_share_pct", 100 * max(share for _, share, _ in worst.values()))
    figure("onset_gap_v", worst[gap_stage][2])

    figure("trip_share_pct", measure.worst_error([test.trip(stage) for stage in stages]))
    bench.log(f"{test.runs} runs")


if __name__ == "__main__":
    sys.exit(bench.main(run))
