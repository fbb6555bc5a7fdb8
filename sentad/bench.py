"""Trials on the whole macro in one ngspice session, for the command benches."""

import dataclasses
import os
import sys
import time
from pathlib import Path

from . import measure, sequence
from .sequence import ARM, EDGE, FALL, NS, READ, RISE, TOP
from .spice import Session, SpiceError

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells" / "sentad.sp"
FIXTURE = ROOT / "benches" / "fixture.sp"
TRIAL = ROOT / "benches" / "trial.sp"

TARGETS = (0.20, 0.32, 0.50, 0.80)
MID_CODE = 8
CODES = 16
SPAN = (0.4, 1.6)
STEPS = 8
TRIM_SPAN = 0.15
TRIM_STEPS = 5
SEARCH_TEMP, SEARCH_VDD = 27.0, 1.8

# a trial starts from its own operating point with CLR asserted, so CLR needs no length of its own,
# and the pulse waits ARM because the latches stay clear for up to about 140 ns after CLR falls
T_CLEAR = 20 * NS
T_PULSE = T_CLEAR + ARM
PULSE = RISE + TOP + FALL
# negative excursions and steps are read late, because the filter's return leg can lift a gate long after the edge
LATE_READ = 1000 * NS
STEP = 5 * NS
MAX_STEP = 20 * NS
# the wake timer releases the latches on an internal edge with no source breakpoint near it, and a
# 20 ns step can jump across that edge and land the latches in the wrong state
WAKE_MAX_STEP = 5 * NS

# Newton needs about 150 iterations for the operating point of the whole macro; with the default
# limit of 100 it fell back to gmin stepping, which took four times as long for the same solution
OPTIONS = ".option noinit klu itl1=500"

OUTPUTS = ("q0", "q1", "q2", "q3")
GATE, REFERENCE, REPLICA = "xdut.xcore.xs1.g", "xdut.vb1", "xdut.vr1"
PROBES = (GATE, REFERENCE, REPLICA)


class SetupError(RuntimeError):
    """The bench was started without what signoff gives it."""


@dataclasses.dataclass
class Setup:
    header: Path
    netlist: Path
    folder: Path
    corner: str
    vdd: float
    temp: float
    vmon: float

    @classmethod
    def from_environment(cls, environment=os.environ):
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
        missing = [name for name in names if not environment.get(name)]
        if missing:
            raise SetupError("run by signoff, or set " + ", ".join(missing))
        values = {}
        for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VMON"):
            text = environment.get(name) or environment["SIGNOFF_VDD"]
            try:
                values[name] = float(text)
            except ValueError:
                raise SetupError(f"{name} is {text!r}, not a number") from None
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not Path(environment[name]).is_file():
                raise SetupError(f"{name} names {environment[name]}, which is no file")
        return cls(Path(environment["SIGNOFF_HEADER"]), Path(environment["SIGNOFF_NETLIST"]), Path(environment["SIGNOFF_DIR"]),
                   environment.get("SIGNOFF_CORNER", ""), values["SIGNOFF_VDD"], values["SIGNOFF_TEMP"], values["SIGNOFF_VMON"])


def write_deck(setup, name, body, search=False):
    """A deck in the work folder on the corner's header, or at 27 C and 1.8 V on the corner's process."""
    lines = [f"sentad {name}", f".include {setup.header}"]
    if search:
        lines += [f".temp {SEARCH_TEMP:g}", f".param vdd={SEARCH_VDD:g}", f".param vmon={SEARCH_VDD:g}"]
    lines += [f".include {setup.netlist}", f".include {CELLS}", f".include {FIXTURE}", body, OPTIONS,
              ".control", "set num_threads=1", ".endc", ".end"]
    setup.folder.mkdir(parents=True, exist_ok=True)
    path = setup.folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


@dataclasses.dataclass
class Trial:
    amplitude: float
    codes: tuple
    bits: tuple


