from pathlib import Path

import pytest

from sentad import measure, sequence

ROOT = Path(__file__).resolve().parents[1]
NS = 1e-9


@pytest.fixture(scope="module")
def timeline():
    return sequence.build()


def level_at(points, time):
    """The level of a PWL source at a time."""
    times = [point[0] for point in points]
    if time >= times[-1]:
        return float(points[-1][1])
    return measure.value_at(times, [float(point[1]) for point in points], time)


def test_function_deck_carries_the_generated_sequence(timeline):
    deck = (ROOT / "benches" / "function.sp").read_text()
    assert sequence.sources(timeline) in deck
    assert sequence.read_table(timeline) in deck
    assert sequence.sequence_marker(timeline) in deck
    assert f"tran 5n {timeline.stop / NS:.6g}n 0 20n" in deck


def test_wakeup_deck_carries_marks_over_its_wake_interval():
    deck = (ROOT / "benches" / "wakeup.sp").read_text()
    assert sequence.marker([sequence.WAKEUP_RELEASE]) in deck
    assert f"alter @vpd[pwl] = [ 0 $supply {sequence.WAKEUP_RELEASE / NS - 1:.6g}n $supply {sequence.WAKEUP_RELEASE / NS:.6g}n 0 ]" in deck


def test_marks_lie_5_ns_apart_from_each_release_to_1_us_after_it():
    text = sequence.marker([100 * NS, 3000 * NS])
    times = [float(word[:-1]) for word in text.replace("\n+", " ").split("pwl(")[1].split(")")[0].split()[::2] if word.endswith("n")]
    assert times[:3] == [100, 105, 110] and 1100 in times and 1105 not in times
    assert times[201:204] == [3000, 3005, 3010] and times[-1] == 4000
    assert text.endswith("rmark mark 0 1k\n")


def test_expected_codes_are_thermometer_codes(timeline):
    for _, code in timeline.reads:
        bits = tuple(int(bit) for bit in reversed(code))
        assert measure.is_thermometer(bits)


def test_every_cleared_pulse_follows_300_ns_of_clear(timeline):
    rises = [time for time, level in timeline.vmon if level != 0 and level_at(timeline.vmon, time - 5 * NS) == 0]
    starts = [time - 5 * NS for time in rises]
    for step, start in zip([step for step in sequence.FUNCTION if step.amplitude], starts):
        if step.clear:
            # at least 299 ns flat and two 1 ns edges, so 300 ns between the 50% points
            arm = round(sequence.ARM / NS)
            assert level_at(timeline.clear, start - arm * NS) == 0
            if start > (arm + 300.5) * NS:
                assert level_at(timeline.clear, start - (arm + 300.5) * NS) >= 0.5 - 1e-9
            assert all(level_at(timeline.clear, start - delay * NS) == pytest.approx(1)
                       for delay in range(arm + 1, arm + 301))


def test_pulses_are_50_ns_wide_at_half_height(timeline):
    points = timeline.vmon
    for index in range(1, len(points) - 3, 4):
        (start, _), (_, height), (top_end, _), (end, _) = points[index:index + 4]
        assert level_at(points, start + 2.5 * NS) == pytest.approx(height / 2)
        assert level_at(points, top_end + 2.5 * NS) == pytest.approx(height / 2)
        assert (top_end + 2.5 * NS) - (start + 2.5 * NS) == pytest.approx(50 * NS)


def test_codes_are_read_150_ns_after_each_pulse(timeline):
    ends = [time for index, (time, level) in enumerate(timeline.vmon) if index % 4 == 0 and index > 0]
    reads = [time for time, _ in timeline.reads]
    for end in ends:
        assert any(read == pytest.approx(end + 150 * NS) for read in reads)


def test_trim_change_happens_under_clear(timeline):
    for change in (timeline.trim_alternate, timeline.trim_back):
        assert level_at(timeline.clear, change - 1 * NS) == 1
        assert all(level_at(timeline.clear, change + delay * NS) == pytest.approx(1) for delay in range(0, 301))


def test_power_down_cycle_reads_clear_one_microsecond_after_release(timeline):
    release = timeline.power_down[-1][0]
    assert release - timeline.power_down[1][0] >= 2000 * NS
    code_after = [code for time, code in timeline.reads if time == pytest.approx(release + 1000 * NS)]
    assert code_after == ["0000"]


def test_rdy_is_read_low_while_held_clear_and_high_at_every_code_read(timeline):
    lows = [time for time, level in timeline.ready if level == 0]
    highs = [time for time, level in timeline.ready if level == 1]
    assert highs == [time for time, _ in timeline.reads]
    for time in lows:
        in_clear = level_at(timeline.clear, time) == 1
        released = [edge for edge, level in timeline.clear if level == 0 and edge <= time]
        in_hold = bool(released) and time - released[-1] <= sequence.HELD_READ + 1e-12
        in_power_down = level_at(timeline.power_down, time) == 1
        pd_releases = [edge for edge, level in timeline.power_down[1:] if level == 0 and edge <= time]
        in_wake = bool(pd_releases) and time - pd_releases[-1] <= sequence.WAKE_HELD_READ + 1e-12
        assert in_clear or in_hold or in_power_down or in_wake
    # one read inside and one just after every clear, and two around the power-down cycle
    clears = sum(1 for step in sequence.FUNCTION if step.clear)
    assert len(lows) == 2 * clears + 2


def test_mark_source_sorts_marks_and_keeps_each_once():
    text = sequence.mark_source([300 * NS, 100 * NS, 300 * NS, 200.0000001 * NS])
    assert text.startswith("vmark mark 0 pwl(0 0 100n 0 200n 0 300n 0)")


def test_sequence_marks_cover_the_clear_hold_after_every_clear(timeline):
    releases = sequence.clear_releases(timeline)
    assert len(releases) == 14 and releases[0] == pytest.approx(301 * NS)
    text = sequence.sequence_marker(timeline)
    for release in releases:
        for offset in (21, 90, 159):
            assert f" {(release / NS) + offset:.6g}n 0" in text
        assert f" {(release / NS) + 162:.6g}n 0" not in text
        assert f" {(release / NS) + 18:.6g}n 0" not in text
