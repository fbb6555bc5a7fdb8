"""Long records on the Verilog-A model, each written as a Markdown table."""

import argparse
import bisect
import dataclasses
import math
import re
import sys
import time
from pathlib import Path

from . import bench, measure, model, script
from .sequence import FALL, NS, READ, RISE, TOP
from .spice import Session, SpiceError

GENERATOR = "sentad/records.py"
CODES = range(bench.CODES)
WIDTHS = (10, 20, 30, 50, 75, 100, 150, 200)
SPACINGS = (20, 50, 100, 200, 500, 1000, 2000)
# a first pulse below the stage's own threshold, and the largest negative pulse of the specification
FIRST_SHARE = 0.8
FIRST_NEGATIVE = -0.5
BURST_RATES = (5e3, 100e3)
BURST_PULSES = 75
BURST_SHARES = (0.9, 1.1)
BURST_NEGATIVE = -0.5
# Between burst pulses nothing moves but the slow recovery, so a burst takes steps of up to 1 us, and
# the breakpoints of its source bring the steps down again at every edge.
BURST_STEP = 1000 * NS

PARAMETER_LINE = re.compile(r"^stage (\d+) parameters: (.+)$")
PARAMETER = re.compile(r"^([a-z][a-z0-9_]*) (\S+)$")
HEADER_VALUE = re.compile(r"^\.(temp|param (vdd|vmon)=)\s*(\S+)\s*$", re.IGNORECASE)
FAILURES = (SpiceError, measure.MeasureError, model.ModelError)


class RecordError(ValueError):
    """The model bench's run cannot be read, so no record can be made at its corner."""


@dataclasses.dataclass
class Corner:
    name: str
    temp: float
    vdd: float
    vmon: float
    parameters: dict
    folder: Path


def _finite(text, what):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{what} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{what} is {text!r}, not a finite number")
    return value


def read_parameters(lines, source="the log"):
    """Model parameters from the model bench's 'stage N parameters: name value, ...' lines, one for every stage."""
    parameters, stages = {}, []
    for line in lines:
        match = PARAMETER_LINE.match(line.strip())
        if not match:
            continue
        stage = int(match.group(1))
        if stage in stages:
            raise RecordError(f"{source} gives the parameters of stage {stage} twice")
        stages.append(stage)
        for pair in match.group(2).split(","):
            found = PARAMETER.match(pair.strip())
            if not found:
                raise RecordError(f"{source} gives the parameter {pair.strip()!r}, not a name and a number")
            parameters[found.group(1)] = _finite(found.group(2), f"{found.group(1)} in {source}")
    if not parameters:
        raise RecordError(f"{source} holds no model parameters")
    missing = [str(stage) for stage in range(1, model.STAGES + 1) if stage not in stages]
    if missing:
        raise RecordError(f"{source} gives no parameters of stage {', '.join(missing)}")
    return parameters


def read_conditions(lines, source="the header"):
    """Temperature, supply and VMON rest from the last .temp and .param lines of a signoff header, and its title."""
    values = {}
    for line in lines:
        match = HEADER_VALUE.match(line.strip())
        if match:
            key = "temp" if match.group(1).lower() == "temp" else match.group(2).lower()
            values[key] = _finite(match.group(3), f"{key} in {source}")
    missing = [key for key in ("temp", "vdd", "vmon") if key not in values]
    if missing:
        raise RecordError(f"{source} sets no {', '.join(missing)}")
    title = lines[0].lstrip("*").strip() if lines and lines[0].startswith("*") else ""
    return title, values["temp"], values["vdd"], values["vmon"]


def read_corner(folder):
    """The parameters and conditions of one run of the model bench, from its folder."""
    folder = Path(folder)
    texts = {}
    for name in ("command.log", "header.spice"):
        try:
            texts[name] = (folder / name).read_text().splitlines()
        except OSError as error:
            raise RecordError(f"cannot read {folder / name}: {error.strerror}") from None
    parameters = read_parameters(texts["command.log"], str(folder / "command.log"))
    title, temp, vdd, vmon = read_conditions(texts["header.spice"], str(folder / "header.spice"))
    return Corner(title or folder.name, temp, vdd, vmon, parameters, folder)


