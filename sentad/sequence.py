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
READ = 150 * NS
POWER_DOWN = 2000 * NS
WAKE_READ = 1000 * NS
EDGE = 1 * NS

# the trim change loads this code on every stage under CLR
ALTERNATE_CODE = 15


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
            time += POWER_DOWN + EDGE + WAKE_READ
            reads.append((time, step.expected))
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
            start = release + EDGE + ARM
        else:
            start = time + ARM
        vmon += [(start, 0.0), (start + RISE, step.amplitude), (start + RISE + TOP, step.amplitude),
                 (start + RISE + TOP + FALL, 0.0)]
        time = start + RISE + TOP + FALL + READ
        reads.append((time, step.expected))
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
    """Read times and expected code values, as ngspice vectors."""
    times = " ".join(f"{time:.6g}" for time, _ in timeline.reads)
    codes = " ".join(str(int(code, 2)) for _, code in timeline.reads)
    return f"compose read_times values {times}\ncompose read_codes values {codes}\n"


if __name__ == "__main__":
    timeline = build()
    print(sources(timeline) + read_table(timeline) + f"tran 5n {_time(timeline.stop)} 0 5n")
