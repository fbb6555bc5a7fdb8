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
SEARCH_TEMP, SEARCH_VDD = 27.0, 1.8

# A threshold follows K (TRIM_OFFSET + code), where the offset is the DAC's fixed part of I_sh plus the
# latch's dynamic overdrive, both in DAC units: about 2 + 0.75 for I_sh = (2 + code) x 100 nA, from
# thresholds bisected at codes 0, 8 and 15 at tt.
TRIM_OFFSET = 2.75

# Bisection brackets as shares of the target, with their step counts and how many times a search may
# go on over the next bracket of the same width when the threshold lies past an end (an extension
# costs the end's trial and the steps again, and only thresholds at or past an end pay it).
# A trimmed threshold is held to 20% and lands within about 11% of its target, so 3 steps over
# +-12.5% resolve 3.1%, and one extension reaches +-37.5%.
TRIMMED = (0.875, 1.125, 3, 1)
# The untrimmed spread under mismatch is wide: 4 steps over +-25% resolve 3.1% of the target, and one
# extension reaches +-75%.
UNTRIMMED = (0.75, 1.25, 4, 1)
# thresholds at code 8 feed the sigma rows, and a 3.1% resolution adds about 0.9% in squares to a
# spread of 5% or more
MID_CODE_BRACKET = (0.75, 1.25, 4, 1)

# a trial starts from its own operating point with CLR asserted, so CLR needs no length of its own,
# and the pulse waits ARM because the latches stay clear for up to about 140 ns after CLR falls
T_CLEAR = 20 * NS
T_PULSE = T_CLEAR + ARM
# Every latch must read clear just before an excursion. With device bypass and trtol 15, noopiter
# operating points in tt sample 6 let three latches set as CLR fell, in a run where node b of stage 2
# rose while CLR still held it low; such a trial runs again with the default tolerances.
ARMED = T_PULSE - 2 * NS
PULSE = RISE + TOP + FALL
# pulse widths are taken between the middles of the 5 ns edges, so the standard pulse is 50 ns wide
WIDTH = TOP + (RISE + FALL) / 2
# negative excursions and steps are read late, because the filter's return leg can lift a gate long after the edge
LATE_READ = 1000 * NS
STEP = 5 * NS
MAX_STEP = 20 * NS
# the wake timer releases the latches on an internal edge with no source breakpoint near it, and a
# 20 ns step can jump across that edge and land the latches in the wrong state
WAKE_MAX_STEP = 5 * NS
# The schmitt trigger that ends the wake interval switches where its timer tap has nearly settled,
# and the edge moves by about 100 ns with the time steps taken before it (480 or 573 ns after PD
# release at tt). A run across it carries a source with breakpoints MARK apart over WAKE_WINDOW
# after each PD release, which holds the edge within about 1 ns whatever else the run holds.
MARK = 1 * NS
WAKE_WINDOW = (200 * NS, 1000 * NS)