# trials

class Trials(model.ModelTrials):
    """Model trials with any VMON waveform, read as the benches read the transistors."""

    def __init__(self, session, folder, corner, osdi):
        super().__init__(session, folder, corner.parameters, corner.vdd, corner.vmon, corner.temp, osdi)
        self.folder, self.corner, self.osdi = folder, corner, osdi

    def bits(self, codes, vmon, reads, largest=bench.MAX_STEP):
        for stage, code in enumerate(codes):
            for bit in range(4):
                level = self.vdd * ((code >> bit) & 1)
                self._set(f"vtrim{stage + 1}_{bit}", ((0.0, level), (1.0, level)))
        self._set("vvmon", tuple((moment, self.vmon + level) for moment, level in vmon))
        self._set("vclr", ((0.0, self.vdd), (bench.T_CLEAR, self.vdd), (bench.T_CLEAR + 1 * NS, 0.0)))
        self.session.transient(bench.STEP, max(reads) + 5 * NS, [f"v({node})" for node in bench.OUTPUTS], largest)
        self.count += 1
        missed = missed_edges(self.session.vector("time"), [moment for moment, _ in vmon[1:]])
        if missed:
            raise model.ModelError(f"the run has no time point at {missed} of the {len(vmon) - 1} pulse corners")
        return read_codes(self.session, self.vdd, reads)


def read_codes(session, vdd, reads):
    """Bits at each read time, after checking that every latch was clear just before the first excursion."""
    times = session.vector("time")
    outputs = [session.vector(f"v({node})") for node in bench.OUTPUTS]

    def at(moment):
        return measure.read_bits([measure.value_at(times, values, moment, node) for node, values in zip(bench.OUTPUTS, outputs)], vdd)

    if any(at(bench.ARMED)):
        raise model.ModelError(f"the model's latches read {measure.code_text(at(bench.ARMED))} before the first pulse")
    return [at(moment) for moment in reads]


def pulse(start, amplitude, width):
    """Breakpoints of one pulse with 5 ns edges, whose width counts from the middle of each edge."""
    top = width - 0.5 * (RISE + FALL)
    if top <= 0:
        raise measure.MeasureError(f"a pulse of {width / NS:g} ns is shorter than its edges")
    return [(start, 0.0), (start + RISE, amplitude), (start + RISE + top, amplitude), (start + RISE + top + FALL, 0.0)]


def pulses(*shapes):
    return [(0.0, 0.0), *[point for shape in shapes for point in shape]]


def threshold(sets, target, bracket=model.MODEL_BRACKET):
    """Bisected threshold as a number, or a text where it lies past the searched range."""
    low_share, high_share, steps, extensions = bracket
    low, high = target * low_share, target * high_share
    value, (final_low, final_high) = measure.bisect_threshold(sets, low, high, steps, extensions)
    reach = (low - extensions * (high - low), high + extensions * (high - low))
    if final_low <= reach[0]:
        return f"below {reach[0]:.4f}"
    if final_high >= reach[1]:
        return f"above {reach[1]:.4f}"
    return value


class Record:
    """The rows of one record, and every cell that failed with its reason."""

    def __init__(self):
        self.rows = []
        self.failures = []

    def value(self, what, work):
        """What work() gives, or None with the failure listed."""
        try:
            return work()
        except FAILURES as error:
            self.failures.append(f"{what}: {error}")
            return None

    def cell(self, what, work):
        return text(self.value(what, work))


def text(value):
    if value is None:
        return "failed"
    return f"{value:.4f}" if isinstance(value, float) else str(value)


# records

NOMINAL = [bench.MID_CODE] * len(bench.TARGETS)
PULSE_WIDTH = TOP + 0.5 * (RISE + FALL)


