"""The Verilog-A model of the macro: its parameters measured on transistor trials, and trials on the model itself."""

import dataclasses
import math
from pathlib import Path

from . import bench, measure
from .sequence import FALL, NS, READ, RISE, TOP
from .spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "models" / "sentad.osdi"
MODULE = "sentad_model"
STAGES = len(bench.TARGETS)

# inner nodes of a stage that both the schematic and the flat extracted core carry
STAGE_NODES = ("g", "f", "a", "b")

# The filter diode's slope factor is found by trying each of these and keeping the best fit,
# because the rest of the fit is then linear.
FILTER_SLOPES = tuple(1.0 + 0.05 * step for step in range(41))
# The sense NMOS's slope factor is held, because the latch samples span too little overdrive to fix
# it: fits with n from 1.3 to 1.8 moved the model threshold by 1% at tt and ss_cold.
SENSE_SLOPE = 1.5

# Latch samples are taken only where the clamp on A has let go and the latch has not started to
# regenerate, which is where A follows the keeper and the sense NMOS alone.
CLAMP_MARGIN = 0.05
SWITCH_MARGIN = 0.1
# node B at a quarter of the supply marks the start of regeneration
SWITCH_SHARE = 0.25
# latch samples stop this long before the falling edge, because the edge couples into A
EDGE_GUARD = 1 * NS

# Transistor trials end a time step every MARK over the pulse and the latch's decision, because the
# default steps there are too coarse to show where node B starts to rise. The marks go into the
# trial source by an alter, which the session holds to the length that ngspice takes whole, so their
# count is limited, and every trial checks that they arrived.
MARK = 1.5 * NS
MARKED = 120 * NS

# the gate fit ends this long after each pulse
GATE_TAIL = 5 * NS

# A model trial is cheap, so its threshold is bisected to a finer step than the transistors'
# (low and high share of the target, steps, extensions).
MODEL_BRACKET = (0.25, 2.0, 12, 2)


class ModelError(SpiceError):
    """The compiled model is missing, or ngspice ran a model or transistor trial other than the one asked for."""


# probes

def stage_nodes(netlist, stage=1):
    """Names of the inner nodes of one stage (1 to 4) in the view that the netlist holds, by role."""
    if stage not in range(1, STAGES + 1):
        raise bench.SetupError(f"the core has no stage {stage}")
    gate = bench.gate_probe(netlist)
    flat = gate.endswith("xs1_g")
    prefix = gate[:-len("xs1_g")] + f"xs{stage}" + ("_" if flat else ".")
    words = set(Path(netlist).read_text(errors="replace").lower().split())
    nodes = {}
    for node in STAGE_NODES:
        if flat and f"xs{stage}_{node}" not in words:
            raise bench.SetupError(f"the flat core in {netlist} has no node xs{stage}_{node}")
        nodes[node] = prefix + node
    nodes.update(vmon="vmon", vr=f"xdut.vr{stage}")
    return nodes


# waveforms of one trial

@dataclasses.dataclass
class Record:
    """Waveforms of one stage in a transistor pulse trial, with its amplitude, the pulse start and whether the stage set."""

    amplitude: float
    start: float
    set: bool
    times: list
    waves: dict

    def __post_init__(self):
        for name in ("vmon", "g", "f", "a", "b", "vr"):
            if name not in self.waves:
                raise measure.MeasureError(f"the trial at {self.amplitude:g} V has no waveform {name}")
            measure._waveform(self.times, self.waves[name], f"the waveform {name} of the trial at {self.amplitude:g} V")
        if not self.times[0] < self.start - 2 * NS < self.start + RISE + TOP + FALL < self.times[-1]:
            raise measure.MeasureError(f"the trial at {self.amplitude:g} V does not span its pulse")

    def at(self, name, time):
        return measure.value_at(self.times, self.waves[name], time, name)

    def rest(self, name):
        return self.at(name, self.start - 2 * NS)

    def regenerates(self, vdd):
        """The first time node B rises through SWITCH_SHARE of the supply after the pulse starts, or None."""
        level = SWITCH_SHARE * vdd
        node = self.waves["b"]
        for index in range(1, len(self.times)):
            if self.times[index] > self.start and node[index - 1] <= level < node[index]:
                share = (level - node[index - 1]) / (node[index] - node[index - 1])
                return max(self.start, self.times[index - 1] + share * (self.times[index] - self.times[index - 1]))
        return None