# Direct Newton takes about 120 iterations for the operating point of the whole macro at tt; at ss or
# ff and in many mismatch samples it does not converge even in 3,000, and falls back to ngspice's
# dynamic gmin stepping, which then takes 150 to 550 iterations. itl1 is therefore 150: a mismatch
# sample's trial took 3.4 CPU-s with 500, and its monotonic run about a fifth less with 150, with the
# same figures. That can fail in turn and hand over to true gmin stepping, which can end on a
# state that is no solution and print no error (the bench reference's gate at VDD and IBIAS at 1.28 V,
# at ss with 27 C and 1.8 V and codes 6, 7, 7, 7). RETRY_OPTIONS, spice3 gmin stepping in 20 steps,
# found the solution there; it runs again only the trial that failed the check below. Where that
# fails too (source stepping failed at ss with 27 C and 1.8 V and codes 7, 8, 8, 8, after a run of
# trials whose last solution ngspice starts from), 3,000 Newton iterations from the same start solve it.
# Going straight to gmin stepping (noopiter) saves about 500 iterations wherever Newton gives up, but
# with device bypass it let the latches of three stages of tt sample 6 set as CLR fell, before any
# pulse, in every trial; Newton first gives that sample plain thresholds, so noopiter is not used.
# Device bypass and a looser truncation error (trtol 15 for 7) take a pulse trial from about 2.2 to
# 1.3 CPU-s. They move the schmitt edges of the wake and clear-hold timers (the end of the wake
# interval by about 95 ns at tt), so a run that relies on those edges goes back to the defaults.
# With the faster latch they also once let stage 4's latch flip in the time step in which stage 3's
# regenerated, at ff_hot with its gate 43 mV below VR, which made a reversal in the monotonic bench.
# Tighter tolerances that prevented it there doubled the cost of a trial at tt, so every pulse trial
# instead checks that each stage that sets had its gate above its VR at rest (SET_MARGIN), and runs
# again with the defaults if one did not.
OPTIONS = ".option noinit klu itl1=150 bypass=1 trtol=15"
# each retry as the options that it sets and the options that undo them, tried in turn
RETRY_OPTIONS = (("gminsteps=20", "gminsteps=1"), ("itl1=3000", "itl1=150"))
TIMER_OPTIONS = ("bypass=0 trtol=7", "bypass=1 trtol=15")

# main bias lines, each with one solution, that hold still at a trial's start
CHECKED = ("ibias", "ref_gate", "xdut.vbp", *(f"xdut.{line}{stage}" for line in ("vb", "vr") for stage in range(1, 5)),
           *(f"xdut.xbias.{line}" for line in ("vbi", "vbm", "vbn", "vbpd")))

# No source moves in the first CHECK_TIME of a trial, so a bias line that moves more than CHECK_DRIFT
# there shows an operating point that is no solution. The trial then runs again with each of
# RETRY_OPTIONS in turn, and fails if none of them helps.
CHECK_TIME = 10 * NS
CHECK_DRIFT = 0.01

# A stage sets only once its sense NMOS outweighs the keeper, which the replica at VR marks, so a set
# stage whose gate stayed this far below its VR at rest shows a step that the simulator got wrong.
SET_MARGIN = 0.0

OUTPUTS = ("q0", "q1", "q2", "q3")
REFERENCE, REPLICA = "xdut.vb1", "xdut.vr1"
PROBES = ("gate", "reference", "replica")


class SetupError(RuntimeError):
    """The bench was started without what signoff gives it."""


def _netlist_cards(text):
    cards = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    return [card.split("$")[0].split(";")[0].lower().split() for card in cards]


def gate_probe(netlist):
    """The gate of stage 1 as the netlist names it: xs1.g in the schematic, xs1_g in the flat extracted core."""
    try:
        text = Path(netlist).read_text(errors="replace")
    except OSError as error:
        raise SetupError(f"cannot read the netlist {netlist}: {error}") from None
    subcircuits, body = {}, None
    for words in _netlist_cards(text):
        if words[0] == ".subckt" and len(words) > 1:
            body = subcircuits.setdefault(words[1], [])
            body.append([word for word in words[2:] if "=" not in word])
        elif words[0] == ".ends":
            body = None
        elif body is not None:
            body.append([word for word in words if "=" not in word])
    core = subcircuits.get("sentad_core")
    if core is None:
        raise SetupError(f"the netlist {netlist} holds no sentad_core")
    nodes = set(core[0]) | {word for card in core[1:] for word in card[1:]}
    stage = next((card for card in core[1:] if card[0] == "xs1"), None)
    hierarchical = stage is not None and any("g" in card for card in subcircuits.get(stage[-1], []))
    flat = "xs1_g" in nodes
    if hierarchical == flat:
        found = "both xs1.g and xs1_g" if flat else "neither xs1.g nor xs1_g"
        raise SetupError(f"sentad_core in {netlist} has {found}, so the gate of stage 1 cannot be probed")
    return "xdut.xcore.xs1.g" if hierarchical else "xdut.xcore.xs1_g"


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


