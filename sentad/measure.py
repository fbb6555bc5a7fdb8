"""Measurements on trial results: thresholds, trim codes, thermometer codes and gate shares."""

import bisect as _bisect
import math


class MeasureError(ValueError):
    """An input to a measurement is missing, empty or not a finite number."""


def _finite(value, what):
    if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"{what} is {value!r}, not a finite number")
    return float(value)


def _waveform(times, values, what):
    if not times or not values:
        raise MeasureError(f"{what} is empty")
    if len(times) != len(values):
        raise MeasureError(f"{what} has {len(values)} values for {len(times)} time points")
    for index, (time, value) in enumerate(zip(times, values)):
        _finite(time, f"time point {index} of {what}")
        _finite(value, f"value {index} of {what}")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"the time points of {what} are not in order")


def value_at(times, values, time, what="the waveform"):
    """Linear interpolation of a waveform at one time inside its span."""
    _waveform(times, values, what)
    time = _finite(time, "the time asked for")
    if not times[0] <= time <= times[-1]:
        raise MeasureError(f"{what} spans {times[0]:.4g} s to {times[-1]:.4g} s, not {time:.4g} s")
    return _at(times, values, time)


def _at(times, values, time):
    index = _bisect.bisect_left(times, time)
    if times[index] == time:
        return values[index]
    before, after = index - 1, index
    share = (time - times[before]) / (times[after] - times[before])
    return values[before] + share * (values[after] - values[before])


# threshold search

def bisect_threshold(sets, low, high, steps, extensions=0):
    """Bisect the smallest amplitude at which sets(amplitude) is true, taking low as clear and high as set.

    When every trial of a bisection falls on one side, the threshold may lie beyond that end of the
    bracket: the end itself is then tried, and if it falls on the same side the search goes on over
    the next bracket of the same width beyond it, at most extensions times, so the resolution stays
    (high - low) / 2**steps. Returns the midpoint of the final bracket and the bracket itself.
    """
    low, high = _finite(low, "the lower bracket end"), _finite(high, "the upper bracket end")
    if not low < high:
        raise MeasureError(f"the bracket {low:g} to {high:g} is empty")
    if not isinstance(steps, int) or steps < 1:
        raise MeasureError(f"a bisection needs a whole number of steps, not {steps!r}")
    if not isinstance(extensions, int) or extensions < 0:
        raise MeasureError(f"a bisection extends its bracket a whole number of times, not {extensions!r}")
    width = high - low
    for extension in range(extensions + 1):
        start, stop = low, high
        for _ in range(steps):
            middle = 0.5 * (low + high)
            if sets(middle):
                high = middle
            else:
                low = middle
        if extension == extensions:
            break
        if low == start and sets(start):
            low, high = start - width, start
        elif high == stop and not sets(stop):
            low, high = stop, stop + width
        else:
            break
    return 0.5 * (low + high), (low, high)


def error_pct(value, target):
    value, target = _finite(value, "the threshold"), _finite(target, "the target")
    if target == 0:
        raise MeasureError("a target of zero has no relative error")
    return 100.0 * (value - target) / target


# trim search