def single_threshold(trials, stage, codes=NOMINAL, width=PULSE_WIDTH):
    read = bench.T_PULSE + width + 0.5 * (RISE + FALL) + READ

    def sets(amplitude):
        (bits,) = trials.bits(codes, pulses(pulse(bench.T_PULSE, amplitude, width)), [read])
        return bool(bits[stage])

    return threshold(sets, bench.TARGETS[stage])


def single_thresholds(trials, record):
    return [record.value(f"Q[{stage}] alone", lambda: single_threshold(trials, stage)) for stage in range(len(bench.TARGETS))]


def trim_curves(trials, record):
    for code in CODES:
        row = [str(code)]
        for stage in range(len(bench.TARGETS)):
            codes = list(NOMINAL)
            codes[stage] = code
            row.append(record.cell(f"Q[{stage}] at code {code}", lambda: single_threshold(trials, stage, codes)))
        record.rows.append(row)
    return ["Code", *(f"Q[{stage}] (V)" for stage in range(len(bench.TARGETS)))]


def pulse_width(trials, record):
    for width in WIDTHS:
        record.rows.append([str(width), *(record.cell(f"Q[{stage}] at {width} ns", lambda: single_threshold(trials, stage, width=width * NS))
                                          for stage in range(len(bench.TARGETS)))])
    return ["Width (ns)", *(f"Q[{stage}] (V)" for stage in range(len(bench.TARGETS)))]


def second_threshold(trials, stage, first, spacing):
    """Threshold of a second pulse that starts spacing after the first pulse has ended, without a clear between them."""
    width = PULSE_WIDTH
    first_end = bench.T_PULSE + width + 0.5 * (RISE + FALL)
    second = first_end + spacing
    read = second + width + 0.5 * (RISE + FALL) + READ
    alone = first_end + (READ if first > 0 else bench.LATE_READ)
    (bits,) = trials.bits(NOMINAL, pulses(pulse(bench.T_PULSE, first, width)), [alone])
    if bits[stage]:
        return "set by the first pulse"

    def sets(amplitude):
        (bits,) = trials.bits(NOMINAL, pulses(pulse(bench.T_PULSE, first, width), pulse(second, amplitude, width)), [read])
        return bool(bits[stage])

    return threshold(sets, bench.TARGETS[stage])


def spacing(trials, record):
    singles = single_thresholds(trials, record)
    record.rows.append(["none", "", *(text(value) for value in singles)])
    for spacing_ns in SPACINGS:
        for label in ("positive", "negative"):
            row = [str(spacing_ns), label]
            for stage, single in enumerate(singles):
                if label == "positive" and not isinstance(single, float):
                    row.append("no single threshold")
                    continue
                first = FIRST_SHARE * single if label == "positive" else FIRST_NEGATIVE
                row.append(record.cell(f"Q[{stage}] {spacing_ns} ns after {first:+.4f} V",
                                       lambda: second_threshold(trials, stage, first, spacing_ns * NS)))
            record.rows.append(row)
    return ["Spacing (ns)", "First pulse", *(f"Q[{stage}] (V)" for stage in range(len(bench.TARGETS)))]


