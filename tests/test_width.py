import pytest

from sentad import measure

STANDARD = (0.75, 1.25, 6, 1)
SHORT = (1.0, 1.2, 5, 1)


def detector(threshold, calls):
    def sets(amplitude):
        calls.append(amplitude)
        return amplitude >= threshold
    return sets


def pair(standard_at, short_at, target=0.2):
    standard_calls, short_calls = [], []
    found = measure.width_thresholds(detector(standard_at, standard_calls), detector(short_at, short_calls), target,
                                     STANDARD, SHORT)
    return found, standard_calls, short_calls


def test_both_thresholds_resolve_the_width_error_to_under_a_percent():
    ((standard, standard_final), (short, short_final)), standard_calls, short_calls = pair(0.2137, 0.2290)
    assert standard_final[0] < 0.2137 <= standard_final[1]
    assert short_final[0] < 0.2290 <= short_final[1]
    assert measure.error_pct(short, standard) == pytest.approx(100 * (0.2290 / 0.2137 - 1), abs=0.8)
    assert (len(standard_calls), len(short_calls)) == (6, 5)


def test_short_bracket_starts_from_the_standard_clear_end():
    ((_, standard_final), _), _, short_calls = pair(0.2137, 0.2290)
    assert short_calls[0] == pytest.approx(standard_final[0] * 1.1)


def test_thresholds_past_both_brackets_take_one_extension_each():
    # 50 ns threshold 40% above the target, 25 ns ratio 1.3
    ((standard, _), (short, _)), standard_calls, short_calls = pair(0.28, 0.364)
    assert standard == pytest.approx(0.28, rel=0.01) and short == pytest.approx(0.364, rel=0.01)
    assert (len(standard_calls), len(short_calls)) == (13, 11)


def test_a_short_threshold_below_the_standard_is_found_too():
    # a swapped pair of widths must not read as a ratio above one
    ((standard, _), (short, _)), _, _ = pair(0.2137, 0.2000)
    assert measure.error_pct(short, standard) == pytest.approx(100 * (0.2000 / 0.2137 - 1), abs=0.8)
    assert measure.error_pct(short, standard) < 0


@pytest.mark.parametrize("standard_at, short_at, which", [(0.5, 0.6, "standard"), (0.02, 0.03, "standard"), (0.2137, 0.4, "short")])
def test_a_threshold_out_of_reach_fails(standard_at, short_at, which):
    with pytest.raises(measure.MeasureError, match=f"the {which} pulse's threshold lies at an end"):
        pair(standard_at, short_at)


@pytest.mark.parametrize("target, standard", [(0.0, STANDARD), (float("nan"), STANDARD), (0.2, (0.75, 1.25, 0, 1)),
                                              (0.2, (1.25, 0.75, 6, 1)), (0.2, (None, 1.25, 6, 1))])
def test_garbled_inputs_fail(target, standard):
    with pytest.raises(measure.MeasureError):
        measure.width_thresholds(lambda amplitude: True, lambda amplitude: True, target, standard, SHORT)