def at_search_conditions(setup):
    """Whether the corner itself runs at 27 C and 1.8 V, so that the search deck serves for it too."""
    return (setup.temp, setup.vdd, setup.vmon) == (SEARCH_TEMP, SEARCH_VDD, SEARCH_VDD)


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

    def __init__(self, session, setup, search=False, extra=""):
        self.session = session
        self.vdd = SEARCH_VDD if search else setup.vdd
        self.vmon = SEARCH_VDD if search else setup.vmon
        gate = gate_probe(setup.netlist)
        self.probes = {"gate": gate, "reference": REFERENCE, "replica": REPLICA}
        self.gates = [gate.replace("xs1", f"xs{stage}", 1) for stage in range(1, len(TARGETS) + 1)]
        self.replicas = [f"xdut.vr{stage}" for stage in range(1, len(TARGETS) + 1)]
        self.session.load(write_deck(setup, "search" if search else "corner", f".include {TRIAL}\n{extra}", search))
        self.sources = {}
        self.timers = False
        self.count = 0
        self.retries = 0
        self.rechecked = 0
        self.record = []

    def _set(self, source, points):
        if self.sources.get(source) != points:
            values = " ".join(f"{time:.9g} {level:.9g}" for time, level in points)
            self.session.command(f"alter @{source}[pwl] = [ {values} ]")
            self.sources[source] = points

    def run(self, codes, vmon, stop, reads, probes=(), clear=None, power_down=None, largest=MAX_STEP, timers=False, marks=(),
            armed=None):
        """One transient from the operating point with CLR asserted; the bits at each read time and the waveforms.

        probes name roles of self.probes or nodes. clear and power_down hold (time, share of VDD) breakpoints,
        and a stage's code may be a list of (time, code) breakpoints. timers marks a run that relies on
        the edges of the wake or clear-hold timer. marks are times at which a step must end. armed is a
        time before any excursion, by which CLR has been released and every latch must still read clear.
        """
        for stage, code in enumerate(codes):
            steps = code if isinstance(code, (list, tuple)) else [(0.0, code), (1.0, code)]
            for bit in range(4):
                self._set(f"v.xtrim{stage + 1}_{bit}.vdrive", tuple((time, self.vdd * ((value >> bit) & 1)) for time, value in steps))
        clear = clear or ((0.0, 1), (T_CLEAR, 1), (T_CLEAR + EDGE, 0))
        power_down = power_down or ((0.0, 0), (1.0, 0))
        if clear[0][1] != 1:
            raise SetupError("a trial must start with CLR asserted")
        if min((points[1][0] for points in (vmon, clear, power_down) if len(points) > 1), default=CHECK_TIME) < CHECK_TIME:
            raise SetupError(f"a trial must hold every source for its first {CHECK_TIME / NS:.0f} ns")
        self._set("vvmon", tuple(vmon))
        self._set("vclr", tuple((time, self.vdd * level) for time, level in clear))
        self._set("vpd", tuple((time, self.vdd * level) for time, level in power_down))
        self._set("vstep", tuple((time, 0.0) for time in sorted({0.0, *marks, stop + 1.0})))
        if timers != self.timers:
            self.session.command("option " + TIMER_OPTIONS[0 if timers else 1])
            self.timers = timers
        nodes = {probe: self.probes.get(probe, probe) for probe in probes}
        saved = [f"v({node})" for node in dict.fromkeys((*OUTPUTS, *nodes.values(), *CHECKED))]
        self.session.transient(STEP, stop, saved, largest)
        self.count += 1
        found = self._unsolved()
        for retry, undo in RETRY_OPTIONS if found else ():
            log(f"the operating point is no solution ({found}), so the trial runs again with {retry}")
            self.retries += 1
            self.session.command("option " + retry)
            try:
                self.session.transient(STEP, stop, saved, largest)
                found = self._unsolved()
            except SpiceError as error:
                found = f"ngspice failed: {error}"
            finally:
                self.session.command("option " + undo)
            if not found:
                break
        if found:
            raise SpiceError(f"the operating point is no solution: {found}, also with " +
                             " and ".join(retry for retry, _ in RETRY_OPTIONS))
        times = self.session.vector("time")
        outputs = [self.session.vector(f"v({node})") for node in OUTPUTS]
        bits = [measure.read_bits([measure.value_at(times, values, read, f"v({node})") for node, values in zip(OUTPUTS, outputs)],
                                  self.vdd) for read in reads]
        if armed is not None:
            early = measure.read_bits([measure.value_at(times, values, armed, f"v({node})") for node, values in zip(OUTPUTS, outputs)],
                                      self.vdd)
            if any(early) and not timers:
                log(f"latches read {measure.code_text(early)} at {armed / NS:.0f} ns, before any excursion, so the trial "
                    f"runs again with {TIMER_OPTIONS[0]} and step marks over the clear hold")
                self.count -= 1
                self.rechecked += 1
                releases = [time for (time, level), (_, before) in zip(clear[1:], clear) if before and not level]
                hold = sequence.marks(releases, sequence.HOLD_MARK_SPACING, *sequence.HOLD_MARK_WINDOW)
                return self.run(codes, vmon, stop, reads, probes, clear, power_down, largest, True, (*marks, *hold), armed)
            if any(early):
                log(f"latches read {measure.code_text(early)} at {armed / NS:.0f} ns, before any excursion, with {TIMER_OPTIONS[0]}")
        waves = {probe: self.session.vector(f"v({node})") for probe, node in nodes.items()}
        waves.update(zip(OUTPUTS, outputs))
        return bits, times, waves

    def _unsolved(self):
        """What shows the last trial's operating point to be no solution, or an empty text."""
        times = self.session.vector("time")
        drift, node = max((abs(measure.value_at(times, values, CHECK_TIME, f"v({node})") - values[0]), node)
                          for node, values in ((node, self.session.vector(f"v({node})")) for node in CHECKED))
        return f"{node} moved by {drift * 1e3:.0f} mV in the first {CHECK_TIME / NS:.0f} ns" if drift > CHECK_DRIFT else ""

    def excursion(self, amplitude, final=0.0, second=None, width=WIDTH):
        """VMON breakpoints: rest, an edge at T_PULSE, a pulse of the given width (50 ns has a 45 ns flat top) or a level that stays, and an optional second pulse."""
        rest = self.vmon
        top = flat_top(width)
        points = [(0.0, rest), (T_PULSE, rest), (T_PULSE + RISE, rest + amplitude), (T_PULSE + RISE + top, rest + amplitude),
                  (T_PULSE + RISE + top + FALL, rest + final)]
        if second:
            start, height = second
            points += [(start, rest + final), (start + RISE, rest + final + height), (start + RISE + TOP, rest + final + height),
                       (start + RISE + TOP + FALL, rest + final)]
        return points

    def pulse(self, amplitude, codes, width=WIDTH):
        read = T_PULSE + RISE + flat_top(width) + FALL + (READ if amplitude > 0 else LATE_READ)
        vmon = self.excursion(amplitude, width=width)
        (bits,), times, waves = self.run(codes, vmon, read + 5 * NS, [read], self.gates + self.replicas, armed=ARMED)
        wrong = unfounded_sets(times, bits, [waves[gate] for gate in self.gates], [waves[line] for line in self.replicas],
                               T_PULSE, read)
        if wrong and not self.timers:
            log(f"stages {', '.join(str(stage + 1) for stage in wrong)} set at {amplitude:.4f} V with the gate below VR, so the "
                f"trial runs again with {TIMER_OPTIONS[0]}")
            self.count -= 1
            self.rechecked += 1
            (bits,), _, _ = self.run(codes, vmon, read + 5 * NS, [read], armed=ARMED, timers=True)
        if amplitude > 0:
            self.record.append(Trial(amplitude, tuple(codes), bits))
        return bits

    def threshold(self, stage, codes, low, high, steps, extensions=0, width=WIDTH):
        """The bisected threshold of one stage and the final bracket."""
        return measure.bisect_threshold(lambda amplitude: bool(self.pulse(amplitude, codes, width)[stage]), low, high, steps,
                                        extensions)

    def thresholds(self, codes, bracket):
        """Each threshold bisected over a bracket (low and high share of its target, steps, extensions)."""
        low_share, high_share, steps, extensions = bracket
        values = []
        for stage, target in enumerate(TARGETS):
            low, high = target * low_share, target * high_share
            value, final = self.threshold(stage, codes, low, high, steps, extensions)
            values.append(value)
            reach = (low - extensions * (high - low), high + extensions * (high - low))
            if final[0] <= reach[0] or final[1] >= reach[1]:
                log(f"stage {stage + 1} threshold sits at an end of its searched range, {reach[0]:.4f} V to {reach[1]:.4f} V")
        return values

    def trim(self):
        """Nearest code of each stage from the production search, run on the simulated macro."""
        # imported here because sentad.trim takes its constants from this module
        from .trim import describe, search

        codes, _ = search(lambda stage, word, amplitude: bool(self.pulse(amplitude, list(word))[stage]),
                          report=lambda stage, code, trials: log(describe(stage, code, trials)))
        ends = measure.count_end_codes(codes, CODES)
        if ends:
            log(f"{ends} of {len(codes)} stages trimmed to code 0 or {CODES - 1}, at the end of the trim range")
        return codes

    def shifted(self, codes, amplitude):
        """One excursion with the gate of stage 1 probed; the bits and the peak share of dV_1 after the return edge."""
        read = T_PULSE + PULSE + LATE_READ
        (bits,), times, waves = self.run(codes, self.excursion(amplitude), read + 5 * NS, [read], PROBES, armed=ARMED)
        return bits, gate_share(times, waves, T_PULSE + PULSE - FALL, read)

    def after_pulse(self, codes, first, second):
        """A pulse, then a second one without clear; the bits after each."""
        first_read = T_PULSE + PULSE + READ
        start = first_read + 60 * NS
        second_read = start + PULSE + LATE_READ
        (before, after), _, _ = self.run(codes, self.excursion(first, second=(start, second)), second_read + 5 * NS,
                                         [first_read, second_read], armed=ARMED)
        return before, after

    def step(self, codes, height):
        """A VMON step that stays; the bits, the peak share of dV_1 and the decay time of G_1 back to VB_1 at rest."""
        read = T_PULSE + RISE + LATE_READ
        (bits,), times, waves = self.run(codes, self.excursion(height, final=height), read + 5 * NS, [read], PROBES,
                                         armed=ARMED)
        decay = None
        if height > 0:
            rest = measure.value_at(times, waves["reference"], T_PULSE - 2 * NS, "v(vb1)")
            decay = measure.decay_time(times, waves["gate"], rest, T_PULSE, read)
        return bits, gate_share(times, waves, T_PULSE, read), decay

    def ramp(self, codes, start, stop, duration):
        """VMON resting at start, then a straight ramp to stop."""
        read = T_PULSE + duration + READ
        vmon = [(0.0, start), (T_PULSE, start), (T_PULSE + duration, stop)]
        (bits,), times, waves = self.run(codes, vmon, read + 5 * NS, [read], PROBES, armed=ARMED)
        return bits, gate_share(times, waves, T_PULSE, read)