class Burst:
    """The model with a burst of pulses on VMON, each burst in a deck of its own.

    Over a 15 ms burst, ngspice stepped over some edges of a periodic pulse source, altered or not,
    but over none of a PWL source loaded with the deck, so each burst is written into its deck and
    every edge is still checked.
    """

    def __init__(self, session, folder, corner, osdi):
        self.session = session
        self.corner = corner
        self.folder = folder
        folder.mkdir(parents=True, exist_ok=True)
        if not model._osdi_loaded(session, model.MODULE):
            session.command(f"osdi {osdi}")

    def deck(self, edges):
        corner = self.corner
        text = model.model_deck(corner.parameters, corner.vdd, corner.vmon, corner.temp)
        points = ["0 {vmon}"] + [f"{moment:.12g} {corner.vmon + level:.6g}" for moment, level in edges]
        source = "vvmon vmon_drive 0 pwl(" + "\n+ ".join(" ".join(points[index:index + 8]) for index in range(0, len(points), 8)) + ")"
        replaced = {"vvmon vmon_drive 0 pwl(0 {vmon} 1 {vmon})": source,
                    "vclr clr_drive 0 pwl(0 {vdd} 1 {vdd})":
                        f"vclr clr_drive 0 pwl(0 {{vdd}} {bench.T_CLEAR:.6g} {{vdd}} {bench.T_CLEAR + 1 * NS:.6g} 0)"}
        for old, new in replaced.items():
            if old not in text:
                raise model.ModelError(f"the model trial deck has no line {old!r} to drive a burst from")
            text = text.replace(old, new)
        path = self.folder / "burst.sp"
        path.write_text(text)
        return path

    def codes(self, amplitude, rate, count):
        """Bits after the first pulse and after the last one."""
        starts = [bench.T_PULSE + index / rate for index in range(count)]
        edges = [point for start in starts for point in pulse(start, amplitude, PULSE_WIDTH)]
        self.session.load(self.deck(edges))
        late = READ if amplitude > 0 else bench.LATE_READ
        first = edges[3][0] + late
        last = edges[-1][0] + late
        # the stop time goes to ngspice with six digits, which at 15 ms round by up to 50 ns
        self.session.transient(bench.STEP, last + BURST_STEP, [f"v({node})" for node in bench.OUTPUTS], BURST_STEP)
        missed = missed_edges(self.session.vector("time"), [moment for moment, _ in edges])
        if missed:
            raise model.ModelError(f"the run has no time point at {missed} of the {len(edges)} pulse corners")
        return read_codes(self.session, self.corner.vdd, [first, last])


def missed_edges(times, corners, tolerance=0.1 * NS):
    """How many of the given moments have no time point within the tolerance."""
    missed = 0
    for moment in corners:
        index = bisect.bisect_left(times, moment - tolerance)
        missed += not (index < len(times) and abs(times[index] - moment) <= tolerance)
    return missed


def eft_burst(trials, record):
    singles = single_thresholds(trials, record)
    for stage, value in enumerate(singles):
        if value is not None and not isinstance(value, float):
            record.failures.append(f"Q[{stage}] has no burst amplitudes, because its threshold lies {value} V")
    amplitudes = [share * value for value in singles if isinstance(value, float) for share in BURST_SHARES]
    burst = Burst(trials.session, trials.folder, trials.corner, trials.osdi)
    for rate in BURST_RATES:
        for amplitude in [*amplitudes, BURST_NEGATIVE]:
            def run():
                single = burst.codes(amplitude, rate, 1)[0]
                first, last = burst.codes(amplitude, rate, BURST_PULSES)
                if first != single:
                    raise measure.MeasureError(f"the first pulse of the burst read {measure.code_text(first)}, "
                                               f"one pulse alone {measure.code_text(single)}")
                return single, last

            try:
                single, last = run()
            except FAILURES as error:
                record.failures.append(f"{amplitude:+.4f} V at {rate / 1e3:g} kHz: {error}")
                record.rows.append([f"{rate / 1e3:g}", f"{amplitude:+.4f}", "failed", "failed", ""])
                continue
            record.rows.append([f"{rate / 1e3:g}", f"{amplitude:+.4f}", measure.code_text(single), measure.code_text(last),
                                "yes" if single == last else "no"])
    return ["Rate (kHz)", "Amplitude (V)", "One pulse", "After the burst", "Same code"]


