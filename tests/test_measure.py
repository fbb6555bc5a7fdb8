import math

import pytest

from sentad import measure

STEP_AT = 0.3137


def step_detector(calls):
    def sets(amplitude):
        calls.append(amplitude)
        return amplitude >= STEP_AT
    return sets


# threshold bisection

def test_bisection_lands_in_final_bracket():
    calls = []
    value, (low, high) = measure.bisect_threshold(step_detector(calls), 0.05, 1.2, 10)
    assert len(calls) == 10
    assert low < STEP_AT <= high
    assert high - low == pytest.approx(1.15 / 2**10)
    assert abs(value - STEP_AT) <= (high - low) / 2


def test_bisection_of_an_inverted_detector_runs_to_an_end():
    value, _ = measure.bisect_threshold(lambda amplitude: amplitude < STEP_AT, 0.05, 1.2, 10)
    assert value > 1.19


@pytest.mark.parametrize("low, high, steps", [(1.2, 0.05, 10), (0.05, 1.2, 0), (math.nan, 1.2, 10), (0.05, 1.2, 2.5)])
def test_bisection_rejects_bad_brackets(low, high, steps):
    with pytest.raises(measure.MeasureError):
        measure.bisect_threshold(lambda amplitude: True, low, high, steps)


def test_error_pct_sign_and_scale():
    assert measure.error_pct(0.21, 0.20) == pytest.approx(5.0)
    assert measure.error_pct(0.76, 0.80) == pytest.approx(-5.0)
    with pytest.raises(measure.MeasureError):
        measure.error_pct(math.nan, 0.2)


# trim search

def linear_thresholds(at_mid, step):
    return {code: at_mid * (1 + step * (code - 8)) for code in range(16)}


def search(thresholds, target):
    trials = []

    def sets_at_target(code):
        trials.append(code)
        return target >= thresholds[code]

    def threshold_between(code, low, high):
        trials.append(code)
        return min(max(thresholds[code], low), high)

    code, measured = measure.nearest_code(sets_at_target, threshold_between, target)
    return code, measured, trials


def test_nearest_code_when_the_lower_neighbour_is_nearer():
    thresholds = linear_thresholds(0.22, 0.05)
    # code 6 gives 0.198, code 7 gives 0.209
    code, measured, trials = search(thresholds, 0.20)
    assert code == 6
    assert set(measured) == {6, 7}
    assert len(trials) <= 7


def test_nearest_code_when_the_upper_neighbour_is_nearer():
    thresholds = linear_thresholds(0.22, 0.05)
    # code 6 gives 0.198, code 7 gives 0.209; 0.205 is nearer code 7, the first code that fails
    code, _, _ = search(thresholds, 0.205)
    assert code == 7


def test_nearest_code_at_the_ends_of_the_range():
    thresholds = linear_thresholds(0.20, 0.05)
    assert search(thresholds, 0.05)[0] == 0
    assert search(thresholds, 0.50)[0] == 15


def test_pick_nearest_in_both_orders():
    assert measure.pick_nearest({5: 0.195, 6: 0.207}, 0.20) == 5
    assert measure.pick_nearest({6: 0.207, 5: 0.195}, 0.20) == 5
    assert measure.pick_nearest({5: 0.192, 6: 0.203}, 0.20) == 6
    assert measure.pick_nearest({6: 0.203, 5: 0.192}, 0.20) == 6


def test_pick_nearest_needs_values():
    with pytest.raises(measure.MeasureError):
        measure.pick_nearest({}, 0.2)
    with pytest.raises(measure.MeasureError):
        measure.pick_nearest({5: math.nan, 6: 0.21}, 0.2)


# codes

def test_read_bits_against_half_the_supply():
    bits = measure.read_bits([1.79, 0.95, 0.85, 0.0], 1.8)
    assert bits == (1, 1, 0, 0)
    assert measure.code_text(bits) == "0011"
    assert measure.read_bits([0.85, 0.95], 1.62) == (1, 1)


@pytest.mark.parametrize("voltages, vdd", [([], 1.8), ([1.8, math.nan], 1.8), ([1.8, None], 1.8), ([1.8], math.inf)])
def test_read_bits_rejects_garbled_values(voltages, vdd):
    with pytest.raises(measure.MeasureError):
        measure.read_bits(voltages, vdd)


def test_thermometer_shapes():
    assert measure.is_thermometer((1, 1, 1, 0))
    assert measure.is_thermometer((0, 0, 0, 0))
    assert not measure.is_thermometer((1, 0, 1, 0))
    assert not measure.is_thermometer((0, 1, 0, 0))


def test_bubbles_are_counted_per_trial():
    trials = [(0.1, (0, 0, 0, 0)), (0.3, (1, 0, 1, 0)), (0.6, (1, 1, 1, 0)), (0.9, (0, 1, 1, 1))]
    assert measure.count_bubbles(trials) == 2


