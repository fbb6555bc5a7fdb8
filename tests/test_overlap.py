import importlib.util
from pathlib import Path

from sentad import measure

NS = 1e-9
PATH = Path(__file__).resolve().parents[1] / "benches" / "overlap.py"
SPEC = importlib.util.spec_from_file_location("overlap", PATH)
overlap = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(overlap)


def level_at(points, time):
    return measure.value_at([point[0] for point in points], [float(point[1]) for point in points], time)


def test_each_event_starts_in_its_own_slot():
    starts, clear, power_down, stop = overlap.schedule()
    assert starts == sorted(starts) and starts[-1] < stop
    assert level_at(clear, 0.0) == 1 and level_at(clear, 310 * NS) == 0
    for (kind, length, _), start in zip(overlap.EVENTS, starts):
        points = clear if kind == "clear" else power_down
        other = power_down if kind == "clear" else clear
        assert level_at(points, start + 10 * NS) == 1
        assert level_at(points, start + length - 10 * NS) == 1
        assert level_at(points, start + length + 10 * NS) == 0
        assert level_at(other, start + length / 2) == 0


def test_pulses_lead_the_measured_edges():
    # bypass falls 3 ns after each CLR release and 571 ns after each PD release
    starts, clear, power_down, stop = overlap.schedule()
    times = [index * NS for index in range(int(stop / NS) + 1)]
    opens = [start + length + (571 if kind == "wake" else 3) * NS for (kind, length, _), start in zip(overlap.EVENTS, starts)]
    bypass = [1.8 if any(start <= time < edge for start, edge in zip(starts, opens)) or time < 303 * NS else 0.0 for time in times]
    edges = measure.first_falls(times, bypass, 0.9, starts, stop)
    assert all(abs(found - edge) < 1 * NS for found, edge in zip(edges, opens))
    leads = [lead for _, _, lead in overlap.EVENTS]
    assert leads == [45 * NS, 45 * NS, 45 * NS, 20 * NS]