def _integral(times, values):
    """Running trapezoid integral, starting at zero."""
    total, found = 0.0, [0.0]
    for index in range(1, len(times)):
        total += 0.5 * (values[index] + values[index - 1]) * (times[index] - times[index - 1])
        found.append(total)
    return found


def _solve(rows, targets):
    """Least squares for a few unknowns through the normal equations; None if they are singular.

    Each column is scaled to unit size first, because the unknowns differ by many decades.
    """
    size = len(rows[0])
    scales = [math.sqrt(sum(row[i] ** 2 for row in rows)) or 1.0 for i in range(size)]
    scaled = [[value / scale for value, scale in zip(row, scales)] for row in rows]
    matrix = [[sum(row[i] * row[j] for row in scaled) for j in range(size)] + [sum(row[i] * target for row, target in zip(scaled, targets))]
              for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(matrix[row][column]))
        if abs(matrix[pivot][column]) <= 1e-9:
            return None
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        for row in range(size):
            if row != column:
                ratio = matrix[row][column] / matrix[column][column]
                matrix[row] = [value - ratio * lead for value, lead in zip(matrix[row], matrix[column])]
    solution = [matrix[row][size] / matrix[row][row] / scale for row, scale in zip(range(size), scales)]
    residual = sum((target - sum(x * value for x, value in zip(row, solution))) ** 2 for row, target in zip(rows, targets))
    return solution, residual


def _window(record, start, stop):
    """Time points of a record inside a window, with the window's ends interpolated."""
    inside = [time for time in record.times if start < time < stop]
    return [start, *inside, stop]


# fits

@dataclasses.dataclass
class Filter:
    kf: float
    rate: float
    nvt: float
    rest: float


def fit_filter(records, thermal):
    """Coupling, bias rate I_F / C_F and diode slope of the filter node.

    kf is the drop of F over each falling edge, where the diode turns off. Over the flat top and after
    the pulse, F obeys dF/dt = rate - p exp(F / nvt) with p = rate exp(-F_rest / nvt), which is linear
    in rate and p for each trial slope. nvt is a slope factor times the thermal voltage.
    """
    if not records:
        raise measure.MeasureError("no trials to fit the filter on")
    drops = []
    for record in (record for record in records if record.amplitude > 0):
        fall = record.start + RISE + TOP
        drop = record.at("f", fall) - record.at("f", fall + FALL)
        swing = record.at("vmon", fall) - record.at("vmon", fall + FALL)
        if abs(swing) < 1e-3:
            raise measure.MeasureError(f"the trial at {record.amplitude:g} V has no falling edge on VMON")
        drops.append(drop / swing)
    if not drops:
        raise measure.MeasureError("no positive trial to take the filter's coupling from")
    kf = sum(drops) / len(drops)
    if not 0 < kf <= 1:
        raise measure.MeasureError(f"the filter node follows VMON by {kf:.3f}, outside 0 to 1")

    windows = []
    for record in records:
        fall_end = record.start + RISE + TOP + FALL
        for start, stop in ((record.start + RISE + 2 * NS, record.start + RISE + TOP), (fall_end + 3 * NS, record.times[-1])):
            times = _window(record, start, stop)
            windows.append((times, [record.at("f", time) for time in times]))
    best = None
    for factor in FILTER_SLOPES:
        nvt = factor * thermal
        rows, targets = [], []
        for times, values in windows:
            exponent = _integral(times, [math.exp((value - values[0]) / nvt) for value in values])
            for time, value, integral in zip(times[1:], values[1:], exponent[1:]):
                rows.append((time - times[0], -math.exp(values[0] / nvt) * integral))
                targets.append(value - values[0])
        fitted = _solve(rows, targets)
        if fitted and fitted[0][0] > 0 and fitted[0][1] > 0 and (best is None or fitted[1] < best[1]):
            best = (nvt, fitted[1], fitted[0])
    if best is None:
        raise measure.MeasureError("no diode slope fits the filter node's recovery")
    nvt, _, (rate, weight) = best
    return Filter(kf, rate, nvt, nvt * math.log(rate / weight))