def test_a_reversal_is_counted_once_in_any_order():
    trials = [(0.05 * step, bits) for step, bits in enumerate(
        [(0, 0, 0, 0), (1, 0, 0, 0), (1, 1, 0, 0), (1, 1, 1, 0), (1, 1, 0, 0), (1, 1, 1, 0), (1, 1, 1, 1)], start=1)]
    assert measure.count_reversals(trials) == 1
    assert measure.count_reversals(list(reversed(trials))) == 1
    assert measure.count_reversals(trials[:4] + trials[5:]) == 0


def test_reversal_checks_need_trials():
    with pytest.raises(measure.MeasureError):
        measure.count_reversals([])
    with pytest.raises(measure.MeasureError):
        measure.count_bubbles([(0.2, (1, 2, 0, 0))])
    with pytest.raises(measure.MeasureError):
        measure.count_bubbles([(math.nan, (1, 0, 0, 0))])


def test_changed_bits():
    assert measure.count_changed_bits((0, 0, 0, 0), (1, 1, 0, 0)) == 2
    with pytest.raises(measure.MeasureError):
        measure.count_changed_bits((0, 0, 0, 0), (1, 1, 0))


# waveforms and shares

def test_value_at_interpolates():
    assert measure.value_at([0.0, 1.0, 2.0], [0.0, 2.0, 0.0], 0.25) == pytest.approx(0.5)
    assert measure.value_at([0.0, 1.0, 2.0], [0.0, 2.0, 0.0], 1.0) == pytest.approx(2.0)
    with pytest.raises(measure.MeasureError):
        measure.value_at([0.0, 1.0], [0.0, 2.0], 1.5)


def triangle():
    times = [index * 1e-9 for index in range(101)]
    reference = [0.49] * len(times)
    gate = [0.49 + 0.09 * max(0.0, 1 - abs(time - 40e-9) / 20e-9) for time in times]
    return times, gate, reference


def test_share_of_a_known_peak():
    times, gate, reference = triangle()
    assert measure.peak_share(times, gate, reference, 0.15, 0.0, 100e-9) == pytest.approx(0.6)
    assert measure.peak_share(times, gate, reference, 0.15, 50e-9, 100e-9) == pytest.approx(0.3)
    assert measure.peak_share(times, gate, reference, 0.15, 70e-9, 100e-9) == pytest.approx(0.0)


def test_share_has_the_sign_of_gate_minus_reference():
    times, gate, reference = triangle()
    assert measure.peak_share(times, reference, gate, 0.15, 0.0, 100e-9) == pytest.approx(0.0)
    below = [2 * 0.49 - value for value in gate]
    assert measure.peak_share(times, below, reference, 0.15, 30e-9, 50e-9) == pytest.approx(-0.3)


def test_share_window_ends_are_interpolated():
    times, gate, reference = triangle()
    assert measure.peak_share(times, gate, reference, 0.15, 49.5e-9, 55e-9) == pytest.approx(0.6 * (1 - 9.5 / 20))


@pytest.mark.parametrize("change", ["nan", "empty", "length", "shift", "window"])
def test_share_rejects_garbled_input(change):
    times, gate, reference = triangle()
    shift, start, stop = 0.15, 0.0, 100e-9
    if change == "nan":
        gate[10] = math.nan
    elif change == "empty":
        gate = []
    elif change == "length":
        reference = reference[:-1]
    elif change == "shift":
        shift = 0.0
    else:
        stop = 200e-9
    with pytest.raises(measure.MeasureError):
        measure.peak_share(times, gate, reference, shift, start, stop)


# decay time of the gate

def _decay(tau, rise=5e-9, peak=0.08, baseline=0.49):
    times = [index * 1e-9 for index in range(1500)]
    values = []
    for time in times:
        if time < 100e-9:
            values.append(baseline)
        elif time < 100e-9 + rise:
            values.append(baseline + peak * (time - 100e-9) / rise)
        else:
            values.append(baseline + peak * math.exp(-(time - 100e-9 - rise) / tau))
    return times, values


@pytest.mark.parametrize("tau", [125e-9, 250e-9, 500e-9])
def test_decay_time_of_a_known_exponential(tau):
    times, values = _decay(tau)
    assert measure.decay_time(times, values, 0.49, 50e-9, 1.45e-6) == pytest.approx(tau, rel=0.01)


def test_decay_time_ignores_a_falling_excursion():
    times, values = _decay(250e-9)
    mirrored = [0.98 - value for value in values]
    with pytest.raises(measure.MeasureError):
        measure.decay_time(times, mirrored, 0.49, 50e-9, 1.45e-6)


def test_decay_time_needs_the_fall_inside_the_window():
    times, values = _decay(250e-9)
    with pytest.raises(measure.MeasureError):
        measure.decay_time(times, values, 0.49, 50e-9, 300e-9)


@pytest.mark.parametrize("values", [[], [0.5, float("nan"), 0.4]])
def test_decay_time_refuses_garbled_waveforms(values):
    with pytest.raises(measure.MeasureError):
        measure.decay_time([0.0, 1e-9, 2e-9][:len(values)], values, 0.0, 0.0, 2e-9)
