"""The function sequence: pulses of both polarities, clears, a trim change and a power-down cycle in one transient."""

import dataclasses

NS = 1e-9

CLEAR = 300 * NS
TRIM_HOLD = 350 * NS
TRIM_LEAD = 50 * NS
ARM = 200 * NS
RISE = 5 * NS
TOP = 45 * NS
FALL = 5 * NS
# The latch settles within about 40 ns of a pulse's end at every corner, so pulse trials read their
# codes 60 ns after it. The function sequence keeps 150 ns, as firmware reads a code no sooner, and
# its pulses keep their spacing, which sets how far each filter node has recovered from the last pulse.
READ = 60 * NS
FUNCTION_READ = 150 * NS
POWER_DOWN = 2000 * NS
WAKE_READ = 1000 * NS
EDGE = 1 * NS

# the trim change loads this code on every stage under CLR
ALTERNATE_CODE = 15

# Runs across a power-down cycle carry a source with breakpoints WAKE_MARK_SPACING apart from each PD
# release over WAKE_MARK_SPAN, because the wake timer ends the wake interval on an internal edge that
# a 20 ns step can jump across; the rest of such a run takes 20 ns steps.
WAKE_MARK_SPACING = 5 * NS
WAKE_MARK_SPAN = 1005 * NS
# The clear hold releases the latches on an internal schmitt edge, 40 ns after CLR falls at ff, -20 C,
# 1.62 V and up to 145 ns at ss_cold. A step of 6 ns across it set stage 4's latch at ff, -20 C,
# 1.62 V, so runs across a clear carry breakpoints HOLD_MARK_SPACING apart over HOLD_MARK_WINDOW
# after each CLR release.
HOLD_MARK_SPACING = 3 * NS
HOLD_MARK_WINDOW = (20 * NS, 161 * NS)
# the wake-up deck releases PD at this time in every trial
WAKEUP_RELEASE = 2001 * NS

# RDY is read low inside CLR, inside the clear hold (90 to 145 ns after CLR falls over corners),
# in power-down and inside the wake interval (350 to 700 ns), and high at every code read
HELD_READ = 40 * NS
WAKE_HELD_READ = 200 * NS


@dataclasses.dataclass(frozen=True)
class Step:
    amplitude: float
    expected: str
    clear: bool = True
    trim: str = ""
    power_down: bool = False


FUNCTION = (
    Step(0.10, "0000"),
    Step(0.26, "0001"),
    Step(0.41, "0011"),
    Step(0.65, "0111"),
    Step(0.95, "1111"),
    Step(0.65, "0111"),
    Step(0.41, "0011"),
    Step(0.26, "0001"),
    Step(0.10, "0000"),
    Step(-0.50, "0000"),
    Step(0.41, "0011"),
    Step(-0.50, "0011", clear=False),
    # code 15 raises every threshold by 1.5 to 1.7 times over the codes that trim picks, so 0.42 V
    # lies above Q[0] and below Q[1] whatever the trimmed codes
    Step(0.42, "0001", trim="alternate"),
    Step(0.41, "0011", trim="back"),
    Step(0.95, "1111"),
    Step(0.0, "0000", clear=False, power_down=True),
    Step(0.41, "0011", clear=False),
)


@dataclasses.dataclass
class Timeline:
    vmon: list
    clear: list
    power_down: list
    reads: list
    ready: list = dataclasses.field(default_factory=list)
    trim_alternate: float = 1.0
    trim_back: float = 2.0

    @property
    def stop(self):
        return self.reads[-1][0] + 10 * NS


def build(steps=FUNCTION):
    """Source breakpoints (time, level) with levels as shares of VDD, VMON levels relative to rest."""
    vmon, clear, power_down, reads = [(0.0, 0.0)], [(0.0, 1)], [(0.0, 0)], []
    timeline = Timeline(vmon, clear, power_down, reads)
    time = 0.0
    for step in steps:
        if step.power_down:
            power_down += [(time, 0), (time + EDGE, 1), (time + POWER_DOWN, 1), (time + POWER_DOWN + EDGE, 0)]
            timeline.ready += [(time + POWER_DOWN / 2, 0), (time + POWER_DOWN + EDGE + WAKE_HELD_READ, 0)]
            time += POWER_DOWN + EDGE + WAKE_READ
            reads.append((time, step.expected))
            timeline.ready.append((time, 1))
            continue
        if step.clear:
            if time > 0:
                clear += [(time, 0), (time + EDGE, 1)]
            release = time + CLEAR
            if step.trim:
                change = time + TRIM_LEAD
                if step.trim == "alternate":
                    timeline.trim_alternate = change
                else:
                    timeline.trim_back = change
                release = change + TRIM_HOLD
            clear += [(release, 1), (release + EDGE, 0)]
            timeline.ready += [(release - HELD_READ, 0), (release + EDGE + HELD_READ, 0)]
            start = release + EDGE + ARM
        else:
            start = time + ARM
        vmon += [(start, 0.0), (start + RISE, step.amplitude), (start + RISE + TOP, step.amplitude),
                 (start + RISE + TOP + FALL, 0.0)]
        time = start + RISE + TOP + FALL + FUNCTION_READ
        reads.append((time, step.expected))
        timeline.ready.append((time, 1))
        time += 10 * NS
    return timeline


