"""Trim code of each stage, searched on the simulated macro or through a tester."""

import argparse
import sys
from pathlib import Path

from . import measure, script
from .bench import CODES, MID_CODE, TARGETS, TRIM_OFFSET

ANSWERS = ("set", "clear")

DESCRIPTION = """\
Trim search through a tester. Each pulse is asked for on standard output as one line,

  pulse stage=2 code=6 amplitude=0.320000 trim=7,6,8,8

and the tester answers set or clear on standard input, once the pulse is over. The search stops
with an error, and writes no codes, on an answer that is missing or cannot be read.

The tester holds the part at 27 C with VDD and VMON at 1.8 V. For each pulse it asserts CLR,
loads the trim word (TRIM1 first) and keeps CLR for at least 500 ns after that, releases CLR,
waits for RDY, then raises VMON by the amplitude (in V) through 50 ohm with 5 ns edges for 50 ns.
The answer is set when Q of that stage (stage 1 is Q[0]) reads 1 at 150 ns after the pulse.

The search finds each stage's nearest code when every pulse meets settled sense gates. 500 ns of
CLR leaves part of a move of several codes on the gates, so after a change to a lower code the
thresholds read high at first. With 500 ns of CLR and a pulse soon after RDY, the search can end
one code below the nearest.

An answer file can stand in for the tester. Each line holds one answer in order, either the word
set or clear alone or after the exact request that it answers. Lines that start with # are skipped.
"""


class TrimError(ValueError):
    """An answer is missing or cannot be read, or the answers do not fit the search."""


def search(sets, targets=TARGETS, offset=TRIM_OFFSET, codes=CODES, start=MID_CODE, report=None):
    """Nearest code of each stage in turn, one pulse at a time.

    sets(stage, word, amplitude) gives one pulse with the trim word (a code for each stage) and tells
    whether that stage set. Earlier stages keep the code found for them and later stages stay at the
    start code. report(stage, code, trials) is called as each stage is done.
    Returns the codes and each stage's (code, amplitude, set) trials.
    """
    word = [start] * len(targets)
    record = []
    for stage, target in enumerate(targets):
        def pulse(code, amplitude):
            trial = list(word)
            trial[stage] = code
            return sets(stage, tuple(trial), amplitude)

        word[stage], trials = measure.trim_code(pulse, target, offset, codes)
        record.append(trials)
        if report:
            report(stage, word[stage], trials)
    return word, record


def describe(stage, code, trials):
    steps = ", ".join(f"{tried} at {amplitude:.4f} V {'set' if result else 'clear'}" for tried, amplitude, result in trials)
    return f"stage {stage + 1}: code {code} from {steps}"


def request(stage, word, amplitude):
    return f"pulse stage={stage + 1} code={word[stage]} amplitude={amplitude:.6f} trim={','.join(str(code) for code in word)}"


class Tester:
    """Pulses asked of a tester, one request line out and one answer line back for each."""

    def __init__(self, answers, requests=None, source="the tester"):
        self.answers = answers
        self.requests = requests
        self.source = source
        self.count = 0

    def __call__(self, stage, word, amplitude):
        asked = request(stage, word, amplitude)
        self.count += 1
        if self.requests is not None:
            try:
                self.requests.write(asked + "\n")
                self.requests.flush()
            except BrokenPipeError:
                raise TrimError(f"{self.source} stopped listening at pulse {self.count} ({asked})") from None
        line = self._next_line()
        if line is None:
            raise TrimError(f"{self.source} gave no answer to pulse {self.count} ({asked})")
        return self._read(line, asked)

    def _next_line(self):
        while True:
            line = self.answers.readline()
            if not line:
                return None
            if not line.lstrip().startswith("#"):
                return line

    def _read(self, line, asked):
        words = line.split()
        if not words:
            raise TrimError(f"{self.source} gave an empty answer to pulse {self.count} ({asked})")
        answer = words[-1].lower()
        if answer not in ANSWERS:
            raise TrimError(f"{self.source} answered pulse {self.count} ({asked}) with {line.strip()!r}, not set or clear")
        echoed = " ".join(words[:-1])
        if echoed and echoed != asked:
            raise TrimError(f"answer {self.count} of {self.source} is for {echoed!r}, but the search asked for {asked!r}")
        return answer == "set"

    def finish(self):
        """Refuse answers left over in a file once the search is done, since they belong to some other search."""
        if self.requests is not None:
            return
        line = self._next_line()
        if line is not None:
            raise TrimError(f"{self.source} holds more answers than the {self.count} pulses of the search, "
                            f"from {line.strip()!r} on")


def write_codes(path, codes):
    """The codes as trim1 = N lines, written to a temporary file first so that a failure leaves no partial file."""
    script.write_atomic(path, "".join(f"trim{stage + 1} = {code}\n" for stage, code in enumerate(codes)))


def run(tester, output, log=lambda text: print(text, file=sys.stderr, flush=True)):
    codes, _ = search(tester, report=lambda stage, code, trials: log(describe(stage, code, trials)))
    tester.finish()
    ends = measure.count_end_codes(codes, CODES)
    if ends:
        log(f"{ends} of {len(codes)} stages trimmed to code 0 or {CODES - 1}, at the end of the trim range")
    write_codes(output, codes)
    log(f"codes {' '.join(str(code) for code in codes)} written to {output} after {tester.count} pulses")
    return codes


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m sentad.trim", description=DESCRIPTION,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("-o", "--output", required=True, help="file for the four codes, one trimN = CODE line each")
    parser.add_argument("-a", "--answers", help="read the answers from this file in place of standard input")
    options = parser.parse_args(arguments)

    output = Path(options.output)
    if not output.parent.is_dir():
        print(f"error: the folder of {output} does not exist", file=sys.stderr)
        return 1
    try:
        if options.answers:
            with open(options.answers) as answers:
                run(Tester(answers, source=f"the answer file {options.answers}"), output)
        else:
            run(Tester(sys.stdin, sys.stdout), output)
    except (TrimError, measure.MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