@dataclasses.dataclass
class Gate:
    k0: float
    share: float
    tau: float


def fit_gate(records, kf, vdd):
    """Coupling k0, filter share and tau_G from dG/dt = k0 dV/dt - c D - (G - G_rest) / tau_G.

    The mirror current D integrates to kf dV - dF, so over any window
    G - G_s = (k0 - c kf) dV + c dF - (1 / tau_G) int (G - G_rest) dt, which is linear in its three
    unknowns. The window ends GATE_TAIL after the pulse, because later the moving VB and VR take
    the gate along with them, and a trial that sets stops at the start of regeneration, which couples
    into the gate. Positive trials alone cannot tell the filter share from tau_G, so a negative trial,
    on which the mirror is off, must be among them.
    """
    if not any(record.amplitude < 0 for record in records) or not any(record.amplitude > 0 for record in records):
        raise measure.MeasureError("the gate fit needs trials of both polarities")
    rows, targets = [], []
    for record in records:
        rest = record.rest("g")
        stop = min(record.regenerates(vdd) or record.times[-1], record.start + RISE + TOP + FALL + GATE_TAIL)
        times = _window(record, record.start - 2 * NS, stop)
        gate = [record.at("g", time) for time in times]
        vmon = [record.at("vmon", time) for time in times]
        node = [record.at("f", time) for time in times]
        excess = _integral(times, [value - rest for value in gate])
        for index in range(1, len(times)):
            rows.append((vmon[index] - vmon[0], node[index] - node[0], -excess[index]))
            targets.append(gate[index] - gate[0])
    if len(rows) < 3:
        raise measure.MeasureError("too few gate samples to fit")
    fitted = _solve(rows, targets)
    if fitted is None:
        raise measure.MeasureError("the gate samples do not fix k0, the filter share and tau_G")
    (direct, mirror, decay), _ = fitted
    k0 = direct + mirror * kf
    if not 0 < k0 <= 1 or decay <= 0:
        raise measure.MeasureError(f"the gate fit gives k0 {k0:.3f} and a decay rate of {decay:.3g} /s")
    return Gate(k0, max(mirror * kf / k0, 0.0), 1.0 / decay)


@dataclasses.dataclass
class Latch:
    alpha: float
    clamp: float
    switch: float


def fit_latch(records, vdd, nvt, switch=None):
    """Keeper rate alpha = I_keep / C_A in the trip law dA/dt = alpha (1 - exp((G - VR) / nvt)) of the latch node.

    The sense NMOS carries the keeper current at G = VR, because the replica that sets VR runs at the
    keeper's current density. A fit of the two currents apart went wrong at ss_cold, where it gave a
    negative keeper current. VR is each trial's own rest value. The samples lie where A has left the
    clamp and has not started to regenerate, before the falling edge. The switching level is A where
    node B starts to rise in the set trial nearest its threshold, unless one is given.
    """
    if not records:
        raise measure.MeasureError("no trials to fit the latch on")
    clamp = sum(record.rest("a") for record in records) / len(records)
    if switch is None:
        flips = sorted((record.amplitude, record.regenerates(vdd)) for record in records if record.set)
        flips = [(amplitude, time) for amplitude, time in flips if time is not None]
        if not flips:
            raise measure.MeasureError("no trial set the stage, so the latch's switching level is unknown")
        amplitude, time = flips[0]
        record = next(record for record in records if record.amplitude == amplitude)
        switch = record.at("a", time)
    if not 0 < switch < clamp - CLAMP_MARGIN - SWITCH_MARGIN:
        raise measure.MeasureError(f"the latch switches at {switch:.3f} V against a clamp at {clamp:.3f} V")

    segments = []
    for record in records:
        reference = record.rest("vr")
        stop = record.start + RISE + TOP - EDGE_GUARD
        regenerates = record.regenerates(vdd)
        if regenerates is not None:
            stop = min(stop, regenerates)
        segment = []
        for time, gate, node in zip(record.times, record.waves["g"], record.waves["a"]):
            usable = record.start + RISE < time < stop and switch + SWITCH_MARGIN < node < clamp - CLAMP_MARGIN
            if usable:
                segment.append((time, gate - reference, node))
            elif segment:
                segments.append(segment)
                segment = []
        if segment:
            segments.append(segment)
    segments = [segment for segment in segments if len(segment) >= 3]
    if not segments:
        raise measure.MeasureError("no trial moved the latch node far enough to fit the trip law")

    product = square = 0.0
    for segment in segments:
        times = [time for time, _, _ in segment]
        excess = _integral(times, [1.0 - math.exp(overdrive / nvt) for _, overdrive, _ in segment])
        for (_, _, node), integral in zip(segment[1:], excess[1:]):
            product += integral * (node - segment[0][2])
            square += integral * integral
    if square == 0 or product <= 0:
        raise measure.MeasureError("the latch node does not fall while the sense NMOS is driven past VR")
    return Latch(product / square, clamp, switch)