class Trials:
    """Pulses from a cleared state, each from its own operating point.

    The trial deck is loaded once and its sources are altered between trials, because alterparam
    and reset would parse the whole circuit again for every trial.
    """

    def __init__(self, session, setup, search=False):
        self.session = session
        self.vdd = SEARCH_VDD if search else setup.vdd
        self.vmon = SEARCH_VDD if search else setup.vmon
        self.session.load(write_deck(setup, "search" if search else "corner", f".include {TRIAL}", search))
        self.sources = {}
        self.count = 0
        self.record = []

    def _set(self, source, points):
        if self.sources.get(source) != points:
            values = " ".join(f"{time:.9g} {level:.9g}" for time, level in points)
            self.session.command(f"alter @{source}[pwl] = [ {values} ]")
            self.sources[source] = points

    def run(self, codes, vmon, stop, reads, probes=()):
        """One transient from the operating point with CLR asserted; the bits at each read time and the probed waveforms."""
        for stage, code in enumerate(codes):
            for bit in range(4):
                level = self.vdd * ((code >> bit) & 1)
                self._set(f"v.xtrim{stage + 1}_{bit}.vdrive", ((0.0, level), (1.0, level)))
        self._set("vvmon", tuple(vmon))
        self._set("vclr", ((0.0, self.vdd), (T_CLEAR, self.vdd), (T_CLEAR + EDGE, 0.0)))
        self.session.transient(STEP, stop, [f"v({node})" for node in (*OUTPUTS, *probes)], MAX_STEP)
        self.count += 1
        times = self.session.vector("time")
        outputs = [self.session.vector(f"v({node})") for node in OUTPUTS]
        bits = [measure.read_bits([measure.value_at(times, values, read, f"v({node})") for node, values in zip(OUTPUTS, outputs)],
                                  self.vdd) for read in reads]
        waves = {node: self.session.vector(f"v({node})") for node in probes}
        return bits, times, waves

    def excursion(self, amplitude, final=0.0, second=None):
        """VMON breakpoints: rest, an edge at T_PULSE, a 50 ns pulse (45 ns flat top) or a level that stays, and an optional second pulse."""
        rest = self.vmon
        points = [(0.0, rest), (T_PULSE, rest), (T_PULSE + RISE, rest + amplitude), (T_PULSE + RISE + TOP, rest + amplitude),
                  (T_PULSE + RISE + TOP + FALL, rest + final)]
        if second:
            start, height = second
            points += [(start, rest + final), (start + RISE, rest + final + height), (start + RISE + TOP, rest + final + height),
                       (start + RISE + TOP + FALL, rest + final)]
        return points

    def pulse(self, amplitude, codes):
        read = T_PULSE + PULSE + (READ if amplitude > 0 else LATE_READ)
        (bits,), _, _ = self.run(codes, self.excursion(amplitude), read + 5 * NS, [read])
        if amplitude > 0:
            self.record.append(Trial(amplitude, tuple(codes), bits))
        return bits

    def threshold(self, stage, codes, low, high, steps):
        value, _ = measure.bisect_threshold(lambda amplitude: bool(self.pulse(amplitude, codes)[stage]), low, high, steps)
        return value

    def thresholds(self, codes):
        """Each threshold bisected between 0.4 and 1.6 times its target."""
        values = []
        for stage, target in enumerate(TARGETS):
            low, high = target * SPAN[0], target * SPAN[1]
            values.append(self.threshold(stage, codes, low, high, STEPS))
            if min(values[-1] - low, high - values[-1]) < (high - low) / 2**STEPS:
                log(f"stage {stage + 1} threshold sits at an end of its bracket, {low:.4f} V to {high:.4f} V")
        return values

    def trim(self):
        """Nearest code of each stage, one stage at a time with the others at the mid code."""
        codes = [MID_CODE] * len(TARGETS)
        for stage, target in enumerate(TARGETS):
            def with_code(code):
                trial = list(codes)
                trial[stage] = code
                return trial

            codes[stage], measured = measure.nearest_code(
                lambda code: bool(self.pulse(target, with_code(code))[stage]),
                lambda code, low, high: self.threshold(stage, with_code(code), low, high, TRIM_STEPS),
                target, CODES, TRIM_SPAN)
            log(f"stage {stage + 1}: code {codes[stage]} from " + ", ".join(f"{code}: {value:.4f} V" for code, value in measured.items()))
        return codes

    def shifted(self, codes, amplitude):
        """One excursion with the gate of stage 1 probed; the bits and the peak share of dV_1 after the return edge."""
        read = T_PULSE + PULSE + LATE_READ
        (bits,), times, waves = self.run(codes, self.excursion(amplitude), read + 5 * NS, [read], PROBES)
        return bits, gate_share(times, waves, T_PULSE + PULSE - FALL, read)

    def after_pulse(self, codes, first, second):
        """A pulse, then a second one without clear; the bits after each."""
        first_read = T_PULSE + PULSE + READ
        start = first_read + 60 * NS
        second_read = start + PULSE + LATE_READ
        (before, after), _, _ = self.run(codes, self.excursion(first, second=(start, second)), second_read + 5 * NS,
                                         [first_read, second_read])
        return before, after

    def step(self, codes, height):
        """A VMON step that stays; the bits, the peak share of dV_1 and the decay time of G_1 back to VB_1 at rest."""
        read = T_PULSE + RISE + LATE_READ
        (bits,), times, waves = self.run(codes, self.excursion(height, final=height), read + 5 * NS, [read], PROBES)
        decay = None
        if height > 0:
            rest = measure.value_at(times, waves[REFERENCE], T_PULSE - 2 * NS, "v(vb1)")
            decay = measure.decay_time(times, waves[GATE], rest, T_PULSE, read)
        return bits, gate_share(times, waves, T_PULSE, read), decay

    def ramp(self, codes, start, stop, duration):
        """VMON resting at start, then a straight ramp to stop."""
        read = T_PULSE + duration + READ
        vmon = [(0.0, start), (T_PULSE, start), (T_PULSE + duration, stop)]
        (bits,), times, waves = self.run(codes, vmon, read + 5 * NS, [read], PROBES)
        return bits, gate_share(times, waves, T_PULSE, read)


