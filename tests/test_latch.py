import math
from pathlib import Path

import pytest

from sentad import latch
from sentad.bench import SetupError
from sentad.measure import MeasureError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]


def flat():
    return (CASES / "latch_flat.sp").read_text()


def schematic():
    return (CASES / "latch_schematic.sp").read_text()


def names(stage, role):
    return [finger.instance for finger in stage.devices[role]]


# devices by connectivity

def test_flat_core_devices_with_their_fingers():
    stage = latch.stage_devices(flat(), 1)
    assert stage.nodes == {"a": "xdut.xs1_a", "b": "xdut.xs1_b", "g": "xdut.xs1_g"}
    # fingers are found whichever terminal Magic names the drain
    assert names(stage, "keeper") == ["m.xdut.x1.msky130_fd_pr__pfet_01v8", "m.xdut.x2.msky130_fd_pr__pfet_01v8"]
    assert names(stage, "sense") == ["m.xdut.x3.msky130_fd_pr__nfet_01v8", "m.xdut.x4.msky130_fd_pr__nfet_01v8"]
    assert names(stage, "clamp") == ["m.xdut.x0.msky130_fd_pr__pfet_01v8"]
    assert names(stage, "inverter_p") == ["m.xdut.x5.msky130_fd_pr__pfet_01v8"]
    assert names(stage, "inverter_n") == ["m.xdut.x6.msky130_fd_pr__nfet_01v8"]
    assert names(stage, "feedback") == ["m.xdut.x7.msky130_fd_pr__nfet_01v8"]
    feedback, = stage.devices["feedback"]
    assert (feedback.drain, feedback.gate, feedback.source, feedback.w, feedback.l) == ("vss", "b", "a", 0.42, 0.15)


def test_schematic_devices_under_the_stage_instance():
    stage = latch.stage_devices(schematic(), 1, prefix="xdut.xcore")
    assert stage.nodes["a"] == "xdut.xcore.xs1.a"
    assert names(stage, "feedback") == ["m.xdut.xcore.xs1.xna.msky130_fd_pr__nfet_01v8"]
    assert names(stage, "keeper") == ["m.xdut.xcore.xs1.xpk.msky130_fd_pr__pfet_01v8"]
    sense, = stage.devices["sense"]
    assert (sense.copies, sense.mult) == (2, 2)


def test_the_project_schematic_has_every_latch_device_in_every_stage():
    text = (ROOT / "cells" / "sentad_core.sp").read_text()
    for number in range(1, 5):
        stage = latch.stage_devices(text, number)
        assert all(len(stage.devices[role]) == 1 for role in latch.ROLES)


@pytest.mark.parametrize("text, stage, reason", [
    (schematic(), 2, "no clamp"),
    (flat().replace("X0 xs1_a pdi", "X0 xs1_a pdb"), 1, "no clamp"),
    (flat(), 2, "no keeper"),
    (flat(), 3, "neither"),
    (flat().replace("sentad_core", "sentad_top"), 1, "no sentad_core"),
    (schematic().replace("xs1 vmon", "xs1 xs1_a"), 1, "both"),
    (flat().replace("w=0.42 l=0.15\nX7", "w=0.42u l=0.15\nX7"), 1, "not a number"),
    (flat().replace("w=0.42 l=0.15\nX7", "l=0.15\nX7"), 1, "gives no w"),
    ("", 1, "no sentad_core"),
])
def test_a_netlist_without_a_whole_latch_fails(text, stage, reason):
    with pytest.raises(SetupError, match=reason):
        latch.stage_devices(text, stage)


# currents

def test_device_current_sums_its_fingers():
    assert latch.device_current([[1e-9, 2e-9], [3e-9, 5e-9]]) == pytest.approx([4e-9, 7e-9])


@pytest.mark.parametrize("waves", [[], [[1e-9], [1e-9, 2e-9]], [[]], [[1e-9, math.nan]]])
def test_device_current_refuses_garbled_waveforms(waves):
    with pytest.raises(MeasureError):
        latch.device_current(waves)