def marks(start):
    """Step ends over the pulse that starts at start and the latch decision after it."""
    return [start + index * MARK for index in range(round(MARKED / MARK) + 1)]


def check_marks(times, marks):
    """Fail unless a time point lies at every mark, as it does when the step marks reached ngspice."""
    missing = [mark for mark in marks if not any(abs(time - mark) <= 1e-3 * MARK for time in times)]
    if missing:
        raise ModelError(f"{len(missing)} of {len(marks)} step marks have no time point, first at {missing[0] / NS:.1f} ns, "
                         "so the marks did not reach ngspice")


def thermal_voltage(temp):
    return 1.380649e-23 * (temp + 273.15) / 1.602176634e-19


def stage_parameters(records, vdd, temp, stage=1, keeper=500e-9):
    """Model parameters of one stage (1 to 4) measured on transistor trials, as the model names them.

    The latch fit gives the keeper current over the latch node capacitance only, so the keeper
    current keeps its design value and the capacitance follows from it. Stage 1 also gives the
    parameters that the model's stages share.
    """
    if stage not in range(1, STAGES + 1):
        raise measure.MeasureError(f"the model has no stage {stage}")
    if not records:
        raise measure.MeasureError(f"no trials to measure stage {stage}'s parameters on")
    thermal = thermal_voltage(temp)
    filter_node = fit_filter(records, thermal)
    gate = fit_gate(records, filter_node.kf, vdd)
    latch = fit_latch(records, vdd, SENSE_SLOPE * thermal)
    drops = [record.rest("vr") - record.rest("g") for record in records]
    found = {
        "k0": gate.k0, "share": gate.share, "tau_g": gate.tau,
        "kf": filter_node.kf, "rate": filter_node.rate, "n_filter": filter_node.nvt / thermal,
        "dv": sum(drops) / len(drops),
        "ikeep": keeper, "ca": keeper / latch.alpha, "irep": keeper,
        "a_clamp": latch.clamp, "a_switch": latch.switch,
    }
    parameters = {f"{name}_{stage}": value for name, value in found.items()}
    if stage == 1:
        parameters.update(n_sense=SENSE_SLOPE, vr_rest=sum(record.rest("vr") for record in records) / len(records))
    return parameters


def agreement(model_thresholds, transistor_thresholds, model_short, transistor_short):
    """The model's thresholds against the transistors' in percent, by figure name.

    Thresholds are given by stage, 1 to 4, for the standard pulse, and the short ones are Q[0]'s for
    the shorter pulse.
    """
    stages = list(range(1, STAGES + 1))
    for what, values in (("model", model_thresholds), ("transistor", transistor_thresholds)):
        if sorted(values) != stages:
            raise measure.MeasureError(f"the {what} thresholds are given for stages {sorted(values)}, not 1 to {STAGES}")
    figures = {f"thr{stage}_err_pct": measure.error_pct(model_thresholds[stage], transistor_thresholds[stage]) for stage in stages}
    figures["thr1_25_err_pct"] = measure.error_pct(model_short, transistor_short)
    return figures


# the model in ngspice

def model_card(parameters, name="sentad_va"):
    words = [f"{key}={value:.6g}" for key, value in sorted(parameters.items())]
    lines = [f".model {name} {MODULE}"] + ["+ " + " ".join(words[index:index + 6]) for index in range(0, len(words), 6)]
    return "\n".join(lines)