def unfounded_sets(times, bits, gates, replicas, start, stop, margin=SET_MARGIN):
    """Stages that read set although their gate never rose above their VR at rest (taken 2 ns before start) by margin."""
    if not len(bits) == len(gates) == len(replicas):
        raise measure.MeasureError(f"{len(bits)} bits for {len(gates)} gates and {len(replicas)} replicas")
    wrong = []
    for stage, (bit, gate, replica) in enumerate(zip(bits, gates, replicas)):
        if not bit:
            continue
        rest = measure.value_at(times, replica, start - 2 * NS, f"VR of stage {stage + 1}")
        window = [value for time, value in zip(times, gate) if start <= time <= stop]
        if not window:
            raise measure.MeasureError(f"the gate of stage {stage + 1} has no point from {start / NS:g} to {stop / NS:g} ns")
        peak = max(window)
        if peak - rest < margin:
            wrong.append(stage)
    return wrong


def flat_top(width):
    """The flat top of a pulse whose width is taken between the middles of its edges."""
    top = width - (RISE + FALL) / 2
    if not top > 0:
        raise SetupError(f"a pulse {width / NS:g} ns wide between the middles of its edges has no flat top")
    return top


def gate_share(times, waves, start, stop):
    """Peak of (G_1 - VB_1) / dV_1, with VB_1 and dV_1 taken just before the excursion while armed.

    VB_1 itself is pulled along by large excursions, so the gate is compared with its rest value:
    a share of 1 then means that the gate reached VR_1.
    """
    rest = T_PULSE - 2 * NS
    reference = measure.value_at(times, waves["reference"], rest, "v(vb1)")
    shift = measure.value_at(times, waves["replica"], rest, "v(vr1)") - reference
    moving = measure.peak_share(times, waves["gate"], waves["reference"], shift, start, stop)
    share = measure.peak_share(times, waves["gate"], [reference] * len(times), shift, start, stop)
    log(f"dV_1 {shift:.4f} V, peak gate share {share:.3f} against VB_1 at rest, {moving:.3f} against VB_1 as it moves")
    return share