def trim_code(sets, target, offset, codes=16):
    """The code whose threshold is nearest the target, for thresholds that follow K (offset + code).

    sets(code, amplitude) runs one pulse and tells whether the stage set. A bisection over the codes
    with pulses at the target finds the boundary code c, the largest that still sets. One pulse with
    code c + 1 at target (offset + c + 1) / (offset + c + 0.5) then sets exactly when the threshold
    midway between c and c + 1 lies below the target, so c + 1 is the nearer code. Returns the code
    and the (code, amplitude, set) trials in order.
    """
    target, offset = _finite(target, "the target"), _finite(offset, "the trim offset")
    if target <= 0:
        raise MeasureError("the target must be positive")
    if not isinstance(codes, int) or codes < 2 or codes & (codes - 1):
        raise MeasureError(f"a trim of {codes!r} codes is not a whole power of two")
    if offset + 0.5 <= 0:
        raise MeasureError(f"a trim offset of {offset:g} leaves the threshold at code 0 at or below zero")
    trials = []

    def pulse(code, amplitude):
        result = sets(code, amplitude)
        if not isinstance(result, bool):
            raise MeasureError(f"the pulse at code {code} gave {result!r}, not set or clear")
        trials.append((code, amplitude, result))
        return result

    # code 0 is never tried on its own: when nothing sets, the midpoint pulse below keeps code 0
    low, high = 0, codes
    while high - low > 1:
        middle = (low + high) // 2
        if pulse(middle, target):
            low = middle
        else:
            high = middle
    if low == codes - 1:
        return low, trials
    midpoint = target * (offset + low + 1) / (offset + low + 0.5)
    return (low + 1 if pulse(low + 1, midpoint) else low), trials


def count_end_codes(trim_codes, codes=16):
    """How many stages sit at code 0 or at the top code, where the trim may have run out of range."""
    if not trim_codes:
        raise MeasureError("no trim codes to count")
    for code in trim_codes:
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < codes:
            raise MeasureError(f"{code!r} is not a trim code from 0 to {codes - 1}")
    return sum(code in (0, codes - 1) for code in trim_codes)


def worst_error(errors):
    """The error of largest magnitude, with its sign; the first of equal magnitudes."""
    if not errors:
        raise MeasureError("no errors to choose from")
    values = [_finite(value, f"error {index}") for index, value in enumerate(errors)]
    return max(values, key=abs)


# codes

def read_bits(voltages, vdd):
    """Q[0] first: each output voltage compared with half the supply."""
    vdd = _finite(vdd, "the supply")
    if not voltages:
        raise MeasureError("no output voltages to read")
    return tuple(int(_finite(value, f"Q[{index}]") > 0.5 * vdd) for index, value in enumerate(voltages))


def code_text(bits):
    """Q[3] first, as the code is written: (1, 1, 0, 0) reads 0011."""
    return "".join(str(bit) for bit in reversed(bits))


def is_thermometer(bits):
    """No set bit above a clear one."""
    return all(bits[index] >= bits[index + 1] for index in range(len(bits) - 1))


def count_bubbles(trials):
    """Trials whose code is not a thermometer code. trials holds (amplitude, bits) pairs."""
    _trials(trials)
    return sum(not is_thermometer(bits) for _, bits in trials)


def count_reversals(trials):
    """Places where a larger amplitude set fewer bits than the next smaller one."""
    ordered = sorted(_trials(trials), key=lambda trial: (trial[0], sum(trial[1])))
    return sum(sum(later[1]) < sum(earlier[1]) for earlier, later in zip(ordered, ordered[1:]))


def count_changed_bits(before, after):
    if len(before) != len(after):
        raise MeasureError(f"codes of {len(before)} and {len(after)} bits cannot be compared")
    return sum(first != second for first, second in zip(before, after))


def _trials(trials):
    if not trials:
        raise MeasureError("no trials to check")
    for amplitude, bits in trials:
        _finite(amplitude, "a trial amplitude")
        if not bits or any(bit not in (0, 1) for bit in bits):
            raise MeasureError(f"the trial at {amplitude:g} V has no code of bits: {bits!r}")
    return list(trials)


# gate share

def peak_share(times, gate, reference, shift, start, stop):
    """Peak of (gate - reference) / shift over a window, with the window's ends interpolated."""
    _waveform(times, gate, "the gate waveform")
    _waveform(times, reference, "the reference waveform")
    shift = _finite(shift, "the gate shift dV")
    if shift <= 0:
        raise MeasureError(f"the gate shift dV is {shift:g} V; it must be positive")
    start, stop = _finite(start, "the window start"), _finite(stop, "the window end")
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"the window {start:.4g} s to {stop:.4g} s is not inside the run")
    points = [start, stop] + [time for time in times if start < time < stop]
    return max((_at(times, gate, time) - _at(times, reference, time)) / shift for time in points)