def test_current_ratio_at_every_point():
    assert latch.current_ratio([5e-9, 1e-6], [5e-7, 5e-7]) == pytest.approx([0.01, 2.0])


@pytest.mark.parametrize("numerators, denominators", [([1e-9], [0.0]), ([1e-9], [-5e-7]), ([1e-9, 2e-9], [5e-7]), ([math.nan], [5e-7])])
def test_current_ratio_refuses_what_gives_no_ratio(numerators, denominators):
    with pytest.raises(MeasureError):
        latch.current_ratio(numerators, denominators)


# mismatch

def test_threshold_sigma_follows_the_kit():
    stage = latch.stage_devices(flat(), 1)
    # the kit scales an nfet's draw by about 4.1 at 0.42 x 0.15 um
    assert latch.threshold_sigma(stage.devices["feedback"]) == pytest.approx(3.356e-3 / math.sqrt(0.063) * 4.147, rel=1e-3)
    assert latch.threshold_sigma(stage.devices["clamp"]) == pytest.approx(5.856e-3 / math.sqrt(0.5))
    # two fingers with their own draws average to 1/sqrt(2)
    one = latch.threshold_sigma(stage.devices["keeper"][:1])
    assert latch.threshold_sigma(stage.devices["keeper"]) == pytest.approx(one / math.sqrt(2))


def test_threshold_sigma_of_a_multiplied_line_matches_its_fingers():
    lines = latch.stage_devices(schematic(), 1).devices["sense"]
    fingers = latch.stage_devices(flat(), 1).devices["sense"]
    assert latch.threshold_sigma(lines) == pytest.approx(latch.threshold_sigma(fingers))


def test_threshold_sigma_refuses_an_unknown_model():
    finger = latch.Finger("m.x1.mres", "sky130_fd_pr__res_high_po", "a", "b", "c", 1.0, 1.0)
    with pytest.raises(SetupError):
        latch.threshold_sigma([finger])
    with pytest.raises(SetupError):
        latch.threshold_sigma([])


def test_sigma_point_puts_the_whole_shift_on_the_only_device_that_matters():
    point = latch.sigma_point(0.40, {"inverter_n": 0.30, "clamp": 0.40}, 3)
    assert point["inverter_n"] == pytest.approx(3.0)
    assert point["clamp"] == pytest.approx(0.0)


@pytest.mark.parametrize("raised, shares", [
    ({"inverter_n": 0.30, "inverter_p": 0.36}, {"inverter_n": 2.785, "inverter_p": 1.114}),
    ({"inverter_n": 0.36, "inverter_p": 0.30}, {"inverter_n": 1.114, "inverter_p": 2.785}),
])
def test_sigma_point_shares_three_sigma_in_proportion(raised, shares):
    point = latch.sigma_point(0.40, raised, 3)
    for device, share in shares.items():
        assert point[device] == pytest.approx(share, abs=1e-3)
    assert math.sqrt(sum(share ** 2 for share in point.values())) == pytest.approx(3.0)


def test_sigma_point_shifts_down_a_device_that_widens_the_gap_when_raised():
    point = latch.sigma_point(0.40, {"clamp": 0.45}, 3)
    assert point["clamp"] == pytest.approx(-3.0)


@pytest.mark.parametrize("raised", [{}, {"clamp": math.nan}])
def test_sigma_point_needs_shifted_figures(raised):
    with pytest.raises(MeasureError):
        latch.sigma_point(0.40, raised, 3)


# onset

def sweep():
    # A falls from 1.1 V by 1 mV a point, and the feedback share grows tenfold every 60 mV from 1e-6 at 1.1 V
    levels = [1.1 - 0.001 * index for index in range(600)]
    return levels, [1e-6 * 10 ** ((1.1 - level) / 0.06) for level in levels]