def wake_marks(releases, spacing=WAKE_MAX_STEP):
    """Step ends every WAKE_MAX_STEP from each PD release to the end of the wake window, so the rest of a run can take MAX_STEP."""
    steps = range(round(WAKE_WINDOW[1] / spacing) + 1)
    return [release + step * spacing for release in releases for step in steps]


def function_marker():
    """The marker source for the function sequence's wake windows, loaded with the deck that runs it.

    Step marks set by altering vstep took a command of about 4 kB, which ngspice once refused with
    'missing }' in one of twelve identical runs, so these breakpoints come with the deck, as they do
    in the function deck.
    """
    return sequence.sequence_marker(sequence.build())


def function_errors(trials, codes):
    """Wrong codes and RDY levels over the function sequence at the given trim codes, in a trial circuit loaded with function_marker()."""
    timeline = sequence.build()
    vmon = [(time, trials.vmon + level) for time, level in timeline.vmon]
    steps = [[(0.0, code), (timeline.trim_alternate, code), (timeline.trim_alternate + EDGE, sequence.ALTERNATE_CODE),
              (timeline.trim_back, sequence.ALTERNATE_CODE), (timeline.trim_back + EDGE, code)] for code in codes]
    reads = [read for read, _ in timeline.reads]
    found, times, waves = trials.run(steps, vmon, timeline.stop, reads, ["rdy"], clear=timeline.clear,
                                     power_down=timeline.power_down, timers=True)
    wrong = 0
    for (read, expected), bits in zip(timeline.reads, found):
        text = measure.code_text(bits)
        wrong += text != expected
        log(f"function read at {read / NS:.0f} ns: {text}, expected {expected}")
    for read, expected in timeline.ready:
        (level,) = measure.read_bits([measure.value_at(times, waves["rdy"], read, "v(rdy)")], trials.vdd)
        wrong += level != expected
        log(f"RDY at {read / NS:.0f} ns: {level}, expected {expected}")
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