def model_deck(parameters, vdd, vmon, temp):
    """A trial deck around the model: VMON through 50 ohm, pins through 1 kohm, 50 fF loads and 1 uA into IBIAS."""
    pins = " ".join(f"trim{stage}_{bit}" for stage in range(1, STAGES + 1) for bit in range(4))
    lines = ["sentad model trial", f".temp {temp:g}", f".param vdd={vdd:g} vmon={vmon:g}", model_card(parameters),
             f"nmodel vmon ibias pd clr {pins} q0 q1 q2 q3 rdy vdd vss sentad_va",
             "vdd vdd 0 {vdd}", "vss vss 0 0", "iref vdd ibias 1u",
             "vvmon vmon_drive 0 pwl(0 {vmon} 1 {vmon})", "rvmon vmon_drive vmon 50",
             "vclr clr_drive 0 pwl(0 {vdd} 1 {vdd})", "rclr clr_drive clr 1k",
             "vpd pd_drive 0 pwl(0 0 1 0)", "rpd pd_drive pd 1k"]
    for stage in range(1, STAGES + 1):
        for bit in range(4):
            level = vdd * ((bench.MID_CODE >> bit) & 1)
            lines += [f"vtrim{stage}_{bit} trim{stage}_{bit}_drive 0 pwl(0 {level:g} 1 {level:g})",
                      f"rtrim{stage}_{bit} trim{stage}_{bit}_drive trim{stage}_{bit} 1k"]
    lines += [f"c{output} {output} 0 50f" for output in (*bench.OUTPUTS, "rdy")]
    lines += [".control", "set num_threads=1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


class ModelTrials:
    """Pulses on the model from its own operating point with CLR asserted, as bench.Trials runs them on the transistors."""

    def __init__(self, session, folder, parameters, vdd, vmon, temp, osdi=OSDI):
        if not Path(osdi).is_file():
            raise ModelError(f"no compiled model at {osdi}; run make model")
        self.session = session
        self.vdd, self.vmon = vdd, vmon
        self.count = 0
        self.sources = {}
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / "model.sp"
        path.write_text(model_deck(parameters, vdd, vmon, temp))
        if not _osdi_loaded(session, MODULE):
            session.command(f"osdi {osdi}")
        session.load(path)

    def _set(self, source, points):
        if self.sources.get(source) != points:
            values = " ".join(f"{time:.9g} {level:.9g}" for time, level in points)
            self.session.command(f"alter @{source}[pwl] = [ {values} ]")
            self.sources[source] = points

    def pulse(self, amplitude, codes, width=bench.WIDTH):
        """Bits after one pulse of the given width between the middles of its edges, read as bench.Trials reads them."""
        for stage, code in enumerate(codes):
            for bit in range(4):
                level = self.vdd * ((code >> bit) & 1)
                self._set(f"vtrim{stage + 1}_{bit}", ((0.0, level), (1.0, level)))
        start = bench.T_PULSE
        top = bench.flat_top(width)
        vmon = ((0.0, self.vmon), (start, self.vmon), (start + RISE, self.vmon + amplitude),
                (start + RISE + top, self.vmon + amplitude), (start + RISE + top + FALL, self.vmon))
        clear = ((0.0, self.vdd), (bench.T_CLEAR, self.vdd), (bench.T_CLEAR + 1 * NS, 0.0))
        self._set("vvmon", vmon)
        self._set("vclr", clear)
        read = start + RISE + top + FALL + (READ if amplitude > 0 else bench.LATE_READ)
        self.session.transient(bench.STEP, read + 5 * NS, [f"v({node})" for node in bench.OUTPUTS], bench.MAX_STEP)
        self.count += 1
        times = self.session.vector("time")
        armed = [measure.value_at(times, self.session.vector(f"v({node})"), bench.ARMED, node) for node in bench.OUTPUTS]
        if any(measure.read_bits(armed, self.vdd)):
            raise ModelError(f"the model's latches read {measure.code_text(measure.read_bits(armed, self.vdd))} before the pulse")
        return measure.read_bits([measure.value_at(times, self.session.vector(f"v({node})"), read, node) for node in bench.OUTPUTS],
                                 self.vdd)

    def threshold(self, stage, codes, target, bracket=MODEL_BRACKET, width=bench.WIDTH):
        """The bisected threshold of one stage; a threshold at an end of the searched range is an error."""
        low_share, high_share, steps, extensions = bracket
        low, high = target * low_share, target * high_share
        value, final = measure.bisect_threshold(lambda amplitude: bool(self.pulse(amplitude, codes, width)[stage]), low, high,
                                                steps, extensions)
        reach = (max(low - extensions * (high - low), 0.0), high + extensions * (high - low))
        if final[0] <= reach[0] or final[1] >= reach[1]:
            raise measure.MeasureError(f"the model's threshold of stage {stage + 1} lies outside {reach[0]:.3f} to {reach[1]:.3f} V")
        return value


def _osdi_loaded(session, module):
    """Whether a model of this name is known to the session already, from SPICE_USERINIT_DIR's .spiceinit or an earlier load."""
    try:
        printed = session.command(f"devhelp {module}")
    except SpiceError:
        return False
    return any(module in line.lower() for line in printed)


# transistor trials that the model benches share

CODES = [bench.MID_CODE] * len(bench.TARGETS)

# Fit trials lie just below and above the bisected bracket, so that the latch node covers the
# overdrives that decide the threshold, and one negative trial, shared by every stage, lets the gate
# fit tell the filter share from tau_G.
BELOW, ABOVE = 0.96, 1.08
NEGATIVE = -0.75 * bench.TARGETS[0]

# The 25 ns threshold lies above the 50 ns one, so its bracket starts there: 3 steps over +25%
# resolve 3.1% of the 50 ns threshold, and one extension reaches from -25% to +50%.
SHORT_WIDTH = 25 * NS
SHORT_BRACKET = (1.0, 1.25, 3, 1)


def transistor_threshold(trials, stage, bracket, scale, width=bench.WIDTH, what="threshold"):
    """A stage's bisected threshold at code 8 and its final bracket; a threshold at an end of the searched range is an error."""
    low, high, steps, extensions = bracket
    value, (clear, setting) = trials.threshold(stage - 1, CODES, scale * low, scale * high, steps, extensions, width)
    reach = (scale * (low - extensions * (high - low)), scale * (high + extensions * (high - low)))
    if clear <= reach[0] or setting >= reach[1]:
        raise measure.MeasureError(f"the Q[{stage - 1}] {what} lies outside {reach[0]:.3f} to {reach[1]:.3f} V")
    bench.log(f"Q[{stage - 1}] transistor {what} {value:.4f} V, bracket {clear:.4f} to {setting:.4f} V")
    return value, (clear, setting)


def fit_trial(trials, amplitude, probes):
    """One 50 ns pulse with the inner nodes of the given stages probed; a Record for each stage."""
    read = bench.T_PULSE + bench.PULSE + bench.READ
    stop = read + 5 * NS
    stops = [mark for mark in marks(bench.T_PULSE) if mark <= stop]
    saved = [node for nodes in probes.values() for node in nodes.values()]
    (bits,), times, waves = trials.run(CODES, trials.excursion(amplitude), stop, [read], saved, marks=stops, armed=bench.ARMED)
    check_marks(times, stops)
    bench.log(f"fit trial at {amplitude:+.4f} V: {measure.code_text(bits)}")
    return {stage: Record(amplitude, bench.T_PULSE, bool(bits[stage - 1]), times,
                                {role: waves[node] for role, node in nodes.items()})
            for stage, nodes in probes.items()}


def measure_stages(trials, probes, vdd, temp, where=""):
    """The transistors' thresholds at code 8 of the probed stages, and the model parameters fitted on them."""
    found, records = {}, {stage: [] for stage in probes}
    for stage in probes:
        found[stage] = transistor_threshold(trials, stage, bench.MID_CODE_BRACKET, bench.TARGETS[stage - 1])
    for stage, (_, (clear, setting)) in found.items():
        for amplitude in (clear * BELOW, setting * ABOVE):
            records[stage].append(fit_trial(trials, amplitude, {stage: probes[stage]})[stage])
    for stage, record in fit_trial(trials, NEGATIVE, probes).items():
        records[stage].append(record)

    parameters = {}
    for stage in probes:
        fitted = stage_parameters(records[stage], vdd, temp, stage)
        bench.log(f"stage {stage} parameters{where}: " + ", ".join(f"{name} {value:.6g}" for name, value in fitted.items()))
        parameters.update(fitted)
    return {stage: value for stage, (value, _) in found.items()}, parameters