def test_onset_where_the_share_reaches_one_percent():
    levels, shares = sweep()
    assert latch.onset_level(levels, shares, 0.01) == pytest.approx(1.1 - 0.24, abs=2e-4)
    assert latch.onset_level(levels, shares, 0.02) < latch.onset_level(levels, shares, 0.01)


@pytest.mark.parametrize("change, reason", [
    (lambda levels, shares: (levels, [0.02] + shares[1:]), "already carries"),
    (lambda levels, shares: (levels[:200], shares[:200]), "never carries"),
    (lambda levels, shares: (levels, shares[:-1]), "shares for"),
    (lambda levels, shares: (levels, [math.nan] + shares[1:]), "not a finite"),
])
def test_onset_fails_on_a_sweep_that_cannot_show_it(change, reason):
    with pytest.raises(MeasureError, match=reason):
        latch.onset_level(*change(*sweep()), 0.01)


# trip

def ramp(peak=1.004, trip=100e-6, rise=110e-6):
    """The sense current climbs 1% in 10 us to peak at the trip, then falls as A runs away; B rises later."""
    times = [index * 1e-7 for index in range(2001)]
    keeper = [500e-9] * len(times)
    sense = [500e-9 * (peak - (abs(time - trip) * 1e3 if time < trip else (time - trip) * 1e4)) for time in times]
    output = [1.8 if time >= rise else 0.0 for time in times]
    return times, sense, keeper, output


def test_trip_ratio_at_the_peak_before_the_output_rises():
    times, sense, keeper, output = ramp()
    ratio, rise = latch.trip_ratio(times, sense, keeper, output, 0.9, 1e-6)
    assert ratio == pytest.approx(1.004)
    assert rise == pytest.approx(110e-6, abs=1e-7)
    # swapped currents peak where A has run away
    assert latch.trip_ratio(times, keeper, sense, output, 0.9, 1e-6)[0] == pytest.approx(1 / 0.904)


def test_trip_ratio_ignores_what_follows_the_rise():
    times, sense, keeper, output = ramp(rise=101e-6)
    sense = [value * (1.2 if time > 102e-6 else 1.0) for time, value in zip(times, sense)]
    assert latch.trip_ratio(times, sense, keeper, output, 0.9, 1e-6)[0] == pytest.approx(1.004)


@pytest.mark.parametrize("change, reason", [
    (lambda times, sense, keeper, output: (times, sense, keeper, [0.0] * len(times)), "never rises"),
    (lambda times, sense, keeper, output: (times, [1e-6] + sense[1:], keeper, output), "started above the trip"),
    (lambda times, sense, keeper, output: (times, sense, [0.0] * len(times), output), "leaves no ratio"),
    (lambda times, sense, keeper, output: (times, sense[:-1], keeper, output), "values for"),
])
def test_trip_ratio_fails_on_a_ramp_that_cannot_show_it(change, reason):
    with pytest.raises(MeasureError, match=reason):
        latch.trip_ratio(*change(*ramp()), 0.9, 0.0)


def test_levels_at_the_ratios_of_a_sweep():
    levels = [1.0 - 0.01 * index for index in range(101)]
    ratios = [0.1 + 0.9 * (1.0 - level) / 0.6 if level > 0.4 else 1.0 for level in levels]
    start, near = latch.levels_at(levels, ratios, (0.9, 0.99))
    assert start == pytest.approx(1.0 - 0.8 / 0.9 * 0.6)
    assert near == pytest.approx(1.0 - 0.89 / 0.9 * 0.6)


@pytest.mark.parametrize("ratios, reason", [([0.95, 0.97, 1.0], "where the sweep starts"), ([0.1, 0.5, 0.98], "never reaches 0.99"),
                                            ([0.1, 0.5], "ratios for")])
def test_levels_at_fails_where_a_ratio_is_not_crossed(ratios, reason):
    with pytest.raises(MeasureError, match=reason):
        latch.levels_at([1.0, 0.5, 0.0], ratios, (0.9, 0.99))