def decay_time(times, values, baseline, start, stop):
    """Time from the peak of (values - baseline) in a window until the excursion has fallen to 1/e of that peak."""
    _waveform(times, values, "the decaying waveform")
    baseline = _finite(baseline, "the baseline")
    start, stop = _finite(start, "the window start"), _finite(stop, "the window end")
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"the window {start:.4g} s to {stop:.4g} s is not inside the run")
    points = [start] + [time for time in times if start < time < stop] + [stop]
    excursions = [_at(times, values, time) - baseline for time in points]
    peak_index = max(range(len(points)), key=excursions.__getitem__)
    peak = excursions[peak_index]
    if peak <= 0:
        raise MeasureError("the waveform never rises above its baseline in the window")
    level = peak / math.e
    for index in range(peak_index + 1, len(points)):
        if excursions[index] <= level:
            before, after = excursions[index - 1], excursions[index]
            share = (before - level) / (before - after)
            crossing = points[index - 1] + share * (points[index] - points[index - 1])
            return crossing - points[peak_index]
    raise MeasureError("the excursion does not fall to 1/e of its peak inside the window")


def falling_edges(times, values, level):
    """Times at which a waveform falls through a level, interpolated between time points."""
    _waveform(times, values, "the edge waveform")
    level = _finite(level, "the edge level")
    edges = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if before > level >= after and before != after:
            share = (before - level) / (before - after)
            edges.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return edges


def peak(times, values, start, stop):
    """Largest value over a window, with the window's ends interpolated."""
    _waveform(times, values, "the waveform")
    start, stop = _finite(start, "the window start"), _finite(stop, "the window end")
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"the window {start:.4g} s to {stop:.4g} s is not inside the run")
    return max([_at(times, values, start), _at(times, values, stop)] + [value for time, value in zip(times, values) if start < time < stop])


def first_falls(times, values, level, starts, stop):
    """The first fall through a level after each start time, before the next start (or stop)."""
    edges = falling_edges(times, values, level)
    found = []
    for start, end in zip(starts, [*starts[1:], stop]):
        inside = [edge for edge in edges if start < edge < end]
        if not inside:
            raise MeasureError(f"no fall through {level:g} between {start:.4g} s and {end:.4g} s")
        found.append(inside[0])
    return found


# pulse width

def width_thresholds(sets_standard, sets_short, target, standard, short):
    """Thresholds of the standard pulse and of a shorter one, with their final brackets.

    standard holds the low and high shares of the target, the steps and the extensions of the first
    bisection. The short pulse needs at least the standard pulse's amplitude, so its bracket (shares,
    steps, extensions in the same form) starts from the low end of the standard pulse's final bracket.
    """
    target = _finite(target, "the target")
    if target <= 0:
        raise MeasureError("the target must be positive")
    value, final = _bisect_inside(sets_standard, target, standard, "standard")
    if final[0] <= 0:
        raise MeasureError(f"the standard pulse's bracket ends at {final[0]:g} V, so no short bracket can start from it")
    return (value, final), _bisect_inside(sets_short, final[0], short, "short")


def _bisect_inside(sets, scale, bracket, what):
    """A bisection over shares of scale that fails when the threshold lies at an end of all it may reach."""
    low, high, steps, extensions = bracket
    low, high = scale * _finite(low, f"the {what} bracket's low share"), scale * _finite(high, f"the {what} bracket's high share")
    value, final = bisect_threshold(sets, low, high, steps, extensions)
    reach = (low - extensions * (high - low), high + extensions * (high - low))
    tolerance = 1e-9 * (high - low)
    if final[0] <= reach[0] + tolerance or final[1] >= reach[1] - tolerance:
        raise MeasureError(f"the {what} pulse's threshold lies at an end of its searched range, {reach[0]:.4f} to {reach[1]:.4f} V")
    return value, final