def _time(seconds):
    return f"{seconds / NS:.6g}n"


def _pwl(points, level):
    words = [f"{_time(time)} {level(value)}" for time, value in points]
    lines, line = [], "pwl("
    for word in words:
        if len(line) + len(word) > 100:
            lines.append(line.rstrip())
            line = "+ "
        line += word + " "
    lines.append(line.rstrip() + ")")
    return lines


def _vmon_level(value):
    if value == 0:
        return "{vmon}"
    return f"{{vmon{value:+.4g}}}"


def _digital_level(value):
    return "{vdd}" if value else "0"


def sources(timeline):
    """SPICE lines for the VMON, CLR and PD drivers and the trim change times."""
    lines = ["vvmon vmon_drive 0 " + "\n".join(_pwl(timeline.vmon, _vmon_level)),
             "vclr clr_drive 0 " + "\n".join(_pwl(timeline.clear, _digital_level)),
             "vpd pd_drive 0 " + "\n".join(_pwl(timeline.power_down, _digital_level)),
             f".param code_alt={ALTERNATE_CODE} t_alt={_time(timeline.trim_alternate)} t_back={_time(timeline.trim_back)}"]
    return "\n".join(lines) + "\n"


def read_table(timeline):
    """Read times and expected code values, and RDY's read times and levels, as ngspice vectors."""
    times = " ".join(f"{time:.6g}" for time, _ in timeline.reads)
    codes = " ".join(str(int(code, 2)) for _, code in timeline.reads)
    ready_times = " ".join(f"{time:.6g}" for time, _ in timeline.ready)
    ready_levels = " ".join(str(level) for _, level in timeline.ready)
    return (f"compose read_times values {times}\ncompose read_codes values {codes}\n"
            f"compose ready_times values {ready_times}\ncompose ready_levels values {ready_levels}\n")


def releases(timeline):
    """The PD release times of a timeline."""
    return [time for (time, level), (_, before) in zip(timeline.power_down[1:], timeline.power_down) if before and not level]


def clear_releases(timeline):
    """The CLR release times of a timeline."""
    return [time for (time, level), (_, before) in zip(timeline.clear[1:], timeline.clear) if before and not level]


def marks(times, spacing=WAKE_MARK_SPACING, start=0.0, stop=WAKE_MARK_SPAN):
    """Breakpoints spacing apart from start to stop after each of the times."""
    steps = range(round(start / spacing), round(stop / spacing))
    return [time + step * spacing for time in times for step in steps]


def marker(times, spacing=WAKE_MARK_SPACING, start=0.0, stop=WAKE_MARK_SPAN):
    """SPICE lines of a zero-volt source with breakpoints spacing apart from start to stop after each of the times."""
    return mark_source(marks(times, spacing, start, stop))


def sequence_marker(timeline):
    """The marker source of a timeline: over the wake interval after each PD release and the clear hold after each CLR release."""
    return mark_source(marks(releases(timeline)) + marks(clear_releases(timeline), HOLD_MARK_SPACING, *HOLD_MARK_WINDOW))


def mark_source(marks):
    """SPICE lines of a zero-volt source with a breakpoint at each of the times, in order and once each."""
    words = ["0 0"] + [f"{time:.6g}n 0" for time in sorted({round(mark / NS, 6) for mark in marks}) if time > 0]
    lines = [" ".join(words[index:index + 12]) for index in range(0, len(words), 12)]
    return "vmark mark 0 pwl(" + "\n+ ".join(lines) + ")\nrmark mark 0 1k\n"


if __name__ == "__main__":
    import sys

    if sys.argv[1:] == ["wakeup"]:
        print(marker([WAKEUP_RELEASE]), end="")
    else:
        timeline = build()
        print(sources(timeline) + sequence_marker(timeline) + read_table(timeline) + f"tran 5n {_time(timeline.stop)} 0 20n")