def gate_share(times, waves, start, stop):
    """Peak of (G_1 - VB_1) / dV_1, with VB_1 and dV_1 taken just before the excursion while armed.

    VB_1 itself is pulled along by large excursions, so the gate is compared with its rest value:
    a share of 1 then means that the gate reached VR_1.
    """
    rest = T_PULSE - 2 * NS
    reference = measure.value_at(times, waves[REFERENCE], rest, "v(vb1)")
    shift = measure.value_at(times, waves[REPLICA], rest, "v(vr1)") - reference
    moving = measure.peak_share(times, waves[GATE], waves[REFERENCE], shift, start, stop)
    share = measure.peak_share(times, waves[GATE], [reference] * len(times), shift, start, stop)
    log(f"dV_1 {shift:.4f} V, peak gate share {share:.3f} against VB_1 at rest, {moving:.3f} against VB_1 as it moves")
    return share


def function_errors(session, setup, codes):
    """Wrong codes over the function sequence at the given trim codes."""
    timeline = sequence.build()
    body = sequence.sources(timeline) + "".join(f".param code{stage + 1}={code}\n" for stage, code in enumerate(codes))
    session.load(write_deck(setup, "function", body))
    session.transient(STEP, timeline.stop, [f"v({node})" for node in OUTPUTS], WAKE_MAX_STEP)
    times = session.vector("time")
    outputs = [session.vector(f"v({node})") for node in OUTPUTS]
    wrong = 0
    for read, expected in timeline.reads:
        bits = measure.read_bits([measure.value_at(times, values, read) for values in outputs], setup.vdd)
        text = measure.code_text(bits)
        wrong += text != expected
        log(f"function read at {read / NS:.0f} ns: {text}, expected {expected}")
    return wrong


# running a bench

def log(text):
    print(text, file=sys.stderr, flush=True)


class Figures:
    """Figures go to the real standard output; everything else that writes there, ngspice included, goes to the log."""

    def __init__(self):
        sys.stdout.flush()
        self.output = os.fdopen(os.dup(1), "w")
        os.dup2(2, 1)

    def __call__(self, name, value):
        self.output.write(f"{name} = {value:.6g}\n")
        self.output.flush()


def main(body):
    """Run a bench body(setup, session, figure); exit 1 with the reason on any failure."""
    started = time.process_time()
    try:
        setup = Setup.from_environment()
        figure = Figures()
        setup.folder.mkdir(parents=True, exist_ok=True)
        with open(setup.folder / "ngspice.log", "w") as spice_log:
            session = Session(spice_log)
            session.start()
            body(setup, session, figure)
    except (SetupError, SpiceError, measure.MeasureError) as error:
        log(f"error: {error}")
        return 1
    log(f"cpu time {time.process_time() - started:.1f} s")
    return 0