RECORDS = {
    "trim_curves": ("Trim curves", trim_curves,
                    "Threshold of each stage at every trim code, with the other stages at code 8, for 50 ns pulses."),
    "pulse_width": ("Threshold against pulse width", pulse_width,
                    "Threshold of each stage at code 8 for pulses whose width, counted from the middle of each 5 ns "
                    "edge, runs from 10 to 200 ns."),
    "spacing": ("Threshold after a first pulse", spacing,
                f"Threshold of a second 50 ns pulse that starts the given spacing after a first pulse has ended, "
                f"with no clear between them, at code 8. The positive first pulse is {FIRST_SHARE:g} times the "
                f"stage's own threshold and the negative one is {FIRST_NEGATIVE:g} V. The first row holds the "
                f"thresholds of a pulse alone."),
    "eft_burst": ("Electrical fast transient bursts", eft_burst,
                  f"Code after a burst of {BURST_PULSES} pulses of 50 ns with 5 ns edges at 5 and 100 kHz, as in the "
                  f"burst of IEC 61000-4-4 (Electrical fast transient/burst immunity test), at code 8 and with no clear "
                  f"between the pulses. The amplitudes are {' and '.join(f'{share:g}' for share in BURST_SHARES)} "
                  f"times each stage's own threshold, and {BURST_NEGATIVE:g} V."),
}


def taken_parameters(parameters):
    """Sentences that give the measured parameters, those of each stage first and then those that the stages share."""
    sentences, shared = [], dict(parameters)
    for stage in range(1, model.STAGES + 1):
        suffix = f"_{stage}"
        own = {key[:-len(suffix)]: shared.pop(key) for key in sorted(parameters) if key.endswith(suffix)}
        if own:
            sentences.append(f"Stage {stage} takes " + ", ".join(f"{key} {value:.4g}" for key, value in own.items()) + ".")
    if shared:
        sentences.append("Every stage takes " + ", ".join(f"{key} {value:.4g}" for key, value in sorted(shared.items())) + ".")
    return " ".join(sentences)


def markdown(name, corner, header, record, seconds):
    title, _, about = RECORDS[name]
    lines = [f"# {title}", "",
             f"{about} The figures come from the Verilog-A model (module {model.MODULE}), not from transistors. "
             f"The model runs at {corner.temp:g} C with VDD at {corner.vdd:g} V and VMON resting at {corner.vmon:g} V, "
             f"the conditions of the {corner.name} run of the model bench, and takes the parameters that this run "
             f"measured on the transistors of every stage. {taken_parameters(corner.parameters)} Parameters that the bench "
             f"does not measure, such as the timers, the trim law's fixed part and the latch's feedback strength, keep "
             f"the model's defaults. VMON is driven through 50 ohm, every trial "
             f"starts from the operating point with CLR asserted, and the code is read {READ / NS:g} ns after the last "
             f"pulse ({bench.LATE_READ / NS:g} ns after a negative one). "
             f"Thresholds are bisected to 0.05% of each stage's target.", "",
             f"Written by {GENERATOR} (make records) in {seconds:.0f} CPU-s.", "",
             "| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in record.rows]
    lines += ["", "## Failures", ""]
    lines += [f"- {failure}" for failure in record.failures] or ["None."]
    return "\n".join(lines) + "\n"


def write(path, text):
    script.write_atomic(path, text)


def make(name, run_folder, output, osdi=model.OSDI, work=None):
    """Run one record on the model at the model bench's corner and write it; the count of failed cells."""
    corner = read_corner(run_folder)
    work = Path(work or Path("build") / "records" / name)
    work.mkdir(parents=True, exist_ok=True)
    started = time.process_time()
    with open(work / "ngspice.log", "w") as spice_log:
        session = Session(spice_log)
        session.start()
        record = Record()
        _, run, _ = RECORDS[name]
        header = run(Trials(session, work, corner, osdi), record)
    write(output, markdown(name, corner, header, record, time.process_time() - started))
    return len(record.failures)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m sentad.records")
    parser.add_argument("record", choices=sorted(RECORDS))
    parser.add_argument("run", help="folder of one run of the model bench, with its command.log and header.spice")
    parser.add_argument("output", help="Markdown file for the record")
    parser.add_argument("--osdi", default=str(model.OSDI), help="compiled model")
    parser.add_argument("--work", help="folder for decks and the ngspice log (default: build/records/RECORD)")
    options = parser.parse_args(arguments)
    try:
        failed = make(options.record, options.run, options.output, options.osdi, options.work)
    except (RecordError, *FAILURES, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if failed:
        print(f"error: {failed} cells of {options.output} failed, as its list of failures says", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
